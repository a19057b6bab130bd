import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from rasband import fit
from rasband.measure import MeasureError, figure_lines, fundamental_amplitude, fundamental_phasor
from rasband.post import PostError, analysis_temperatures, check_temperature, temperature_label
from rasband.raw import RawError, read_plot

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.spice"
DECKS = ROOT / "benches" / "model"
COMPRESSION_DECK = DECKS / "compression.spice"
WRAPPER = ROOT / "model" / "rasband_fit.spice"
SOURCE = ROOT / "model" / "rasband.va"
COMMITTED = ROOT / "model"
BUILT = ROOT / "build" / "model"

# modes of the sweep deck as band1, band0 and lowgain
MODES = {"000": ("2g1", False), "010": ("1g9", False), "110": ("1g8", False), "100": ("spare", False), "001": ("2g1", True)}
CENTRES = {"1g8": 1.8e9, "1g9": 1.9e9, "2g1": 2.1e9}
NOISE_LEGS = (100, 400)
TEMPERATURES = (-40.0, 27.0, 85.0)
COMPRESSION_FREQUENCY = 2.1e9
COMPRESSION_WINDOW = 10e-9
TONES = (2.10e9, 2.11e9)
PRODUCTS = (2.09e9, 2.12e9)
TWOTONE_WINDOW = 100e-9
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")
TIMEOUT = 1800


class ModelError(Exception):
    pass


def _listed_cells(netlist: Path) -> set[str]:
    text = netlist.read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def _fixture_body(skip_cells: set[str] | None) -> list[str]:
    """The fixture's lines with relative includes made absolute.

    skip_cells None drops the device under test and every include, as the
    model replaces the whole IP; otherwise the includes of the listed cells
    are dropped, because signoff's netlist carries them.
    """
    lines = []
    for line in FIXTURE.read_text().splitlines():
        include = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            path = (FIXTURE.parent / include[1]).resolve()
            if skip_cells is None:
                continue
            defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE)}
            if defined & skip_cells:
                continue
            lines.append(f".include {path}")
        elif skip_cells is None and re.match(r"^\s*xdut\s", line, re.IGNORECASE):
            continue
        else:
            lines.append(line)
    return lines


def _prepare(folder: Path, fixture: list[str], osdi: Path | None = None) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fixture.spice").write_text("\n".join(fixture) + "\n")
    init = list(SPICEINIT)
    if osdi is not None:
        init.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def transistor_folder(folder: Path, header: Path, netlist: Path) -> Path:
    fixture = [f".include {header}", f".include {netlist}"] + _fixture_body(_listed_cells(netlist))
    _prepare(folder, fixture)
    return folder


def compile_model(target: Path) -> Path:
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    target.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {SOURCE}: {(result.stdout + result.stderr).strip()}")
    return target


def model_folder(folder: Path, params: Path, vdd: float, temperature: float) -> Path:
    osdi = compile_model(folder / "rasband.osdi")
    fixture = [f".param vdd={vdd}", f".temp {temperature}", f".include {WRAPPER}", f".include {params}"]
    fixture += _fixture_body(None)
    fixture.append("xdut vdd 0 inp inn outp outn band0 band1 lowgain rasband_fit")
    _prepare(folder, fixture, osdi)
    return folder


