import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES
from rasband import datasheet, views
from rasband.measure import rollett_k
from rasband.raw import read_plot
from test_views import differential_run, synthetic_curves  # noqa: F401

TEMPERATURE = CASES / "temperature"

# a run whose cells.spice holds both drawn blocks as extracted
BOTH_EXTRACTED = (
    "* rasband_core, extracted by the project\n.subckt rasband_core a\n.ends\n"
    "* rasband_bias, extracted by the project\n.subckt rasband_bias a\n.ends\n"
)


def _values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_samples_are_kept_by_corner(tmp_path):
    path = _values(tmp_path, [
        "imbalance,tt sample 1,0.12,dB,schematic",
        "imbalance,tt sample 2,0.21,dB,schematic",
        "gain_1g8,slow_hot,14.59,dB,schematic",
    ])

    values = datasheet.read_values(path)

    assert values["imbalance"] == {"tt": [0.12, 0.21]}
    assert values["gain_1g8"] == {"slow_hot": [14.59]}


def test_worst_is_the_least_margin():
    row = datasheet.Row("step", "ac.step_2g1_db", "dB", 8.0, 12.0, "", False, "limits")
    value, corner = datasheet.worst(row, {"tt": [9.7], "slow_hot": [9.4], "slow_cold": [11.8]})

    assert (value, corner) == (11.8, "slow_cold")
    assert row.margin(value) == pytest.approx(0.2)
    assert row.limit == "8 to 12 dB"


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="file is missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = _values(tmp_path, ["power,tt,lots,mW,schematic"])

    with pytest.raises(datasheet.DatasheetError, match="'lots' is not a number"):
        datasheet.read_values(path)


def test_rows_of_the_configuration_carry_their_limits():
    rows = {row.name: row for row in datasheet.read_rows(datasheet.ROOT / "signoff" / "rasband.toml")}

    assert rows["model_gain"].high == 1
    assert rows["iip3"].stretch
    assert rows["nf_typ_2g1"].about.endswith("at tt")
    assert rows["open_pins"].config == "rasband"


# five corners

def test_corners_come_from_the_configuration():
    assert datasheet.corner_names() == ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    fast_hot = datasheet.config_corners()[-1]
    assert datasheet.corner_conditions(fast_hot) == "ff, 1.98 V, low resistors and capacitors"


def test_plot_names_its_corners(tmp_path):
    curves = tmp_path / "curves"
    curves.mkdir()
    synthetic_curves(curves)
    runs = {corner: curves for corner in ("tt", "slow_hot", "fast_cold", "fast_hot")}

    out = views.plot_gain(runs, tmp_path / "gain.png")

    assert datasheet.plot_corners(out) == ["tt", "slow_hot", "fast_cold", "fast_hot"]
    assert datasheet.sentence_list(datasheet.plot_corners(out)) == "tt, slow_hot, fast_cold and fast_hot"


# temperature

def _args(tmp_path, **changes):
    values = {
        "signoff": TEMPERATURE / "signoff",
        "model": tmp_path / "model",
        "views": tmp_path / "views",
        "plots": tmp_path / "plots",
        "temperature": TEMPERATURE / "run",
        "touchstone": tmp_path / "touchstone",
        "twotone": tmp_path / "twotone.md",
        "out": tmp_path / "datasheet.md",
    }
    return SimpleNamespace(**(values | changes))


def _temperature_plot(args):
    table = views.temperature_figures(args.temperature, args.signoff / "rasband")
    views.plot_temperature(table, args.plots / "temperature.png", {corner: args.temperature for corner in table})


def test_temperature_table(tmp_path):
    args = _args(tmp_path)
    _temperature_plot(args)
    lines = []

    datasheet.temperature_section(args, lines)

    text = "\n".join(lines)
    assert "at tt (tt, 1.8 V, nominal resistors and capacitors), slow_hot (ss, 1.62 V, high resistors and " \
           "capacitors) and fast_hot (ff, 1.98 V, low resistors and capacitors)" in text
    assert "| tt | -40 | 2.210 / 2.230 / 2.260 | 16.90 / 17.40 / 18.10 | 8.120 |" in lines
    assert "| slow_hot | 85 | 2.950 / 2.970 / 3.010 | 13.40 / 14.00 / 14.90 | 16.40 |" in lines
    assert "| fast_hot | 27 | 1.970 / 1.990 / 2.020 | 17.80 / 18.40 / 19.00 | 20.50 |" in lines
    assert sum(line.startswith("| ") for line in lines) == 2 + 9
    assert "![Noise figure, gain and supply power against temperature](plots/temperature.png)" in lines


