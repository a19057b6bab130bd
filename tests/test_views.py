import shutil
import struct
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest
import skrf

from conftest import CASES, ROOT, run_ngspice, write_raw
from rasband.measure import compression_point, rollett_k
from rasband.raw import RawError, read_plot
from rasband.views import (
    STATES,
    Load,
    ViewError,
    add_output_load,
    noise_figure,
    gain_change_curve,
    output_loads,
    p1db_settings,
    plot_compression,
    plot_gain,
    plot_noise_figure,
    plot_s11,
    plot_stability,
    plot_temperature,
    read_touchstone,
    temperature_figures,
    write_touchstone,
    write_touchstones,
)
from test_stability import K_HAND, S11, S12, S21, S22

LIMITER_POWERS = (-30, -25, -20, -15, -10)
TEMPERATURE = CASES / "temperature"
BARE_LOAD = """\
cloadp outp 0 150f
rloadp outp 0 2k noisy=0
cloadn outn 0 150f
rloadn outn 0 2k noisy=0
.control
alter cloadp = 1e-18
alter cloadn = 1e-18
alter rloadp = 1e12
alter rloadn = 1e12
.endc
"""


@pytest.fixture(scope="session")
def differential_run(tmp_path_factory):
    return run_ngspice("differential_sp.cir", tmp_path_factory.mktemp("differential"))


