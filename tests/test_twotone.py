import math
import shutil

import numpy as np
import pytest

from conftest import figures, run_ngspice
from rasband.twotone import TwoToneError, amplitudes, main

PIN = "--pin=-40,-35,-30,-25,-20"
WINDOW = "--window=100e-9"

# i = g1 v - g3 v^3 at the matched input, so the input amplitude of a tone is
# half its EMF and IIP3 is reached at amplitude sqrt(4 g1 / (3 g3))
G1 = 0.01
G3 = 0.01
ROUT = 1000.0


def cubic_iip3_dbm():
    amplitude = math.sqrt(4 * G1 / (3 * G3))
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * 200.0) / 1e-3)


@pytest.fixture(scope="session")
def cubic_run(tmp_path_factory):
    return run_ngspice("cubic_twotone.cir", tmp_path_factory.mktemp("twotone"))


@pytest.fixture
def cubic_copy(cubic_run, tmp_path):
    for path in cubic_run.glob("twotone_*.raw"):
        shutil.copy(path, tmp_path / path.name)
    return tmp_path


def measure(capsys, folder, *options):
    code = main(["measure", "--dir", str(folder), *options])
    output = capsys.readouterr()
    return code, output.out, output.err


def assert_fails(result, text):
    code, out, err = result
    assert code != 0
    assert out == ""
    assert text in err


# dft

def test_products_on_uneven_steps():
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.2, 1.8, 30000)
    time = np.concatenate([[0.0], np.cumsum(steps)]) * 150e-9 / steps.sum()
    tones = {2.10e9: 0.5, 2.11e9: 0.5, 2.09e9: 5e-6, 2.12e9: 2e-6}
    signal = 0.3 + sum(amplitude * np.sin(2 * np.pi * frequency * time + frequency / 1e9)
                       for frequency, amplitude in tones.items())

    found = amplitudes(time, signal, list(tones) + [2.05e9], 100e-9)

    for (frequency, amplitude), value in zip(tones.items(), found):
        assert 20 * np.log10(value / amplitude) == pytest.approx(0.0, abs=0.05), frequency
    assert found[-1] < 1e-7


@pytest.mark.parametrize("window, text", [
    (99.9e-9, "not a whole number"),
    (200e-9, "longer than the simulated"),
])
def test_bad_windows(window, text):
    time = np.linspace(0.0, 150e-9, 30001)
    with pytest.raises(TwoToneError, match=text):
        amplitudes(time, np.sin(2 * np.pi * 2.1e9 * time), [2.1e9], window)


# measure

def test_cubic_iip3(capsys, cubic_run):
    code, out, err = measure(capsys, cubic_run, PIN, WINDOW, "--load=2000")

    assert code == 0, err
    values = figures(out)
    assert cubic_iip3_dbm() == pytest.approx(5.23, abs=0.01)
    assert values["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(), abs=0.2)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.02)
    assert values["clearance_db"] > 40

    # differential output 2 g1 R a into the two 1 kohm resistors
    amplitude = math.sqrt(8 * 200.0 * 1e-3 * 10 ** (-40 / 10)) / 2
    tone = 10 * math.log10((2 * G1 * ROUT * amplitude) ** 2 / (2 * 2000) / 1e-3)
    assert values["tone_0_dbm"] == pytest.approx(tone, abs=0.02)
    assert values["pin_4_dbm"] == -20


def test_truncated_raw(capsys, cubic_copy):
    path = cubic_copy / "twotone_2.raw"
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])

    assert_fails(measure(capsys, cubic_copy, PIN, WINDOW), f"{path}: plot 1: truncated")


def test_garbled_raw(capsys, cubic_copy):
    path = cubic_copy / "twotone_1.raw"
    data = path.read_bytes()
    assert b"No. Points:" in data
    path.write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))

    assert_fails(measure(capsys, cubic_copy, PIN, WINDOW), f"{path}: plot 1: header has no 'No. Points:' line")


def test_missing_raw(capsys, cubic_copy):
    (cubic_copy / "twotone_3.raw").unlink()

    assert_fails(measure(capsys, cubic_copy, PIN, WINDOW), "twotone_3.raw: file is missing")


def test_more_raws_than_powers(capsys, cubic_copy):
    assert_fails(measure(capsys, cubic_copy, "--pin=-40,-35,-30,-25", WINDOW),
                 "deck ran more powers than --pin lists")


