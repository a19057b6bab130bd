import shutil
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES, write_raw
from rasband import fit, model
from rasband.raw import RawError

FIXTURE = fit.Fixture(200.0, 45e-9, 14.137, 27e-12, 0.07368, 300.15)

KNOWN = {
    "rin": 118.0, "cin": 0.40e-12, "gm": 0.040, "g3": 0.28, "rcoil": 18.5,
    "c_2g1": 0.98e-12, "g_2g1": 0.33e-3, "c_1g9": 1.16e-12, "g_1g9": 0.11e-3,
    "c_1g8": 1.27e-12, "g_1g8": 0.05e-3, "c_spare": 1.09e-12, "g_spare": 0.19e-3,
    "ratio_high": 0.68, "ratio_low": 0.22, "vnoise": 0.92e-9, "inoise": 3.5e-12,
}
MODES = [("2g1", False), ("1g9", False), ("1g8", False), ("spare", False), ("2g1", True)]
POWERS = (-30.0, -15.0, -10.0, -7.0, -4.0)


def sweeps_of(params, distortion=0.0):
    """Sweeps made by the model's equations, with an optional ripple the model cannot follow."""
    frequency = np.linspace(1.2e9, 3.0e9, 361)
    omega = 2 * np.pi * frequency
    ripple = 1.0 + distortion * np.sin(frequency / 0.13e9)
    sweeps = []
    for band, lowgain in MODES:
        match = np.full(frequency.shape, 0.5 + 0.1j)
        gate = match * fit.gate_gain(params, FIXTURE, omega) * ripple
        tank = gate * fit.tank_gain(params, band, omega) * ripple
        ratio = params["ratio_low"] if lowgain else params["ratio_high"]
        sweeps.append(fit.Sweep(band, lowgain, frequency, match, gate, tank, tank * ratio))
    return sweeps


def noise_of(params, distortion=0.0):
    points = []
    for source in (200.0, 800.0):
        fixture = replace(FIXTURE, source=source)
        for index, frequency in enumerate((1.79e9, 1.8e9, 1.81e9, 1.9e9, 2.1e9)):
            density = fit.input_noise(params, fixture, 2 * np.pi * frequency) * (1.0 + distortion * (-1) ** index)
            points.append(fit.NoisePoint(fixture, frequency, float(density)))
    return points


def compression_of(params, distortion=0.0):
    omega = 2 * np.pi * 2.1e9
    steps = []
    for index, power in enumerate(POWERS):
        emf = np.sqrt(8 * 200 * 10 ** ((power - 30) / 10))
        drop = 10 ** (fit.compression_db(params, FIXTURE, omega, emf) / 20)
        steps.append((power, float(3.0 * emf * drop * (1.0 + distortion * index))))
    return fit.Compression(FIXTURE, 2.1e9, steps)


def test_known_parameters_are_fitted_back():
    params = fit.fit(sweeps_of(KNOWN), noise_of(KNOWN), compression_of(KNOWN), FIXTURE)

    for name in fit.PARAMETERS:
        assert params[name] == pytest.approx(KNOWN[name], rel=0.01), name


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_moved_start_gives_the_same_file(factor):
    # a ripple the model cannot follow leaves the minimum away from zero residual
    data = sweeps_of(KNOWN, 0.03), noise_of(KNOWN, 0.02), compression_of(KNOWN, 0.01)
    params = fit.fit(*data, FIXTURE)
    again = fit.fit(*data, FIXTURE, start=fit.moved(params, factor))

    assert fit.format_params(again, "tt") == fit.format_params(params, "tt")
    assert params["gm"] == pytest.approx(KNOWN["gm"], rel=0.1)


def test_conductance_held_at_its_bound_is_zero_from_any_start():
    # a band whose data asks for a negative conductance
    known = dict(KNOWN, g_1g8=-0.1e-3)
    data = sweeps_of(known), noise_of(known), compression_of(known)
    params = fit.fit(*data, FIXTURE)
    again = fit.fit(*data, FIXTURE, start=fit.moved(dict(params, g_1g8=0.05e-3)))

    assert params["g_1g8"] == 0.0
    assert again["g_1g8"] == 0.0
    assert fit.format_params(again, "tt") == fit.format_params(params, "tt")


def test_missing_band_fails():
    sweeps = [sweep for sweep in sweeps_of(KNOWN) if sweep.band != "spare"]

    with pytest.raises(fit.FitError, match="no high-gain run of band spare"):
        fit.fit(sweeps, noise_of(KNOWN), compression_of(KNOWN), FIXTURE)


