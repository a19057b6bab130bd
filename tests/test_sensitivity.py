import math
from pathlib import Path

import pytest

from rasband import sensitivity
from rasband.sensitivity import Group, SensitivityError

BIAS = """* cells
.subckt rasband_bias vdd vss iref_a iref_b
* reference
xm9_0 g g vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 as=7.25 ad=7.25 ps=50.58 pd=50.58
xm9_1 g g vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 as=7.25 ad=7.25 ps=50.58 pd=50.58
xm7 g vp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 as=23.2 ad=23.2 ps=160.6 pd=160.6
xrs g g1 vss sky130_fd_pr__res_high_po w=0.7 l=65.5
xc1 vp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends rasband_bias
"""


def test_groups_count_units_and_leave_out_capacitors():
    ports, devices = sensitivity.subcircuit(BIAS, "rasband_bias")
    assert ports == "vdd vss iref_a iref_b"
    found = sensitivity.groups(devices)
    assert [(group.name, group.units, group.kind) for group in found] == [
        ("xm9", 2, "nfet"), ("xm7", 1, "pfet"), ("xrs", 1, "res_high_po")]


def test_unit_spread_follows_area():
    small = Group("xa", "xa d g s b sky130_fd_pr__nfet_01v8 w=4 l=1", 1)
    large = Group("xb", "xb d g s b sky130_fd_pr__nfet_01v8 w=16 l=1", 1)
    assert small.unit_sigma() == pytest.approx(2.7 / 2)
    assert small.unit_sigma() == pytest.approx(2 * large.unit_sigma())
    pfet = Group("xp", "xp d g s b sky130_fd_pr__pfet_01v8 w=4 l=1", 1)
    assert pfet.unit_sigma() == pytest.approx(4.8 / 2)


def test_perturbation_offsets_only_the_first_unit():
    _, devices = sensitivity.subcircuit(BIAS, "rasband_bias")
    found = sensitivity.groups(devices)
    reference = sensitivity.perturbed(devices, found[0])
    assert reference[0].split()[2] == "g_offset"
    assert "voffset g_offset g dc 1m" in reference
    assert reference[2] == devices[1]
    resistor = sensitivity.perturbed(devices, found[2])
    assert "l=66.155" in resistor[3]
    assert resistor[:3] == devices[:3]


def test_shares_scale_with_units_and_spread():
    group = Group("xm9", "xm9_0 g g vss vss sky130_fd_pr__nfet_01v8 w=25 l=1", 4)
    current = {(-40, 0): 50.0, (27, 0): 100.0, (85, 0): 150.0,
               (-40, 1): 51.0, (27, 1): 101.0, (85, 1): 150.0}
    name, room, cold, ratio = sensitivity.shares([group], current)[0]
    weight = 2.7 / 5 * 2
    assert name == "xm9"
    assert room == pytest.approx(1.0 * weight)
    assert cold == pytest.approx(2.0 * weight)
    assert ratio == pytest.approx(100 * ((150 / 51) / 3 - 1) * weight)


def test_root_sums_and_order():
    parts = [("small", 0.3, 0.1, 0.0), ("large", -0.4, 0.2, 0.3)]
    figures = dict(sensitivity.figures(parts))
    assert list(dict(sensitivity.figures(parts)))[0] == "large_level_pct"
    assert figures["level_pct"] == pytest.approx(0.5)
    assert figures["level_m40_pct"] == pytest.approx(math.hypot(0.1, 0.2))
    assert figures["ratio_pct"] == pytest.approx(0.3)


def test_a_missing_current_fails(tmp_path):
    log = "sensitivity -40 0 1e-4\nsensitivity 27 0 1e-4\nsensitivity 85 0 1e-4\nsensitivity -40 1 1e-4\n"
    with pytest.raises(SensitivityError, match="variant 1 at 27 C"):
        sensitivity.currents(log, 2, tmp_path / "sensitivity.spice")


def test_an_unparsed_current_fails(tmp_path):
    log = "sensitivity -40 0 nan?\n"
    with pytest.raises(SensitivityError, match="unparsed"):
        sensitivity.currents(log, 1, tmp_path / "sensitivity.spice")


def test_a_netlist_without_the_bias_fails():
    with pytest.raises(SensitivityError, match="no subcircuit"):
        sensitivity.subcircuit("* empty\n", "rasband_bias")


def test_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sensitivity.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_extracted_block_is_refused(tmp_path):
    netlist = tmp_path / "rasband_bias.spice"
    netlist.write_text(
        ".subckt rasband_bias vdd vss iref_a iref_b\n"
        "X0 g g vss vss sky130_fd_pr__nfet_01v8 ad=1.81 pd=12.79 as=3.63 ps=25.58 w=12.5 l=1\n"
        ".ends\n"
    )
    with pytest.raises(SensitivityError, match="--schematic"):
        sensitivity.run(tmp_path / "run", tmp_path / "header.spice", netlist)