def run_deck(folder: Path, deck: Path) -> str:
    shutil.copy(deck, folder / deck.name)
    log = folder / f"{deck.stem}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT
        )
    except subprocess.TimeoutExpired:
        raise ModelError(f"{folder / deck.name}: ngspice ran past {TIMEOUT} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    errors = [line for line in text.splitlines() if re.search(r"\berror\b|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise ModelError(f"{folder / deck.name} failed: {shown} (log in {log})")
    return text


def _echoed(text: str, key: str, where: Path) -> list[float]:
    found = re.findall(rf"^{key}:\s*(.+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"{where}: expected one '{key}:' line, found {len(found)}")
    try:
        return [float(item) for item in found[0].split()]
    except ValueError:
        raise ModelError(f"{where}: unreadable '{key}:' line {found[0]!r}") from None


def _temperatures_of(log: Path) -> dict:
    try:
        return analysis_temperatures(log)
    except PostError as error:
        raise ModelError(str(error)) from None


def _check_temperature(ran: dict, name: str, temperature: float, log: Path) -> None:
    try:
        check_temperature(ran, name, temperature, log)
    except PostError as error:
        raise ModelError(str(error)) from None


def read_sweeps(folder: Path, temperatures=TEMPERATURES) -> list[fit.Sweep]:
    log = folder / "sweep.log"
    ran = _temperatures_of(log)
    sweeps = []
    for temperature in temperatures:
        for code, (band, lowgain) in MODES.items():
            name = f"sweep_{code}_{temperature_label(temperature)}"
            _check_temperature(ran, name, temperature, log)
            plot = read_plot(folder / f"{name}.raw", "frequency", "v(mp)", "v(mn)", "v(inp)", "v(inn)",
                             "v(xdut.tankp)", "v(xdut.tankn)", "v(outp)", "v(outn)")
            sweeps.append(fit.Sweep(
                band=band,
                lowgain=lowgain,
                frequency=plot.real("frequency"),
                match=plot["v(mp)"] - plot["v(mn)"],
                gate=plot["v(inp)"] - plot["v(inn)"],
                tank=plot["v(xdut.tankp)"] - plot["v(xdut.tankn)"],
                out=plot["v(outp)"] - plot["v(outn)"],
                temperature=temperature,
            ))
    return sweeps


def read_fixture(text: str, where: Path, temperature: float) -> fit.Fixture:
    values = _echoed(text, "match", where)
    if len(values) != 5:
        raise ModelError(f"{where}: the match line holds {len(values)} values, not 5")
    source, shunt_l, shunt_r, series_c, series_r = values
    return fit.Fixture(source, shunt_l, shunt_r, series_c, series_r, temperature + fit.KELVIN)


def read_noise(folder: Path, fixture: fit.Fixture, temperatures=TEMPERATURES) -> list[fit.NoisePoint]:
    log = folder / "noise.log"
    ran = _temperatures_of(log)
    points = []
    for temperature in temperatures:
        for leg in NOISE_LEGS:
            source = replace(fixture, source=2.0 * leg, temperature=temperature + fit.KELVIN)
            for band, centre in CENTRES.items():
                name = f"noise_{leg}_{round(centre / 1e8)}_{temperature_label(temperature)}"
                _check_temperature(ran, name, temperature, log)
                plot = read_plot(folder / f"{name}.raw", "frequency", "inoise_spectrum")
                frequency = plot.real("frequency")
                density = plot.real("inoise_spectrum")
                for each, value in zip(frequency, density):
                    points.append(fit.NoisePoint(source, float(each), float(value)))
    return points


def compression_powers() -> list[float]:
    found = re.findall(r"^\s*foreach\s+pin\s+(.+)$", COMPRESSION_DECK.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"{COMPRESSION_DECK}: expected one 'foreach pin' line, found {len(found)}")
    return [float(item) for item in found[0].split()]


def read_compression(folder: Path, fixture: fit.Fixture) -> fit.Compression:
    steps = []
    for step, power in enumerate(compression_powers()):
        plot = read_plot(folder / f"p1db_{step}.raw", "time", "vout")
        phasor = fundamental_phasor(plot.real("time"), plot.real("vout"), COMPRESSION_FREQUENCY, COMPRESSION_WINDOW)
        steps.append((power, phasor))
    return fit.Compression(fixture, COMPRESSION_FREQUENCY, steps)


def compression_drop(compression: fit.Compression) -> float:
    """Gain lost at the strongest step against the weakest, in dB."""
    steps = sorted(compression.steps, key=lambda step: step[0])
    (low, small), (high, large) = steps[0], steps[-1]
    return float(20.0 * np.log10(abs(small) / abs(large)) + (high - low))


def _at(sweeps: list[fit.Sweep], temperature: float) -> list[fit.Sweep]:
    return [sweep for sweep in sweeps if sweep.temperature == temperature]


def peak_gains(sweeps: list[fit.Sweep]) -> dict[str, float]:
    peaks = {}
    for sweep in sweeps:
        name = "low" if sweep.lowgain else sweep.band
        peaks[name] = float(20.0 * np.log10(np.abs(sweep.gain).max()))
    return peaks


def s11_magnitudes(sweeps: list[fit.Sweep]) -> dict[str, float]:
    """|S11| at each band's centre, high gain, from the point nearest to it."""
    found = {}
    for sweep in sweeps:
        if sweep.lowgain or sweep.band not in CENTRES:
            continue
        index = int(np.argmin(np.abs(sweep.frequency - CENTRES[sweep.band])))
        if abs(sweep.frequency[index] - CENTRES[sweep.band]) > 1.0:
            raise ModelError(f"the sweep of band {sweep.band} has no point at {CENTRES[sweep.band]:g} Hz")
        found[sweep.band] = float(abs(sweep.s11[index]))
    if len(found) != len(CENTRES):
        raise ModelError("a band's high-gain sweep is missing")
    return found


def largest_difference(measured: dict[str, float], fitted: dict[str, float]) -> float:
    if set(measured) != set(fitted):
        raise ModelError(f"the model gives {sorted(fitted)} where the transistors give {sorted(measured)}")
    return max(abs(fitted[name] - measured[name]) for name in measured)


def noise_figures(points: list[fit.NoisePoint], source: float, temperature: float) -> dict[str, float]:
    figures = {}
    for band, centre in CENTRES.items():
        for point in points:
            if (point.fixture.source == source and abs(point.frequency - centre) < 1.0
                    and abs(point.fixture.celsius - temperature) < 1e-6):
                factor = 1.0 + point.density**2 / (4.0 * fit.BOLTZMANN * 290.0 * source)
                figures[band] = float(10.0 * np.log10(factor))
    if len(figures) != len(CENTRES):
        raise ModelError(f"noise at the band centres is missing for a {source:g} ohm source at {temperature:g} C")
    return figures


def noise_spread(points: list[fit.NoisePoint], source: float) -> tuple[dict, float]:
    """Noise figure at every band and temperature, and the largest spread of a band over temperature."""
    figures = {temperature: noise_figures(points, source, temperature) for temperature in TEMPERATURES}
    spread = max(
        max(figures[temperature][band] for temperature in TEMPERATURES)
        - min(figures[temperature][band] for temperature in TEMPERATURES)
        for band in CENTRES
    )
    return figures, float(spread)


def twotone_iip3(folder: Path, text: str, deck: str) -> float:
    (power,) = _echoed(text, "tone", folder / deck)
    plot = read_plot(folder / "twotone.raw", "time", "vout")
    time, signal = plot.real("time"), plot.real("vout")
    tones = [fundamental_amplitude(time, signal, frequency, TWOTONE_WINDOW) for frequency in TONES]
    products = [fundamental_amplitude(time, signal, frequency, TWOTONE_WINDOW) for frequency in PRODUCTS]
    if min(products) <= 0:
        raise ModelError(f"the two-tone run in {folder} shows no third-order product")
    return float(power + 10.0 * np.log10(np.mean(tones) / np.mean(products)))


def fit_corner(sweeps, noise, compression, fixture):
    params = fit.fit(sweeps, noise, compression, fixture)
    again = fit.fit(sweeps, noise, compression, fixture, start=fit.moved(params))
    differ = [name for name in fit.PARAMETERS if fit.rounded(params[name]) != fit.rounded(again[name])]
    if differ:
        raise ModelError(f"a start moved by 10 % fits other values of {', '.join(differ)}")
    return params


def run(folder: Path, header: Path, netlist: Path, corner: str, vdd: float, temperature: float,
        fit_only: bool = False) -> list[tuple[str, float]]:
    transistors = transistor_folder(folder / "transistors", header, netlist)
    text = run_deck(transistors, DECKS / "sweep.spice")
    fixture = read_fixture(text, transistors / "sweep.spice", temperature)
    run_deck(transistors, DECKS / "noise.spice")
    run_deck(transistors, COMPRESSION_DECK)
    sweeps = read_sweeps(transistors)
    noise = read_noise(transistors, fixture)
    compression = read_compression(transistors, fixture)

    params = fit_corner(sweeps, noise, compression, fixture)
    text = fit.format_params(params, corner)
    params_file = folder / "rasband.params"
    params_file.write_text(text)
    if corner == "tt":
        BUILT.mkdir(parents=True, exist_ok=True)
        (BUILT / "rasband_tt.params").write_text(text)
    figures = [(name, params[name]) for name in ("gm", "g3", "c3", "imax", "rf", "rcoil")]
    if fit_only:
        return figures

    # the transistors' intercept at a small power, which the fit never uses
    twotone = run_deck(transistors, DECKS / "intercept.spice")
    measured_iip3 = twotone_iip3(transistors, twotone, "intercept.spice")

    # the fitted model, simulated from the rounded file
    model = model_folder(folder / "model", params_file, vdd, temperature)
    run_deck(model, DECKS / "sweep.spice")
    run_deck(model, DECKS / "noise.spice")
    run_deck(model, COMPRESSION_DECK)
    twotone = run_deck(model, DECKS / "twotone.spice")
    model_sweeps = read_sweeps(model)
    model_noise = read_noise(model, fixture)
    model_compression = read_compression(model, fixture)

    measured = peak_gains(_at(sweeps, temperature))
    fitted = peak_gains(_at(model_sweeps, temperature))
    for name in measured:
        figures.append((f"peak_{name}_db", measured[name]))
        figures.append((f"model_peak_{name}_db", fitted[name]))
    figures.append(("gain_error_db", max(abs(fitted[band] - measured[band]) for band in CENTRES)))
    figures.append(("low_error_db", abs(fitted["low"] - measured["low"])))

    errors = []
    for each in TEMPERATURES:
        label = temperature_label(each)
        measured_s11 = s11_magnitudes(_at(sweeps, each))
        fitted_s11 = s11_magnitudes(_at(model_sweeps, each))
        for band in CENTRES:
            figures.append((f"s11_{band}_{label}", measured_s11[band]))
            figures.append((f"model_s11_{band}_{label}", fitted_s11[band]))
        errors.append(largest_difference(measured_s11, fitted_s11))
    figures.append(("s11_error", max(errors)))

    measured_nf, measured_spread = noise_spread(noise, fixture.source)
    fitted_nf, fitted_spread = noise_spread(model_noise, fixture.source)
    for each in TEMPERATURES:
        label = temperature_label(each)
        for band in CENTRES:
            figures.append((f"nf_{band}_{label}_db", measured_nf[each][band]))
            figures.append((f"model_nf_{band}_{label}_db", fitted_nf[each][band]))
    figures.append(("nf_spread_db", measured_spread))
    figures.append(("model_nf_spread_db", fitted_spread))
    figures.append(("nf_spread_error_db", abs(fitted_spread - measured_spread)))

    figures.append(("compression_db", compression_drop(compression)))
    figures.append(("model_compression_db", compression_drop(model_compression)))
    figures.append(("iip3_fit_dbm", fit.iip3_dbm(params, fixture, 2 * np.pi * np.mean(TONES))))
    model_iip3 = twotone_iip3(model, twotone, "twotone.spice")
    figures.append(("iip3_dbm", model_iip3))
    figures.append(("transistor_iip3_dbm", measured_iip3))
    figures.append(("iip3_error_db", abs(model_iip3 - measured_iip3)))
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m rasband.model",
        description=(
            "Fits the Verilog-A model to the transistors at one corner and prints "
            "'name = number' figures. Run by signoff as a command bench, which sets "
            "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD "
            "and SIGNOFF_TEMP. Exits non-zero when a simulation or the fit fails."
        ),
    )
    parser.add_argument(
        "--fit-only", action="store_true",
        help="fit and write the parameters, without the two-tone runs or the fitted model's simulations",
    )
    args = parser.parse_args(argv)
    try:
        environment = {key: os.environ[f"SIGNOFF_{key}"] for key in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP")}
    except KeyError as missing:
        print(f"rasband.model: {missing.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 1
    try:
        lines = figure_lines(run(
            Path(environment["DIR"]),
            Path(environment["HEADER"]),
            Path(environment["NETLIST"]),
            environment["CORNER"],
            float(environment["VDD"]),
            float(environment["TEMP"]),
            args.fit_only,
        ))
    except (ModelError, fit.FitError, RawError, MeasureError, PostError, OSError) as error:
        print(f"rasband.model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
