import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from rasband.measure import MeasureError, figure_lines
from rasband.raw import RawError, read_plot
from rasband.table import netlist_sources

GENERATOR = "python3 -m rasband.twotone record"
COMMAND = "signoff sim signoff/rasband.toml twotone --corner tt --out build/twotone"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
MODEL_SENTENCE = "The fitted model"
RECORD_IIP3 = re.compile(r"^IIP3 is (-?\d+\.\d+) dBm, the mean")


class TwoToneError(Exception):
    pass


@dataclass
class Step:
    pin: float
    tone: float
    im3_low: float
    im3_high: float
    floor: float

    @property
    def im3(self) -> float:
        return _mean_dbm(self.im3_low, self.im3_high)

    @property
    def iip3(self) -> float:
        return self.pin + (self.tone - self.im3) / 2


def _mean_dbm(*levels: float) -> float:
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels) / len(levels))


def _dbm(amplitude: float, load: float) -> float:
    if not amplitude > 0:
        raise TwoToneError("a tone or product has zero amplitude, so its level in dBm is undefined")
    return 10 * math.log10(amplitude**2 / (2 * load) / 1e-3)


def _numbers(text: str) -> list[float]:
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"not a list of finite numbers: {text!r}")
    return values


def amplitudes(time, signal, frequencies, window: float) -> list[float]:
    """Peak amplitude of each frequency over the last window seconds, by a single-bin DFT.

    Every frequency must fit a whole number of periods in the window.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise TwoToneError("time and signal must be 1-D arrays of one length, at least 4 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise TwoToneError("time or signal holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise TwoToneError("time is not monotonic")
    if not window > 0:
        raise TwoToneError(f"window must be positive (got {window})")
    start = time[-1] - window
    if start < time[0] - 1e-6 * window:
        raise TwoToneError(f"window {window:g} s is longer than the simulated {time[-1] - time[0]:g} s")
    for frequency in frequencies:
        periods = window * frequency
        if not frequency > 0 or round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * periods:
            raise TwoToneError(f"window {window:g} s holds {periods:.6g} periods of {frequency:g} Hz, "
                               "not a whole number")

    # resample by a cubic spline, because ngspice cuts its steps unevenly at tight
    # tolerances and linear interpolation then leaves a floor near -105 dBc
    distinct = np.append(np.diff(time) > 0, True)
    spline = CubicSpline(time[distinct], signal[distinct])
    inside = np.count_nonzero(time >= start)
    count = max(2 * inside, 64 * math.ceil(window * max(frequencies)))
    grid = start + window * np.arange(count) / count
    samples = spline(grid)
    return [float(abs(2 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))))
            for frequency in frequencies]


def levels(path: Path, power: float, tones: list[float], window: float, node: str, load: float) -> Step:
    """Output levels in dBm into load of the two tones, the two IM3 products and the floor."""
    low, high = tones
    spacing = high - low
    plot = read_plot(path, "time", node)

    # bins of the 9th to 15th order products, empty but for numerical noise
    floor_bins = [frequency for order in range(4, 8) for frequency in (low - order * spacing, high + order * spacing)]
    time, signal = plot.real("time"), plot.real(node)
    try:
        found = amplitudes(time, signal, [low, high, 2 * low - high, 2 * high - low, *floor_bins], window)
        tone_low, tone_high, im3_low, im3_high = (_dbm(amplitude, load) for amplitude in found[:4])
        floor = _dbm(max(found[4:]), load)
    except TwoToneError as error:
        raise TwoToneError(f"{path}: vector '{node}': {error}") from None
    return Step(pin=power, tone=_mean_dbm(tone_low, tone_high), im3_low=im3_low, im3_high=im3_high, floor=floor)


def intercept(steps: list[Step], slope_tolerance: float, compression: float) -> tuple[float, float]:
    """IIP3 and IM3 slope over every step, after checking that all are small-signal.

    The mean of the per-step IIP3 is the intercept of a line of slope 1
    through the output tone and one of slope 3 through IM3, each fitted by
    least squares.
    """
    powers = [step.pin for step in steps]
    if len(steps) < 2 or len(set(powers)) != len(powers):
        raise TwoToneError(f"IIP3 needs at least two distinct input powers (got {powers})")

    lowest = min(steps, key=lambda step: step.pin)
    for step in steps:
        drop = (lowest.tone - lowest.pin) - (step.tone - step.pin)
        if drop > compression:
            raise TwoToneError(
                f"the tone gain at {step.pin:g} dBm is {drop:.2f} dB below that at {lowest.pin:g} dBm, "
                f"more than {compression:g} dB, so that power is outside the small-signal region"
            )

    slope = float(np.polyfit(powers, [step.im3 for step in steps], 1)[0])
    if abs(slope - 3) > slope_tolerance:
        raise TwoToneError(
            f"IM3 rises {slope:.2f} dB per dB, not within {slope_tolerance:g} of 3, so some powers "
            f"are outside the small-signal region or IM3 is lost in numerical noise"
        )
    return float(np.mean([step.iip3 for step in steps])), slope


def measure(args) -> list[tuple[str, float]]:
    named = args.dir or os.environ.get("SIGNOFF_DIR")
    if not named:
        raise TwoToneError("SIGNOFF_DIR is not set and no --dir was given")
    folder = Path(named)
    if not folder.is_dir():
        raise TwoToneError(f"run folder {folder} does not exist")
    if len(args.tones) != 2 or not 0 < args.tones[0] < args.tones[1]:
        raise TwoToneError(f"--tones must be two rising frequencies (got {args.tones})")
    extra = folder / f"twotone_{len(args.pin)}.raw"
    if extra.exists():
        raise TwoToneError(f"{extra} exists, so the deck ran more powers than --pin lists")

    steps = [levels(folder / f"twotone_{index}.raw", power, args.tones, args.window, args.node, args.load)
             for index, power in enumerate(args.pin)]
    iip3, slope = intercept(steps, args.slope_tolerance, args.compression)

    figures = []
    for index, step in enumerate(steps):
        figures += [
            (f"pin_{index}_dbm", step.pin),
            (f"tone_{index}_dbm", step.tone),
            (f"im3_low_{index}_dbm", step.im3_low),
            (f"im3_high_{index}_dbm", step.im3_high),
            (f"iip3_{index}_dbm", step.iip3),
        ]
    lowest = min(steps, key=lambda step: step.pin)
    figures += [
        ("iip3_dbm", iip3),
        ("im3_slope", slope),
        ("floor_dbm", lowest.floor),
        ("clearance_db", lowest.im3 - lowest.floor),
    ]
    return figures


def read_figures(path: Path) -> dict[str, float]:
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures


def run_result(folder: Path, status: int | None) -> tuple[list[Step], dict[str, float], str | None]:
    """Steps and figures of a run, or the reason it failed."""
    post = folder / "post.log"
    if not folder.is_dir():
        return [], {}, f"the run left no folder {folder}"
    if not post.is_file():
        errors = [line.strip() for line in (folder / "run.log").read_text(errors="replace").splitlines()
                  if line.lower().startswith("error")] if (folder / "run.log").is_file() else []
        reason = f"ngspice reported {errors[0]!r}" if errors else "the post step never ran"
        return [], {}, f"{reason} ({folder} holds no post.log)"

    figures = read_figures(post)
    steps = []
    for index in range(len(figures)):
        names = [f"{part}_{index}_dbm" for part in ("pin", "tone", "im3_low", "im3_high")]
        if not all(name in figures for name in names):
            break
        steps.append(Step(*(figures[name] for name in names), floor=math.nan))
    missing = [name for name in ("iip3_dbm", "im3_slope", "floor_dbm", "clearance_db") if name not in figures]
    if missing or not steps:
        other = [line.strip() for line in post.read_text(errors="replace").splitlines()
                 if line.strip() and not FIGURE.match(line.strip())]
        if not other:
            return [], figures, f"{post} lacks {', '.join(missing) or 'the figures of each power'}"
        prefix, colon, rest = other[-1].partition(": ")
        said = rest if prefix.startswith("rasband.twotone ") and colon else other[-1]
        return [], figures, f"the post step reported: {said}"
    if status:
        return steps, figures, f"signoff sim exited with status {status}"
    return steps, figures, None


def model_iip3(path: Path, corner: str) -> tuple[float | None, str]:
    """The model's IIP3 at corner from a values.csv, or why it is not available."""
    if not path.is_file():
        return None, f"{path} does not exist"
    rows = list(csv.reader(path.read_text().splitlines()))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        return None, f"{path} does not start with the header row,where,value,unit,netlist"
    for fields in rows[1:]:
        if len(fields) == 5 and fields[0] == "iip3" and fields[1] == corner:
            try:
                value = float(fields[2])
            except ValueError:
                return None, f"the iip3 row of {path} at {corner} holds {fields[2]!r}, not a number"
            if fields[3] != "dBm" or not math.isfinite(value):
                return None, f"the iip3 row of {path} at {corner} is {fields[2]} {fields[3]}, not a figure in dBm"
            return value, f"row iip3 at {corner} of {path}"
    return None, f"{path} holds no row iip3 at {corner}"


