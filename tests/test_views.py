import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest
import skrf

from conftest import ROOT, write_raw
from rasband.measure import rollett_k
from rasband.raw import RawError, read_plot
from rasband.views import (
    STATES,
    ViewError,
    plot_compression,
    plot_gain,
    plot_noise_figure,
    plot_s11,
    plot_stability,
    write_touchstone,
)
from test_stability import K_HAND, S11, S12, S21, S22

LIMITER_POWERS = (-30, -25, -20, -15, -10)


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
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.include cells.spice\n")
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
    compression = plot_compression(limiter_run, tmp_path / "compression.png", powers=LIMITER_POWERS,
                                   node="vout")

    for out in (stability, compression):
        assert out.stat().st_size > 0
        assert png_size(out) == (800, 500)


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
    assert "name at least one of --curves, --p1db and --stability" in result.stderr
