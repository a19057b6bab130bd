"""Print the figures of signoff sim folders as one table a corner, a row a mode."""

import argparse
import csv
import re
import sys
from pathlib import Path

from rasband.crossings import CrossingsError, corner_names

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")

# column heading, bench, figure of each mode
COLUMNS = (
    ("gain dB", "ac", "gain_{}_db"),
    ("S11 dB", "ac", "s11_{}_db"),
    ("NF dB", "noise", "nf_{}_db"),
    ("power mW", "power", "power_{}_mw"),
)
MODES = (
    ("1.8 GHz band, high gain", "1g8"),
    ("1.9 GHz band, high gain", "1g9"),
    ("2.1 GHz band, high gain", "2g1"),
    ("2.1 GHz band, low gain", "low"),
)
EXTRAS = (
    ("gain step at 2.1 GHz", "step_2g1_db", "dB"),
    ("lowest Rollett K", "k_min", ""),
    ("input 1 dB compression", "p1db_dbm", "dBm"),
    ("pair current after ramp", "core_ma", "mA"),
)


class TableError(Exception):
    pass


def figures(run_folder):
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = run_folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def netlist_sources(text):
    """Each cell that a run's cells.spice defines, with who extracted it, or None for its schematic.

    signoff heads each cell with '* NAME' or '* NAME, extracted by WHO'. The
    first heading of a cell counts, because a project's own netlist may bring
    a heading of its own after signoff's.
    """
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))
    sources = {}
    for line in text.splitlines():
        heading = re.fullmatch(r"\* (\w+)(?:, extracted by (.+))?", line.strip())
        if heading and heading[1] in defined:
            sources.setdefault(heading[1], heading[2])
    return sources


def value_corners(spec_folder):
    """Corners in the order in which the run's values.csv first names them, each named as its run folder."""
    path = spec_folder / "values.csv"
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except FileNotFoundError:
        raise TableError(f"{path}: file is missing, so {spec_folder} is not the spec folder of a signoff run") from None
    if not lines or lines[0][:2] != ["row", "where"]:
        raise TableError(f"{path}: not a values.csv of signoff")
    order = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) < 2 or not fields[1].split():
            raise TableError(f"{path}: line {number} names no corner")
        # a statistic's location, such as "tt, sigma/mean of 30 samples", has no run folder
        if "," in fields[1]:
            continue
        # signoff names a run folder by its point, as in tt temp=85.0 to tt_temp_85.0
        where = fields[1].split(" sample ")[0]
        order.setdefault(re.sub(r"[^\w.+-]", "_", where), None)
    return list(order)


def corners(*spec_folders):
    """Figures by corner, the corners in values.csv order, and the netlist each corner ran on.

    Also gives the benches that ran, by corner.
    """
    table, views, benches = {}, {}, {}
    for spec_folder in spec_folders:
        if not spec_folder.is_dir():
            raise TableError(f"{spec_folder}: folder is missing")
        for corner in value_corners(spec_folder):
            table.setdefault(corner, {})
        for log in sorted(spec_folder.glob("*/*/run.log")):
            corner = log.parent.name
            if "_sample_" in corner:
                continue
            table.setdefault(corner, {}).update(figures(log.parent))
            benches.setdefault(corner, set()).add(log.parent.parent.name)
            cells = log.parent / "cells.spice"
            if cells.exists():
                sources = netlist_sources(cells.read_text(errors="replace"))
                extracted = sorted(name for name, source in sources.items() if source)
                if extracted:
                    views[corner] = f"{', '.join(extracted)} extracted"
    return table, views, benches


def cell(values, name):
    return f"{values[name]:8.2f}" if name in values else "     n/a"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, nargs="*", help="spec folders that signoff sim left")
    parser.add_argument("--corners-of", type=Path, metavar="CONFIG",
                        help="print the corners of a configuration, joined by commas, and stop")
    args = parser.parse_args(argv)

    try:
        if args.corners_of:
            print(",".join(corner_names(args.corners_of)))
            return 0
        if not args.spec:
            raise TableError("name at least one spec folder")
        table, views, benches = corners(*args.spec)
    except (TableError, CrossingsError) as error:
        print(f"rasband.table: {error}", file=sys.stderr)
        return 1
    if not benches:
        print(f"rasband.table: no run.log under {', '.join(map(str, args.spec))}", file=sys.stderr)
        return 1

    # a column stands where its bench ran at any corner, so a run that failed reads n/a
    ran = set().union(*benches.values())
    columns = [column for column in COLUMNS if column[1] in ran]
    missing = []
    for corner, values in table.items():
        print(f"\n{corner} ({views.get(corner, 'schematic')})")
        print(f"{'mode':28s} " + " ".join(f"{heading:>8s}" for heading, _, _ in columns))
        for label, mode in MODES:
            names = [pattern.format(mode) for _, _, pattern in columns]
            print(f"{label:28s} " + " ".join(cell(values, name) for name in names))
            missing += [f"{name} at {corner}" for name in names if name not in values]
        for label, name, unit in EXTRAS:
            if name in values:
                print(f"{label:28s} {values[name]:8.2f} {unit}")

    if missing:
        print(f"rasband.table: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
