import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def run_ngspice(deck: str, folder: Path) -> Path:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / deck, folder / deck)
    result = subprocess.run(
        ["ngspice", "-b", deck],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=60,
    )
    (folder / f"{deck}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
    return folder


@pytest.fixture(scope="session")
def pad_run(tmp_path_factory):
    return run_ngspice("pad_noise.cir", tmp_path_factory.mktemp("pad"))


@pytest.fixture(scope="session")
def pad_temperature_run(tmp_path_factory):
    return run_ngspice("pad_noise_temperature.cir", tmp_path_factory.mktemp("pad_temperature"))


@pytest.fixture(scope="session")
def sp_run(tmp_path_factory):
    return run_ngspice("twoport_sp.cir", tmp_path_factory.mktemp("sp"))


@pytest.fixture(scope="session")
def limiter_run(tmp_path_factory):
    return run_ngspice("limiter_tran.cir", tmp_path_factory.mktemp("limiter"))


def write_raw(path: Path, plotname: str, columns: dict, ascii: bool = False, append: bool = False):
    """Writes one plot as ngspice does, so tests can make files with known contents."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name]) for name in names])
    is_complex = np.iscomplexobj(table)
    header = [
        "Title: synthetic case",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    header.append("Values:" if ascii else "Binary:")
    data = ("\n".join(header) + "\n").encode()

    if ascii:
        lines = []
        for point, row in enumerate(table):
            for index, value in enumerate(row):
                text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
                lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
            lines.append("")
        data += ("\n".join(lines) + "\n").encode()
    elif is_complex:
        data += np.stack([table.real, table.imag], axis=-1).astype("<f8").tobytes()
    else:
        data += table.astype("<f8").tobytes()

    with open(path, "ab" if append else "wb") as file:
        file.write(data)
    return path


def run_post(*args, folder=None, env=None):
    environment = dict(os.environ if env is None else env)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    environment["PYTHONPATH"] = os.pathsep.join(
        filter(None, [str(ROOT), environment.get("PYTHONPATH")])
    )
    result = subprocess.run(
        [sys.executable, "-m", "rasband.post", *args],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )
    return result


def figures(output: str) -> dict[str, float]:
    values = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"line is not 'name = number': {line!r}"
        values[name] = float(number)
    return values