def run_views(*args):
    return subprocess.run(
        [sys.executable, "-m", "rasband.views", *map(str, args)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", data[16:24])


def fake_signoff_run(folder, sp_run, states):
    for state in states:
        shutil.copy(sp_run / f"sp_{state}.raw", folder / f"sp_{state}.raw")
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.include cells.spice\n" + BARE_LOAD)
    (folder / "cells.spice").write_text(
        "* The cells of bench sparams\n"
        "* twoport, extracted by Magic\n"
        ".subckt twoport a b\n"
        ".ends twoport\n"
    )
    return folder


def synthetic_curves(folder):
    # one resonance a band and a fixed input voltage
    frequency = np.linspace(1e9, 3e9, 21)
    for state in STATES:
        centre = {"00": 2.1e9, "01": 1.9e9, "11": 1.8e9, "10": 1.97e9}[state[:2]]
        scale = 0.3 if state[2] == "1" else 1.0
        detune = 1j * (frequency / centre - centre / frequency) * 4
        vin = np.full(frequency.shape, 0.45 + 0.05j)
        vout = scale * 8.0 * vin / (1 + detune)
        write_raw(folder / f"ac_{state}.raw", "AC Analysis", {
            "frequency": frequency.astype(complex),
            "v(outp)": vout / 2,
            "v(outn)": -vout / 2,
            "v(mp)": vin / 2,
            "v(mn)": -vin / 2,
        })
        write_raw(folder / f"noise_{state}.raw", "Noise Spectral Density Curves", {
            "frequency": frequency,
            "inoise_spectrum": np.full(frequency.shape, 2.5e-9 / scale),
        })
    return folder


# touchstone

def test_touchstone_k_matches_rollett_k(sp_run, tmp_path):
    raw = sp_run / "sp_000.raw"
    path = write_touchstone(raw, tmp_path / "twoport.s2p", z0=50.0, comments=["pi two-port"])

    network = skrf.Network(str(path))
    plot = read_plot(raw, "frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2")
    expected = rollett_k(plot["s_1_1"], plot["s_1_2"], plot["s_2_1"], plot["s_2_2"])

    assert network.nports == 2
    assert np.allclose(network.f, plot.real("frequency"), rtol=1e-9, atol=0)
    assert np.allclose(network.z0, 50.0)
    assert np.max(np.abs(network.stability - expected)) <= 1e-6


def test_touchstone_keeps_port_order(tmp_path):
    frequency = np.array([1e9, 2e9, 3e9])
    raw = write_raw(tmp_path / "sp_000.raw", "SP Analysis", {
        "frequency": frequency.astype(complex),
        "s_1_1": np.full(3, S11, dtype=complex),
        "s_1_2": np.full(3, S12, dtype=complex),
        "s_2_1": np.full(3, S21, dtype=complex),
        "s_2_2": np.full(3, S22, dtype=complex),
    })

    network = skrf.Network(str(write_touchstone(raw, tmp_path / "order.s2p")))

    assert np.allclose(network.z0, 200.0)
    assert np.allclose(network.s[:, 1, 0], S21)
    assert np.allclose(network.s[:, 0, 1], S12)
    assert np.allclose(network.stability, K_HAND, rtol=1e-9)


def test_truncated_raw_fails(sp_run, tmp_path):
    raw = tmp_path / "sp_000.raw"
    raw.write_bytes((sp_run / "sp_000.raw").read_bytes()[:-100])

    with pytest.raises(RawError, match="sp_000.raw: plot 1: truncated"):
        write_touchstone(raw, tmp_path / "out.s2p")
    assert not (tmp_path / "out.s2p").exists()


def test_garbled_header_fails(sp_run, tmp_path):
    raw = tmp_path / "sp_000.raw"
    raw.write_bytes((sp_run / "sp_000.raw").read_bytes().replace(b"No. Points:", b"No. Pints:", 1))

    with pytest.raises(RawError, match="No. Points"):
        write_touchstone(raw, tmp_path / "out.s2p")
    assert not (tmp_path / "out.s2p").exists()


def test_raw_without_s22_fails(tmp_path):
    raw = write_raw(tmp_path / "sp_000.raw", "SP Analysis", {
        "frequency": np.array([1e9, 2e9], dtype=complex),
        "s_1_1": np.array([0.1, 0.2], dtype=complex),
        "s_1_2": np.array([0.1, 0.2], dtype=complex),
        "s_2_1": np.array([2.0, 3.0], dtype=complex),
    })

    with pytest.raises(RawError, match="no plot holds frequency, s_1_1, s_1_2, s_2_1, s_2_2"):
        write_touchstone(raw, tmp_path / "out.s2p")


def test_command_line_writes_a_file_a_state(sp_run, tmp_path):
    run = tmp_path / "spec" / "sparams" / "tt"
    run.mkdir(parents=True)
    fake_signoff_run(run, sp_run, ["000", "001"])
    out = tmp_path / "out"

    result = run_views("touchstone", tmp_path, out, "--states", "000,001", "--z0", "50")

    assert result.returncode == 0, result.stderr
    written = sorted(out.glob("*.s2p"))
    assert [path.name for path in written] == ["rasband_2g1_high_tt.s2p", "rasband_2g1_low_tt.s2p"]
    text = written[0].read_text()
    assert text.startswith("! generated by rasband/views.py with: python3 -m rasband.views touchstone")
    assert "corner tt (tt, 1.8 V, 27 C), twoport extracted by Magic" in text
    assert "! output load: none\n" in text
    assert "(150 fF and 2 kohm from each output to ground) is lifted" in text
    assert "# HZ S RI R 50\n" in text
    assert skrf.Network(str(written[1])).f.size == 100


def test_command_line_fails_on_a_missing_state(sp_run, tmp_path):
    run = tmp_path / "tt"
    run.mkdir()
    fake_signoff_run(run, sp_run, ["000", "001"])

    result = run_views("touchstone", run, tmp_path / "out")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "sp_010.raw: file is missing" in result.stderr


# plots

def test_frequency_plots(tmp_path):
    curves = tmp_path / "curves"
    curves.mkdir()
    synthetic_curves(curves)

    for plot in (plot_gain, plot_s11, plot_noise_figure):
        out = plot({"tt": curves, "slow_hot": curves}, tmp_path / f"{plot.__name__}.png")
        assert out.stat().st_size > 0
        assert png_size(out) == (800, 500)


def test_stability_and_compression_plots(sp_run, limiter_run, tmp_path):
    stability = plot_stability({"tt": sp_run}, tmp_path / "stability.png", states=["000", "001"])
    settings = SimpleNamespace(pin=LIMITER_POWERS, freq=2.1e9, window=10e-9, node="vout")
    compression = plot_compression({"tt": limiter_run, "fast_cold": limiter_run}, tmp_path / "compression.png",
                                   settings)

    for out in (stability, compression):
        assert out.stat().st_size > 0
        assert png_size(out) == (800, 500)


def test_gain_change_curve_follows_the_compression_rule():
    power_in = np.array([-30.0, -10.0, -6.0, -3.0, 0.0])
    change = np.array([0.0, -0.2, -0.7, -2.4, -5.5])
    steps = [(power, 10 ** ((gain + power) / 20)) for power, gain in zip(power_in, change)]

    dense_power, dense_change = gain_change_curve(power_in, change)

    assert np.allclose(np.interp(power_in, dense_power, dense_change), change, atol=1e-9)
    crossing = np.interp(-1.0, dense_change[::-1], dense_power[::-1])
    assert crossing == pytest.approx(compression_point(steps), abs=0.02)


def test_p1db_settings_come_from_the_post_line():
    settings = p1db_settings()

    assert settings.pin == [-30.0, -10.0, -6.0, -3.0, 0.0]
    assert (settings.freq, settings.window, settings.node, settings.source) == (2.1e9, 10e-9, "vout", "vin")


def test_p1db_settings_from_a_garbled_post_line_fail(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "p1db"\ndeck = "p1db.spice"\n'
                      'post = "python3 -m rasband.post p1db --freq 2.1e9 --pin -30,x --window 10e-9"\n')

    with pytest.raises(ViewError, match="the post line of bench p1db does not parse"):
        p1db_settings(config)


def test_plot_with_missing_vector_fails(tmp_path):
    curves = synthetic_curves(tmp_path)
    write_raw(tmp_path / "ac_011.raw", "AC Analysis", {
        "frequency": np.array([1e9, 2e9], dtype=complex),
        "v(outp)": np.array([1, 2], dtype=complex),
        "v(outn)": np.array([1, 2], dtype=complex),
    })

    with pytest.raises(RawError, match="ac_011.raw: no plot holds"):
        plot_gain({"tt": curves}, tmp_path / "gain.png")


def test_plot_with_missing_folder_fails(tmp_path):
    with pytest.raises(ViewError, match="does not exist"):
        plot_stability({"tt": tmp_path / "absent"}, tmp_path / "stability.png")


def test_plots_command_line(sp_run, tmp_path):
    result = run_views("plots", tmp_path, "--stability", f"tt={sp_run}", "--states", "000,001")

    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [str(tmp_path / "stability.png")]
    assert (tmp_path / "stability.png").stat().st_size > 0


def test_plots_command_line_needs_a_run(tmp_path):
    result = run_views("plots", tmp_path)

    assert result.returncode != 0
    assert "name at least one of --curves, --p1db, --stability and --temperature" in result.stderr


# output load

def _matrix(plot):
    s = np.empty((plot.points, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = (plot[name] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))
    return s


def differential_signoff_run(folder, differential_run):
    # the case deck stands for run.sp, so its own load lines and alter lines are read
    folder.mkdir(parents=True)
    shutil.copy(differential_run / "sp_000.raw", folder / "sp_000.raw")
    deck = (CASES / "differential_sp.cir").read_text()
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n" + deck)
    (folder / "cells.spice").write_text("* differential\n.subckt differential a b\n.ends differential\n")
    return folder


def test_written_file_is_the_bare_two_port(differential_run, tmp_path):
    run = differential_signoff_run(tmp_path / "tt", differential_run)
    written = write_touchstones(run, tmp_path / "out", states=["000"], command="test")

    network = skrf.Network(str(written[0]))
    bare = read_plot(differential_run / "sp_000.raw", "s_1_1")
    loaded = read_plot(differential_run / "sp_loaded.raw", "s_1_1")
    fixture, left = output_loads(run / "run.sp")
    text = written[0].read_text()

    # the file says what it holds, and holds exactly the bare run
    assert (fixture, left.bare) == (Load(150e-15, 2000.0), True)
    assert "! output load: none\n" in text
    assert "75 fF and 4 kohm in parallel across port 2" in text
    assert read_touchstone(written[0]).load == "none"
    assert np.allclose(network.s, _matrix(bare), rtol=1e-9, atol=1e-12)
    assert np.allclose(network.stability, rollett_k(*(bare[name] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))),
                       rtol=1e-6)

    # the bare K is well below the loaded one, and the load added back gives the loaded run
    k_loaded = rollett_k(*(loaded[name] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")))
    assert np.min(k_loaded) - np.min(network.stability) > 0.3
    with_load = add_output_load(network.f, network.s, fixture, 200.0)
    assert np.max(np.abs(with_load - _matrix(loaded))) < 1e-5
    assert np.allclose(skrf.Network(frequency=network.frequency, s=with_load, z0=200.0).stability, k_loaded,
                       rtol=1e-4)

    # both outputs' loads in parallel across the port is twice too much
    doubled = add_output_load(network.f, network.s, Load(300e-15, 1000.0), 200.0)
    assert np.max(np.abs(doubled - _matrix(loaded))) > 0.05


def test_read_touchstone_agrees_with_skrf(sp_run, tmp_path):
    path = write_touchstone(sp_run / "sp_001.raw", tmp_path / "pi.s2p", z0=50.0, comments=["output load: none"])

    ours = read_touchstone(path)
    theirs = skrf.Network(str(path))

    assert ours.z0 == 50.0
    assert np.allclose(ours.frequency, theirs.f, rtol=1e-12)
    assert np.allclose(ours.s, theirs.s, rtol=1e-12)
    assert np.allclose(ours.rollett_k(), theirs.stability, rtol=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("alter rloadn = 1e12\n", "alter rloadn = 5k\n", "differs from the load on outn"),
    ("rloadn outn 0 2k noisy=0\n", "", "has no rloadn"),
    ("cloadp outp 0 150f", "cloadp outp 0 lots", "'lots' is not a SPICE number"),
])
def test_garbled_load_fails(tmp_path, old, new, message):
    deck = tmp_path / "run.sp"
    deck.write_text(BARE_LOAD.replace(old, new))

    with pytest.raises(ViewError, match=message):
        output_loads(deck)


def test_touchstone_without_a_load_line_fails(sp_run, tmp_path):
    path = write_touchstone(sp_run / "sp_000.raw", tmp_path / "pi.s2p", comments=["a file of another tool"])

    with pytest.raises(ViewError, match="holds 0 'output load:' comment lines"):
        read_touchstone(path).load


def test_garbled_touchstone_fails(sp_run, tmp_path):
    path = write_touchstone(sp_run / "sp_000.raw", tmp_path / "pi.s2p")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(ViewError, match="line 6 is not a frequency and four finite complex values"):
        read_touchstone(path)


# raw refusals

def test_noise_curve_names_a_nan_frequency(pad_run, tmp_path):
    folder = tmp_path / "curves"
    folder.mkdir()
    data = (pad_run / "noise_1g8.raw").read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    table = np.frombuffer(data[start:], dtype="<f8").copy().reshape(11, 2)
    table[3, 0] = np.nan
    (folder / "noise_000.raw").write_bytes(data[:start] + table.tobytes())

    with pytest.raises(RawError, match="noise_000.raw: plot 'Noise Spectral Density Curves': vector 'frequency' "
                                       "holds NaN at point 3"):
        noise_figure(folder, "000")


# temperature

def test_temperature_figures():
    table = temperature_figures(TEMPERATURE / "run", TEMPERATURE / "signoff" / "rasband")

    assert list(table) == ["tt", "slow_hot", "fast_hot"]
    assert [point.temperature for point in table["slow_hot"]] == [-40.0, 27.0, 85.0]
    cold, typical, hot = table["fast_hot"]
    assert cold.noise_figure == {"1g8": 1.91, "1g9": 1.93, "2g1": 1.96}
    assert hot.gain == {"1g8": 17.1, "1g9": 17.6, "2g1": 18.2}
    assert (cold.power, typical.power, hot.power) == (12.3, 20.5, 31.75)
    assert table["tt"][1].noise_figure["2g1"] == 2.31
    assert table["slow_hot"][2].gain["1g9"] == 14.0


def test_temperature_plot(tmp_path):
    table = temperature_figures(TEMPERATURE / "run", TEMPERATURE / "signoff" / "rasband")

    out = plot_temperature(table, tmp_path / "temperature.png", {corner: TEMPERATURE for corner in table})

    assert png_size(out) == (800, 500)


def test_temperature_plot_command_line(tmp_path):
    result = run_views("plots", tmp_path, "--temperature", TEMPERATURE / "run",
                       "--noise-temperature", TEMPERATURE / "signoff" / "rasband")

    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [str(tmp_path / "temperature.png")]


def _temperature_copy(tmp_path):
    shutil.copytree(TEMPERATURE, tmp_path / "case")
    return tmp_path / "case"


def _drop_lines(path, text):
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if text not in line))


def test_temperature_without_the_run_fails(tmp_path):
    with pytest.raises(ViewError, match="values.csv: file is missing; run signoff sim signoff/rasband.toml ac power "
                                        "--corner tt,slow_hot,fast_hot --at temp=-40,27,85"):
        temperature_figures(tmp_path / "absent", TEMPERATURE / "signoff" / "rasband")


def test_temperature_without_noise_runs_fails(tmp_path):
    case = _temperature_copy(tmp_path)
    shutil.rmtree(case / "signoff" / "rasband" / "spec" / "noise_temperature" / "fast_hot")

    with pytest.raises(ViewError, match="no run of noise_temperature at fast_hot; run signoff run signoff/rasband.toml"):
        temperature_figures(case / "run", case / "signoff" / "rasband")


@pytest.mark.parametrize("drop, message", [
    ("slow_hot temp=85.0", "no values at slow_hot and 85 C"),
    ("gain_1g9,tt temp=-40.0", "no gain_1g9 at tt and -40 C"),
    ("power,fast_hot temp=27.0", "no power at fast_hot and 27 C"),
])
def test_temperature_with_a_missing_value_fails(tmp_path, drop, message):
    case = _temperature_copy(tmp_path)
    _drop_lines(case / "run" / "spec" / "values.csv", drop)

    with pytest.raises(ViewError, match=message):
        temperature_figures(case / "run", case / "signoff" / "rasband")


def test_temperature_with_a_missing_noise_figure_fails(tmp_path):
    case = _temperature_copy(tmp_path)
    log = case / "signoff" / "rasband" / "spec" / "noise_temperature" / "slow_hot" / "post.log"
    _drop_lines(log, "nf_1g9_85_db")

    with pytest.raises(ViewError, match="slow_hot: the logs hold no nf_1g9_85_db"):
        temperature_figures(case / "run", case / "signoff" / "rasband")


@pytest.mark.parametrize("old, new, message", [
    ("gain_1g8,tt temp=-40.0,16.9", "gain_1g8,tt temp=-40.0,nan", "is not a finite number"),
    ("gain_1g8,tt temp=-40.0", "gain_1g8,tt", "is at 'tt', not at 'CORNER temp=T'"),
])
def test_temperature_with_garbled_values_fails(tmp_path, old, new, message):
    case = _temperature_copy(tmp_path)
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(old, new, 1))

    with pytest.raises(ViewError, match=message):
        temperature_figures(case / "run", case / "signoff" / "rasband")
