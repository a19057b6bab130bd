import argparse
import re
import shlex
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from rasband.crossings import CrossingsError, load_config
from rasband.crossings import read_values as read_value_table
from rasband.measure import (
    MeasureError,
    compression_point,
    fundamental_amplitude,
    noise_figure_db,
    rollett_k,
)
from rasband.post import parse_arguments, temperature_label
from rasband.raw import RawError, read_plot
from rasband.table import figures as log_figures
from rasband.table import netlist_sources

SCRIPT = "rasband/views.py"
CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "rasband.toml"
STATES = ("000", "001", "010", "011", "100", "101", "110", "111")

# band1 band0 code: short name, legend label, colour
BANDS = {
    "11": ("1g8", "1.8 GHz band", "tab:green"),
    "01": ("1g9", "1.9 GHz band", "tab:orange"),
    "00": ("2g1", "2.1 GHz band", "tab:blue"),
    "10": ("spare", "spare band (1.97 GHz)", "tab:gray"),
}
LINE_STYLES = ("-", "--", ":", "-.")
FIGURE_SIZE = (8.0, 5.0)
DPI = 100


class ViewError(Exception):
    pass


@dataclass
class RunInfo:
    folder: Path
    corner: str
    conditions: str
    netlist: str
    source: str


# modes

def check_state(state: str) -> str:
    if not re.fullmatch(r"[01]{3}", state):
        raise ViewError(f"pin state {state!r} is not three bits of band1, band0 and lowgain")
    return state


def mode_name(state: str) -> str:
    check_state(state)
    gain = "low" if state[2] == "1" else "high"
    return f"{BANDS[state[:2]][0]}_{gain}"


def mode_label(state: str) -> str:
    check_state(state)
    gain = "low gain" if state[2] == "1" else "high gain"
    return f"{BANDS[state[:2]][1]}, {gain}"


# run folders

