import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def make_layout(tree: Path, kit: Path) -> subprocess.CompletedProcess:
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    environment = {
        name: value
        for name, value in os.environ.items()
        if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")
    }
    environment["PDK_ROOT"] = str(kit)
    return subprocess.run(
        ["make", "-C", str(tree), "layout"],
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


# a copy of the sources, so that a failed build never touches the project's own GDS
@pytest.fixture
def tree(tmp_path):
    copy = tmp_path / "tree"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    for folder in ("layout", "spice"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


def test_missing_kit_is_named(tree, tmp_path):
    kit = tmp_path / "nokit"
    kit.mkdir()

    result = make_layout(tree, kit)

    assert result.returncode != 0
    assert f"{kit}/sky130A" in result.stderr
    assert not (tree / "build/layout/rasband_core.gds").exists()


# the case where Magic starts, lacks the kit's generators and still exits 0
def test_kit_without_generators_is_named(tree, tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    kit = tmp_path / "nokit"
    setup = kit / "sky130A/libs.tech/magic"
    setup.mkdir(parents=True)
    (setup / "sky130A.magicrc").write_text("")

    result = make_layout(tree, kit)

    assert result.returncode != 0
    assert "Magic wrote no GDS" in result.stderr
    assert f"{kit}/sky130A" in result.stderr
    assert not (tree / "build/layout/rasband_core.gds").exists()
    assert not (tree / "build/layout/rasband_core.spice").exists()


# matched groups of each drawn cell, a group being the transistors of one model
# with one gate net and one pair of source and drain nets
MATCHED = {
    "rasband_core": [
        [
            ("nfet", "inp", {"vss", "*"}),
            ("nfet", "inn", {"vss", "*"}),
            ("nfet", "iref_a", {"vss", "*"}),
        ],
    ],
    "rasband_bias": [
        [("nfet", "vn", {"vn", "vss"}), ("nfet", "vn", {"vp", "ns"})],
        [
            ("pfet", "vp", {"vdd", "vn"}),
            ("pfet", "vp", {"vdd", "vp"}),
            ("pfet", "vp", {"vdd", "iref_b"}),
            ("pfet", "vp", {"vdd", "g"}),
        ],
        [
            ("nfet", "g", {"vss", "g"}),
            ("nfet", "g1", {"vss", "d1c"}),
            ("nfet", "g2", {"vss", "doc"}),
            ("nfet", "g", {"vss", "g2c"}),
        ],
        [("pfet", "d1", {"vdd", "d1"}), ("pfet", "d1", {"vdd", "g2"})],
        [("pfet", "do", {"vdd", "do"}), ("pfet", "do", {"vdd", "iref_a"})],
    ],
}

DEVICE = re.compile(r'^device msubckt sky130_fd_pr__(nfet|pfet)_01v8 (-?\d+) (-?\d+) -?\d+ -?\d+ (.*)$')


def transistors(cell):
    """Every transistor of the cell's derived extraction: model, gate, other nets, centre, area."""
    path = ROOT / "build/layout" / f"extract_{cell}" / f"{cell}.ext"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make layout writes it")
    found = []
    for line in path.read_text().splitlines():
        if not line.startswith("device msubckt"):
            continue
        match = DEVICE.match(line)
        sizes = dict(re.findall(r"\b([lw])=(\d+)", line))
        nets = re.findall(r'"([^"]*)"', line)
        if match is None or set(sizes) != {"l", "w"} or len(nets) != 4:
            pytest.fail(f"{path}: unread device line: {line}")
        model, x, y = match[1], int(match[2]), int(match[3])
        length, width = int(sizes["l"]), int(sizes["w"])
        # the record's point is the channel's lower left corner, fingers running north
        centre = (x + length / 2.0, y + width / 2.0)
        found.append((model, nets[1], frozenset(nets[2:]), centre, length * width))
    return found


def member(device, group):
    model, gate, others, _, _ = device
    group_model, group_gate, group_others = group
    if model != group_model or gate != group_gate:
        return False
    wanted = set(group_others)
    if "*" in wanted:
        return (wanted - {"*"}) <= others and len(others) == 2
    return others == wanted


@pytest.mark.parametrize("cell", sorted(MATCHED))
def test_matched_groups_share_a_centroid(cell):
    devices = transistors(cell)
    for groups in MATCHED[cell]:
        centroids = []
        for group in groups:
            members = [device for device in devices if member(device, group)]
            assert members, f"{cell}: no transistor of group {group}"
            area = sum(device[4] for device in members)
            centroids.append(tuple(
                sum(device[3][axis] * device[4] for device in members) / area for axis in (0, 1)
            ))
        # one extraction unit of 5 nm, the layout grid
        reference = centroids[0]
        for group, centroid in zip(groups, centroids):
            assert abs(centroid[0] - reference[0]) <= 1 and abs(centroid[1] - reference[1]) <= 1, (
                f"{cell}: group {group} is centred at {centroid}, its partner {groups[0]} at {reference} "
                "(units of 5 nm)"
            )


# the same groups of the bias by the instance names that its layout script gives
# each unit in the built GDS
BIAS_UNITS = [
    ["xm1", "xm2"],
    ["xm3", "xm4", "xm6", "xm7"],
    ["xm9", "xm10", "xm14", "xm16"],
    ["xm12", "xm13"],
    ["xm18", "xm5"],
]


def test_bias_units_in_the_gds_share_a_centroid():
    import klayout.db as db

    path = ROOT / "build/layout/rasband_bias.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make layout writes it")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    centres = {}
    for instance in top.each_inst():
        name = layout.properties(instance.prop_id)
        names = [value for key, value in name if key == 61] if name else []
        if len(names) != 1:
            continue
        group = re.sub(r"_\d+$", "", names[0])
        box = instance.dbbox()
        centres.setdefault(group, []).append((box.center().x, box.center().y))
    for groups in BIAS_UNITS:
        means = []
        for group in groups:
            points = centres.get(group)
            assert points, f"{path}: no instance of {group}"
            means.append(tuple(sum(point[axis] for point in points) / len(points) for axis in (0, 1)))
        for group, mean in zip(groups, means):
            assert abs(mean[0] - means[0][0]) <= 0.005 and abs(mean[1] - means[0][1]) <= 0.005, (
                f"{path}: {group} is centred at {mean}, {groups[0]} at {means[0]} (um)"
            )
