"""Write the crossings reference page from the values of a signoff sim run."""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
RUN = "make crossings"
ROOT = Path(__file__).resolve().parent.parent


class CrossingsError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None

    @property
    def limit(self) -> str:
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        return f"at most {self.high:g}"

    def met(self, value: float) -> bool:
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


@dataclass
class Value:
    number: float
    unit: str
    netlist: str


def load_config(path: Path) -> dict:
    """A signoff configuration with its included file added, whose paths are the project root's."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CrossingsError(f"{path}: file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: not TOML ({error})") from None
    included = config.pop("include", None)
    if not included:
        return config
    base = load_config(ROOT / included)
    for key, value in config.items():
        if isinstance(value, list) and isinstance(base.get(key), list):
            base[key] = base[key] + value
        else:
            base[key] = value
    return base


def corner_names(path: Path) -> list[str]:
    names = [entry.get("name") for entry in load_config(path).get("corner", [])]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise CrossingsError(f"{path}: names no corners, or a corner has no name")
    return names


def read_config(path: Path) -> tuple[list[Corner], list[Row], list[str], list[str]]:
    config = load_config(path)

    try:
        corners = []
        for entry in config.get("corner", []):
            res, cap = entry.get("res", "nominal"), entry.get("cap", "nominal")
            passives = res if res == cap else f"resistors {res}, capacitors {cap}"
            corners.append(Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], passives))

        rows = []
        for entry in config.get("spec", []):
            if "min" not in entry and "max" not in entry:
                raise CrossingsError(f"{path}: row {entry['name']} has no limit")
            rows.append(
                Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("min"), entry.get("max"))
            )

        benches = [entry["name"] for entry in config.get("bench", [])]
        drawn = [entry["name"] for entry in config.get("cell", []) if entry.get("layout")]
    except KeyError as error:
        raise CrossingsError(f"{path}: a corner, row, bench or cell has no {error.args[0]}") from None
    if not corners or not rows:
        raise CrossingsError(f"{path}: a crossings configuration needs corners and rows")
    return corners, rows, benches, drawn


def read_values(path: Path) -> dict[tuple[str, str], Value]:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CrossingsError(f"{path}: file is missing") from None

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise CrossingsError(f"{path}: the header is not {','.join(HEADER)}")

    values = {}
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise CrossingsError(f"{path}: line {line} has {len(fields)} fields, not {len(HEADER)}")
        row, where, value, unit, netlist = fields
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            raise CrossingsError(f"{path}: line {line}: value {value!r} is not a finite number")
        if (row, where) in values:
            raise CrossingsError(f"{path}: line {line}: row {row} at {where} is given twice")
        values[row, where] = Value(figure, unit, netlist)
    return values


def number(value: float) -> str:
    return f"{value:.3f}" if abs(value) < 10 else f"{value:.2f}"


def table(corners: list[Corner], rows: list[Row], values: dict) -> tuple[list[list[str]], list[str]]:
    """One line of text cells a row, and every miss as a sentence.

    A row with no value at a crossing counts as missed, because the bench
    did not run there or printed nothing.
    """
    lines = []
    misses = []
    for row in rows:
        cells = []
        netlists = []
        for corner in corners:
            value = values.get((row.name, corner.name))
            if value is None:
                cells.append("no value")
                misses.append(f"{row.name} has no value at {corner.name}.")
                continue
            if value.unit != row.unit:
                raise CrossingsError(
                    f"row {row.name} at {corner.name} is in {value.unit!r}, not {row.unit!r}"
                )
            if value.netlist not in netlists:
                netlists.append(value.netlist)
            if row.met(value.number):
                cells.append(number(value.number))
            else:
                cells.append(f"{number(value.number)} (missed)")
                misses.append(
                    f"{row.name} is {number(value.number)} {row.unit} at {corner.name}, "
                    f"against {row.limit}."
                )
        lines.append([row.name, row.limit, row.unit, *cells, ", ".join(netlists) or "none"])
    return lines, misses


def list_table(header: list[str], lines: list[list[str]]) -> list[str]:
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def page(corners: list[Corner], rows: list[Row], benches: list[str], values: dict, drawn: list[str] = ()) -> str:
    lines, misses = table(corners, rows, values)
    names = ", ".join(benches[:-1]) + f" and {benches[-1]}" if len(benches) > 1 else "".join(benches)
    supplies = [corner.vdd for corner in corners]
    temperatures = [corner.temp for corner in corners]

    text = [
        f".. generated by python3 -m rasband.crossings from the values of {RUN}, so edit the script, not this page",
        "",
        "Crossings",
        "=========",
        "",
        f"Rasband works from {min(supplies):g} to {max(supplies):g} V and from "
        f"{min(temperatures):g} to {max(temperatures):g} C. The sign-off corners",
        "pair slow transistors with low supply and high resistors and capacitors, and",
        "fast transistors with high supply and low ones. The crossings below take the",
        "other combinations that those ranges allow, and each block's shortest",
        f"testbench ({names}) runs once at each of them, outside CI.",
        "",
    ]
    text += list_table(
        ["Crossing", "Transistors", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
        [[c.name, c.process, f"{c.vdd:g}", f"{c.temp:g}", c.passives] for c in corners],
    )
    text += [
        "Results",
        "-------",
        "",
        f"The figures are from ``{RUN}``, which runs the testbenches at every",
        "crossing and then writes this page with the script rasband.crossings. Each",
        "limit is the specification's. The view column gives signoff's own label of",
        "each run, which reads schematic where any cell of the run is simulated from",
        "its schematic and configured where the testbench holds its cells itself.",
    ]
    if drawn:
        text += [
            f"Wherever a testbench holds {' or '.join(drawn)}, that cell is simulated from",
            "the netlist extracted from its layout.",
        ]
    text += [
        "",
    ]
    text += list_table(["Row", "Limit", "Unit", *[c.name for c in corners], "View"], lines)
    unjudged = [bench for bench in benches if not any(row.figure.startswith(f"{bench}.") for row in rows)]
    if unjudged:
        text += [
            f"No row takes a figure from {' or '.join(unjudged)}, so those figures stand only in",
            "the run logs.",
            "",
        ]
    text += ["Missed rows", "-----------", ""]
    if misses:
        text += [f"* {miss}" for miss in misses] + [""]
    else:
        text += ["Every row was met at every crossing.", ""]
    return "\n".join(text)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rasband.crossings", description=__doc__)
    parser.add_argument("config", type=Path, help="the crossings configuration")
    parser.add_argument("values", type=Path, help="spec/values.csv of the signoff sim run")
    parser.add_argument("page", type=Path, help="the reStructuredText page to write")
    args = parser.parse_args(argv)

    try:
        corners, rows, benches, drawn = read_config(args.config)
        text = page(corners, rows, benches, read_values(args.values), drawn)
    except CrossingsError as error:
        print(f"rasband.crossings: {error}", file=sys.stderr)
        return 1

    args.page.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
