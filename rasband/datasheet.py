import argparse
import csv
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from PIL import Image

from rasband import fit, model, post, twotone, views
from rasband.crossings import CrossingsError, load_config, number
from rasband.measure import MeasureError
from rasband.raw import RawError
from rasband.table import figures as log_figures
from rasband.table import netlist_sources

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "rasband.toml"
MAIN_RUN = "signoff run signoff/rasband.toml"
CORE_RUN = "signoff run signoff/rasband_core.toml"
BIAS_RUN = "signoff run signoff/rasband_bias.toml"
MODEL_RUN = "signoff sim signoff/rasband.toml model --out build/model/run"
VIEWS_RUN = "signoff sim signoff/rasband.toml curves sparams levels --out build/datasheet/views"
STRESS_RUN = "signoff sim signoff/rasband.toml stress --schematic --corner tt,fast_cold,fast_hot --out build/datasheet/stress"
P1DB_RUN = "signoff sim signoff/rasband.toml p1db --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --out build/datasheet/p1db"
TEMPERATURE_RUN = f"{views.TEMPERATURE_RUN} --out build/datasheet/temperature"
POWER_POPULATION_RUN = ("signoff sim signoff/rasband.toml power --corner fast_hot --samples 30 "
                        "--out build/datasheet/power_population")
TOUCHSTONE_CORNER = "tt"
PLOTS = (
    ("gain.png", "High-gain and low-gain voltage gain of every band"),
    ("s11.png", "Differential S11 at the match input"),
    ("noise_figure.png", "Noise figure referred to the 200 ohm source"),
    ("compression.png", "Compression at 2.1 GHz, 2.1 GHz band, high gain"),
    ("stability.png", "Rollett K of every pin state, with the mixer load"),
)
CENTRES = {"11": 1.8e9, "01": 1.9e9, "00": 2.1e9, "10": 1.97e9}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    about: str
    stretch: bool
    config: str
    samples: int = 0
    statistic: str = ""
    corners: tuple[str, ...] = ()

    @property
    def limit(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"

    def margin(self, value: float) -> float:
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


def read_toml(path: Path) -> dict:
    try:
        return load_config(path)
    except CrossingsError as error:
        raise DatasheetError(str(error)) from None


def config_corners(path: Path = CONFIG) -> list[dict]:
    """The corners of the configuration, in its order."""
    corners = read_toml(path).get("corner", [])
    if not corners:
        raise DatasheetError(f"{path}: names no corners")
    return corners


def corner_names(path: Path = CONFIG) -> list[str]:
    return [corner["name"] for corner in config_corners(path)]


def corner_conditions(corner: dict) -> str:
    res, cap = corner.get("res", "nominal"), corner.get("cap", "nominal")
    passives = f"{res} resistors and capacitors" if res == cap else f"{res} resistors, {cap} capacitors"
    return f"{corner['process']}, {corner['vdd']:g} V, {passives}"


def plot_corners(path: Path) -> list[str]:
    """The corners that a plot of rasband.views carries, from its own metadata."""
    with Image.open(path) as image:
        text = image.text.get("Corners")
    if not text:
        raise DatasheetError(f"{path}: names no corners; draw it again with python3 -m rasband.views plots")
    return [name.strip() for name in text.split(",")]


def shown(path: Path) -> Path:
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def sentence_list(items: list[str]) -> str:
    return ", ".join(items[:-1]) + f" and {items[-1]}" if len(items) > 1 else "".join(items)


def read_rows(path: Path) -> list[Row]:
    rows = []
    abouts = {}
    for entry in read_toml(path).get("spec", []):
        about = entry.get("about") or abouts.get(entry["figure"], "")
        if entry.get("corners") == ["tt"] and not entry.get("about"):
            about = f"{about}, at tt" if about else "at tt"
        abouts.setdefault(entry["figure"], about)
        rows.append(Row(
            entry["name"], entry["figure"], entry.get("unit", ""), entry.get("min"), entry.get("max"),
            about, bool(entry.get("stretch", False)), path.stem, int(entry.get("samples", 0)),
            entry.get("statistic", ""), tuple(entry.get("corners", ())),
        ))
    return rows


def value_lines(path: Path):
    """Each line of a values.csv as its line number, row, where and value."""
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file is missing; run {MAIN_RUN} first") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: not a values.csv of signoff")
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}: line {line_number} has {len(fields)} fields")
        row, where, value = fields[:3]
        try:
            yield line_number, row, where, float(value)
        except ValueError:
            raise DatasheetError(f"{path}: line {line_number}: {value!r} is not a number") from None


def read_values(path: Path) -> dict[str, dict[str, list[float]]]:
    """Row name to corner to values (one a sample for mismatch rows)."""
    values = {}
    for _, row, where, value in value_lines(path):
        corner = where.split(" sample ")[0]
        values.setdefault(row, {}).setdefault(corner, []).append(value)
    return values


def run_figures(folder: Path) -> dict[str, float]:
    found = log_figures(folder)
    if not found:
        raise DatasheetError(f"{folder}: no figures in its logs")
    return found


# the blocks that are drawn; the coils alone stay lumped models
DRAWN = ("rasband_core", "rasband_bias")


def extracted(folder: Path) -> str | None:
    """Who extracted the drawn blocks of a run, or None where any of them ran as its schematic."""
    cells = folder / "cells.spice"
    if not cells.exists():
        return None
    sources = netlist_sources(cells.read_text(errors="replace"))
    found = {sources[cell] for cell in DRAWN if cell in sources}
    if not found or None in found:
        return None
    return " and ".join(sorted(found))


def pending_rows(path: Path) -> dict[str, str]:
    rows = {}
    for line in path.read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.count(":") == 2:
            rows[key.split(":")[2]] = reason.strip()
    return rows


def worst(row: Row, by_corner: dict[str, list[float]]) -> tuple[float, str]:
    candidates = [(value, corner) for corner, values in by_corner.items() for value in values]
    return min(candidates, key=lambda item: row.margin(item[0]))


def table(header: list[str], lines: list[list[str]]) -> list[str]:
    out = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return out


