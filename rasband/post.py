import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from rasband.measure import (
    MeasureError,
    compression_point,
    emf_amplitude,
    figure_lines,
    fundamental_amplitude,
    noise_figure_db,
    rollett_k,
    worst,
)
from rasband.raw import RawError, read_plot


class PostError(Exception):
    pass


SOURCE_TOLERANCE_DB = 0.05

GAIN_REFERENCE = (
    "gain_small_db is 20 log10 of the fundamental output amplitude over the "
    "peak source EMF, sqrt(8 R P), at the lowest input power P. The EMF is "
    "twice the voltage at a matched input, so this figure is 6 dB below the "
    "gain to the match input when the input is matched."
)


def _run_folder(args) -> Path:
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set and no --dir was given")
    path = Path(folder)
    if not path.is_dir():
        raise PostError(f"run folder {path} does not exist")
    return path


def _items(text: str) -> list[str]:
    items = [item.strip() for item in text.split(",")]
    if not items or any(not item for item in items):
        raise argparse.ArgumentTypeError(f"empty entry in list {text!r}")
    return items


def _numbers(text: str) -> list[float]:
    try:
        return [float(item) for item in _items(text)]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None


def _bands(text: str) -> list[tuple[str, float]]:
    bands = []
    for item in _items(text):
        label, colon, value = item.partition(":")
        try:
            frequency = float(value)
        except ValueError:
            frequency = None
        if not colon or not re.fullmatch(r"\w+", label) or not frequency or frequency <= 0:
            raise argparse.ArgumentTypeError(f"band {item!r} is not LABEL:FREQUENCY")
        bands.append((label, frequency))
    return bands


def _states(text: str) -> list[str]:
    states = _items(text)
    for state in states:
        if not re.fullmatch(r"\w+", state):
            raise argparse.ArgumentTypeError(f"state {state!r} is not a plain name")
    return states


def _noise_figure_at(path: Path, frequency: float, args) -> float:
    plot = read_plot(path, "frequency", args.vector)
    sweep = plot.real("frequency")
    density = plot.real(args.vector)
    if sweep.size == 0:
        raise PostError(f"{path}: the noise plot has no points")
    if np.any(np.diff(sweep) <= 0):
        raise PostError(f"{path}: frequency does not rise monotonically")

    # a band centre swept alone can come back a rounding error away from itself
    tolerance = 1e-9 * frequency
    if sweep[0] - tolerance <= frequency < sweep[0]:
        frequency = sweep[0]
    elif sweep[-1] < frequency <= sweep[-1] + tolerance:
        frequency = sweep[-1]
    if not sweep[0] <= frequency <= sweep[-1]:
        raise PostError(
            f"{path}: {frequency:g} Hz lies outside the sweep "
            f"{sweep[0]:g} to {sweep[-1]:g} Hz"
        )
    try:
        return noise_figure_db(np.interp(frequency, sweep, density), args.rsource)
    except MeasureError as error:
        raise PostError(f"{path}: vector {args.vector}: {error}") from None


def noise(args, folder: Path) -> list[tuple[str, float]]:
    return [
        (f"nf_{label}_db", _noise_figure_at(folder / f"noise_{label}.raw", frequency, args))
        for label, frequency in args.bands
    ]


def temperature_label(temperature: float) -> str:
    """The name of a temperature in file and figure names, m40 for -40 C."""
    text = f"{abs(temperature):g}"
    return f"m{text}" if temperature < 0 else text


ANALYSIS = re.compile(r"^analysis (\S+)\s*$")
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM")


def analysis_temperatures(log: Path) -> dict[str, list[float]]:
    """Maps each 'analysis NAME' marker of a log to the temperatures that
    ngspice reported for the analyses after it."""
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError as error:
        raise PostError(f"{log}: cannot read the run's log ({error.strerror})") from None

    found: dict[str, list[float]] = {}
    current = None
    for line in lines:
        marker = ANALYSIS.match(line.strip())
        if marker:
            current = marker[1]
            if current in found:
                raise PostError(f"{log}: analysis {current} is marked twice")
            found[current] = []
            continue
        reported = TEMPERATURE.match(line.strip())
        if reported and current is not None:
            try:
                found[current].append(float(reported[1]))
            except ValueError:
                raise PostError(f"{log}: unreadable temperature in {line.strip()!r}") from None
    return found


