import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, figures, run_post, write_raw
from rasband.measure import compression_point, emf_amplitude, noise_figure_db
from test_compression import limiter_fundamental, limiter_p1db
from test_stability import pi_network_k

BANDS = "1g8:1.8e9,1g9:1.9e9,2g1:2.1e9"
PIN = "-30,-25,-20,-15,-10"


def copy_run(source, folder, pattern):
    for path in source.glob(pattern):
        shutil.copy(path, folder / path.name)
    return folder


def assert_fails(result, text):
    assert result.returncode != 0
    assert result.stdout == ""
    assert text in result.stderr


# noise

def test_noise_of_3db_pad(pad_run):
    result = run_post("noise", "--bands", BANDS, folder=pad_run)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["nf_1g8_db", "nf_1g9_db", "nf_2g1_db"]
    for value in values.values():
        assert value == pytest.approx(3.0, abs=0.05)


def test_noise_interpolates_at_band_frequency(tmp_path):
    frequency = np.array([1.7e9, 1.85e9, 2.0e9, 2.2e9])
    density = np.array([1.0e-9, 2.0e-9, 4.0e-9, 3.0e-9])
    write_raw(tmp_path / "noise_a.raw", "Noise Spectral Density Curves",
              {"frequency": frequency, "inoise_spectrum": density})

    result = run_post("noise", "--bands", "a:1.9e9", folder=tmp_path)

    assert result.returncode == 0, result.stderr
    expected = noise_figure_db(2.0e-9 + (4.0e-9 - 2.0e-9) / 3)
    assert figures(result.stdout)["nf_a_db"] == pytest.approx(expected, abs=1e-5)


