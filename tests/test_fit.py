import shutil
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES, write_raw
from rasband import fit, model, post
from rasband.raw import RawError

FIXTURE = fit.Fixture(200.0, 45e-9, 14.137, 27e-12, 0.07368, 300.15)

KNOWN = {
    "cin": 0.52e-12, "gm": 0.039, "tc1_gm": 4.1e-3, "tc2_gm": 2.1e-6, "g3": -0.17, "c3": 5.1e-15,
    "imax": 5.2e-3, "rf": 1170.0, "tc_rf": 2.6e-4, "rcoil": 14.9, "tc_rcoil": 2.3e-3,
    "c_2g1": 0.99e-12, "g_2g1": 0.13e-3, "c_1g9": 1.16e-12, "g_1g9": 0.02e-3,
    "c_1g8": 1.25e-12, "g_1g8": 0.05e-3, "c_spare": 1.09e-12, "g_spare": 0.07e-3,
    "ratio_high": 0.667, "ratio_low": 0.222, "rnoise": 54.0, "gnoise": 0.58e-3,
}
MODES = [("2g1", False), ("1g9", False), ("1g8", False), ("spare", False), ("2g1", True)]
TEMPERATURES = (-40.0, 27.0, 85.0)
POWERS = (-30.0, -15.0, -10.0, -7.0, -4.0)


def sweeps_of(params, distortion=0.0):
    """Sweeps made by the model's equations at every temperature, with an
    optional ripple the model cannot follow."""
    frequency = np.linspace(1.2e9, 3.0e9, 361)
    omega = 2 * np.pi * frequency
    ripple = 1.0 + distortion * np.sin(frequency / 0.13e9)
    sweeps = []
    for celsius in TEMPERATURES:
        for band, lowgain in MODES:
            impedance = fit.match_impedance(params, FIXTURE, band, omega, celsius) * ripple
            match = impedance / (FIXTURE.source + impedance)
            gate = match * fit.gate_gain(params, FIXTURE, band, omega, celsius)
            tank = gate * fit.tank_gain(params, band, omega, celsius) * ripple
            ratio = params["ratio_low"] if lowgain else params["ratio_high"]
            sweeps.append(fit.Sweep(band, lowgain, frequency, match, gate, tank, tank * ratio, celsius))
    return sweeps


def noise_of(params, distortion=0.0):
    points = []
    for celsius in TEMPERATURES:
        for source in (200.0, 800.0):
            fixture = replace(FIXTURE, source=source, temperature=celsius + fit.KELVIN)
            for index, frequency in enumerate((1.79e9, 1.8e9, 1.81e9, 1.9e9, 2.1e9)):
                density = fit.input_noise(params, fixture, 2 * np.pi * frequency) * (1.0 + distortion * (-1) ** index)
                points.append(fit.NoisePoint(fixture, frequency, float(density)))
    return points


def compression_of(params, distortion=0.0):
    omega = 2 * np.pi * 2.1e9
    emf = np.sqrt(8 * 200 * 10 ** ((np.array(POWERS) - 30) / 10))
    ratios = fit.compression(params, FIXTURE, omega, emf)
    steps = [(power, complex((3.0 - 1.0j) * each * ratio * (1.0 + distortion * index)))
             for index, (power, each, ratio) in enumerate(zip(POWERS, emf, ratios))]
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


def test_temperature_terms_follow_their_laws():
    hot = 85.0 - fit.TNOM

    assert fit.transconductance(KNOWN, 85.0) == pytest.approx(0.039 * (1 + 4.1e-3 * hot + 2.1e-6 * hot**2))
    assert fit.coil_resistance(KNOWN, 85.0) == pytest.approx(14.9 * (1 + 2.3e-3 * hot))
    assert fit.feedback_resistance(KNOWN, -40.0) == pytest.approx(1170.0 * (1 - 2.6e-4 * 67))
    voltage, current = fit.noise_densities(KNOWN, 85.0)
    four_kt = 4 * fit.BOLTZMANN * (85.0 + fit.KELVIN)
    assert voltage == pytest.approx(four_kt * 54.0 * 0.039 / fit.transconductance(KNOWN, 85.0))
    assert current == pytest.approx(four_kt * 0.58e-3)


def test_input_follows_the_tank():
    # the feedback sets the input at the tank's peak, and loses it off the peak or when cut
    omega = 2 * np.pi * np.array([2.1e9, 2.8e9])
    s11 = np.abs(fit.s11(KNOWN, FIXTURE, "2g1", omega))
    cut = np.abs(fit.s11(dict(KNOWN, rf=1e12), FIXTURE, "2g1", omega))

    assert s11[0] < 0.2 < s11[1]
    assert cut[0] > 0.5