def test_window_not_whole_periods(capsys, cubic_run):
    assert_fails(measure(capsys, cubic_run, PIN, "--window=99.9e-9"), "not a whole number")


def test_wrong_powers_miss_the_slope(capsys, cubic_run):
    # the files are 5 dB apart, so IM3 seems to rise 15 dB per dB
    assert_fails(measure(capsys, cubic_run, "--pin=-40,-39,-38,-37,-36", WINDOW), "IM3 rises 15")


def test_compression_outside_small_signal(capsys, cubic_run):
    # two tones of -20 dBm compress the cubic by 0.08 dB
    assert_fails(measure(capsys, cubic_run, PIN, WINDOW, "--compression=0.05"),
                 "the tone gain at -20 dBm is 0.08 dB below")


# record

def run_folder(tmp_path, post_log, extractor="Magic"):
    folder = tmp_path / "run" / "spec" / "twotone" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(post_log)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n")
    (folder / "cells.spice").write_text(
        f"* The cells of bench twotone\n* rasband_core, extracted by {extractor}\n* rasband_core\n"
        ".subckt rasband_core a b\n.ends rasband_core\n* rasband_bias\n.subckt rasband_bias a\n.ends rasband_bias\n"
    )
    return tmp_path / "run"


def record(tmp_path, run, status, model):
    out = tmp_path / "twotone.md"
    code = main(["record", "--run", str(run), "--status", str(status), "--model", str(model), "--out", str(out)])
    assert code == 0
    return out.read_text()


def test_record_of_a_run(capsys, tmp_path, cubic_run):
    code, out, err = measure(capsys, cubic_run, PIN, WINDOW)
    assert code == 0, err
    run = run_folder(tmp_path, out)
    model = tmp_path / "values.csv"
    model.write_text("row,where,value,unit,netlist\niip3,slow_hot,1.5,dBm,schematic\niip3,tt,2.25,dBm,schematic\n")

    text = record(tmp_path, run, 0, model)

    assert "at tt, 1.8 V, 27 C, on rasband_core as extracted by Magic and rasband_bias as its schematic" in text
    assert "| -40 |" in text and "| -20 |" in text
    assert f"IIP3 is {figures(out)['iip3_dbm']:.2f} dBm" in text
    assert "The fitted model gives an IIP3 of 2.25 dBm at tt" in text
    assert "failed" not in text


def test_record_names_the_project_extraction(capsys, tmp_path, cubic_run):
    code, out, err = measure(capsys, cubic_run, PIN, WINDOW)
    run = run_folder(tmp_path, out, extractor="the project")

    text = record(tmp_path, run, 0, tmp_path / "values.csv")

    assert "on rasband_core as extracted by the project and rasband_bias as its schematic" in text


@pytest.mark.parametrize("contents, reason", [
    (None, "values.csv does not exist"),
    ("row,where,value,unit,netlist\niip3,slow_hot,1.5,dBm,schematic\n", "holds no row iip3 at tt"),
    ("iip3,tt,2.25,dBm,schematic\n", "does not start with the header"),
])
def test_record_without_model(capsys, tmp_path, cubic_run, contents, reason):
    code, out, err = measure(capsys, cubic_run, PIN, WINDOW)
    run = run_folder(tmp_path, out)
    model = tmp_path / "values.csv"
    if contents is not None:
        model.write_text(contents)

    text = record(tmp_path, run, 0, model)

    assert "The fitted model's IIP3 at tt was not available, because" in text
    assert reason in text
    assert "IIP3 is " in text


def test_record_of_a_failed_post(tmp_path):
    run = run_folder(tmp_path, "rasband.twotone measure: IM3 rises 2.20 dB per dB, not within 0.3 of 3\n")

    text = record(tmp_path, run, 1, tmp_path / "values.csv")

    assert "The run failed, because the post step reported: IM3 rises 2.20 dB per dB" in text
    assert "|" not in text


def test_record_of_a_failed_status(capsys, tmp_path, cubic_run):
    code, out, err = measure(capsys, cubic_run, PIN, WINDOW)
    run = run_folder(tmp_path, out)

    text = record(tmp_path, run, 2, tmp_path / "values.csv")

    assert "The run failed, because signoff sim exited with status 2" in text


def test_record_without_a_run(tmp_path):
    text = record(tmp_path, tmp_path / "absent", 1, tmp_path / "values.csv")

    assert "The run failed, because the run left no folder" in text