def test_noise_at_a_single_point(tmp_path):
    write_raw(tmp_path / "noise_1g8.raw", "Noise Spectral Density Curves",
              {"frequency": [1.8e9 * (1 + 1e-13)], "inoise_spectrum": [1.5e-9]})

    result = run_post("noise", "--bands", "1g8:1.8e9", folder=tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["nf_1g8_db"] == pytest.approx(noise_figure_db(1.5e-9), abs=1e-5)


def test_noise_outside_sweep_fails(pad_run):
    assert_fails(run_post("noise", "--bands", "1g8:2.5e9", folder=pad_run), "outside the sweep")


def test_noise_missing_file_fails(pad_run, tmp_path):
    copy_run(pad_run, tmp_path, "noise_1g*.raw")

    assert_fails(run_post("noise", "--bands", BANDS, folder=tmp_path), "noise_2g1.raw: file is missing")


def test_noise_truncated_file_fails(pad_run, tmp_path):
    copy_run(pad_run, tmp_path, "noise_*.raw")
    path = tmp_path / "noise_1g9.raw"
    path.write_bytes(path.read_bytes()[:-20])

    assert_fails(run_post("noise", "--bands", BANDS, folder=tmp_path), "noise_1g9.raw: plot 1: truncated")


def test_no_run_folder_fails():
    assert_fails(run_post("noise", "--bands", BANDS), "SIGNOFF_DIR")


# noise over temperature

TEMPS = "-40,27,85"


def pad_noise_figure_db(celsius):
    """A matched pad of loss L at temperature T has F = 1 + (L - 1) T / 290 K."""
    loss = 10 ** (3.0 / 10)
    return 10 * np.log10(1 + (loss - 1) * (celsius + 273.15) / 290.0)


def test_noise_temperature_of_3db_pad(pad_temperature_run):
    result = run_post("noise_temperature", "--bands", "1g8:1.8e9,2g1:2.1e9", "--temps", TEMPS,
                      "--log", "pad_noise_temperature.cir.log", folder=pad_temperature_run)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for band in ("1g8", "2g1"):
        assert values[f"nf_{band}_m40_db"] == pytest.approx(pad_noise_figure_db(-40), abs=0.01)
        assert values[f"nf_{band}_27_db"] == pytest.approx(pad_noise_figure_db(27), abs=0.01)
        assert values[f"nf_{band}_85_db"] == pytest.approx(pad_noise_figure_db(85), abs=0.01)
    spread = pad_noise_figure_db(85) - pad_noise_figure_db(-40)
    assert values["nf_spread_db"] == pytest.approx(spread, abs=0.01)


def test_noise_temperature_set_before_reset_fails(tmp_path):
    deck = (CASES / "pad_noise_temperature.cir").read_text()
    slipped = deck.replace("    reset\n    option temp=$celsius\n", "    option temp=$celsius\n    reset\n")
    assert slipped != deck
    (tmp_path / "slip.cir").write_text(slipped)
    subprocess.run(["ngspice", "-b", "slip.cir"], cwd=tmp_path, timeout=60,
                   stdout=(tmp_path / "run.log").open("w"), stderr=subprocess.STDOUT)

    result = run_post("noise_temperature", "--bands", "1g8:1.8e9", "--temps", TEMPS, folder=tmp_path)

    assert_fails(result, "noise_1g8_m40 ran at 16.85 C, not at -40 C")


def write_pad_run(folder, log_lines, bands=("2g1",), temps=(-40, 27, 85), densities=None):
    for band in bands:
        for index, celsius in enumerate(temps):
            label = f"m{-celsius}" if celsius < 0 else str(celsius)
            density = 1e-9 * (1 + index) if densities is None else densities[band][index]
            write_raw(folder / f"noise_{band}_{label}.raw", "Noise Spectral Density Curves",
                      {"frequency": [2.0e9, 2.2e9], "inoise_spectrum": [density, density]})
    (folder / "run.log").write_text("\n".join(log_lines) + "\n")


def marked_log(band="2g1", temps=(-40, 27, 85)):
    lines = []
    for celsius in temps:
        label = f"m{-celsius}" if celsius < 0 else str(celsius)
        lines += [f"analysis noise_{band}_{label}",
                  f"Doing analysis at TEMP = {celsius:.6f} and TNOM = 27.000000"]
    return lines


def test_noise_temperature_picks_the_widest_band_in_either_order(tmp_path):
    for order in ((1.0, 2.0), (2.0, 1.0)):
        densities = {
            "1g8": [1e-9, 1e-9 * order[0], 1.5e-9],
            "2g1": [1e-9, 1e-9 * order[1], 1.5e-9],
        }
        write_pad_run(tmp_path, marked_log("1g8") + marked_log("2g1"), bands=("1g8", "2g1"),
                      densities=densities)

        result = run_post("noise_temperature", "--bands", "1g8:2.1e9,2g1:2.1e9", "--temps", TEMPS,
                          folder=tmp_path)

        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        spread = noise_figure_db(2e-9) - noise_figure_db(1e-9)
        assert values["nf_spread_db"] == pytest.approx(spread, abs=1e-4)
        assert max(values["nf_1g8_spread_db"], values["nf_2g1_spread_db"]) == values["nf_spread_db"]


def test_noise_temperature_without_reported_temperature_fails(tmp_path):
    write_pad_run(tmp_path, [line for line in marked_log() if not line.endswith("85.000000 and TNOM = 27.000000")])

    assert_fails(run_post("noise_temperature", "--bands", "2g1:2.1e9", "--temps", TEMPS, folder=tmp_path),
                 "no analysis at temperature is reported for noise_2g1_85")


def test_noise_temperature_at_a_wrong_temperature_fails(tmp_path):
    log = [line.replace("TEMP = 27.000000", "TEMP = 27.100000") for line in marked_log()]
    write_pad_run(tmp_path, log)

    assert_fails(run_post("noise_temperature", "--bands", "2g1:2.1e9", "--temps", TEMPS, folder=tmp_path),
                 "noise_2g1_27 ran at 27.1 C, not at 27 C")


def test_noise_temperature_without_log_fails(tmp_path):
    write_pad_run(tmp_path, marked_log())
    (tmp_path / "run.log").unlink()

    assert_fails(run_post("noise_temperature", "--bands", "2g1:2.1e9", "--temps", TEMPS, folder=tmp_path),
                 "run.log: cannot read the run's log")


def test_noise_temperature_missing_raw_fails(tmp_path):
    write_pad_run(tmp_path, marked_log())
    (tmp_path / "noise_2g1_85.raw").unlink()

    assert_fails(run_post("noise_temperature", "--bands", "2g1:2.1e9", "--temps", TEMPS, folder=tmp_path),
                 "noise_2g1_85.raw: file is missing")


# stability

def test_stability_of_pi_network(sp_run):
    frequency = np.linspace(0.1e9, 10e9, 100)
    first = pi_network_k(frequency, 150.0, 37.0, 300.0)
    second = pi_network_k(frequency, 150.0, 100.0, 300.0)

    result = run_post("stability", "--states", "000,001", folder=sp_run)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["k_min_000"] == pytest.approx(first.min(), rel=1e-5)
    assert values["k_min_001"] == pytest.approx(second.min(), rel=1e-5)
    assert values["k_min"] == pytest.approx(min(first.min(), second.min()), rel=1e-5)
    assert first.min() < second.min()
    assert values["k_min_freq_ghz"] == pytest.approx(frequency[np.argmin(first)] / 1e9, rel=1e-5)
    assert values["k_min_freq_ghz"] == pytest.approx(3.6)


def test_stability_picks_the_worst_state_in_either_order(tmp_path):
    frequency = np.array([1e9, 2e9, 3e9]) + 0j
    for state, s12 in (("000", [0.10, 0.30, 0.20]), ("001", [0.20, 0.10, 0.25])):
        write_raw(tmp_path / f"sp_{state}.raw", "SP Analysis", {
            "frequency": frequency, "s_1_1": np.full(3, 0.5 + 0j), "s_1_2": np.array(s12) + 0j,
            "s_2_1": np.full(3, 2.0 + 0j), "s_2_2": np.full(3, 0.3 + 0j)})
    # with S11 = 0.5, S22 = 0.3, S21 = 2 and real S12, K = (0.66 + (0.15 - 2 S12)^2) / (4 S12)
    lowest = (0.66 + (0.15 - 2 * 0.30) ** 2) / (4 * 0.30)

    for states in ("000,001", "001,000"):
        result = run_post("stability", "--states", states, folder=tmp_path)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["k_min"] == pytest.approx(lowest, rel=1e-5)
        assert values["k_min_freq_ghz"] == pytest.approx(2.0)


def test_stability_missing_file_fails(sp_run):
    assert_fails(run_post("stability", "--states", "000,001,011", folder=sp_run), "sp_011.raw: file is missing")


def test_stability_garbled_file_fails(sp_run, tmp_path):
    copy_run(sp_run, tmp_path, "sp_00*.raw")
    path = tmp_path / "sp_001.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points: 100", b"No. Points: 1e2", 1))

    assert_fails(run_post("stability", "--states", "000,001", folder=tmp_path), "sp_001.raw: plot 1")