def test_temperature_table_without_its_run_fails(tmp_path):
    args = _args(tmp_path, temperature=tmp_path / "temperature")

    with pytest.raises(datasheet.DatasheetError, match="temperature/spec/values.csv: file is missing; run signoff "
                                                       "sim signoff/rasband.toml ac power"):
        datasheet.temperature_section(args, [])


def test_temperature_table_without_the_signoff_run_fails(tmp_path):
    args = _args(tmp_path, signoff=tmp_path / "signoff")

    with pytest.raises(datasheet.DatasheetError, match="no run of noise_temperature at tt; run signoff run"):
        datasheet.temperature_section(args, [])


def test_temperature_table_without_its_plot_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="temperature.png: plot is missing"):
        datasheet.temperature_section(_args(tmp_path), [])


def test_command_line_names_the_missing_run(tmp_path, capsys):
    code = datasheet.main(["--signoff", str(tmp_path), "--out", str(tmp_path / "datasheet.md")])

    assert code == 1
    assert not (tmp_path / "datasheet.md").exists()
    assert capsys.readouterr().err.startswith("rasband.datasheet: ")


# S-parameters

def test_sparams_give_bare_and_loaded_k(differential_run, tmp_path):
    args = _args(tmp_path, signoff=tmp_path / "signoff")
    run = args.views / "spec" / "sparams" / "tt"
    run.mkdir(parents=True)
    deck = "* run at tt, 1.8 V, 27 C\n" + (CASES / "differential_sp.cir").read_text()
    (run / "run.sp").write_text(deck)
    (run / "cells.spice").write_text("* differential\n.subckt differential a b\n.ends differential\n")
    for state in views.STATES:
        shutil.copy(differential_run / "sp_000.raw", run / f"sp_{state}.raw")
    views.write_touchstones(run, args.touchstone, command="test")

    # the stability bench's own figures, here the loaded run's lowest K for every state
    loaded = read_plot(differential_run / "sp_loaded.raw", "s_1_1")
    k_loaded = rollett_k(*(loaded[name] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")))
    stability = args.signoff / "rasband" / "spec" / "stability" / "tt"
    stability.mkdir(parents=True)
    (stability / "post.log").write_text("".join(f"k_min_{state} = {k_loaded.min():.6g}\n" for state in views.STATES))
    lines = []

    datasheet.sparams_section(args, lines)

    bare = read_plot(differential_run / "sp_000.raw", "s_1_1")
    k_bare = rollett_k(*(bare[name] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")))
    frequency = bare.real("frequency")
    s11_bare = 20 * np.log10(abs(np.interp(2.1e9, frequency, bare["s_1_1"].real)
                                 + 1j * np.interp(2.1e9, frequency, bare["s_1_1"].imag)))
    s11_loaded = 20 * np.log10(abs(np.interp(2.1e9, frequency, loaded["s_1_1"].real)
                                   + 1j * np.interp(2.1e9, frequency, loaded["s_1_1"].imag)))
    row = next(line for line in lines if line.startswith("| 2.1 GHz band, high gain (000)"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1:3] == ["rasband_2g1_high_tt.s2p", "none"]
    assert float(cells[3]) == pytest.approx(k_bare.min(), abs=1e-3)
    assert float(cells[4]) == pytest.approx(k_loaded.min(), abs=1e-3)
    assert float(cells[3]) < float(cells[4]) - 0.3
    assert cells[5] == "2.1"
    assert float(cells[6]) == pytest.approx(s11_bare, abs=0.01)
    assert float(cells[7]) == pytest.approx(s11_loaded, abs=0.01)
    assert "mixer load of the benches (150 fF and 2 kohm from each output to ground)" in "\n".join(lines)


def test_sparams_without_files_fail(tmp_path):
    args = _args(tmp_path)
    run = args.views / "spec" / "sparams" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("cloadp outp 0 150f\nrloadp outp 0 2k\ncloadn outn 0 150f\nrloadn outn 0 2k\n")
    stability = tmp_path / "signoff" / "rasband" / "spec" / "stability" / "tt"
    stability.mkdir(parents=True)
    (stability / "post.log").write_text("k_min = 1.3\n")

    with pytest.raises(views.ViewError, match="rasband_2g1_high_tt.s2p: file is missing"):
        datasheet.sparams_section(_args(tmp_path, signoff=tmp_path / "signoff"), [])


# two-tone record

RECORD = """<!-- generated by python3 -m rasband.twotone record -->

# Two-tone intermodulation

IIP3 is 5.05 dBm, the mean over all 5 powers, which equals the intercept.

The fitted model's IIP3 at tt was not available, because build/signoff/rasband/spec/values.csv does not exist.
"""


def test_record_takes_the_model_from_its_own_run(tmp_path):
    args = _args(tmp_path)
    args.twotone.write_text(RECORD)
    (args.model / "spec").mkdir(parents=True)
    (args.model / "spec" / "values.csv").write_text("row,where,value,unit,netlist\niip3,tt,2.2,dBm,configured\n")
    lines = []

    datasheet.twotone_section(args, lines)

    text = "\n".join(lines)
    assert "not available" not in text
    assert "IIP3 is 5.05 dBm" in text
    assert "The fitted model gives an IIP3 of 2.20 dBm at tt" in text
    assert "2.85 dB below the transistors." in text


def test_record_without_a_model_run_fails(tmp_path):
    args = _args(tmp_path)
    args.twotone.write_text(RECORD)

    with pytest.raises(datasheet.DatasheetError, match="model's IIP3 is missing, because .*values.csv does "
                                                       "not exist; run make model"):
        datasheet.twotone_section(args, [])


# model

MODEL_FIGURES = ("gain_error_db", "low_error_db", "s11_error", "nf_spread_db", "model_nf_spread_db", "iip3_dbm",
                 "transistor_iip3_dbm", "compression_db", "model_compression_db")


def _model_run(folder, corners, missing=()):
    over_temperature = [f"{prefix}{name}_{band}_{label}{suffix}"
                        for prefix in ("", "model_") for name, suffix in (("nf", "_db"), ("s11", ""))
                        for band in ("1g8", "1g9", "2g1") for label in ("m40", "27", "85")]
    for index, corner in enumerate(corners):
        run = folder / "spec" / "model" / corner
        run.mkdir(parents=True)
        shutil.copy(datasheet.ROOT / "model" / "rasband_tt.params", run / "rasband.params")
        names = [name for name in MODEL_FIGURES + tuple(over_temperature) if name not in missing]
        (run / "command.log").write_text("".join(f"{name} = {index + 0.25}\n" for name in names))


def test_model_table_carries_every_corner(tmp_path):
    args = _args(tmp_path)
    _model_run(args.model, datasheet.corner_names())
    lines = []

    datasheet.model_section(args, lines)

    assert "| Parameter | Unit | tt | slow_cold | slow_hot | fast_cold | fast_hot |" in lines
    assert "| Largest peak-gain error over the three bands (dB) | 0.250 | 1.250 | 2.250 | 3.250 | 4.250 |" in lines
    assert "| fast_hot | -40 | 4.25 / 4.25 | 4.25 / 4.25 | 4.25 / 4.25 |" in lines
    assert "| tt | 85 | 0.250 / 0.250 | 0.250 / 0.250 | 0.250 / 0.250 |" in lines


def test_model_table_without_a_temperature_fails(tmp_path):
    args = _args(tmp_path)
    _model_run(args.model, datasheet.corner_names(), missing=("model_s11_1g9_85",))

    with pytest.raises(datasheet.DatasheetError, match="gives no s11 of band 1g9 at 85 C"):
        datasheet.model_section(args, [])


def test_model_table_without_fast_hot_fails(tmp_path):
    args = _args(tmp_path)
    _model_run(args.model, ["tt", "slow_cold", "slow_hot", "fast_cold"])

    with pytest.raises(datasheet.DatasheetError, match="fast_hot/rasband.params: no fit at fast_hot; run make model"):
        datasheet.model_section(args, [])


# control levels

LEVELS = {
    # corner: band0 low, band0 high, lowgain low, lowgain high
    "tt": (1.0608, 1.2959, 0.1797, 1.6297),
    "slow_cold": (1.134, 1.312, 0.0853, 1.573),
    "slow_hot": (0.9559, 1.2544, 0.1, 1.5839),
    "fast_cold": (1.1722, 1.34, 0.3483, 1.5485),
    "fast_hot": (0.9950, 1.2855, 0.3445, 1.7047),
}


def _levels_run(views_folder, levels=LEVELS, changes=None):
    for corner, (band_low, band_high, gain_low, gain_high) in levels.items():
        figures = {"gain_mid_lowgain_db": 16.0, "lowgain_reversal_db": 0.5}
        for pin, low, high in (("band0", band_low, band_high), ("band1", band_low + 0.1, band_high),
                               ("lowgain", gain_low, gain_high)):
            figures |= {f"{pin}_low_max_v": low, f"{pin}_high_min_v": high, f"{pin}_current_ua": 8.5,
                        f"{pin}_settled_at_0": 1, f"{pin}_settled_at_vdd": 1}
        figures |= (changes or {}).get(corner, {})
        folder = views_folder / "spec" / "levels" / corner
        folder.mkdir(parents=True)
        text = "".join(f"{name} = {value}\n" for name, value in figures.items() if value is not None)
        (folder / "run.log").write_text(text)


def _pins(tmp_path, **kwargs):
    _levels_run(tmp_path / "views", **kwargs)
    lines = []
    datasheet.pins_section(_args(tmp_path), lines)
    return lines


def _level_row(lines, pin, supply):
    row = next(line for line in lines if line.startswith(f"| {pin} | {supply} |"))
    return [cell.strip() for cell in row.strip("|").split("|")]


@pytest.mark.parametrize("swap", [False, True])
def test_levels_hold_at_every_corner_of_a_supply(tmp_path, swap):
    levels = dict(LEVELS)
    if swap:
        levels["slow_cold"], levels["slow_hot"] = levels["slow_hot"], levels["slow_cold"]

    lines = _pins(tmp_path, levels=levels)

    # the lower of the two lows and the higher of the two highs, each rounded toward the side that holds
    assert _level_row(lines, "band0", "1.62 V") == ["band0", "1.62 V", "slow_cold, slow_hot",
                                                    "0.95 V (0.59 vdd)", "1.32 V (0.81 vdd)"]
    assert _level_row(lines, "lowgain", "1.8 V") == ["lowgain", "1.8 V", "tt", "0.17 V (0.09 vdd)",
                                                     "1.63 V (0.91 vdd)"]
    assert _level_row(lines, "lowgain", "1.98 V")[3:] == ["0.34 V (0.17 vdd)", "1.71 V (0.87 vdd)"]
    assert "| vdd, vss | supply | 1.62 to 1.98 V |" in lines
    assert not any("no settled" in line for line in lines)


def test_a_level_that_moves_at_the_rail_is_not_settled(tmp_path):
    lines = _pins(tmp_path, changes={"slow_cold": {"lowgain_settled_at_vdd": 0},
                                     "slow_hot": {"lowgain_low_max_v": None, "lowgain_low_max_unresolved": 1}})

    assert _level_row(lines, "lowgain", "1.62 V")[3:] == ["not settled", "not settled"]
    assert _level_row(lines, "lowgain", "1.98 V")[3:] == ["0.34 V (0.17 vdd)", "1.71 V (0.87 vdd)"]
    text = "\n".join(lines)
    assert ("At 1.62 V the lowgain pin has no settled high level. At slow_cold its gain at 2.1 GHz is within "
            "0.1 dB of its value with the pin at the supply only above 1.573 V (0.971 vdd)") in text
    assert ("At 1.62 V the lowgain pin has no settled low level. At slow_hot its gain at 2.1 GHz leaves the "
            "0.1 dB band") in text


def test_levels_without_a_corner_fail(tmp_path):
    levels = {corner: value for corner, value in LEVELS.items() if corner != "fast_hot"}

    with pytest.raises(datasheet.DatasheetError, match="no run of the levels bench at fast_hot"):
        _pins(tmp_path, levels=levels)


def test_levels_run_without_a_level_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="gives no high level of band1 and no reason"):
        _pins(tmp_path, changes={"fast_cold": {"band1_high_min_v": None}})


# compression

P1DB = {"tt": -6.3261, "slow_cold": -5.73, "slow_hot": -8.58, "fast_cold": -3.47, "fast_hot": -5.12}


def _p1db_run(folder, points=P1DB):
    for corner, value in points.items():
        run = folder / "spec" / "p1db" / corner
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"p1db_dbm = {value}\ngain_small_db = 11.5\n")
        (run / "cells.spice").write_text(BOTH_EXTRACTED)


def test_compression_at_every_corner(tmp_path):
    args = _args(tmp_path, p1db=tmp_path / "p1db")
    _p1db_run(args.p1db)
    lines = []

    datasheet.compression_section(args, lines, -17.6)

    assert "| tt | tt, 1.8 V, nominal resistors and capacitors, 27 C | -6.3 |" in lines
    assert "| fast_cold | ff, 1.98 V, low resistors and capacitors, -40 C | -3.5 |" in lines
    assert sum(line.startswith("| ") for line in lines) == 2 + 5
    text = "\n".join(lines)
    assert "asks for at least -20 dBm at tt, and the point is least at slow_hot (-8.6 dBm)" in text
    assert "short transients at -30, -10, -6, -3 and 0 dBm on the extracted blocks" in text
    assert "Note that every point lies above -17.6 dBm" in text


def test_compression_without_a_corner_fails(tmp_path):
    args = _args(tmp_path, p1db=tmp_path / "p1db")
    _p1db_run(args.p1db, {corner: value for corner, value in P1DB.items() if corner != "fast_cold"})

    with pytest.raises(datasheet.DatasheetError, match="no run of the p1db bench at fast_cold"):
        datasheet.compression_section(args, [], -17.6)


def test_compression_run_without_its_figure_fails(tmp_path):
    args = _args(tmp_path, p1db=tmp_path / "p1db")
    _p1db_run(args.p1db)
    (args.p1db / "spec" / "p1db" / "slow_hot" / "post.log").write_text("gain_small_db = 12.1\n")

    with pytest.raises(datasheet.DatasheetError, match="slow_hot: the run gives no p1db_dbm"):
        datasheet.compression_section(args, [], -17.6)


# population

GAIN = datasheet.Row("gain_population", "ac.gain_1g8_db", "dB", 10.0, None, "", False, "rasband", 4,
                     corners=("slow_cold", "fast_cold"))
S11 = datasheet.Row("s11_population", "ac.s11_1g8_db", "dB", None, -7.0, "", False, "rasband", 4,
                    corners=("slow_cold",))
IREF = datasheet.Row("iref_level", "iref.iref_a_ua", "", None, 0.1, "", False, "rasband", 4, "sigma/mean", ("tt",))
POWER = datasheet.Row("power_population", "power.power_mw", "mW", None, 16.0, "", False, "rasband", 4,
                      corners=("tt",))
POWER_FAST_HOT = datasheet.Row("power_fast_hot", "power.power_mw", "mW", None, 33.0, "", False, "rasband",
                               corners=("fast_hot",))

# row, corner, the four seeds' figures
SEEDS = {
    ("gain_population", "slow_cold"): [12.0, 11.0, 14.0, 13.0],
    ("gain_population", "fast_cold"): [15.0, 16.5, 15.5, 14.5],
    ("s11_population", "slow_cold"): [-9.0, -12.0, -8.0, -10.0],
    ("iref_level", "tt"): [90.0, 100.0, 110.0, 96.0],
    ("power_population", "tt"): [12.5, 13.1, 12.9, 12.2],
}


def _sample(spec, bench, corner, seed, text, log="run.log"):
    folder = spec / bench / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(BOTH_EXTRACTED)
    with open(folder / log, "a") as handle:
        handle.write(text)


def _population_run(signoff, rows=(GAIN, S11, IREF), seeds=SEEDS, reverse=False):
    """A sign-off run of a few samples, each figure in its sample folder and in values.csv."""
    spec = signoff / "rasband" / "spec"
    lines = []
    for row in rows:
        bench, name = row.figure.split(".")
        for corner in row.corners:
            values = seeds[(row.name, corner)][::-1] if reverse else seeds[(row.name, corner)]
            for seed, value in enumerate(values, start=1):
                _sample(spec, bench, corner, seed, f"Doing analysis at TEMP = 27\n{name} = {value}\n")
                if not row.statistic:
                    lines.append(f"{row.name},{corner} sample {seed},{value},{row.unit},schematic")
            if row.statistic:
                ratio = np.std(values, ddof=1) / np.mean(values)
                lines.append(f'{row.name},"{corner}, {row.statistic} of {len(values)} samples",{ratio},,schematic')
    _values(spec, lines)
    return spec


def _spread(spreads, name, corner):
    return next(spread for spread in spreads if (spread.row.name, spread.corner) == (name, corner))


@pytest.mark.parametrize("reverse", [False, True])
def test_population_known_answer(tmp_path, reverse):
    spec = _population_run(tmp_path / "signoff", reverse=reverse)

    spreads = datasheet.population([GAIN, S11, IREF], spec / "values.csv")

    # the worst of a min row is its smallest, of a max row its largest
    gain = _spread(spreads, "gain_population", "slow_cold")
    assert gain.mean == pytest.approx(12.5)
    assert gain.sigma == pytest.approx((5 / 3) ** 0.5)
    assert (gain.values[gain.worst], gain.worst) == (11.0, 3 if reverse else 2)
    fast = _spread(spreads, "gain_population", "fast_cold")
    assert (fast.values[fast.worst], fast.worst) == (14.5, 1 if reverse else 4)
    s11 = _spread(spreads, "s11_population", "slow_cold")
    assert s11.mean == pytest.approx(-9.75)
    assert (s11.values[s11.worst], s11.worst) == (-8.0, 2 if reverse else 3)
    assert not s11.misses

    # a statistic row's worst seed is the one furthest from the mean
    iref = _spread(spreads, "iref_level", "tt")
    assert iref.mean == pytest.approx(99.0)
    assert iref.sigma == pytest.approx((212 / 3) ** 0.5)
    assert iref.recorded == pytest.approx((212 / 3) ** 0.5 / 99)
    assert (iref.values[iref.worst], iref.worst) == (110.0, 2 if reverse else 3)
    assert [spread.netlist for spread in spreads] == ["the project"] * 4


def test_population_tables(tmp_path):
    seeds = SEEDS | {("gain_population", "fast_cold"): [15.0, 9.5, 15.5, 9.8]}
    spec = _population_run(tmp_path / "signoff", rows=(GAIN, S11, IREF, POWER), seeds=seeds)
    power = tmp_path / "power_population" / "spec"
    _power_run(power)
    args = _args(tmp_path, signoff=tmp_path / "signoff", power_population=tmp_path / "power_population")
    lines = []

    datasheet.population_section(args, lines, [GAIN, S11, IREF, POWER_FAST_HOT, POWER])

    assert "| power_population | tt | 12.68 mW | 0.403 mW | 13.10 mW, seed 2 | at most 16 mW | all 4 hold " \
           "| extracted |" in lines
    assert ("| gain_population | slow_cold | 12.50 dB | 1.291 dB | 11.00 dB, seed 2 | at least 10 dB | all 4 hold "
            "| extracted |") in lines
    assert "| gain_population | fast_cold | 12.45 dB | 3.242 dB | 9.500 dB, seed 2 | at least 10 dB | " \
           "2 of 4 miss (seed 2, 4) | extracted |" in lines
    assert ("| iref_level | iref.iref_a_ua | tt | 99.00 uA | 8.406 uA | 110.00 uA, seed 3 | sigma/mean 0.0849 "
            "| at most 0.1 | holds | extracted |") in lines
    assert "| fast_hot | 32.70 mW | 32.35 mW | 1.063 mW | 33.60 mW, seed 3 | at most 33 mW |" in lines
    assert "Of the 4 seeds, 1 draw more than the nominal die's limit." in "\n".join(lines)


def _power_run(spec, values=(31.2, 32.8, 33.6, 31.8), nominal=32.7):
    for seed, value in enumerate(values, start=1):
        _sample(spec, "power", "fast_hot", seed, f"power_mw = {value}\n")
    (spec / "power" / "fast_hot").mkdir(parents=True)
    (spec / "power" / "fast_hot" / "run.log").write_text(f"power_mw = {nominal}\n")


def test_population_without_a_sample_folder_fails(tmp_path):
    spec = _population_run(tmp_path / "signoff")
    shutil.rmtree(spec / "iref" / "tt_sample_3")

    with pytest.raises(datasheet.DatasheetError, match="iref/tt_sample_3: sample folder is missing"):
        datasheet.population([GAIN, S11, IREF], spec / "values.csv")


def test_population_without_a_figure_fails(tmp_path):
    spec = _population_run(tmp_path / "signoff")
    (spec / "ac" / "fast_cold_sample_2" / "run.log").write_text("gain_1g9_db = 15.2\n")

    with pytest.raises(datasheet.DatasheetError, match="fast_cold_sample_2/run.log: no figure gain_1g8_db"):
        datasheet.population([GAIN, S11, IREF], spec / "values.csv")


def test_population_with_an_unparsed_figure_fails(tmp_path):
    spec = _population_run(tmp_path / "signoff")
    _sample(spec, "iref", "tt", 4, "iref_a_ua = 9O.1\n", log="post.log")

    with pytest.raises(datasheet.DatasheetError, match=r"tt_sample_4/post.log: line 1: 'iref_a_ua = 9O.1' is not a "
                                                       "figure"):
        datasheet.population([GAIN, S11, IREF], spec / "values.csv")


def test_population_with_an_unparsed_sample_fails(tmp_path):
    spec = _population_run(tmp_path / "signoff")
    text = (spec / "values.csv").read_text().replace("slow_cold sample 3", "slow_cold samp 3")
    (spec / "values.csv").write_text(text)

    with pytest.raises(datasheet.DatasheetError, match=r"values.csv: line 4: 'slow_cold samp 3' names no sample of "
                                                       "row gain_population"):
        datasheet.population([GAIN, S11, IREF], spec / "values.csv")


def test_population_without_a_seed_in_values_fails(tmp_path):
    spec = _population_run(tmp_path / "signoff")
    text = (spec / "values.csv").read_text().replace("s11_population,slow_cold sample 4,-10.0,dB,schematic\n", "")
    (spec / "values.csv").write_text(text)

    with pytest.raises(datasheet.DatasheetError, match="values.csv: row s11_population at slow_cold: values.csv "
                                                       "lacks samples 4"):
        datasheet.population([GAIN, S11, IREF], spec / "values.csv")


def test_population_without_a_corner_fails(tmp_path):
    spec = _population_run(tmp_path / "signoff", rows=(S11, IREF))

    with pytest.raises(datasheet.DatasheetError, match="row gain_population has no value at slow_cold, fast_cold"):
        datasheet.population([GAIN, S11, IREF], spec / "values.csv")


def test_population_folders_of_another_run_fail(tmp_path):
    spec = _population_run(tmp_path / "signoff")
    (spec / "iref" / "tt_sample_1" / "run.log").write_text("iref_a_ua = 91.0\n")
    (spec / "ac" / "slow_cold_sample_2" / "run.log").write_text("gain_1g8_db = 11.5\n")

    with pytest.raises(datasheet.DatasheetError, match="gain_population at slow_cold: the sample folders differ "
                                                       "from values.csv at seed 2"):
        datasheet.population([GAIN, S11], spec / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match="iref_level at tt: the sample folders give a sigma/mean of "
                                                       "0.0811797, values.csv 0.0849126"):
        datasheet.population([IREF], spec / "values.csv")


def test_power_population_without_its_run_fails(tmp_path):
    args = _args(tmp_path, power_population=tmp_path / "power_population")

    with pytest.raises(datasheet.DatasheetError, match="power_population/spec/power: no run of the power bench over "
                                                       "the seeds; run signoff sim signoff/rasband.toml power "
                                                       "--corner fast_hot --samples 30"):
        datasheet.power_population_section(args, [POWER_FAST_HOT, POWER], [])


def test_power_population_without_a_seed_fails(tmp_path):
    spec = tmp_path / "power_population" / "spec"
    _power_run(spec, values=(31.2, 32.8, 33.6))
    args = _args(tmp_path, power_population=tmp_path / "power_population")

    with pytest.raises(datasheet.DatasheetError, match="power/fast_hot_sample_4: sample folder is missing"):
        datasheet.power_population_section(args, [POWER_FAST_HOT, POWER], [])


def test_population_rows_of_the_configuration():
    rows = {row.name: row for row in datasheet.read_rows(datasheet.CONFIG)}

    assert rows["iref_level"].statistic == "sigma/mean"
    assert rows["iref_level"].corners == ("tt", "slow_cold", "fast_hot")
    assert rows["nf_flat_population"].samples == 30
    assert datasheet.figure_unit(rows["iref_level"]) == "uA"
    assert datasheet.figure_unit(rows["iref_ratio"]) == ""


def test_a_run_with_one_block_as_its_schematic_is_not_extracted(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* rasband_core, extracted by the project\n.subckt rasband_core a\n.ends\n"
        "* rasband_bias\n.subckt rasband_bias a\n.ends\n"
    )
    assert datasheet.extracted(tmp_path) is None
    (tmp_path / "cells.spice").write_text(BOTH_EXTRACTED)
    assert datasheet.extracted(tmp_path) == "the project"