def check_temperature(ran: dict[str, list[float]], name: str, temperature: float, log: Path) -> None:
    """Fails unless every analysis after the marker name ran at temperature."""
    reported = ran.get(name)
    if not reported:
        raise PostError(f"{log}: no analysis at temperature is reported for {name}")
    wrong = [value for value in reported if abs(value - temperature) > 1e-6]
    if wrong:
        raise PostError(f"{log}: {name} ran at {wrong[0]:g} C, not at {temperature:g} C")


def noise_temperature(args, folder: Path) -> list[tuple[str, float]]:
    log = folder / args.log
    ran = analysis_temperatures(log)
    figures = []
    spreads = {}
    for label, frequency in args.bands:
        values = []
        for temperature in args.temps:
            name = f"noise_{label}_{temperature_label(temperature)}"
            check_temperature(ran, name, temperature, log)
            value = _noise_figure_at(folder / f"{name}.raw", frequency, args)
            figures.append((f"nf_{label}_{temperature_label(temperature)}_db", value))
            values.append(value)
        spreads[label] = max(values) - min(values)
        figures.append((f"nf_{label}_spread_db", spreads[label]))

    value, _ = worst(spreads, "max")
    figures.append(("nf_spread_db", value))
    return figures


def stability(args, folder: Path) -> list[tuple[str, float]]:
    lowest = {}
    at = {}
    for state in args.states:
        path = folder / f"sp_{state}.raw"
        plot = read_plot(path, "frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2")
        sweep = plot.real("frequency")
        if sweep.size == 0:
            raise PostError(f"{path}: the S-parameter plot has no points")
        try:
            k = rollett_k(plot["s_1_1"], plot["s_1_2"], plot["s_2_1"], plot["s_2_2"])
        except MeasureError as error:
            raise PostError(f"{path}: {error}") from None
        value, index = worst(np.atleast_1d(k), "min")
        lowest[state] = value
        at[state] = sweep[index]

    figures = [(f"k_min_{state}", value) for state, value in lowest.items()]
    value, state = worst(lowest, "min")
    figures.append(("k_min", value))
    figures.append(("k_min_freq_ghz", at[state] / 1e9))
    return figures


def _output(plot, name: str, path: Path) -> np.ndarray:
    if name in plot:
        return plot.real(name)

    # ngspice writes v(a,b) under that name, but a deck may save both nodes
    pair = re.fullmatch(r"v\(\s*([^,()\s]+)\s*,\s*([^,()\s]+)\s*\)", name, re.IGNORECASE)
    if pair and f"v({pair[1]})" in plot and f"v({pair[2]})" in plot:
        return plot.real(f"v({pair[1]})") - plot.real(f"v({pair[2]})")
    raise PostError(f"{path}: plot '{plot.name}' has no vector {name} (it has {', '.join(plot.names)})")


