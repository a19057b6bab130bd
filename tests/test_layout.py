import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def make_layout(tree: Path, kit: Path) -> subprocess.CompletedProcess:
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    environment = {
        name: value
        for name, value in os.environ.items()
        if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")
    }
    environment["PDK_ROOT"] = str(kit)
    return subprocess.run(
        ["make", "-C", str(tree), "layout"],
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


# a copy of the sources, so that a failed build never touches the project's own GDS
@pytest.fixture
def tree(tmp_path):
    copy = tmp_path / "tree"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    for folder in ("layout", "spice"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


def test_missing_kit_is_named(tree, tmp_path):
    kit = tmp_path / "nokit"
    kit.mkdir()

    result = make_layout(tree, kit)

    assert result.returncode != 0
    assert f"{kit}/sky130A" in result.stderr
    assert not (tree / "build/layout/rasband_core.gds").exists()


# the case where Magic starts, lacks the kit's generators and still exits 0
def test_kit_without_generators_is_named(tree, tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    kit = tmp_path / "nokit"
    setup = kit / "sky130A/libs.tech/magic"
    setup.mkdir(parents=True)
    (setup / "sky130A.magicrc").write_text("")

    result = make_layout(tree, kit)

    assert result.returncode != 0
    assert "Magic wrote no GDS" in result.stderr
    assert f"{kit}/sky130A" in result.stderr
    assert not (tree / "build/layout/rasband_core.gds").exists()
    assert not (tree / "build/layout/rasband_core.spice").exists()