def entries(deck: Path, variable: str) -> list[str]:
    text = deck.read_text()
    block = re.search(rf"^set {variable} = \(\n(.*?)^\+ \)", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise DatasheetError(f"{deck}: no list {variable}")
    return [line[1:].split()[0] for line in block[1].splitlines() if line.startswith("+ ")]


def spec_section(args, lines):
    rows = [row for name in ("rasband", *DRAWN) for row in read_rows(ROOT / "signoff" / f"{name}.toml")]
    values = read_values(args.signoff / "rasband" / "spec" / "values.csv")
    for block in DRAWN:
        block_values = args.signoff / block / "spec" / "values.csv"
        if block_values.exists():
            values.update(read_values(block_values))
    model_values = read_values(args.model / "spec" / "values.csv")
    pending = pending_rows(ROOT / "signoff" / "pending")
    blocks_extracted = extracted(args.signoff / "rasband" / "spec" / "ac" / "tt")

    lines += [
        "## Specification",
        "",
        "Every row of the specification, at tt and at its worst corner, with the limit and the margin "
        "that the worst corner leaves. The rows come from the last sign-off runs "
        f"(`{MAIN_RUN}`, `{CORE_RUN}` and `{BIAS_RUN}`). A mismatch row gives the worst of its 30 samples. "
        "Rows of the model come from the model's own run where the sign-off run holds none "
        f"(`{MODEL_RUN}`). Stretch rows are marked, and gate nothing.",
        "",
    ]
    if blocks_extracted:
        lines += [
            "The netlist column gives what was simulated. \"Extracted\" means that both drawn blocks, "
            f"rasband_core and rasband_bias, were simulated as extracted from their layouts by {blocks_extracted}, "
            "with the coils as lumped models.",
            "",
        ]
    body = []
    for row in rows:
        source = values if row.name in values else model_values
        by_corner = source.get(row.name)
        label = "model" if row.figure.startswith("model.") else ("extracted" if blocks_extracted else "schematic")
        name = row.name + (" (stretch)" if row.stretch else "")
        if not by_corner:
            reason = pending.get(row.name, "no value in the last runs")
            body.append([name, row.about, row.limit, "", "", "", "", f"pending: {reason}"])
            continue
        typical = by_corner.get("tt")
        typical_text = number(worst(row, {"tt": typical})[0]) if typical else "not run"
        value, corner = worst(row, by_corner)
        margin = row.margin(value)
        state = "" if margin >= 0 else " (unmet)"
        body.append([name, row.about, row.limit, typical_text, number(value), corner,
                     number(margin) + state, label])
    lines += table(["Row", "What", "Limit", "tt", "Worst", "Corner", "Margin", "Netlist"], body)
    lines.append("")

    report = args.signoff / "rasband" / "report.json"
    if report.exists():
        verdict = json.loads(report.read_text()).get("verdict", "unknown")
        lines += [f"The last `{MAIN_RUN}` ended with the verdict {verdict}.", ""]
    return values


# pin, function, the figure that the levels bench follows and its tolerance
CONTROL_PINS = (
    ("band0", "tank code, low bit", "peak frequency", "0.5 %"),
    ("band1", "tank code, high bit", "peak frequency", "0.5 %"),
    ("lowgain", "low-gain mode when high", "gain at 2.1 GHz", "0.1 dB"),
)


@dataclass
class Level:
    """One side of a control pin at one corner, as the levels bench found it."""
    volts: float | None
    settled: bool

    @property
    def usable(self) -> bool:
        return self.volts is not None and self.settled


def pin_level(figures: dict[str, float], pin: str, side: str, where: Path) -> Level:
    """The low or high level of a pin from one levels run; a run that gives neither a level nor its absence fails."""
    key, rail = ("low_max", "0") if side == "low" else ("high_min", "vdd")
    settled = figures.get(f"{pin}_settled_at_{rail}")
    volts = figures.get(f"{pin}_{key}_v")
    unresolved = figures.get(f"{pin}_{key}_unresolved")
    if settled is None or (volts is None) == (unresolved is None):
        raise DatasheetError(f"{where}: the levels run gives no {side} level of {pin} and no reason")
    return Level(volts, settled == 1)


def floor_to(value: float, step: float) -> float:
    return np.floor(value / step + 1e-9) * step


def ceil_to(value: float, step: float) -> float:
    return np.ceil(value / step - 1e-9) * step


def level_text(volts: float, supply: float, side: str) -> str:
    """A level in volts and as a fraction of the supply, each rounded toward the side that holds."""
    rounding = floor_to if side == "low" else ceil_to
    return f"{rounding(volts, 0.01):.2f} V ({rounding(volts / supply, 0.01):.2f} vdd)"


def unsettled_text(pin: str, side: str, supply: float, levels: dict[str, Level], quantity: str,
                   tolerance: str) -> str:
    """Why a pin has no settled level at one supply, from the corners where it has none."""
    rail = "vss" if side == "low" else "the supply"
    text = [f"At {supply:g} V the {pin} pin has no settled {side} level."]
    returning = [name for name, level in levels.items() if level.volts is None]
    if returning:
        text.append(f"At {sentence_list(returning)} its {quantity} leaves the {tolerance} band around its value "
                    f"with the pin at {rail} and comes back into it, so no single level divides the modes.")
    moving = {name: level.volts for name, level in levels.items() if level.volts is not None}
    if moving:
        near, driven = ("below", "5 %") if side == "low" else ("above", "95 %")
        volts = sentence_list([f"{value:.3f}" for value in moving.values()])
        fractions = sentence_list([f"{value / supply:.3f}" for value in moving.values()])
        subject = f"its {quantity}" if not returning else "it"
        text.append(f"At {sentence_list(list(moving))} {subject} is within {tolerance} of its value with the pin "
                    f"at {rail} only {near} {volts} V ({fractions} vdd), and with the pin driven to {driven} of the "
                    f"supply it is still more than {tolerance} away, so the mode depends on how close to {rail} "
                    "the pin is driven.")
    text.append(f"Drive the pin to {rail} there.")
    return " ".join(text)


def pins_section(args, lines):
    levels_folder = args.views / "spec" / "levels"
    corners = config_corners()
    found = {}
    for corner in corners:
        folder = levels_folder / corner["name"]
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no run of the levels bench at {corner['name']}; run {VIEWS_RUN}")
        found[corner["name"]] = run_figures(folder)
    supplies = {}
    for corner in corners:
        supplies.setdefault(float(corner["vdd"]), []).append(corner["name"])
    supplies = dict(sorted(supplies.items()))

    lines += ["## Pins", ""]
    body = [
        ["inp, inn", "RF input", "biased inside through about 10 kohm from the bias mirror; AC-couple through the external match"],
        ["outp, outn", "RF output", "AC-coupled inside through the divider's series MIM and held at 0 V DC"],
        ["vdd, vss", "supply", f"{min(supplies):g} to {max(supplies):g} V"],
    ]
    for pin, function, _, _ in CONTROL_PINS:
        currents = [figures.get(f"{pin}_current_ua") for figures in found.values()]
        if None in currents:
            raise DatasheetError(f"{levels_folder}: a levels run gives no current of {pin}")
        body.append([pin, function, f"levels below; draws up to {max(currents):.1f} uA when high; open reads low"])
    lines += table(["Pin", "Function", "Notes"], body)
    lines += [
        "",
        "### Control levels",
        "",
        "The control pins drive the switch gates through resistors, with no logic and no hysteresis, so their "
        "levels move with the supply. A pin reads low below its low level and high above its high level. Each level "
        "below holds at every corner of its supply, in volts and as a fraction of that supply, and is rounded "
        "toward the side that holds. The levels come from the levels bench on the extracted blocks at "
        f"{sentence_list(list(found))} (`{VIEWS_RUN}`).",
        "",
    ]

    body = []
    notes = []
    for pin, _, quantity, tolerance in CONTROL_PINS:
        for supply, names in supplies.items():
            cells = []
            for side in ("low", "high"):
                levels = {name: pin_level(found[name], pin, side, levels_folder / name) for name in names}
                unsettled = [(name, level) for name, level in levels.items() if not level.usable]
                if unsettled:
                    cells.append("not settled")
                    notes.append(unsettled_text(pin, side, supply, dict(unsettled), quantity, tolerance))
                    continue
                volts = [level.volts for level in levels.values()]
                cells.append(level_text(min(volts) if side == "low" else max(volts), supply, side))
            body.append([pin, f"{supply:g} V", ", ".join(names)] + cells)
    lines += table(["Pin", "Supply", "Corners", "Low below", "High above"], body)
    lines.append("")
    for note in notes:
        lines += [note, ""]

    reversals = []
    for supply, names in supplies.items():
        steps = [found[name].get("lowgain_reversal_db") for name in names]
        if None in steps:
            raise DatasheetError(f"{levels_folder}: a levels run at {supply:g} V gives no lowgain_reversal_db")
        if max(steps) > 0:
            reversals.append(f"{max(steps):.2f} dB at {supply:g} V")
    if reversals:
        reversal = ("On the way between the modes the gain steps back against the direction of the change by up "
                    f"to {sentence_list(reversals)}.")
    else:
        reversal = "The gain moves between the modes without stepping back."
    lines += [
        "A lowgain pin held between its levels gives a gain between the two modes, "
        f"{number(found['tt']['gain_mid_lowgain_db'])} dB at half the supply at tt, so a control pin must be "
        f"driven to a full level. {reversal}",
        "",
        "A level is settled where the figure stays within 0.1 dB of the mode's gain at 2.1 GHz for lowgain, "
        "and within 0.5 % of the band's peak frequency for band0 and band1, the modes being those with the "
        "pin at vss and at the supply.",
        "",
        "| band1 | band0 | Tank |",
        "| --- | --- | --- |",
        "| 0 | 0 | 2.1 GHz |",
        "| 0 | 1 | 1.9 GHz |",
        "| 1 | 1 | 1.8 GHz |",
        "| 1 | 0 | spare, near 1.97 GHz |",
        "",
    ]


def match_section(args, lines):
    sweep_log = args.model / "spec" / "model" / "tt" / "transistors" / "sweep.log"
    text = sweep_log.read_text() if sweep_log.exists() else ""
    found = re.findall(r"^match:\s*(.+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{sweep_log}: the match line of the model run is missing")
    source, shunt_l, shunt_r, series_c, series_r = (float(item) for item in found[0].split())
    fixture, _ = views.output_loads(ROOT / "benches" / "fixture.spice")
    lines += [
        "## Match and load",
        "",
        "Every figure holds with the one external match below, the same in every mode, and with the load "
        "that stands for the passive mixer. The values are those that the model run simulated.",
        "",
    ]
    lines += table(["Part", "Value"], [
        ["Source", f"{source:g} ohm differential"],
        ["Shunt inductor across the match input", f"{shunt_l * 1e9:g} nH with {shunt_r:.2f} ohm in series (Q 40 at 2 GHz)"],
        ["Series capacitor in each leg", f"{series_c * 1e12:g} pF with {series_r:.3f} ohm in series (Q 40 at 2 GHz)"],
        ["Load on each output", f"{fixture.capacitance * 1e15:g} fF and {fixture.resistance / 1e3:g} kohm to ground"],
        ["Tank coils (part of the IP, outside the core)", "6 nH, Q 8 at 2 GHz and 27 C"],
    ])
    lines.append("")


def power_area_section(args, values, lines):
    folder = args.signoff / "rasband" / "spec" / "power"
    corners = {corner["name"]: corner for corner in config_corners()}
    power = {name: run_figures(folder / name) for name in corners if (folder / name).is_dir()}
    if "tt" not in power:
        raise DatasheetError(f"{folder / 'tt'}: no run of the power bench at tt; run {MAIN_RUN}")
    lines += ["## Supply power and area", ""]
    body = [[mode] + [number(figures[f"power_{key}_mw"]) for figures in power.values()] for mode, key in (
        ("1.8 GHz band, high gain", "1g8"), ("1.9 GHz band, high gain", "1g9"),
        ("2.1 GHz band, high gain", "2g1"), ("2.1 GHz band, low gain", "low"))]
    lines += table(["Mode"] + [f"Power at {name} (mW)" for name in power], body)
    areas = {}
    for cell, run in (("rasband_core", CORE_RUN), ("rasband_bias", BIAS_RUN)):
        report = args.signoff / cell / "report.json"
        area = json.loads(report.read_text()).get("figures", {}).get(f"{cell}.area_um2") if report.exists() else None
        if area is None:
            raise DatasheetError(f"{report}: no area of {cell}; run {run}")
        areas[cell] = area
    conditions = [f"{name} ({corners[name]['vdd']:g} V, {corners[name]['temp']:g} C)" for name in power]
    lines += [
        "",
        f"Power is taken from a transient at {sentence_list(conditions)} (power bench, extracted blocks, "
        f"`{MAIN_RUN}`).",
        "",
    ]
    lines += table(["Drawn block", "Area (um²)", "Run"], [
        ["rasband_core", f"{areas['rasband_core']:,.0f}", f"`{CORE_RUN}`"],
        ["rasband_bias", f"{areas['rasband_bias']:,.0f}", f"`{BIAS_RUN}`"],
        ["Both", f"{areas['rasband_core'] + areas['rasband_bias']:,.0f}", ""],
    ])
    lines += ["", "The two coils and the routing between the blocks and to the pins are not drawn.", ""]


# suffix of a figure's name and its unit, longest first
FIGURE_UNITS = (("_dbm", "dBm"), ("_db", "dB"), ("_ua", "uA"), ("_ma", "mA"), ("_mw", "mW"), ("_us", "us"))
SAMPLE_WHERE = re.compile(r"(\S+) sample (\d+)")
STATISTIC_WHERE = re.compile(r"(\S+), (\S+) of (\d+) samples")


def figure_unit(row: Row) -> str:
    if row.unit:
        return row.unit
    name = row.figure.split(".", 1)[1]
    return next((unit for suffix, unit in FIGURE_UNITS if name.endswith(suffix)), "")


def statistic(values: list[float], kind: str, where: str) -> float:
    """A statistic as signoff takes it, with the sample sigma (n - 1)."""
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    results = {"mean": mean, "sigma": sigma, "sigma/mean": sigma / mean, "3sigma": 3 * sigma}
    if kind not in results:
        raise DatasheetError(f"{where}: unknown statistic {kind!r}")
    return results[kind]


def read_population(path: Path, rows: list[Row]) -> tuple[dict, dict]:
    """The values.csv lines of sampled rows: each seed's value, and each statistic, by row and corner."""
    sampled = {row.name: row for row in rows if row.samples}
    seeds, statistics = {}, {}
    for line_number, name, where, value in value_lines(path):
        row = sampled.get(name)
        if row is None:
            continue
        if row.statistic:
            match = STATISTIC_WHERE.fullmatch(where)
            if not match or match[2] != row.statistic:
                raise DatasheetError(f"{path}: line {line_number}: {where!r} is not the {row.statistic} of row {name}")
            statistics.setdefault(name, {})[match[1]] = (int(match[3]), value)
            continue
        match = SAMPLE_WHERE.fullmatch(where)
        if not match:
            raise DatasheetError(f"{path}: line {line_number}: {where!r} names no sample of row {name}")
        by_seed = seeds.setdefault(name, {}).setdefault(match[1], {})
        if int(match[2]) in by_seed:
            raise DatasheetError(f"{path}: line {line_number}: row {name} has sample {match[2]} twice")
        by_seed[int(match[2])] = value
    return seeds, statistics


class SampleRuns:
    """The sample folders of one spec folder, each log read once."""

    def __init__(self, spec: Path):
        self.spec = spec
        self.texts = {}

    def folder(self, bench: str, corner: str, seed: int) -> Path:
        folder = self.spec / bench / f"{corner}_sample_{seed}"
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: sample folder is missing")
        return folder

    def lines(self, path: Path) -> list[str]:
        if path not in self.texts:
            self.texts[path] = path.read_text(errors="replace").splitlines()
        return self.texts[path]

    def figure(self, bench: str, corner: str, seed: int, name: str) -> float:
        folder = self.folder(bench, corner, seed)
        logs = [folder / log for log in ("run.log", "post.log") if (folder / log).exists()]
        if not logs:
            raise DatasheetError(f"{folder / 'run.log'}: file is missing")
        pattern = re.compile(rf"{re.escape(name)}\s*=\s*(.*)")
        value = None
        for path in logs:
            for line_number, line in enumerate(self.lines(path), start=1):
                match = pattern.fullmatch(line.strip())
                if not match:
                    continue
                try:
                    value = float(match[1])
                except ValueError:
                    value = float("nan")
                if not np.isfinite(value):
                    raise DatasheetError(f"{path}: line {line_number}: {line.strip()!r} is not a figure")
        if value is None:
            raise DatasheetError(f"{' and '.join(str(path) for path in logs)}: no figure {name}")
        return value

    def netlist(self, bench: str, corner: str, seeds: range) -> str | None:
        """Who extracted the drawn blocks in every sample folder, or None where each ran without them."""
        sources = set()
        for seed in seeds:
            cells = self.folder(bench, corner, seed) / "cells.spice"
            if not cells.exists():
                raise DatasheetError(f"{cells}: file is missing")
            sources.add(extracted(cells.parent))
        if len(sources) > 1:
            raise DatasheetError(f"{self.spec / bench}: the samples at {corner} did not all simulate the same netlist")
        return sources.pop()


@dataclass
class Spread:
    """One sampled row at one corner."""
    row: Row
    corner: str
    values: dict[int, float]
    netlist: str | None
    recorded: float | None = None

    @property
    def mean(self) -> float:
        return float(np.mean(list(self.values.values())))

    @property
    def sigma(self) -> float:
        return float(np.std(list(self.values.values()), ddof=1))

    @property
    def worst(self) -> int:
        """The seed of least margin, or for a statistic row the seed furthest from the mean."""
        if self.row.statistic:
            return max(sorted(self.values), key=lambda seed: abs(self.values[seed] - self.mean))
        return min(sorted(self.values), key=lambda seed: self.row.margin(self.values[seed]))

    @property
    def misses(self) -> list[int]:
        return [seed for seed in sorted(self.values) if self.row.margin(self.values[seed]) < 0]


def judged_corners(row: Row, recorded: dict, path: Path) -> list[str]:
    corners = list(row.corners) or list(recorded)
    missing = [corner for corner in corners if corner not in recorded]
    if not corners or missing:
        where = f" at {', '.join(missing)}" if missing else ""
        raise DatasheetError(f"{path}: row {row.name} has no value{where}; run {MAIN_RUN}")
    return corners


def population(rows: list[Row], path: Path) -> list[Spread]:
    """Every sampled row at each corner where it is judged, from its sample folders beside values.csv.

    The folders are checked against values.csv seed by seed, or by the
    statistic, so that a seed number always names the die that values.csv
    judged.
    """
    seeds, statistics = read_population(path, rows)
    runs = SampleRuns(path.parent)
    spreads = []
    for row in (row for row in rows if row.samples):
        bench, name = row.figure.split(".", 1)
        recorded = statistics.get(row.name, {}) if row.statistic else seeds.get(row.name, {})
        numbers = range(1, row.samples + 1)
        for corner in judged_corners(row, recorded, path):
            values = {seed: runs.figure(bench, corner, seed, name) for seed in numbers}
            where = f"{path}: row {row.name} at {corner}"
            if row.statistic:
                count, value = recorded[corner]
                if count != row.samples:
                    raise DatasheetError(f"{where} is the {row.statistic} of {count} samples, not {row.samples}")
                found = statistic(list(values.values()), row.statistic, where)
                if not np.isclose(found, value, rtol=1e-5, atol=0):
                    raise DatasheetError(f"{where}: the sample folders give a {row.statistic} of {found:.6g}, "
                                         f"values.csv {value:.6g}")
            else:
                value = None
                missing = sorted(set(numbers) - set(recorded[corner]))
                if missing:
                    raise DatasheetError(f"{where}: values.csv lacks samples {', '.join(map(str, missing))}")
                extra = sorted(set(recorded[corner]) - set(numbers))
                if extra:
                    raise DatasheetError(f"{where}: values.csv has samples beyond {row.samples} "
                                         f"({', '.join(map(str, extra))})")
                moved = [seed for seed in numbers
                         if not np.isclose(values[seed], recorded[corner][seed], rtol=1e-5, atol=1e-9)]
                if moved:
                    raise DatasheetError(f"{where}: the sample folders differ from values.csv at seed "
                                         f"{', '.join(map(str, moved))}")
            spreads.append(Spread(row, corner, values, runs.netlist(bench, corner, numbers), value))
    return spreads


def with_unit(value: float, unit: str) -> str:
    return f"{number(value)} {unit}" if unit else number(value)


def netlist_label(source: str | None) -> str:
    return "extracted" if source else "schematic"


def population_section(args, lines, rows: list[Row] | None = None):
    rows = read_rows(CONFIG) if rows is None else rows
    spreads = population(rows, args.signoff / "rasband" / "spec" / "values.csv")
    every = [spread for spread in spreads if not spread.row.statistic]
    bounded = [spread for spread in spreads if spread.row.statistic]
    counts = sorted({spread.row.samples for spread in spreads})

    lines += [
        "## Population",
        "",
        f"Every row below is judged over the same {' or '.join(map(str, counts))} mismatch seeds at each corner "
        "named, and a seed is the same die at every corner. Each line gives the mean and the sigma of the figure "
        "over the seeds at one corner, and its worst seed. Sigma is the sample standard deviation (n - 1), as "
        "signoff takes it. The figures are read from the sample folders of the last sign-off run "
        f"(`{MAIN_RUN}`) and checked against that run's values.csv, seed by seed where a row judges every seed "
        "and by the statistic otherwise.",
        "",
    ]
    sources = {spread.netlist for spread in spreads if spread.netlist}
    if sources:
        plain = sorted({spread.row.figure.split(".")[0] for spread in spreads if not spread.netlist})
        sentence = (f"In the netlist column, \"extracted\" means that both drawn blocks were simulated as "
                    f"extracted from their layouts by {sentence_list(sorted(sources))}.")
        if len(plain) == 1:
            sentence += f" The {plain[0]} bench is marked \"schematic\" because it simulates no extracted netlist."
        elif plain:
            sentence += (f" The {sentence_list(plain)} benches are marked \"schematic\" because they simulate no "
                         "extracted netlist.")
        lines += [sentence, ""]

    if every:
        lines += ["The rows below must hold on every seed, and their worst seed is the one of least margin to the "
                  "limit.", ""]
        body = []
        for spread in every:
            unit = figure_unit(spread.row)
            seed = spread.worst
            misses = spread.misses
            if misses:
                held = (f"{len(misses)} of {len(spread.values)} miss{'es' if len(misses) == 1 else ''} "
                        f"(seed {', '.join(map(str, misses))})")
            else:
                held = f"all {len(spread.values)} hold"
            body.append([spread.row.name, spread.corner, with_unit(spread.mean, unit), with_unit(spread.sigma, unit),
                         f"{with_unit(spread.values[seed], unit)}, seed {seed}", spread.row.limit, held,
                         netlist_label(spread.netlist)])
        lines += table(["Row", "Corner", "Mean", "Sigma", "Worst seed", "Limit", "Seeds", "Netlist"], body)
        lines.append("")

    if bounded:
        lines += ["The rows below bound a statistic of the seeds rather than each seed. Their mean, sigma and worst "
                  "seed are those of the figure itself, and the worst seed is the one furthest from the mean.", ""]
        body = []
        for spread in bounded:
            unit = figure_unit(spread.row)
            seed = spread.worst
            held = "holds" if spread.row.margin(spread.recorded) >= 0 else "misses"
            body.append([spread.row.name, spread.row.figure, spread.corner, with_unit(spread.mean, unit),
                         with_unit(spread.sigma, unit), f"{with_unit(spread.values[seed], unit)}, seed {seed}",
                         f"{spread.row.statistic} {spread.recorded:.3g}", spread.row.limit, held,
                         netlist_label(spread.netlist)])
        lines += table(["Row", "Figure", "Corner", "Mean", "Sigma", "Worst seed", "Statistic", "Bound", "Result",
                        "Netlist"], body)
        lines.append("")

    power_population_section(args, rows, lines)


def power_population_section(args, rows: list[Row], lines):
    nominal = next((row for row in rows if row.name == "power_fast_hot"), None)
    if nominal is None or len(nominal.corners) != 1:
        raise DatasheetError(f"{CONFIG}: no row power_fast_hot at one corner")
    sampled = [row.samples for row in rows if row.figure == nominal.figure and row.samples]
    if not sampled:
        raise DatasheetError(f"{CONFIG}: no sampled row of {nominal.figure}, so the number of seeds is unknown")
    bench, name = nominal.figure.split(".", 1)
    corner = nominal.corners[0]
    spec = args.power_population / "spec"
    if not (spec / bench).is_dir():
        raise DatasheetError(f"{spec / bench}: no run of the {bench} bench over the seeds; run {POWER_POPULATION_RUN}")
    runs = SampleRuns(spec)
    numbers = range(1, sampled[0] + 1)
    values = {seed: runs.figure(bench, corner, seed, name) for seed in numbers}
    nominal_run = spec / bench / corner
    figures = run_figures(nominal_run) if nominal_run.is_dir() else {}
    if name not in figures:
        raise DatasheetError(f"{nominal_run}: no {name} of the nominal die; run {POWER_POPULATION_RUN}")
    spread = Spread(nominal, corner, values, runs.netlist(bench, corner, numbers))
    unit = figure_unit(nominal)
    seed = spread.worst
    above = len(spread.misses)
    if above:
        verdict = f"Of the {len(values)} seeds, {above} draw more than the nominal die's limit."
    else:
        verdict = "No seed draws more than the nominal die's limit."

    lines += [
        f"### Supply power at {corner}",
        "",
        f"The {nominal.name} row holds the nominal die at {corner} to {nominal.limit}. The same {len(values)} seeds "
        f"at {corner} give the supply power below, from the {bench} bench on the "
        f"{'extracted blocks' if spread.netlist else 'schematic'} (`{POWER_POPULATION_RUN}`). {verdict}",
        "",
    ]
    lines += table(["Corner", "Nominal die", "Mean", "Sigma", "Worst seed", "Limit on the nominal die"], [[
        corner, with_unit(figures[name], unit), with_unit(spread.mean, unit), with_unit(spread.sigma, unit),
        f"{with_unit(values[seed], unit)}, seed {seed}", nominal.limit]])
    lines.append("")


def stress_section(args, lines):
    deck = ROOT / "benches" / "stress.spice"
    devices = entries(deck, "devices")
    modes = entries(deck, "stress_modes")
    body = []
    least = None
    corners = [name for name in corner_names() if (args.stress / "spec" / "stress" / name).is_dir()]
    if not corners:
        raise DatasheetError(f"{args.stress / 'spec' / 'stress'}: no run of the stress bench; run {STRESS_RUN}")
    for corner in corners:
        folder = args.stress / "spec" / "stress" / corner
        figures = run_figures(folder)
        limit = figures["stress_limit_dbm"]
        mode = modes[int(figures["stress_limit_mode"]) - 1]
        device = devices[int(figures["stress_limit_device"]) - 1]
        bound = {0: "", -1: " (exceeded at the lowest power tried)", 1: " (or more, the highest power tried)"}[
            int(figures["stress_limit_bound"])]
        body.append([corner, f"{limit:.1f} dBm{bound}", mode, device, number(figures["stress_max_v"])])
        least = limit if least is None else min(least, limit)
    lines += [
        "## Largest input",
        "",
        f"Every device keeps its drain-source, gate-source and gate-drain voltage within 1.98 V for inputs up to "
        f"{least:.1f} dBm of available power. Each mode is driven at its own gain peak, so the limit holds "
        "at any frequency. The figures come from the stress bench on the schematic, which alone names the devices "
        f"inside the core (`{STRESS_RUN}`).",
        "",
    ]
    lines += table(["Corner", "Largest input", "Mode", "Device", "Largest voltage at -20 dBm (V)"], body)
    lines.append("")
    return least


def compression_section(args, lines, largest_input: float):
    settings = views.p1db_settings(CONFIG)
    corners = config_corners()
    points = {}
    for corner in corners:
        folder = args.p1db / "spec" / "p1db" / corner["name"]
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no run of the p1db bench at {corner['name']}; run {P1DB_RUN}")
        figures = run_figures(folder)
        if "p1db_dbm" not in figures:
            raise DatasheetError(f"{folder}: the run gives no p1db_dbm")
        points[corner["name"]] = figures["p1db_dbm"]
    netlists = {extracted(args.p1db / "spec" / "p1db" / name) for name in points}
    if len(netlists) > 1:
        raise DatasheetError(f"{args.p1db}: the p1db runs did not all simulate the same netlist")
    netlist = "the schematic" if netlists == {None} else "the extracted blocks"
    rows = [row for row in read_rows(CONFIG) if row.name == "p1db"]
    if len(rows) != 1:
        raise DatasheetError(f"{CONFIG}: no single row p1db")

    body = [[corner["name"], f"{corner_conditions(corner)}, {corner['temp']:g} C", f"{points[corner['name']]:.1f}"]
            for corner in corners]
    powers = sentence_list([f"{power:g}" for power in sorted(settings.pin)])
    least = min(points, key=points.get)
    lines += [
        "## Compression",
        "",
        f"The input 1 dB compression point at {settings.freq / 1e9:g} GHz, in the 2.1 GHz band at high gain, is "
        f"given as the available power of the {settings.rsource:g} ohm source. The specification asks for "
        f"{rows[0].limit} at tt, and the point is least at {least} ({points[least]:.1f} dBm).",
        "",
    ]
    lines += table(["Corner", "Conditions", "Input 1 dB compression (dBm)"], body)
    lines += [
        "",
        f"Each point comes from short transients at {powers} dBm on {netlist} (`{P1DB_RUN}`), the "
        f"gain at {min(settings.pin):g} dBm being the small-signal reference. The point is interpolated between "
        "the two steps that bracket it, with the loss of gain taken as linear in input power in mW, which is "
        "exact for a cubic.",
        "",
    ]
    above = [name for name, value in points.items() if value > largest_input]
    if above:
        which = "every point lies" if len(above) == len(points) else f"the point at {sentence_list(above)} lies"
        lines += [
            f"Note that {which} above {largest_input:.1f} dBm, the largest input that keeps every device within "
            "1.98 V (Largest input).",
            "",
        ]


# the runs whose sweeps over temperature stand for each process and supply;
# slow_cold and fast_cold sweep the same three temperatures as slow_hot and
# fast_hot, so they give the same figures
TEMPERATURE_RUNS = ("tt", "slow_hot", "fast_hot")


def _over_temperature(figures, corners, name, suffix, digits):
    body = []
    for corner in corners:
        for temperature in model.TEMPERATURES:
            label = post.temperature_label(temperature)
            cells = []
            for band in model.CENTRES:
                measured = figures[corner].get(f"{name}_{band}_{label}{suffix}")
                fitted = figures[corner].get(f"model_{name}_{band}_{label}{suffix}")
                if measured is None or fitted is None:
                    raise DatasheetError(f"the model run at {corner} gives no {name} of band {band} at {temperature:g} C; run make model")
                cells.append(f"{measured:.{digits}f} / {fitted:.{digits}f}")
            body.append([corner, f"{temperature:g}"] + cells)
    return body


def model_section(args, lines):
    params = {}
    figures = {}
    corners = corner_names()
    for corner in corners:
        folder = args.model / "spec" / "model" / corner
        path = folder / "rasband.params"
        if not path.exists():
            raise DatasheetError(f"{path}: no fit at {corner}; run make model")
        params[corner] = fit.parse_params(path.read_text(), str(path))
        figures[corner] = run_figures(folder)
    netlists = {extracted(args.model / "spec" / "model" / corner) for corner in corners}
    source = "the extracted blocks" if None not in netlists else "the schematic"
    marked = "extracted" if None not in netlists else "schematic"
    lines += [
        "## Model",
        "",
        "model/rasband.va is a Verilog-A model of the whole IP for system simulation, compiled by OpenVAF "
        "(`openvaf model/rasband.va`) and loaded into ngspice with `osdi`. model/rasband_fit.spice wraps it "
        "with the IP's pins, and the parameters band0, band1 and lowgain choose the mode. Each half has a "
        f"gate with Rb ({fit.GATE_RESISTANCE / 1e3:.2f} kohm) and cin to ground, the feedback Rf in series with "
        f"Cb ({fit.BLOCKING_CAPACITANCE * 1e12:g} pF) from its tank to its gate, a transconductance "
        "i = gm v - g3 v³ under a clip at imax, and a tank made of the coil as 6 nH in series with rcoil, one "
        "capacitance and conductance for each band and a cubic charge c3 v³. The divider is a ratio for each "
        "gain, and the output is ideal, so the model holds for the load above. Rb and Cb keep their drawn "
        "values, because the fit cannot tell them apart from the rest of the input.",
        "",
        f"gm, Rf and rcoil follow the temperature T as gm (1 + tc1_gm dT + tc2_gm dT²), rf (1 + tc_rf dT) and "
        f"rcoil (1 + tc_rcoil dT), with dT = T - {fit.TNOM:g} C. The input-referred noise of each half is "
        "4kT rnoise gm(27 C) / gm(T) in series with the gate and 4kT gnoise across it, at the circuit's "
        "temperature, and the noise figure is referred to 290 K as for the transistors.",
        "",
        "The model is fitted at every corner to the transistors by least squares on the ac sweeps of every "
        "band in high gain and of low gain at -40, 27 and 85 C, on .noise at the band centres from a 200 and "
        "an 800 ohm source at the same three temperatures, and on the gain and phase of the five compression "
        "steps at 2.1 GHz at the corner's own temperature. The fitted model is then simulated over the same "
        f"runs on {source} (`{MODEL_RUN}`).",
        "",
    ]
    body = []
    for name in fit.PARAMETERS:
        body.append([name, fit.UNITS[name]] + [f"{params[corner][name]:.3g}" for corner in corners])
    lines += table(["Parameter", "Unit"] + corners, body)
    lines += ["", f"Model against transistors ({marked}), each fitted at its own corner:", ""]
    try:
        steps = model.compression_powers()
    except model.ModelError as error:
        raise DatasheetError(str(error)) from None
    weakest, strongest = min(steps), max(steps)
    rows = [
        ("Largest peak-gain error over the three bands (dB)", "gain_error_db"),
        ("Low-gain peak error (dB)", "low_error_db"),
        ("Largest \\|S11\\| error at the band centres, -40 to 85 C", "s11_error"),
        (f"Noise figure spread over -40, 27 and 85 C, {marked} (dB)", "nf_spread_db"),
        ("Noise figure spread over -40, 27 and 85 C, model (dB)", "model_nf_spread_db"),
        (f"IIP3 from a two-tone at -30 dBm a tone, {marked} (dBm)", "transistor_iip3_dbm"),
        ("IIP3 from a two-tone at -30 dBm a tone, model (dBm)", "iip3_dbm"),
        (f"Gain lost at {strongest:g} dBm against {weakest:g} dBm, {marked} (dB)", "compression_db"),
        (f"Gain lost at {strongest:g} dBm against {weakest:g} dBm, model (dB)", "model_compression_db"),
    ]
    lines += table(["Figure"] + corners, [
        [label] + [number(figures[corner][key]) for corner in corners] for label, key in rows])
    runs = [corner for corner in TEMPERATURE_RUNS if corner in corners]
    header = ["Corner", "Temperature (C)"] + [f"{centre / 1e9:.1f} GHz" for centre in model.CENTRES.values()]
    lines += [
        "",
        "Over temperature, the noise figure and |S11| at each band centre in high gain are given as "
        f"{marked} / model, from the same runs. The runs at slow_cold and fast_cold sweep the same "
        "temperatures at the same process and supply as those at slow_hot and fast_hot, and give the same "
        "figures.",
        "",
        "Noise figure (dB):",
        "",
    ]
    lines += table(header, _over_temperature(figures, runs, "nf", "_db", 2))
    lines += ["", "\\|S11\\|:", ""]
    lines += table(header, _over_temperature(figures, runs, "s11", "", 3))
    lines += [
        "",
        "The two-tone of the transistors runs for 150 ns with a 100 ns window, and the fit never uses it. "
        "The compression steps are single tones, whose gain moves for about 100 ns as the bias follows the "
        "rectified signal, while two tones 10 MHz apart beat faster than the bias follows, so a model without "
        "memory fitted to the steps gives an intercept up to 2 dB away from the two-tone (Design failures, 'The "
        "model's intercept against the transistors' two-tone').",
        "",
    ]


def twotone_section(args, lines):
    lines += ["## Two-tone record", ""]
    if not args.twotone.exists():
        lines += [f"No two-tone record is present ({shown(args.twotone)} is missing).", ""]
        return
    text = args.twotone.read_text()

    # the record's own sentence on the model may predate the last fit, so the
    # model's figure is taken again from the model run that this page quotes
    body = [line for line in text.splitlines() if not line.startswith(("# ", "<!--", twotone.MODEL_SENTENCE))]
    while body and not body[0].strip():
        body.pop(0)
    while body and not body[-1].strip():
        body.pop()
    lines += [f"From {shown(args.twotone)}, written by `make twotone`:", ""]
    lines += [re.sub(r"^##", "###", line) for line in body]
    lines.append("")

    values = args.model / "spec" / "values.csv"
    model, source = twotone.model_iip3(values, TOUCHSTONE_CORNER)
    if model is None:
        raise DatasheetError(f"the model's IIP3 is missing, because {source}; run make model")
    try:
        transistors = twotone.record_iip3(text)
    except twotone.TwoToneError as error:
        raise DatasheetError(f"{args.twotone}: {error}") from None
    sentence = f"The fitted model gives an IIP3 of {model:.2f} dBm at tt (`{MODEL_RUN}`)"
    if transistors is None:
        sentence += "."
    else:
        difference = model - transistors
        side = "above" if difference >= 0 else "below"
        sentence += f", {abs(difference):.2f} dB {side} the transistors."
    lines += [sentence, ""]


def sparams_section(args, lines):
    corner = TOUCHSTONE_CORNER
    sparams = args.views / "spec" / "sparams" / corner
    fixture, _ = views.output_loads(sparams / "run.sp")
    stability = run_figures(args.signoff / "rasband" / "spec" / "stability" / corner)

    body = []
    for state in views.STATES:
        path = args.touchstone / f"rasband_{views.mode_name(state)}_{corner}.s2p"
        network = views.read_touchstone(path)
        centre = CENTRES[state[:2]]
        if not network.frequency[0] <= centre <= network.frequency[-1]:
            raise DatasheetError(f"{path}: the sweep misses the band centre")
        loaded = views.add_output_load(network.frequency, network.s, fixture, network.z0)
        reflection = [np.interp(centre, network.frequency, s[:, 0, 0].real)
                      + 1j * np.interp(centre, network.frequency, s[:, 0, 0].imag)
                      for s in (network.s, loaded)]
        name = f"k_min_{state}"
        if name not in stability:
            raise DatasheetError(f"{args.signoff / 'rasband' / 'spec' / 'stability' / corner}: no {name}")
        body.append([
            f"{views.mode_label(state)} ({state})", path.name, network.load,
            number(float(network.rollett_k().min())), number(stability[name]), f"{centre / 1e9:g}",
            number(20 * np.log10(abs(reflection[0]))), number(20 * np.log10(abs(reflection[1]))),
        ])

    lines += [
        "## S-parameters",
        "",
        f"`make datasheet` writes Touchstone files of every pin state at {corner} into {shown(args.touchstone)}/, one "
        f"rasband_<band>_<gain>_{corner}.s2p a state (sparams bench on the extracted blocks, `{VIEWS_RUN}`). "
        "Port 1 is the differential match input and port 2 the differential output pins, both referred to "
        "200 ohm. Each file names the load on its outputs in a comment line that starts with 'output load', "
        "and the table below repeats it. The files are not kept in the repository.",
        "",
        f"Every other figure of this datasheet holds with the mixer load of the benches ({fixture.describe()}). "
        "A file whose load is none holds the bare two-port. The outputs feed back to the inputs through Rf, so "
        f"the load moves S11 as well as K. Placing {fixture.across_port()} of a bare file gives the loaded "
        "two-port, because the circuit is symmetric, and the last column is computed so. The lowest K with "
        f"the mixer load comes from the stability bench of the last sign-off run (`{MAIN_RUN}`). Both K "
        "columns give the lowest value from 0.1 to 10 GHz.",
        "",
    ]
    lines += table(["Pin state (band1 band0 lowgain)", "File", "Load in the file", "Lowest K, file",
                    "Lowest K, mixer load", "Centre (GHz)", "S11 at the centre, file (dB)",
                    "S11 at the centre, mixer load added (dB)"], body)
    lines.append("")


def temperature_section(args, lines):
    signoff = args.signoff / "rasband"
    try:
        found = views.temperature_figures(args.temperature, signoff)
    except views.ViewError as error:
        raise DatasheetError(str(error)) from None
    corners = {corner["name"]: corner for corner in config_corners()}
    unknown = [name for name in found if name not in corners]
    if unknown:
        raise DatasheetError(f"{args.temperature}: corner {', '.join(unknown)} is not in {shown(CONFIG)}")

    body = []
    for corner, points in found.items():
        for point in points:
            body.append([
                corner, f"{point.temperature:g}",
                " / ".join(number(point.noise_figure[band]) for band in ("1g8", "1g9", "2g1")),
                " / ".join(number(point.gain[band]) for band in ("1g8", "1g9", "2g1")),
                number(point.power),
            ])
    described = [f"{name} ({corner_conditions(corners[name])})" for name in found]
    plot = args.plots / "temperature.png"
    if not plot.exists():
        raise DatasheetError(f"{plot}: plot is missing; run python3 -m rasband.views plots with --temperature")
    lines += [
        "## Temperature",
        "",
        "The bias servo raises the pair's current with temperature so that the noise figure holds near its 27 C value from -40 to 85 C. With fast transistors at 1.62 V the spread exceeds 0.2 dB. "
        f"The table gives the high-gain figures at each band centre at {sentence_list(described)}, each at "
        "-40, 27 and 85 C. The noise figure comes from the noise_temperature bench of the last sign-off run "
        f"(`{MAIN_RUN}`), which checks in the run's log that every analysis ran at its temperature. Gain and "
        f"supply power come from the ac and power benches run at each temperature (`{TEMPERATURE_RUN}`). "
        "Both are on the extracted blocks, and the supply power is that of the mode that draws most.",
        "",
    ]
    lines += table(["Corner", "Temperature (C)", "Noise figure 1.8 / 1.9 / 2.1 GHz (dB)",
                    "Gain 1.8 / 1.9 / 2.1 GHz (dB)", "Supply power (mW)"], body)
    caption = "Noise figure, gain and supply power against temperature"
    lines += ["", f"![{caption}]({plot.relative_to(args.out.parent)})", "", f"{caption}.", ""]


def plots_section(args, lines):
    for name, _ in PLOTS:
        path = args.plots / name
        if not path.exists():
            raise DatasheetError(f"{path}: plot is missing; run python3 -m rasband.views plots")
    curves = plot_corners(args.plots / "gain.png")
    compression = plot_corners(args.plots / "compression.png")
    stability = plot_corners(args.plots / "stability.png")
    lines += ["## Curves", ""]
    lines += [
        f"Gain, S11 and noise figure come from the curves bench on the extracted blocks at {sentence_list(curves)} "
        f"(`{VIEWS_RUN}`). The compression curves come from the p1db bench at {sentence_list(compression)} "
        f"(`{P1DB_RUN}`), and K from the stability bench of the last sign-off run (`{MAIN_RUN}`), both on the "
        f"extracted blocks and with the mixer load. K is shown at {sentence_list(stability)}.",
        "",
    ]
    for name, caption in PLOTS:
        path = args.plots / name
        lines += [f"![{caption}]({path.relative_to(args.out.parent)})", "", f"{caption}.", ""]
    for cell, caption in (("rasband_core", "The drawn core"), ("rasband_bias", "The drawn bias block")):
        layout = ROOT / "doc" / f"{cell}_layout.png"
        if not layout.exists():
            raise DatasheetError(f"{layout}: picture is missing; run make layout-png")
        lines += [f"![{caption}]({layout.relative_to(args.out.parent)})", "",
                  f"{caption}, {cell}, from its GDS (`make layout-png`).", ""]


def write(args) -> str:
    lines = [
        "# Rasband datasheet",
        "",
        "This page is generated by rasband/datasheet.py (`make model datasheet`) from the last sign-off runs, "
        "the model fit and the datasheet's own bench runs, which each figure names. Edit the script, not the page.",
        "",
        "Rasband is a differential low-noise amplifier for the 1.8, 1.9 and 2.1 GHz cellular bands in SKY130. "
        "Each half is an nfet_01v8 common-source stage with a cascode, loaded by an LC tank whose 6 nH coil sits "
        "outside the drawn core. A res_high_po resistor in series with a MIM capacitor feeds each tank back to "
        "its own gate, so the input resistance is set near 100 ohm per side and one external match serves all "
        "three bands. Two switched MIM units retune the tanks, and a switched capacitive divider gives a low-gain "
        "mode about 10 dB down. A beta-multiplier with a start-up leg sets the bias, and a servo beside it raises "
        "the pair's current with temperature so that the noise figure stays flat. It works from 1.62 to 1.98 V "
        "and from -40 to 85 C.",
        "",
        "No trim is applied. Every figure is that of the design as drawn, with the same match and settings at "
        "every corner.",
        "",
        "```",
        "                 vdd                                        vdd",
        "                  |                                          |",
        "             rasband_coil                               rasband_coil",
        "                  |                                          |",
        "  inp --+-- pair + cascode --+-- tankp      tankn --+-- pair + cascode --+-- inn",
        "        |                    |     |          |     |                    |",
        "        +------ Rf, Cb ------+   rasband_tank (band0, band1)+---- Rf, Cb +",
        "                                   |          |",
        "                             rasband_atten (lowgain)",
        "                                   |          |",
        "                                  outp       outn",
        "",
        "  rasband_bias --iref_a--> replica, Rb --> gates     --iref_b--> vcas --> cascode gates",
        "```",
        "",
    ]
    pins_section(args, lines)
    match_section(args, lines)
    values = spec_section(args, lines)
    power_area_section(args, values, lines)
    population_section(args, lines)
    temperature_section(args, lines)
    largest_input = stress_section(args, lines)
    compression_section(args, lines, largest_input)
    plots_section(args, lines)
    sparams_section(args, lines)
    model_section(args, lines)
    twotone_section(args, lines)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m rasband.datasheet",
        description="Writes the datasheet from the last sign-off runs, the model fit and the datasheet's bench runs.",
    )
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff", help="signoff's output folders")
    parser.add_argument("--model", type=Path, default=ROOT / "build" / "model" / "run", help="the model run")
    parser.add_argument("--views", type=Path, default=ROOT / "build" / "datasheet" / "views", help="curves, sparams and levels run")
    parser.add_argument("--stress", type=Path, default=ROOT / "build" / "datasheet" / "stress", help="stress run")
    parser.add_argument("--p1db", type=Path, default=ROOT / "build" / "datasheet" / "p1db", help="p1db run at every corner")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots", help="folder of the PNG plots")
    parser.add_argument("--temperature", type=Path, default=ROOT / "build" / "datasheet" / "temperature",
                        help="ac and power run at -40, 27 and 85 C")
    parser.add_argument("--power-population", type=Path,
                        default=ROOT / "build" / "datasheet" / "power_population",
                        help="power run over the seeds at fast_hot")
    parser.add_argument("--touchstone", type=Path, default=ROOT / "build" / "touchstone", help="Touchstone files")
    parser.add_argument("--twotone", type=Path, default=ROOT / "doc" / "twotone.md", help="two-tone record")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md", help="page to write")
    args = parser.parse_args(argv)
    args.out = args.out.resolve()
    args.plots = args.plots.resolve()
    args.touchstone = args.touchstone.resolve()
    try:
        text = write(args)
    except (DatasheetError, views.ViewError, RawError, MeasureError, fit.FitError, KeyError, OSError) as error:
        print(f"rasband.datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