def test_small_signal_intercept_of_a_cubic_alone():
    # without feedback, clip or tank cubic, IIP3 is 4 gm / (3 g3) at the gate
    params = dict(KNOWN, g3=0.2, c3=0.0, rf=1e12, imax=1e3)
    omega = 2 * np.pi * 2.1e9
    gate = fit.gate_per_emf(params, FIXTURE, "2g1", omega, fit.TNOM)
    emf = np.sqrt(4 * params["gm"] / (3 * params["g3"])) / gate
    expected = 10 * np.log10(emf**2 / (8 * FIXTURE.source)) + 30

    assert fit.iip3_dbm(params, FIXTURE, omega) == pytest.approx(expected, abs=1e-6)


def test_two_temperatures_fail():
    sweeps = [sweep for sweep in sweeps_of(KNOWN) if sweep.temperature != 85.0]

    with pytest.raises(fit.FitError, match="sweeps at three temperatures"):
        fit.fit(sweeps, noise_of(KNOWN), compression_of(KNOWN), FIXTURE)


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


def _write_sweeps(folder, sweeps, reported=None):
    """Raw files and a log as the sweep deck writes them; reported replaces the
    temperature that the log gives for every analysis."""
    names = ("v(mp)", "v(mn)", "v(inp)", "v(inn)", "v(xdut.tankp)", "v(xdut.tankn)", "v(outp)", "v(outn)")
    codes = list(model.MODES) * len(TEMPERATURES)
    log = []
    for code, sweep in zip(codes, sweeps):
        halves = []
        for vector in (sweep.match, sweep.gate, sweep.tank, sweep.out):
            halves += [vector / 2, -vector / 2]
        columns = {"frequency": sweep.frequency + 0j}
        columns.update(dict(zip(names, halves)))
        name = f"sweep_{code}_{post.temperature_label(sweep.temperature)}"
        write_raw(folder / f"{name}.raw", "AC Analysis", columns)
        temperature = sweep.temperature if reported is None else reported
        log += [f"analysis {name}", f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000"]
    (folder / "sweep.log").write_text("\n".join(log) + "\n")


def test_sweep_files_are_read_back(tmp_path):
    sweeps = sweeps_of(KNOWN)
    _write_sweeps(tmp_path, sweeps)

    read = model.read_sweeps(tmp_path)

    assert [(sweep.band, sweep.lowgain, sweep.temperature) for sweep in read] == [
        (band, lowgain, celsius) for celsius in TEMPERATURES for band, lowgain in MODES]
    for original, copy in zip(sweeps, read):
        assert np.allclose(copy.gain, original.gain, rtol=1e-12)
        assert np.allclose(copy.s11, original.s11, rtol=1e-12)


def test_sweep_at_the_wrong_temperature_fails(tmp_path):
    _write_sweeps(tmp_path, sweeps_of(KNOWN), reported=27.0)

    with pytest.raises(model.ModelError, match="sweep_000_m40 ran at 27 C, not at -40 C"):
        model.read_sweeps(tmp_path)


def test_missing_sweep_file_fails(tmp_path):
    _write_sweeps(tmp_path, sweeps_of(KNOWN))
    (tmp_path / "sweep_100_85.raw").unlink()

    with pytest.raises(RawError, match="sweep_100_85.raw"):
        model.read_sweeps(tmp_path)


def test_garbled_sweep_file_fails(tmp_path):
    _write_sweeps(tmp_path, sweeps_of(KNOWN))
    shutil.copy(CASES / "sweep_garbled.txt", tmp_path / "sweep_010_27.raw")

    with pytest.raises(RawError, match="sweep_010_27.raw"):
        model.read_sweeps(tmp_path)


def test_parameter_file_round_trip():
    text = fit.format_params(KNOWN, "tt")
    params = fit.parse_params(text)

    assert ".param cin = 5.2e-13" in text
    assert ".param tc1_gm = 0.0041" in text
    assert params == {name: fit.rounded(KNOWN[name]) for name in fit.PARAMETERS}


@pytest.mark.parametrize("line, message", [
    (".param gm 0.04", "not a '.param NAME = VALUE' line"),
    (".param gain = 3", "unknown parameter gain"),
    (".param gm = fast", "is not a number"),
])
def test_garbled_parameter_file_fails(line, message):
    text = fit.format_params(KNOWN, "tt").replace(".param gm = 0.039", line)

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
    model.run_deck(folder, model.COMPRESSION_DECK)
    fixture = model.read_fixture(text, folder, 27.0)

    for sweep in model.read_sweeps(folder):
        omega = 2 * np.pi * sweep.frequency
        expected = fit.gain(params, fixture, sweep.band, sweep.lowgain, omega, sweep.temperature)
        assert np.allclose(sweep.gain, expected, rtol=1e-6), (sweep.band, sweep.temperature)
        if not sweep.lowgain:
            expected = fit.s11(params, fixture, sweep.band, omega, sweep.temperature)
            assert np.allclose(sweep.s11, expected, rtol=1e-6, atol=1e-9), (sweep.band, sweep.temperature)
    for point in model.read_noise(folder, fixture):
        expected = fit.input_noise(params, point.fixture, 2 * np.pi * point.frequency)
        assert point.density == pytest.approx(expected, rel=1e-6)

    # the transient holds the harmonics that the describing functions leave out
    compression = model.read_compression(folder, fixture)
    emf, measured = fit._compression_data(compression)
    expected = fit.compression(params, fixture, 2 * np.pi * compression.frequency, emf)
    expected = expected / expected[0]
    assert np.allclose(20 * np.log10(np.abs(measured)), 20 * np.log10(np.abs(expected)), atol=0.05)
    assert np.allclose(np.angle(measured), np.angle(expected), atol=np.radians(0.5))


# the model bench's own figures

def _noise_points(spreads):
    """Points at 200 ohm whose noise figure at each band moves by its spread from -40 to 85 C."""
    points = []
    for band, centre in model.CENTRES.items():
        for step, celsius in enumerate(TEMPERATURES):
            target = 2.0 + spreads[band] * step / 2
            density = np.sqrt((10 ** (target / 10) - 1) * 4 * fit.BOLTZMANN * 290.0 * 200.0)
            fixture = replace(FIXTURE, temperature=celsius + fit.KELVIN)
            points.append(fit.NoisePoint(fixture, centre, float(density)))
    return points


@pytest.mark.parametrize("spreads, widest", [
    ({"1g8": 0.05, "1g9": 0.02, "2g1": 0.01}, 0.05),
    ({"1g8": 0.01, "1g9": 0.02, "2g1": 0.05}, 0.05),
])
def test_noise_spread_takes_the_widest_band(spreads, widest):
    figures, spread = model.noise_spread(_noise_points(spreads), 200.0)

    assert spread == pytest.approx(widest, abs=1e-9)
    assert figures[85.0]["1g9"] == pytest.approx(2.02, abs=1e-9)


def test_noise_spread_without_a_temperature_fails():
    points = [point for point in _noise_points({"1g8": 0.0, "1g9": 0.0, "2g1": 0.0})
              if abs(point.fixture.celsius - 85.0) > 1e-6]

    with pytest.raises(model.ModelError, match="at 85 C"):
        model.noise_spread(points, 200.0)


def test_s11_is_read_at_each_centre():
    sweeps = [sweep for sweep in sweeps_of(KNOWN) if sweep.temperature == 27.0]

    found = model.s11_magnitudes(sweeps)

    for band, centre in model.CENTRES.items():
        assert found[band] == pytest.approx(abs(fit.s11(KNOWN, FIXTURE, band, 2 * np.pi * centre)), rel=1e-9)


@pytest.mark.parametrize("measured, fitted, largest", [
    ({"1g8": 0.10, "2g1": 0.20}, {"1g8": 0.13, "2g1": 0.21}, 0.03),
    ({"1g8": 0.20, "2g1": 0.10}, {"1g8": 0.21, "2g1": 0.13}, 0.03),
])
def test_largest_difference_in_both_orders(measured, fitted, largest):
    assert model.largest_difference(measured, fitted) == pytest.approx(largest)


def test_largest_difference_of_other_bands_fails():
    with pytest.raises(model.ModelError, match="the model gives"):
        model.largest_difference({"1g8": 0.1}, {"1g9": 0.1})


def test_intercept_of_known_tones(tmp_path):
    # tones 1000 times the products at -30 dBm put IIP3 at -30 + 30 dBm
    time = np.arange(0, 200e-9, 1e-12)
    signal = sum(np.cos(2 * np.pi * f * time) for f in model.TONES)
    signal = signal + sum(1e-3 * np.cos(2 * np.pi * f * time) for f in model.PRODUCTS)
    write_raw(tmp_path / "twotone.raw", "Transient Analysis", {"time": time, "vout": signal})

    assert model.twotone_iip3(tmp_path, "tone: -30\n", "twotone.spice") == pytest.approx(0.0, abs=1e-6)


def test_intercept_without_its_power_fails(tmp_path):
    with pytest.raises(model.ModelError, match="expected one 'tone:' line"):
        model.twotone_iip3(tmp_path, "no power\n", "twotone.spice")
