"""Print the figures of a signoff sim folder as one table a corner, a row a mode."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")

MODES = (
    ("1.8 GHz band, high gain", "gain_1g8_db", "s11_1g8_db", "nf_1g8_db", "power_1g8_mw"),
    ("1.9 GHz band, high gain", "gain_1g9_db", "s11_1g9_db", "nf_1g9_db", "power_1g9_mw"),
    ("2.1 GHz band, high gain", "gain_2g1_db", "s11_2g1_db", "nf_2g1_db", "power_2g1_mw"),
    ("2.1 GHz band, low gain", "gain_low_db", "s11_low_db", "nf_low_db", "power_low_mw"),
)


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


def corners(spec_folder):
    table = {}
    views = {}
    for log in sorted(spec_folder.glob("*/*/run.log")):
        corner = log.parent.name
        if "_sample_" in corner:
            continue
        table.setdefault(corner, {}).update(figures(log.parent))
        cells = log.parent / "cells.spice"
        if cells.exists() and "extracted by Magic" in cells.read_text(errors="replace"):
            views[corner] = "core extracted"
    return table, views


def cell(values, name):
    return f"{values[name]:8.2f}" if name in values else "     n/a"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder that signoff sim left")
    args = parser.parse_args(argv)

    table, views = corners(args.spec)
    if not table:
        print(f"no run.log under {args.spec}", file=sys.stderr)
        return 1

    for corner, values in table.items():
        print(f"\n{corner} ({views.get(corner, 'schematic')})")
        print(f"{'mode':28s} {'gain dB':>8s} {'S11 dB':>8s} {'NF dB':>8s} {'power mW':>8s}")
        for label, *names in MODES:
            print(f"{label:28s} " + " ".join(cell(values, name) for name in names))
        extras = [
            ("gain step at 2.1 GHz", "step_2g1_db", "dB"),
            ("lowest Rollett K", "k_min", ""),
            ("input 1 dB compression", "p1db_dbm", "dBm"),
            ("pair current after ramp", "core_ma", "mA"),
        ]
        for label, name, unit in extras:
            if name in values:
                print(f"{label:28s} {values[name]:8.2f} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