# compression

def test_p1db_of_cubic_limiter(limiter_run):
    powers = [-30.0, -25.0, -20.0, -15.0, -10.0]
    expected = compression_point([(power, limiter_fundamental(power)) for power in powers])
    gain = 20 * np.log10(limiter_fundamental(-30.0) / emf_amplitude(-30.0))

    result = run_post("p1db", "--freq", "2.1e9", "--pin", PIN, "--window", "10e-9", "--node", "vout",
                      folder=limiter_run)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["p1db_dbm"] == pytest.approx(expected, abs=0.02)
    assert values["p1db_dbm"] == pytest.approx(limiter_p1db(), abs=0.3)
    assert values["gain_small_db"] == pytest.approx(gain, abs=0.01)
    assert values["gain_small_db"] == pytest.approx(20 * np.log10(2.0), abs=0.05)


def test_p1db_takes_difference_of_saved_nodes(tmp_path):
    # half the 1 dB loss of gain at -20 dBm and twice it at -10 dBm put the point at 0.04 mW
    loss = 1 - 10 ** (-1 / 20)
    time = np.linspace(0.0, 12e-9, 6001)
    for step, power in enumerate([-30.0, -20.0, -10.0]):
        amplitude = {-30.0: 1.0, -20.0: (1 - loss / 2) * 10 ** (10 / 20), -10.0: (1 - 2 * loss) * 10}[power] * 0.01
        half = 0.5 * amplitude * np.sin(2 * np.pi * 2.1e9 * time)
        write_raw(tmp_path / f"p1db_{step}.raw", "Transient Analysis",
                  {"time": time, "v(outp)": 0.9 + half, "v(outn)": 0.9 - half})

    result = run_post("p1db", "--freq", "2.1e9", "--pin", "-30,-20,-10", "--window", "10e-9",
                      "--node", "v(outp,outn)", folder=tmp_path)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["p1db_dbm"] == pytest.approx(10 * np.log10(0.04), abs=1e-3)
    assert values["gain_small_db"] == pytest.approx(20 * np.log10(0.01 / emf_amplitude(-30.0)), abs=1e-3)


def test_p1db_source_matches_the_powers(limiter_run):
    result = run_post("p1db", "--freq", "2.1e9", "--pin", PIN, "--window", "10e-9", "--node", "vout",
                      "--source", "vin", folder=limiter_run)

    assert result.returncode == 0, result.stderr


def test_p1db_powers_that_differ_from_the_deck_fail(limiter_run):
    result = run_post("p1db", "--freq", "2.1e9", "--pin", "-30,-25,-20,-14,-10", "--window", "10e-9",
                      "--node", "vout", "--source", "vin", folder=limiter_run)

    assert_fails(result, "p1db_3.raw: the source drives -15.00 dBm, not the -14 dBm that --pin names")


def test_p1db_without_compression_fails(limiter_run):
    result = run_post("p1db", "--freq", "2.1e9", "--pin", "-30,-25,-20", "--window", "10e-9",
                      "--node", "vout", folder=limiter_run)

    assert_fails(result, "beyond the swept range")


def test_p1db_missing_file_fails(limiter_run):
    result = run_post("p1db", "--freq", "2.1e9", "--pin", PIN + ",-5", "--window", "10e-9",
                      "--node", "vout", folder=limiter_run)

    assert_fails(result, "p1db_5.raw: file is missing")


def test_p1db_missing_vector_fails(limiter_run):
    result = run_post("p1db", "--freq", "2.1e9", "--pin", PIN, "--window", "10e-9", folder=limiter_run)

    assert_fails(result, "no vector v(outp,outn)")


def test_help_states_gain_reference():
    result = run_post("p1db", "--help")

    assert result.returncode == 0
    assert "EMF" in result.stdout
