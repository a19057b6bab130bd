import pytest

from rasband import datasheet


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