def record_iip3(text: str) -> float | None:
    """The transistors' IIP3 that a record states, or None where its run failed."""
    found = [RECORD_IIP3.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) > 1:
        raise TwoToneError(f"the record states {len(found)} values of IIP3, not one")
    return float(found[0][1]) if found else None


def netlists(folder: Path) -> str:
    cells = folder / "cells.spice"
    if not cells.is_file():
        return "an unknown netlist, because the run left no cells.spice"
    names = [f"{cell} as extracted by {source}" if source else f"{cell} as its schematic"
             for cell, source in netlist_sources(cells.read_text(errors="replace")).items()
             if cell.startswith("rasband")]
    return " and ".join(names) if names else "an unknown netlist"


def conditions(folder: Path, corner: str) -> str:
    deck = folder / "run.sp"
    first = deck.read_text(errors="replace").partition("\n")[0] if deck.is_file() else ""
    match = re.fullmatch(r"\* run at (.+)", first.strip())
    return match[1] if match else corner


def record(args) -> str:
    folder = Path(args.run) / "spec" / args.bench / args.corner
    steps, figures, failure = run_result(folder, args.status)
    model, source = model_iip3(Path(args.model), args.corner)

    lines = [
        f"<!-- generated by {GENERATOR} from the run of make twotone, so edit the script, not this page -->",
        "",
        "# Two-tone intermodulation",
        "",
        "Two tones of equal available power at 2.10 and 2.11 GHz drive the LNA from the 200 ohm source of "
        "the testbench fixture, in high gain and the 2.1 GHz band (band code 00). Each power runs for 220 ns, "
        "and the tones and the third-order products at 2.09 and 2.12 GHz are taken by a DFT over the last "
        "100 ns, which hold a whole number of periods of every tone. Output levels are in dBm into the "
        "4 kohm differential load, and IIP3 is Pin + (Pout - PIM3) / 2 with Pin the available power of one "
        "tone and PIM3 the mean power of the two products.",
        "",
        f"The run is `{args.command}` at {conditions(folder, args.corner)}, on {netlists(folder)}.",
        "",
    ]

    if failure:
        lines += [f"The run failed, because {failure}. It gives no IIP3.", ""]
    else:
        lines += [
            "| Input per tone (dBm) | Output tone (dBm) | IM3 at 2.09 GHz (dBm) | IM3 at 2.12 GHz (dBm) | IIP3 (dBm) |",
            "| --- | --- | --- | --- | --- |",
        ]
        lines += [f"| {step.pin:g} | {step.tone:.2f} | {step.im3_low:.2f} | {step.im3_high:.2f} | {step.iip3:.2f} |"
                  for step in steps]
        lowest = min(step.pin for step in steps)
        lines += [
            "",
            f"IIP3 is {figures['iip3_dbm']:.2f} dBm, the mean over all {len(steps)} powers, which equals the "
            "intercept of least-squares lines of slope 1 through the output tone and slope 3 through IM3. "
            f"IM3 rises {figures['im3_slope']:.2f} dB per dB. At {lowest:g} dBm it stands "
            f"{figures['clearance_db']:.1f} dB above the largest level in the bins of the 9th to 15th order "
            f"products ({figures['floor_dbm']:.1f} dBm), which bounds the numerical noise.",
            "",
        ]

    if model is None:
        lines.append(f"{MODEL_SENTENCE}'s IIP3 at {args.corner} was not available, because {source}.")
    else:
        lines.append(f"{MODEL_SENTENCE} gives an IIP3 of {model:.2f} dBm at {args.corner} ({source}).")
        if steps and not failure:
            difference = model - figures["iip3_dbm"]
            side = "above" if difference >= 0 else "below"
            lines[-1] += f" That is {abs(difference):.2f} dB {side} the transistors."
    return "\n".join(lines) + "\n"


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="python3 -m rasband.twotone",
        description="Two-tone intermodulation: figures from a run's raw files, and the record in doc/.",
    )
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")

    sub = kinds.add_parser(
        "measure",
        help="print IIP3 and IM3 from twotone_<k>.raw",
        description=(
            "Takes the two tones and the two IM3 products of each twotone_<k>.raw by a DFT over the "
            "last --window seconds, where k counts the --pin list from 0, and prints them per power "
            "with IIP3, then iip3_dbm and im3_slope over all powers. Exits non-zero, printing nothing, "
            "when a file is missing or garbled or a power lies outside the small-signal region."
        ),
    )
    sub.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    sub.add_argument("--pin", type=_numbers, required=True,
                     help="available power of each tone in dBm, one per file; write --pin=-40,-35")
    sub.add_argument("--window", type=float, required=True, help="analysis window in s")
    sub.add_argument("--tones", type=_numbers, default=[2.10e9, 2.11e9], help="the two tones in Hz")
    sub.add_argument("--node", default="vout", help="output vector (default vout)")
    sub.add_argument("--load", type=float, default=4000.0, help="differential load in ohm (default 4000)")
    sub.add_argument("--slope-tolerance", type=float, default=0.3, help="allowed IM3 slope error in dB/dB")
    sub.add_argument("--compression", type=float, default=0.2, help="allowed tone gain drop in dB")

    sub = kinds.add_parser(
        "record",
        help="write the Markdown record of a make twotone run",
        description="Writes the record from the figures that the post step left in the run folder.",
    )
    sub.add_argument("--run", default="build/twotone", help="--out folder of signoff sim")
    sub.add_argument("--bench", default="twotone", help="bench name (default twotone)")
    sub.add_argument("--corner", default="tt", help="corner (default tt)")
    sub.add_argument("--status", type=int, required=True, help="exit status of signoff sim")
    sub.add_argument("--model", required=True, help="values.csv that holds the model's iip3 row")
    sub.add_argument("--command", default=COMMAND, help="command line of the run, as the record names it")
    sub.add_argument("--out", default="doc/twotone.md", help="record to write (default doc/twotone.md)")
    return parser


def main(argv: list[str] | None = None) -> int:
    args = _parser().parse_args(argv)
    try:
        if args.kind == "record":
            text = record(args)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(text)
            return 0
        lines = figure_lines(measure(args))
    except (TwoToneError, RawError, MeasureError, OSError) as error:
        print(f"rasband.twotone {args.kind}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
