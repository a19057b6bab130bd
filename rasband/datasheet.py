import argparse
import csv
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rasband import fit
from rasband.crossings import number
from rasband.table import figures as log_figures

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
MAIN_RUN = "signoff run signoff/rasband.toml"
CORE_RUN = "signoff run signoff/rasband_core.toml"
MODEL_RUN = "signoff sim signoff/rasband.toml model --out build/model/run"
VIEWS_RUN = "signoff sim signoff/rasband.toml curves sparams levels --out build/datasheet/views"
STRESS_RUN = "signoff sim signoff/rasband.toml stress --schematic --corner tt,fast_cold --out build/datasheet/stress"
PLOTS = (
    ("gain.png", "High-gain and low-gain voltage gain of every band"),
    ("s11.png", "Differential S11 at the match input"),
    ("noise_figure.png", "Noise figure referred to the 200 ohm source"),
    ("compression.png", "Compression at 2.1 GHz, 2.1 GHz band, high gain"),
    ("stability.png", "Rollett K of every pin state"),
)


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
        config = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None
    included = config.pop("include", None)
    if included:
        base = read_toml(ROOT / included)
        for key, value in config.items():
            if isinstance(value, list) and isinstance(base.get(key), list):
                base[key] = base[key] + value
            else:
                base[key] = value
        return base
    return config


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
            about, bool(entry.get("stretch", False)), path.stem,
        ))
    return rows


def read_values(path: Path) -> dict[str, dict[str, list[float]]]:
    """Row name to corner to values (one a sample for mismatch rows)."""
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file is missing; run {MAIN_RUN} first") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: not a values.csv of signoff")
    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}: line {line_number} has {len(fields)} fields")
        row, where, value = fields[:3]
        corner = where.split(" sample ")[0]
        try:
            values.setdefault(row, {}).setdefault(corner, []).append(float(value))
        except ValueError:
            raise DatasheetError(f"{path}: line {line_number}: {value!r} is not a number") from None
    return values


def run_figures(folder: Path) -> dict[str, float]:
    found = log_figures(folder)
    if not found:
        raise DatasheetError(f"{folder}: no figures in its logs")
    return found


def extracted(folder: Path) -> bool:
    cells = folder / "cells.spice"
    return cells.exists() and "extracted by Magic" in cells.read_text(errors="replace")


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


def fixture_load() -> tuple[str, str]:
    text = (ROOT / "benches" / "fixture.spice").read_text()
    capacitor = re.search(r"^cloadp outp 0 (\d+)f\b", text, re.MULTILINE)
    resistor = re.search(r"^rloadp outp 0 (\d+)k\b", text, re.MULTILINE)
    if not capacitor or not resistor:
        raise DatasheetError("benches/fixture.spice: the output load is not found")
    return f"{capacitor[1]} fF", f"{resistor[1]} kohm"


def spec_section(args, lines):
    rows = read_rows(ROOT / "signoff" / "rasband.toml") + read_rows(ROOT / "signoff" / "rasband_core.toml")
    values = read_values(args.signoff / "rasband" / "spec" / "values.csv")
    core_values = args.signoff / "rasband_core" / "spec" / "values.csv"
    if core_values.exists():
        values.update(read_values(core_values))
    model_values = read_values(args.model / "spec" / "values.csv")
    pending = pending_rows(ROOT / "signoff" / "pending")
    core_extracted = extracted(args.signoff / "rasband" / "spec" / "ac" / "tt")

    lines += [
        "## Specification",
        "",
        "Every row of the specification, at tt and at its worst corner, with the limit and the margin "
        "that the worst corner leaves. The rows come from the last sign-off runs "
        f"(`{MAIN_RUN}` and `{CORE_RUN}`). A mismatch row gives the worst of its 30 samples. "
        "Rows of the model come from the model's own run where the sign-off run holds none "
        f"(`{MODEL_RUN}`). Stretch rows are marked, and gate nothing.",
        "",
    ]
    if core_extracted:
        lines += [
            "The netlist column gives what was simulated. \"Extracted\" is the core as Magic extracted it "
            "from its layout, with the bias block as its schematic, because the bias block is not drawn. "
            "signoff's own table labels such rows \"schematic\" for that reason.",
            "",
        ]
    body = []
    for row in rows:
        source = values if row.name in values else model_values
        by_corner = source.get(row.name)
        label = "model" if row.figure.startswith("model.") else ("extracted" if core_extracted else "schematic")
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


