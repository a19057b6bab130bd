from conftest import ROOT
from rasband.table import corners, main, netlist_sources

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


EXTRACTED = "* rasband_core, extracted by Magic\n.subckt rasband_core a b\n.ends rasband_core\n"


def write_run(folder, figures, cells=EXTRACTED):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (folder / "cells.spice").write_text(cells)


def write_values(spec, rows):
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))


def mode_figures(prefix, unit, base):
    return {f"{prefix}_{mode}_{unit}": base + index for index, mode in enumerate(("1g8", "1g9", "2g1", "low"))}


def corner_runs(tmp_path, power=True):
    """An ac and noise run and a power run at the five corners, each figure told apart by its corner."""
    main_spec, power_spec = tmp_path / "corners" / "spec", tmp_path / "power" / "spec"
    write_values(main_spec, [f"gain_2g1,{corner},{18 + index},dB,configured" for index, corner in enumerate(CORNERS)])
    write_values(power_spec, [f"power,{corner},{13 + index},mW,configured" for index, corner in enumerate(CORNERS)])
    for index, corner in enumerate(CORNERS):
        write_run(main_spec / "ac" / corner, mode_figures("gain", "db", 10 * index) | mode_figures("s11", "db", -20))
        write_run(main_spec / "noise" / corner, mode_figures("nf", "db", 2 + index))
        if power:
            write_run(power_spec / "power" / corner, mode_figures("power", "mw", 10 + index))
    return main_spec, power_spec


def test_corner_view_follows_cells(tmp_path):
    write_values(tmp_path, ["gain_2g1,tt,18.5,dB,configured", "gain_2g1,fast_cold,19.25,dB,configured"])
    write_run(tmp_path / "ac" / "tt", {"gain_2g1_db": 18.5})
    write_run(tmp_path / "ac" / "fast_cold", {"gain_2g1_db": 19.25},
              "* rasband_core\n.subckt rasband_core a b\n.ends rasband_core\n")

    table, views, benches = corners(tmp_path)

    assert table == {"tt": {"gain_2g1_db": 18.5}, "fast_cold": {"gain_2g1_db": 19.25}}
    assert list(table) == ["tt", "fast_cold"]
    assert views == {"tt": "rasband_core extracted"}
    assert benches == {"tt": {"ac"}, "fast_cold": {"ac"}}


def test_five_corners_with_power(tmp_path, capsys):
    assert main([str(spec) for spec in corner_runs(tmp_path)]) == 0

    out = capsys.readouterr().out
    assert [line.split(" (")[0] for line in out.splitlines() if " (rasband_core extracted)" in line] == CORNERS
    assert "n/a" not in out
    assert "power mW" in out

    # fast_hot is the fifth table, where the 2.1 GHz band's gain is 40 + 2 and its power 14 + 2
    fast_hot = out[out.index("fast_hot (rasband_core extracted)"):]
    row = next(line for line in fast_hot.splitlines() if line.startswith("2.1 GHz band, high gain"))
    assert row.split()[-4:] == ["42.00", "-18.00", "8.00", "16.00"]


def test_a_bench_that_did_not_run_has_no_column(tmp_path, capsys):
    main_spec, _ = corner_runs(tmp_path, power=False)

    assert main([str(main_spec)]) == 0

    out = capsys.readouterr().out
    assert "power" not in out
    assert "n/a" not in out


def test_a_missing_figure_fails(tmp_path, capsys):
    main_spec, power_spec = corner_runs(tmp_path)
    (power_spec / "power" / "slow_hot" / "run.log").write_text("power_1g8_mw = 12\n")

    assert main([str(main_spec), str(power_spec)]) == 1

    output = capsys.readouterr()
    assert "n/a" in output.out
    assert "no figure for power_1g9_mw at slow_hot, power_2g1_mw at slow_hot, power_low_mw at slow_hot" in output.err


def test_a_spec_folder_without_values_fails(tmp_path, capsys):
    main_spec, _ = corner_runs(tmp_path)
    (main_spec / "values.csv").unlink()

    assert main([str(main_spec)]) == 1
    assert "values.csv: file is missing" in capsys.readouterr().err


def test_corners_of_the_configuration(capsys):
    assert main(["--corners-of", str(ROOT / "signoff" / "rasband.toml")]) == 0
    assert capsys.readouterr().out == ",".join(CORNERS) + "\n"


def test_netlist_sources_take_the_first_heading():
    text = ("* The cells of bench power\n* rasband_core, extracted by the project\n* rasband_core\n"
            ".subckt rasband_core a b\n.ends rasband_core\n* rasband_bias\n.subckt rasband_bias a\n.ends\n"
            "* twoport, extracted by Magic\n")

    assert netlist_sources(text) == {"rasband_core": "the project", "rasband_bias": None}


def test_a_run_at_a_temperature_keeps_its_folder_name(tmp_path, capsys):
    write_values(tmp_path, ["power,tt temp=85.0,15.67,mW,schematic"])
    write_run(tmp_path / "power" / "tt_temp_85.0", mode_figures("power", "mw", 15),
              "* rasband_core, extracted by the project\n* rasband_core\n.subckt rasband_core a\n.ends\n")

    assert main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[1] == "tt_temp_85.0 (rasband_core extracted)"


def test_a_statistic_location_is_not_a_corner(tmp_path, capsys):
    write_values(tmp_path, ["pair_current,tt sample 1,0.0061,,configured", "pair_current,tt sample 2,0.0066,,configured",
                            "pair_current,\"tt, sigma/mean of 30 samples\",0.0422,,configured",
                            "power,fast_hot,32.4,mW,configured"])
    write_run(tmp_path / "power" / "tt", mode_figures("power", "mw", 12))
    write_run(tmp_path / "power" / "fast_hot", mode_figures("power", "mw", 32))

    assert main([str(tmp_path)]) == 0

    out = capsys.readouterr().out
    assert [line for line in out.splitlines() if " (" in line] == ["tt (rasband_core extracted)",
                                                                 "fast_hot (rasband_core extracted)"]
    assert "n/a" not in out


def test_every_extracted_cell_is_named(tmp_path):
    write_values(tmp_path, ["gain_2g1,tt,18.5,dB,configured"])
    write_run(tmp_path / "ac" / "tt", {"gain_2g1_db": 18.5},
              "* rasband_core, extracted by the project\n.subckt rasband_core a\n.ends\n"
              "* rasband_bias, extracted by the project\n.subckt rasband_bias a\n.ends\n")

    assert corners(tmp_path)[1] == {"tt": "rasband_bias, rasband_core extracted"}
