from rasband.table import corners


def write_run(folder, figures, cells):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (folder / "cells.spice").write_text(cells)


def test_corner_view_follows_cells(tmp_path):
    write_run(tmp_path / "ac" / "tt", {"gain_2g1_db": 18.5}, "* rasband_core, extracted by Magic\n")
    write_run(tmp_path / "ac" / "fast_cold", {"gain_2g1_db": 19.25}, "* rasband_core, from its schematic\n")

    table, views = corners(tmp_path)

    assert table == {"fast_cold": {"gain_2g1_db": 19.25}, "tt": {"gain_2g1_db": 18.5}}
    assert views == {"tt": "core extracted"}