def pins_section(args, lines):
    levels_folder = args.views / "spec" / "levels"
    lines += ["## Pins", ""]
    body = [
        ["inp, inn", "RF input", "biased inside through about 10 kohm from the bias mirror; AC-couple through the external match"],
        ["outp, outn", "RF output", "AC-coupled inside through the divider's series MIM and held at 0 V DC"],
        ["vdd, vss", "supply", "1.62 to 1.98 V"],
    ]
    found = {}
    for corner in CORNERS:
        folder = levels_folder / corner
        if folder.exists():
            found[corner] = run_figures(folder)
    if not found:
        raise DatasheetError(f"{levels_folder}: no run of the levels bench; run {VIEWS_RUN}")
    unresolved = []
    for pin, function in (("band0", "tank code, low bit"), ("band1", "tank code, high bit"),
                          ("lowgain", "low-gain mode when high")):
        lows = [figures[f"{pin}_low_max_v"] for figures in found.values() if f"{pin}_low_max_v" in figures]
        highs = [figures[f"{pin}_high_min_v"] for figures in found.values() if f"{pin}_high_min_v" in figures]
        if not lows or not highs:
            raise DatasheetError(f"{levels_folder}: no corner gives both levels of {pin}")
        for corner, figures in found.items():
            for key in ("low_max", "high_min"):
                if f"{pin}_{key}_v" not in figures:
                    unresolved.append((pin, key, corner))
        current = max(figures[f"{pin}_current_ua"] for figures in found.values())
        body.append([pin, function,
                     f"low below {min(lows):.2f} V, high above {max(highs):.2f} V, {current:.1f} uA at the high level; "
                     "open reads low"])
    lines += table(["Pin", "Function", "Levels"], body)
    lines += [
        "",
        "The control pins drive the switch gates through resistors, with no logic and no hysteresis. "
        "The levels are the widest that hold at every corner run "
        f"({', '.join(found)}), from the levels bench on the extracted core (`{VIEWS_RUN}`). "
        "A lowgain pin held between the levels gives a gain between the two modes, "
        f"{number(found['tt']['gain_mid_lowgain_db'])} dB at half the supply at tt, "
        "so a control pin must be driven to a full level. The gain against the lowgain level is not "
        "monotonic, with a step back of up to "
        f"{max(figures['lowgain_reversal_db'] for figures in found.values()):.2f} dB between the two modes.",
        "",
    ]
    for pin, key, corner in unresolved:
        side = "low" if key == "low_max" else "high"
        lines += [
            f"At {corner} the {pin} pin gives no single {side} level, because the figure returns within its "
            f"tolerance after leaving it. Drive the pin to {'vss' if side == 'low' else 'vdd'} there.",
            "",
        ]
    lines += [
        "The criterion is 0.1 dB of the settled mode's gain at 2.1 GHz for lowgain, and 0.5 % of the settled "
        "mode's peak frequency for band0 and band1.",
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
    capacitor, resistor = fixture_load()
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
        ["Load on each output", f"{capacitor} and {resistor} to ground"],
        ["Tank coils (part of the IP, outside the core)", "6 nH, Q 8 at 2 GHz and 27 C"],
    ])
    lines.append("")


def power_area_section(args, values, lines):
    power = run_figures(args.signoff / "rasband" / "spec" / "power" / "tt")
    lines += ["## Supply power and area", ""]
    body = [[mode, number(power[f"power_{key}_mw"])] for mode, key in (
        ("1.8 GHz band, high gain", "1g8"), ("1.9 GHz band, high gain", "1g9"),
        ("2.1 GHz band, high gain", "2g1"), ("2.1 GHz band, low gain", "low"))]
    lines += table(["Mode", "Power at tt (mW)"], body)
    report = args.signoff / "rasband_core" / "report.json"
    area = json.loads(report.read_text()).get("figures", {}).get("rasband_core.area_um2") if report.exists() else None
    if area is None:
        raise DatasheetError(f"{report}: no core area; run {CORE_RUN}")
    lines += [
        "",
        f"Power is taken from a transient at 1.8 V and 27 C (power bench, extracted core, `{MAIN_RUN}`). "
        f"The drawn core measures {area:,.0f} um² (`{CORE_RUN}`). The bias block and the two coils are "
        "outside it.",
        "",
    ]


def stress_section(args, lines):
    deck = ROOT / "benches" / "stress.spice"
    devices = entries(deck, "devices")
    modes = entries(deck, "stress_modes")
    body = []
    least = None
    for corner in ("tt", "fast_cold"):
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