def bench_folder(folder, bench: str) -> Path:
    """The folder that holds a bench's raw files.

    Either that folder itself or the --out folder of `signoff sim` for one
    corner, whose raw files sit in spec/BENCH/CORNER.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise ViewError(f"run folder {folder} does not exist")
    if (folder / "spec").is_dir() and not (folder / "spec" / bench).is_dir():
        raise ViewError(f"{folder}: holds no run of bench {bench}")
    nested = sorted(path.parent for path in (folder / "spec" / bench).glob("*/run.sp"))
    if len(nested) > 1:
        corners = ", ".join(path.name for path in nested)
        raise ViewError(f"{folder}: holds runs of {bench} at several corners ({corners}), so name one")
    return nested[0] if nested else folder


def describe_run(folder) -> RunInfo:
    """Corner and netlist of one signoff run, from its run.sp and cells.spice."""
    folder = Path(folder)
    deck = folder / "run.sp"
    cells = folder / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise ViewError(f"{path}: file is missing, so the run's corner and netlist are unknown")

    # signoff names the process on the first line and the corner in the folder's name
    first = deck.read_text(errors="replace").splitlines()[:1]
    pattern = r"\* run at (\w+), (-?[\d.]+) V, (-?[\d.]+) C((?:, \w+ \w+)*)"
    match = re.fullmatch(pattern, first[0].strip()) if first else None
    if not match:
        raise ViewError(f"{deck}: first line is not '* run at PROCESS, VDD V, TEMP C'")

    sources = netlist_sources(cells.read_text(errors="replace"))
    if not sources:
        raise ViewError(f"{cells}: names no cell")
    parts = [f"{cell} extracted by {source}" if source else f"{cell} schematic" for cell, source in sources.items()]
    extracted = any(sources.values())

    return RunInfo(
        folder=folder,
        corner=folder.resolve().name,
        conditions=f"{match[1]}, {match[2]} V, {match[3]} C{match[4]}",
        netlist=", ".join(parts),
        source="extracted" if extracted else "schematic",
    )


# output load

@dataclass
class Load:
    """The load that a testbench puts from each output to ground."""
    capacitance: float
    resistance: float

    @property
    def bare(self) -> bool:
        # the sparams bench lifts the load to 1 aF and 1 Tohm
        return self.capacitance <= 1e-17 and self.resistance >= 1e9

    def describe(self) -> str:
        if self.bare:
            return "none"
        return f"{self.capacitance * 1e15:g} fF and {self.resistance / 1e3:g} kohm from each output to ground"

    def across_port(self) -> str:
        return f"{self.capacitance * 1e15 / 2:g} fF and {self.resistance * 2 / 1e3:g} kohm in parallel across port 2"


SUFFIXES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    # scaled in decimal, so that 150f reads as exactly 150e-15
    return float(Decimal(match[1]).scaleb(SUFFIXES.get(match[2], 0)))


def output_loads(deck) -> tuple[Load, Load]:
    """The mixer load that the fixture places in a run's deck, and what the deck's alter lines leave of it."""
    deck = Path(deck)
    try:
        text = deck.read_text(errors="replace")
    except FileNotFoundError:
        raise ViewError(f"{deck}: file is missing, so the output load is unknown") from None

    placed, altered = {}, {}
    for line in text.splitlines():
        change = re.match(r"\s*alter\s+([cr]load[pn])\s*=\s*(\S+)", line, re.IGNORECASE)
        element = re.match(r"\s*([cr]load[pn])\s+\S+\s+\S+\s+(\S+)", line, re.IGNORECASE)
        if not (change or element):
            continue
        name, value = (change or element)[1].lower(), (change or element)[2]
        try:
            (altered if change else placed)[name] = spice_number(value)
        except ValueError as error:
            raise ViewError(f"{deck}: {name}: {error}") from None

    missing = sorted({"cloadp", "cloadn", "rloadp", "rloadn"} - placed.keys())
    if missing:
        raise ViewError(f"{deck}: the mixer load has no {', '.join(missing)}")
    left = placed | altered
    for values in (placed, left):
        if values["cloadp"] != values["cloadn"] or values["rloadp"] != values["rloadn"]:
            raise ViewError(f"{deck}: the load on outp differs from the load on outn")
    return Load(placed["cloadp"], placed["rloadp"]), Load(left["cloadp"], left["rloadp"])


def add_output_load(frequency, s, load: Load, z0: float = 200.0):
    """S-parameters (points by 2 by 2) of a two-port with load added on each output.

    Port 2 is differential, so on a symmetric circuit the two outputs' loads
    act in series across it.
    """
    frequency = np.asarray(frequency, dtype=float)
    unit = np.eye(2)
    admittance = (unit - s) @ np.linalg.inv(unit + s) / z0
    admittance[:, 1, 1] += (1.0 / load.resistance + 2j * np.pi * frequency * load.capacitance) / 2.0
    return (unit - z0 * admittance) @ np.linalg.inv(unit + z0 * admittance)


# touchstone

LOAD_COMMENT = "output load: "


@dataclass
class Touchstone:
    path: Path
    frequency: np.ndarray
    s: np.ndarray
    z0: float
    comments: list[str]

    @property
    def load(self) -> str:
        found = [comment[len(LOAD_COMMENT):] for comment in self.comments if comment.startswith(LOAD_COMMENT)]
        if len(found) != 1:
            raise ViewError(f"{self.path}: holds {len(found)} '{LOAD_COMMENT.strip()}' comment lines, not one")
        return found[0]

    def rollett_k(self) -> np.ndarray:
        return np.atleast_1d(rollett_k(self.s[:, 0, 0], self.s[:, 0, 1], self.s[:, 1, 0], self.s[:, 1, 1]))


def write_touchstone(raw, path, z0: float = 200.0, comments=()) -> Path:
    """Writes the two-port of one ngspice sp raw file as a Touchstone 1.1 .s2p file."""
    plot = read_plot(raw, "frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2")
    frequency = plot.real("frequency")
    s11, s12, s21, s22 = (plot[name] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))

    if frequency.size == 0:
        raise ViewError(f"{raw}: the S-parameter plot has no points")
    if frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise ViewError(f"{raw}: vector 'frequency' does not rise monotonically from zero or above")
    if not z0 > 0:
        raise ViewError(f"reference impedance must be positive (got {z0})")

    lines = []
    for comment in comments:
        if "\n" in comment or "\r" in comment:
            raise ViewError(f"comment {comment[:40]!r} spans several lines")
        lines.append(f"! {comment}".rstrip())
    lines.append(f"# HZ S RI R {z0:g}")

    # a two-port's data line holds S11 S21 S12 S22, in that order
    for index, hertz in enumerate(frequency):
        values = (s11[index], s21[index], s12[index], s22[index])
        pairs = " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in values)
        lines.append(f"{hertz:.9e} {pairs}")

    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_touchstone(path) -> Touchstone:
    """Reads back a .s2p file in the form that write_touchstone gives."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ViewError(f"{path}: file is missing") from None

    comments, rows, z0 = [], [], None
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("!"):
            comments.append(line[1:].strip())
        elif line.startswith("#"):
            option = re.fullmatch(r"#\s*HZ\s+S\s+RI\s+R\s+(\S+)\s*", line, re.IGNORECASE)
            if not option or z0 is not None:
                raise ViewError(f"{path}: line {number}: option line {line!r} is not '# HZ S RI R Z0' or is repeated")
            z0 = float(option[1])
        elif line.strip():
            try:
                values = [float(word) for word in line.split()]
            except ValueError:
                values = []
            if len(values) != 9 or not all(np.isfinite(values)):
                raise ViewError(f"{path}: line {number} is not a frequency and four finite complex values")
            rows.append(values)
    if z0 is None or not rows:
        raise ViewError(f"{path}: no option line or no data")

    table = np.array(rows)
    pairs = table[:, 1::2] + 1j * table[:, 2::2]
    s = np.empty((len(rows), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = pairs.T
    return Touchstone(path, table[:, 0], s, z0, comments)


def touchstone_comments(state: str, info: RunInfo, raw, command: str, fixture: Load, load: Load,
                        z0: float = 200.0) -> list[str]:
    comments = [
        f"generated by {SCRIPT} with: {command}",
        f"Rasband with its external match, {mode_label(state)} (band1 band0 lowgain {state})",
        f"corner {info.corner} ({info.conditions}), {info.netlist}",
        f"port 1 between mp and mn, port 2 between outp and outn, both differential and {z0:g} ohm",
        f"{LOAD_COMMENT}{load.describe()}",
    ]
    if load.bare:
        comments += [
            f"the testbench's mixer load ({fixture.describe()}) is lifted, so K and S11 differ from the",
            f"datasheet's figures, which that load gives back when placed as {fixture.across_port()}",
        ]
    comments.append(f"simulated by benches/sparams.spice into {raw}")
    return comments


def write_touchstones(run, out, states=STATES, command: str = "", z0: float = 200.0) -> list[Path]:
    folder = bench_folder(run, "sparams")
    info = describe_run(folder)
    fixture, load = output_loads(folder / "run.sp")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    written = []
    for state in states:
        raw = folder / f"sp_{check_state(state)}.raw"
        path = out / f"rasband_{mode_name(state)}_{info.corner}.s2p"
        comments = touchstone_comments(state, info, raw, command, fixture, load, z0)
        written.append(write_touchstone(raw, path, z0, comments))
    return written


# curves

def _ac_plot(folder: Path, state: str):
    return read_plot(folder / f"ac_{state}.raw", "frequency", "v(outp)", "v(outn)", "v(mp)", "v(mn)")


def gain_db(folder, state: str):
    plot = _ac_plot(Path(folder), state)
    ratio = (plot["v(outp)"] - plot["v(outn)"]) / (plot["v(mp)"] - plot["v(mn)"])
    return plot.real("frequency"), 20.0 * np.log10(np.abs(ratio))


def s11_db(folder, state: str):
    # the source is ac 1 through 200 ohm, so the incident wave at mp-mn is 0.5
    plot = _ac_plot(Path(folder), state)
    reflection = 2.0 * (plot["v(mp)"] - plot["v(mn)"]) - 1.0
    return plot.real("frequency"), 20.0 * np.log10(np.abs(reflection))


def noise_figure(folder, state: str):
    plot = read_plot(Path(folder) / f"noise_{state}.raw", "frequency", "inoise_spectrum")
    frequency, density = plot.real("frequency"), plot.real("inoise_spectrum")
    try:
        return frequency, np.atleast_1d(noise_figure_db(density))
    except MeasureError as error:
        raise ViewError(f"{plot.path}: vector 'inoise_spectrum': {error}") from None


def rollett_k_curve(folder, state: str):
    plot = read_plot(Path(folder) / f"sp_{state}.raw", "frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2")
    try:
        k = rollett_k(plot["s_1_1"], plot["s_1_2"], plot["s_2_1"], plot["s_2_2"])
    except MeasureError as error:
        raise ViewError(f"{plot.path}: {error}") from None
    return plot.real("frequency"), np.atleast_1d(k)


# plots

def _resolve(runs: dict, bench: str) -> dict:
    if not runs:
        raise ViewError(f"no {bench} run was given")
    if len(runs) > len(LINE_STYLES):
        raise ViewError(f"at most {len(LINE_STYLES)} corners fit one plot (got {len(runs)})")
    return {corner: bench_folder(folder, bench) for corner, folder in runs.items()}


def _figure() -> Figure:
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    return figure


def _provenance(folder) -> str:
    try:
        info = describe_run(folder)
    except ViewError:
        return str(folder)
    return f"{folder} ({info.corner}, {info.netlist})"


def _save(figure, out, runs) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    described = "; ".join(f"{label}: {_provenance(folder)}" for label, folder in runs.items())
    metadata = {"Software": SCRIPT, "Description": described, "Corners": ", ".join(runs)}
    figure.savefig(out, dpi=DPI, metadata=metadata)
    if not out.is_file() or out.stat().st_size == 0:
        raise ViewError(f"{out}: nothing was written")
    return out


def _mode_panels(runs: dict, out, curve, ylabel: str, states, log_frequency=False,
                 limit=None, bottom=None, top=None) -> Path:
    """Two panels, high gain and low gain, with one colour a band and one line style a corner."""
    states = [check_state(state) for state in states]
    figure = _figure()
    axes = figure.subplots(1, 2, sharey=True)
    panels = {"0": axes[0], "1": axes[1]}
    axes[0].set_title("high gain", fontsize=11)
    axes[1].set_title("low gain", fontsize=11)

    for style, (corner, folder) in zip(LINE_STYLES, runs.items()):
        for state in states:
            frequency, values = curve(folder, state)
            panels[state[2]].plot(frequency / 1e9, values, linestyle=style,
                                  color=BANDS[state[:2]][2], linewidth=1.4)

    for axis in axes:
        axis.grid(True, alpha=0.35)
        axis.set_xlabel("frequency (GHz)")
        if log_frequency:
            axis.set_xscale("log")
        if limit is not None:
            axis.axhline(limit, color="black", linewidth=0.8)
    axes[0].set_ylim(bottom=bottom, top=top)
    for lowgain in ("0", "1"):
        if not any(state[2] == lowgain for state in states):
            panels[lowgain].set_visible(False)
    visible = [axis for axis in axes if axis.get_visible()]
    visible[0].set_ylabel(ylabel)

    bands = [code for code in BANDS if any(state[:2] == code for state in states)]
    _legend(figure, bands, runs, 4)
    return _save(figure, out, runs)


def _legend(figure, bands, runs, columns: int):
    """One legend below the panels: a colour for each band, a line style for each run."""
    handles = [Line2D([], [], color=BANDS[code][2], linewidth=2) for code in bands]
    labels = [BANDS[code][1] for code in bands]
    handles += [Line2D([], [], color="black", linestyle=style, linewidth=1.4)
                for style, _ in zip(LINE_STYLES, runs)]
    labels += list(runs)
    figure.legend(handles, labels, loc="outside lower center", ncol=min(len(labels), columns),
                  frameon=False, fontsize=9)


def plot_gain(runs: dict, out, states=STATES) -> Path:
    """Voltage gain against frequency from curves runs, a dict of corner name to run folder."""
    return _mode_panels(_resolve(runs, "curves"), out, gain_db, "gain (dB)", states)


def plot_s11(runs: dict, out, states=STATES) -> Path:
    # the deep nulls at tt would squeeze the corners, so the axis stops at -30 dB
    return _mode_panels(_resolve(runs, "curves"), out, s11_db, "differential S11 (dB)", states,
                        bottom=-30.0)


def plot_noise_figure(runs: dict, out, states=STATES) -> Path:
    return _mode_panels(_resolve(runs, "curves"), out, noise_figure, "noise figure (dB)", states)


def plot_stability(runs: dict, out, states=STATES) -> Path:
    """Rollett K against frequency from stability runs, a dict of corner name to run folder."""
    # K reaches 1e5 at 0.1 GHz, so the axis is cut where the margin to 1 is still visible
    return _mode_panels(_resolve(runs, "stability"), out, rollett_k_curve, "Rollett K", states,
                        log_frequency=True, limit=1.0, bottom=0.0, top=5.0)


def p1db_settings(config=CONFIG):
    """Frequency, input powers, window and output vector of the p1db bench, from its post line."""
    try:
        benches = load_config(Path(config)).get("bench", [])
    except CrossingsError as error:
        raise ViewError(str(error)) from None
    lines = [bench.get("post", "") for bench in benches if bench.get("name") == "p1db"]
    if len(lines) != 1 or not lines[0]:
        raise ViewError(f"{config}: bench p1db has no post line")
    words = shlex.split(lines[0])
    if words[:4] != ["python3", "-m", "rasband.post", "p1db"]:
        raise ViewError(f"{config}: the post line of bench p1db is not python3 -m rasband.post p1db")

    # argparse prints its own message and exits on a bad line
    try:
        return parse_arguments(words[3:])
    except SystemExit:
        raise ViewError(f"{config}: the post line of bench p1db does not parse") from None


def compression_steps(folder, settings) -> list[tuple[float, float]]:
    """(input power in dBm, differential output amplitude in V) for each p1db_<k>.raw."""
    steps = []
    for step, power in enumerate(settings.pin):
        plot = read_plot(Path(folder) / f"p1db_{step}.raw", "time", settings.node)
        time, signal = plot.real("time"), plot.real(settings.node)
        try:
            amplitude = fundamental_amplitude(time, signal, settings.freq, settings.window)
        except MeasureError as error:
            raise ViewError(f"{plot.path}: vector '{settings.node}': {error}") from None
        steps.append((float(power), amplitude))
    return steps


def gain_change_curve(power_in, change, points=24):
    """The gain change between steps, drawn with the rule of compression_point (loss linear in mW)."""
    loss = 1.0 - 10.0 ** (np.asarray(change) / 20.0)
    milliwatts = 10.0 ** (np.asarray(power_in) / 10.0)
    fraction = np.linspace(0.0, 1.0, points)
    dense_power, dense_change = [], []
    for index in range(len(milliwatts) - 1):
        between = milliwatts[index] + fraction * (milliwatts[index + 1] - milliwatts[index])
        lost = loss[index] + fraction * (loss[index + 1] - loss[index])
        dense_power.append(10.0 * np.log10(between))
        dense_change.append(20.0 * np.log10(1.0 - lost))
    return np.concatenate(dense_power), np.concatenate(dense_change)


def plot_compression(runs: dict, out, settings=None, load=4000.0) -> Path:
    """Output power and gain change against available input power, one colour a corner.

    runs maps each corner to its p1db run, and settings are those of the p1db
    post line (by default the one in signoff/rasband.toml). load is the
    differential resistance across outp and outn (the testbench's 2 kohm on
    each side in series).
    """
    settings = settings or p1db_settings()
    folders = {corner: bench_folder(folder, "p1db") for corner, folder in runs.items()}
    if not folders:
        raise ViewError("no p1db run to plot")
    figure = _figure()
    axes = figure.subplots(1, 2)
    colours = [f"C{index}" for index in range(len(folders))]

    for colour, (corner, folder) in zip(colours, folders.items()):
        steps = compression_steps(folder, settings)
        power_in = np.array([power for power, _ in steps])
        amplitude = np.array([value for _, value in steps])
        if np.any(amplitude <= 0):
            raise ViewError(f"{folder}: an output amplitude is zero")
        order = np.argsort(power_in)
        power_in, amplitude = power_in[order], amplitude[order]
        try:
            p1db = compression_point(steps)
        except MeasureError as error:
            raise ViewError(f"{folder}: {error}") from None

        power_out = 10.0 * np.log10(amplitude**2 / (2.0 * load) / 1e-3)
        change = power_out - power_in - (power_out[0] - power_in[0])
        label = f"{corner}, {p1db:.1f} dBm"
        axes[0].plot(power_in, power_out, marker="o", markersize=3, color=colour, linewidth=1.4, label=label)
        axes[1].plot(*gain_change_curve(power_in, change), color=colour, linewidth=1.4)
        axes[1].plot(power_in, change, marker="o", markersize=3, color=colour, linestyle="none")
        axes[1].plot([p1db], [-1.0], marker="x", markersize=7, color=colour)

    axes[0].set_ylabel(f"output power into {load / 1e3:g} kΩ differential (dBm)")
    axes[1].axhline(-1.0, color="gray", linestyle="--", linewidth=1)
    axes[1].set_ylabel("gain change (dB)")
    for axis in axes:
        axis.set_xlabel(f"available input power at {settings.freq / 1e9:g} GHz (dBm)")
        axis.grid(True, alpha=0.35)
    figure.legend(loc="outside lower center", ncol=min(len(folders), 3), frameon=False, fontsize=9)
    return _save(figure, out, folders)


# temperature

TEMPERATURES = (-40.0, 27.0, 85.0)
TEMPERATURE_CODES = ("11", "01", "00")
TEMPERATURE_RUN = "signoff sim signoff/rasband.toml ac power --corner tt,slow_hot,fast_hot --at temp=-40,27,85"
SIGNOFF_RUN = "signoff run signoff/rasband.toml"


@dataclass
class TemperaturePoint:
    corner: str
    temperature: float
    noise_figure: dict[str, float]
    gain: dict[str, float]
    power: float


def temperature_figures(run, signoff) -> dict[str, list[TemperaturePoint]]:
    """Noise figure, gain (by band short name) and supply power at each corner and temperature.

    run is the --out folder of the ac and power run at --at temp, whose
    values.csv gives gain and power, and signoff the folder of the sign-off
    run, whose noise_temperature bench gives the noise figures.
    """
    path = Path(run) / "spec" / "values.csv"
    try:
        values = read_value_table(path)
    except CrossingsError as error:
        raise ViewError(f"{error}; run {TEMPERATURE_RUN} --out {run}") from None

    found: dict[str, dict[float, dict[str, float]]] = {}
    for (row, where), value in values.items():
        match = re.fullmatch(r"(\w+) temp=([-+\d.eE]+)", where)
        if not match:
            raise ViewError(f"{path}: row {row} is at {where!r}, not at 'CORNER temp=T', "
                            "so the file is not from a run at --at temp")
        found.setdefault(match[1], {}).setdefault(float(match[2]), {})[row] = value.number
    if not found:
        raise ViewError(f"{path}: holds no values")

    bands = [BANDS[code][0] for code in TEMPERATURE_CODES]
    table = {}
    for corner, by_temperature in found.items():
        folder = Path(signoff) / "spec" / "noise_temperature" / corner
        if not folder.is_dir():
            raise ViewError(f"{folder}: no run of noise_temperature at {corner}; run {SIGNOFF_RUN}")
        noise = log_figures(folder)

        points = []
        for temperature in TEMPERATURES:
            rows = by_temperature.get(temperature)
            if rows is None:
                raise ViewError(f"{path}: no values at {corner} and {temperature:g} C")
            wanted = [f"gain_{band}" for band in bands] + ["power"]
            missing = [name for name in wanted if name not in rows]
            if missing:
                raise ViewError(f"{path}: no {', '.join(missing)} at {corner} and {temperature:g} C")
            names = {band: f"nf_{band}_{temperature_label(temperature)}_db" for band in bands}
            missing = [name for name in names.values() if name not in noise]
            if missing:
                raise ViewError(f"{folder}: the logs hold no {', '.join(missing)}")
            points.append(TemperaturePoint(
                corner, temperature,
                {band: noise[name] for band, name in names.items()},
                {band: rows[f"gain_{band}"] for band in bands},
                rows["power"],
            ))
        table[corner] = points
    return table


def plot_temperature(table: dict, out, runs: dict) -> Path:
    """Noise figure, gain and supply power against temperature, one line style a corner."""
    if len(table) > len(LINE_STYLES):
        raise ViewError(f"at most {len(LINE_STYLES)} corners fit one plot (got {len(table)})")
    figure = _figure()
    axes = figure.subplots(1, 3)

    for style, (corner, points) in zip(LINE_STYLES, table.items()):
        temperature = [point.temperature for point in points]
        for code in TEMPERATURE_CODES:
            band, _, colour = BANDS[code]
            axes[0].plot(temperature, [point.noise_figure[band] for point in points], linestyle=style,
                         color=colour, marker="o", markersize=3, linewidth=1.4)
            axes[1].plot(temperature, [point.gain[band] for point in points], linestyle=style,
                         color=colour, marker="o", markersize=3, linewidth=1.4)
        axes[2].plot(temperature, [point.power for point in points], linestyle=style, color="black",
                     marker="o", markersize=3, linewidth=1.4)

    for axis, label in zip(axes, ("noise figure (dB)", "high-gain gain (dB)", "supply power (mW)")):
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel(label)
        axis.set_xticks(TEMPERATURES)
        axis.grid(True, alpha=0.35)

    _legend(figure, TEMPERATURE_CODES, table, 6)
    return _save(figure, out, runs)


# command line

def _pair(text: str) -> tuple[str, str]:
    corner, equals, folder = text.partition("=")
    if not equals or not re.fullmatch(r"\w+", corner) or not folder:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=FOLDER")
    return corner, folder


def _states(text: str) -> list[str]:
    states = [item.strip() for item in text.split(",")]
    for state in states:
        if not re.fullmatch(r"[01]{3}", state):
            raise argparse.ArgumentTypeError(f"state {state!r} is not three bits")
    return states


def _runs(pairs) -> dict:
    runs = {}
    for corner, folder in pairs or []:
        if corner in runs:
            raise ViewError(f"corner {corner} is given twice")
        runs[corner] = folder
    return runs


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="python3 -m rasband.views",
        description="Touchstone files and datasheet plots from Rasband's run folders.",
    )
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")

    sub = kinds.add_parser(
        "touchstone",
        help="one .s2p file a pin state from a sparams run",
        description=(
            "Writes rasband_<mode>_<corner>.s2p into OUT for every sp_<state>.raw of a "
            "sparams run. RUN is the folder of the raw files or the --out folder of "
            "signoff sim."
        ),
    )
    sub.add_argument("run", metavar="RUN")
    sub.add_argument("out", metavar="OUT")
    sub.add_argument("--states", type=_states, default=list(STATES), help="pin states (default: all eight)")
    sub.add_argument("--z0", type=float, default=200.0, help="port reference in ohm (default 200)")

    sub = kinds.add_parser(
        "plots",
        help="gain, S11, noise figure, compression, K and temperature plots",
        description=(
            "Writes gain.png, s11.png and noise_figure.png from the curves runs, "
            "compression.png from the p1db runs, stability.png from the stability runs and "
            "temperature.png from an ac and power run at --at temp with the noise_temperature runs "
            "into OUT. Each run is the folder of the raw files or the --out folder of "
            "signoff sim, and the first corner named is drawn solid."
        ),
    )
    sub.add_argument("out", metavar="OUT")
    sub.add_argument("--curves", type=_pair, action="append", metavar="CORNER=FOLDER")
    sub.add_argument("--p1db", type=_pair, action="append", metavar="CORNER=FOLDER")
    sub.add_argument("--stability", type=_pair, action="append", metavar="CORNER=FOLDER")
    sub.add_argument("--temperature", metavar="FOLDER", help="--out folder of the ac and power run at --at temp")
    sub.add_argument("--noise-temperature", metavar="FOLDER",
                     help="sign-off run folder that holds the noise_temperature runs")
    sub.add_argument("--states", type=_states, default=list(STATES), help="pin states (default: all eight)")
    return parser


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    args = _parser().parse_args(argv)
    command = shlex.join(["python3", "-m", "rasband.views", *argv])
    try:
        if args.kind == "touchstone":
            written = write_touchstones(args.run, args.out, args.states, command, args.z0)
        else:
            curves = _runs(args.curves)
            stability = _runs(args.stability)
            p1db = _runs(args.p1db)
            if not (curves or stability or p1db or args.temperature):
                raise ViewError("name at least one of --curves, --p1db, --stability and --temperature")
            if bool(args.temperature) != bool(args.noise_temperature):
                raise ViewError("--temperature and --noise-temperature go together")
            out = Path(args.out)
            written = []
            if curves:
                written.append(plot_gain(curves, out / "gain.png", args.states))
                written.append(plot_s11(curves, out / "s11.png", args.states))
                written.append(plot_noise_figure(curves, out / "noise_figure.png", args.states))
            if p1db:
                written.append(plot_compression(p1db, out / "compression.png"))
            if stability:
                written.append(plot_stability(stability, out / "stability.png", args.states))
            if args.temperature:
                table = temperature_figures(args.temperature, args.noise_temperature)
                runs = {corner: Path(args.noise_temperature) / "spec" / "noise_temperature" / corner
                        for corner in table}
                written.append(plot_temperature(table, out / "temperature.png", runs))
    except (ViewError, RawError, MeasureError, OSError) as error:
        print(f"rasband.views {args.kind}: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