def test_missing_low_gain_fails():
    sweeps = [sweep for sweep in sweeps_of(KNOWN) if not sweep.lowgain]

    with pytest.raises(fit.FitError, match="no low-gain run"):
        fit.fit(sweeps, noise_of(KNOWN), compression_of(KNOWN), FIXTURE)


def test_one_source_resistance_fails():
    points = [point for point in noise_of(KNOWN) if point.fixture.source == 200.0]

    with pytest.raises(fit.FitError, match="two source resistances"):
        fit.fit(sweeps_of(KNOWN), points, compression_of(KNOWN), FIXTURE)


def test_nan_in_sweep_fails():
    sweeps = sweeps_of(KNOWN)
    sweeps[1].tank[40] = np.nan

    with pytest.raises(fit.FitError, match="band 1g9: the sweep holds NaN"):
        fit.fit(sweeps, noise_of(KNOWN), compression_of(KNOWN), FIXTURE)


def _write_sweeps(folder, sweeps):
    names = ("v(mp)", "v(mn)", "v(inp)", "v(inn)", "v(xdut.tankp)", "v(xdut.tankn)", "v(outp)", "v(outn)")
    for code, sweep in zip(model.MODES, sweeps):
        halves = []
        for vector in (sweep.match, sweep.gate, sweep.tank, sweep.out):
            halves += [vector / 2, -vector / 2]
        columns = {"frequency": sweep.frequency + 0j}
        columns.update(dict(zip(names, halves)))
        write_raw(folder / f"sweep_{code}.raw", "AC Analysis", columns)


def test_sweep_files_are_read_back(tmp_path):
    sweeps = sweeps_of(KNOWN)
    _write_sweeps(tmp_path, sweeps)

    read = model.read_sweeps(tmp_path)

    assert [(sweep.band, sweep.lowgain) for sweep in read] == MODES
    for original, copy in zip(sweeps, read):
        assert np.allclose(copy.gain, original.gain, rtol=1e-12)


def test_missing_sweep_file_fails(tmp_path):
    _write_sweeps(tmp_path, sweeps_of(KNOWN))
    (tmp_path / "sweep_100.raw").unlink()

    with pytest.raises(RawError, match="sweep_100.raw"):
        model.read_sweeps(tmp_path)


def test_garbled_sweep_file_fails(tmp_path):
    _write_sweeps(tmp_path, sweeps_of(KNOWN))
    shutil.copy(CASES / "sweep_garbled.txt", tmp_path / "sweep_010.raw")

    with pytest.raises(RawError, match="sweep_010.raw"):
        model.read_sweeps(tmp_path)


def test_parameter_file_round_trip():
    text = fit.format_params(KNOWN, "tt")
    params = fit.parse_params(text)

    assert ".param cin = 4e-13" in text
    assert ".param rin = 118" in text
    assert params == {name: fit.rounded(KNOWN[name]) for name in fit.PARAMETERS}


@pytest.mark.parametrize("line, message", [
    (".param gm 0.04", "not a '.param NAME = VALUE' line"),
    (".param gain = 3", "unknown parameter gain"),
    (".param gm = fast", "is not a number"),
])
def test_garbled_parameter_file_fails(line, message):
    text = fit.format_params(KNOWN, "tt").replace(".param gm = 0.04", line)

    with pytest.raises(fit.FitError, match=message):
        fit.parse_params(text)


def test_compiled_model_follows_the_equations(tmp_path):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice must be on PATH")
    params_file = tmp_path / "known.params"
    params_file.write_text(fit.format_params(KNOWN, "tt"))
    params = fit.parse_params(params_file.read_text())

    folder = model.model_folder(tmp_path / "model", params_file, 1.8, 27.0)
    text = model.run_deck(folder, model.DECKS / "sweep.spice")
    model.run_deck(folder, model.DECKS / "noise.spice")
    fixture = model.read_fixture(text, folder, 27.0)

    for sweep in model.read_sweeps(folder):
        expected = fit.gain(params, fixture, sweep.band, sweep.lowgain, 2 * np.pi * sweep.frequency)
        assert np.allclose(sweep.gain, expected, rtol=1e-6), sweep.band
    for point in model.read_noise(folder, fixture):
        expected = fit.input_noise(params, point.fixture, 2 * np.pi * point.frequency)
        assert point.density == pytest.approx(expected, rel=1e-6)