def model_section(args, lines):
    params = {}
    figures = {}
    for corner in CORNERS:
        folder = args.model / "spec" / "model" / corner
        path = folder / "rasband.params"
        if not path.exists():
            raise DatasheetError(f"{path}: no fit at {corner}; run make model")
        params[corner] = fit.parse_params(path.read_text(), str(path))
        figures[corner] = run_figures(folder)
    lines += [
        "## Model",
        "",
        "model/rasband.va is a Verilog-A model of the whole IP for system simulation, compiled by OpenVAF "
        "(`openvaf model/rasband.va`) and loaded into ngspice with `osdi`. model/rasband_fit.spice wraps it "
        "with the IP's pins, and the parameters band0, band1 and lowgain choose the mode. Each half has an "
        "input resistance and capacitance, a transconductance i = gm v - g3 v³ into the tank, a tank made of "
        "the coil as 6 nH in series with rcoil and one capacitance and conductance for each band, a "
        "capacitive divider given as a ratio for each gain, and white input-referred noise. The output is "
        "ideal, so the model holds for the load above.",
        "",
        "The model is fitted at every corner to the transistors (extracted core) by least squares on the ac "
        "sweeps of every band in high gain and of low gain, .noise at the band centres from a 200 and an "
        "800 ohm source, and the five compression steps at 2.1 GHz. The fitted model is then simulated "
        f"over the same sweeps (`{MODEL_RUN}`).",
        "",
    ]
    body = []
    for name in fit.PARAMETERS:
        body.append([name, fit.UNITS[name]] + [f"{params[corner][name]:.3g}" for corner in CORNERS])
    lines += table(["Parameter", "Unit"] + list(CORNERS), body)
    lines += ["", "Model against transistors, each fitted at its own corner:", ""]
    rows = [
        ("Largest peak-gain error over the three bands (dB)", "gain_error_db", None),
        ("Low-gain peak error (dB)", "low_error_db", None),
        ("IIP3 of the model, two-tone at 2.10 and 2.11 GHz (dBm)", "iip3_dbm", None),
        ("Noise figure at 2.1 GHz, transistors (dB)", "nf_2g1_db", None),
        ("Noise figure at 2.1 GHz, model (dB)", "model_nf_2g1_db", None),
        ("Gain lost at -4 dBm against -30 dBm, transistors (dB)", "compression_db", None),
        ("Gain lost at -4 dBm against -30 dBm, model (dB)", "model_compression_db", None),
    ]
    lines += table(["Figure"] + list(CORNERS), [
        [label] + [number(figures[corner][key]) for corner in CORNERS] for label, key, _ in rows])
    lines += [
        "",
        "The cubic term is fitted to the compression steps, where the transistors clip harder than a cubic, "
        "so the model's IIP3 is an estimate of the strong-signal behaviour. The two-tone record below gives "
        "the transistors' own intercept at small signals.",
        "",
    ]


def twotone_section(args, lines):
    lines += ["## Two-tone record", ""]
    if not args.twotone.exists():
        lines += [f"No two-tone record is present ({args.twotone.relative_to(ROOT)} is missing).", ""]
        return
    text = args.twotone.read_text().splitlines()
    body = [line for line in text if not line.startswith(("# ", "<!--"))]
    while body and not body[0].strip():
        body.pop(0)
    lines += [f"From {args.twotone.relative_to(ROOT)}, written by `make twotone`:", ""]
    lines += [re.sub(r"^##", "###", line) for line in body]
    lines.append("")


def plots_section(args, lines):
    lines += ["## Curves", ""]
    lines += [
        "Gain, S11 and noise figure come from the curves bench on the extracted core at tt, slow_hot and "
        f"fast_cold (`{VIEWS_RUN}`). The compression curve and K come from the p1db and stability "
        f"benches of the last sign-off run (`{MAIN_RUN}`), on the extracted core. K is shown at tt and "
        "fast_cold, where it is lowest.",
        "",
    ]
    for name, caption in PLOTS:
        path = args.plots / name
        if not path.exists():
            raise DatasheetError(f"{path}: plot is missing; run python3 -m rasband.views plots")
        lines += [f"![{caption}]({path.relative_to(args.out.parent)})", "", f"{caption}.", ""]
    layout = ROOT / "doc" / "rasband_core_layout.png"
    lines += [f"![The drawn core]({layout.relative_to(args.out.parent)})", "",
              "The drawn core, from its GDS (`make layout-png`).", ""]
    lines += [
        "## S-parameters",
        "",
        "`make datasheet` writes Touchstone files of every pin state at tt into build/touchstone/, one "
        "rasband_<band>_<gain>_tt.s2p a state, from 0.1 to 10 GHz (sparams bench on the extracted core, "
        f"`{VIEWS_RUN}`). Port 1 is the differential match input and port 2 the differential output pins, "
        "both referred to 200 ohm, with the mixer load of the benches lifted. The files are not kept in the "
        "repository.",
        "",
    ]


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
        "mode about 10 dB down. A beta-multiplier with a start-up leg sets the bias. It works from 1.62 to 1.98 V "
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
    stress_section(args, lines)
    plots_section(args, lines)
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
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots", help="folder of the PNG plots")
    parser.add_argument("--twotone", type=Path, default=ROOT / "doc" / "twotone.md", help="two-tone record")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md", help="page to write")
    args = parser.parse_args(argv)
    args.out = args.out.resolve()
    args.plots = args.plots.resolve()
    try:
        text = write(args)
    except (DatasheetError, fit.FitError, KeyError, OSError) as error:
        print(f"rasband.datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