def p1db(args, folder: Path) -> list[tuple[str, float]]:
    steps = []
    for step, power in enumerate(args.pin):
        path = folder / f"p1db_{step}.raw"
        plot = read_plot(path, "time")
        time = plot.real("time")
        signal = _output(plot, args.node, path)
        try:
            amplitude = fundamental_amplitude(time, signal, args.freq, args.window)
            if args.source:
                emf = fundamental_amplitude(time, _output(plot, args.source, path), args.freq, args.window)
        except MeasureError as error:
            raise PostError(f"{path}: {error}") from None

        # the deck and the --pin list each name the powers, so a list that
        # drifts from the deck is caught here
        if args.source:
            if not emf > 0:
                raise PostError(f"{path}: the source {args.source} carries no {args.freq:g} Hz signal")
            driven = 10.0 * np.log10(emf**2 / (8.0 * args.rsource) / 1e-3)
            if abs(driven - power) > SOURCE_TOLERANCE_DB:
                raise PostError(
                    f"{path}: the source drives {driven:.2f} dBm, not the {power:g} dBm that --pin names"
                )
        steps.append((power, amplitude))

    lowest_power, lowest_amplitude = min(steps)
    if not lowest_amplitude > 0:
        raise PostError(f"output amplitude at {lowest_power:g} dBm is zero")
    gain = 20.0 * np.log10(lowest_amplitude / emf_amplitude(lowest_power, args.rsource))
    return [
        ("p1db_dbm", compression_point(steps)),
        ("gain_small_db", float(gain)),
    ]


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="python3 -m rasband.post",
        description=(
            "Reads the raw files that a bench wrote into $SIGNOFF_DIR and prints "
            "figures as 'name = number'. Exits non-zero, printing nothing, when a "
            "file is missing, truncated or garbled or a figure cannot be computed."
        ),
    )
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")

    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", default=argparse.SUPPRESS, help="run folder (default: $SIGNOFF_DIR)")

    sub = kinds.add_parser(
        "noise",
        parents=[common],
        help="noise figure per band from noise_<band>.raw",
        description=(
            "Interpolates the input-referred noise density of each noise_<band>.raw "
            "at the band frequency and prints nf_<band>_db. The source resistors "
            "must be noiseless, so F = 1 + vn^2 / (4 k 290 K R)."
        ),
    )
    sub.add_argument("--bands", type=_bands, required=True, help="LABEL:HZ list, e.g. 1g8:1.8e9,2g1:2.1e9")
    sub.add_argument("--rsource", type=float, default=200.0, help="source resistance in ohm (default 200)")
    sub.add_argument("--vector", default="inoise_spectrum", help="noise vector (default inoise_spectrum)")

    sub = kinds.add_parser(
        "noise_temperature",
        parents=[common],
        help="noise figure spread over temperature from noise_<band>_<temp>.raw",
        description=(
            "Reads the temperature of every analysis back from the run's log, fails "
            "unless each noise_<band>_<temp> ran at exactly its temperature, and "
            "prints nf_<band>_<temp>_db, each band's spread and the largest spread "
            "as nf_spread_db. A temperature below 0 C is written m40 in names."
        ),
    )
    sub.add_argument("--bands", type=_bands, required=True, help="LABEL:HZ list, e.g. 1g8:1.8e9,2g1:2.1e9")
    sub.add_argument("--temps", type=_numbers, required=True, help="temperatures in C, e.g. -40,27,85")
    sub.add_argument("--log", default="run.log", help="the run's ngspice log in the run folder (default run.log)")
    sub.add_argument("--rsource", type=float, default=200.0, help="source resistance in ohm (default 200)")
    sub.add_argument("--vector", default="inoise_spectrum", help="noise vector (default inoise_spectrum)")

    sub = kinds.add_parser(
        "stability",
        parents=[common],
        help="lowest Rollett K from sp_<state>.raw",
        description=(
            "Computes Rollett K at every frequency of each sp_<state>.raw and prints "
            "k_min_<state>, the lowest over all states as k_min, and its frequency "
            "as k_min_freq_ghz."
        ),
    )
    sub.add_argument("--states", type=_states, required=True, help="state list, e.g. 000,001,011")

    sub = kinds.add_parser(
        "p1db",
        parents=[common],
        help="input 1 dB compression from p1db_<k>.raw",
        description=(
            "Takes the fundamental over the last --window seconds of each p1db_<k>.raw, "
            "where k counts the --pin list from 0, and prints p1db_dbm and "
            "gain_small_db. With --source, each file's source must drive the power "
            "that --pin names. " + GAIN_REFERENCE
        ),
    )
    sub.add_argument("--freq", type=float, required=True, help="fundamental in Hz")
    sub.add_argument("--pin", type=_numbers, required=True, help="available input powers in dBm, one per file")
    sub.add_argument("--window", type=float, required=True, help="analysis window in s, a whole number of periods")
    sub.add_argument("--node", default="v(outp,outn)", help="output vector (default v(outp,outn))")
    sub.add_argument("--source", help="vector of the source EMF, whose power must match --pin within 0.05 dB")
    sub.add_argument("--rsource", type=float, default=200.0, help="source resistance in ohm (default 200)")
    return parser


def _join_values(argv: list[str], parser: argparse.ArgumentParser) -> list[str]:
    """Joins each option to its value, so that lists such as --pin -30,-25 parse."""
    options = set()
    for action in parser._actions:
        if isinstance(action, argparse._SubParsersAction):
            for sub in action.choices.values():
                options.update(
                    flag for each in sub._actions if each.nargs is None for flag in each.option_strings
                )
        elif action.nargs is None:
            options.update(action.option_strings)

    joined = []
    index = 0
    while index < len(argv):
        token = argv[index]
        if token in options and index + 1 < len(argv):
            joined.append(f"{token}={argv[index + 1]}")
            index += 2
        else:
            joined.append(token)
            index += 1
    return joined


def parse_arguments(argv: list[str]) -> argparse.Namespace:
    parser = _parser()
    return parser.parse_args(_join_values(list(argv), parser))


def main(argv: list[str] | None = None) -> int:
    args = parse_arguments(sys.argv[1:] if argv is None else argv)
    kinds = {
        "noise": noise,
        "noise_temperature": noise_temperature,
        "stability": stability,
        "p1db": p1db,
    }
    try:
        lines = figure_lines(kinds[args.kind](args, _run_folder(args)))
    except (PostError, RawError, MeasureError) as error:
        print(f"rasband.post {args.kind}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
