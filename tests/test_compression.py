import numpy as np
import pytest

from rasband.measure import MeasureError, compression_point, emf_amplitude, fundamental_amplitude

# cubic limiter y = g (x - c x^3) with a matched 200 ohm source, so the input
# amplitude is half the EMF and the fundamental is g (a - 0.75 c a^3)
GAIN = 4.0
CUBIC = 10.0


def limiter_fundamental(power_dbm):
    amplitude = emf_amplitude(power_dbm) / 2
    return GAIN * (amplitude - 0.75 * CUBIC * amplitude**3)


def limiter_p1db():
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * CUBIC))
    return 10 * np.log10((2 * amplitude) ** 2 / (8 * 200.0) / 1e-3)


def steps(powers):
    return [(power, limiter_fundamental(power)) for power in powers]


def test_cubic_limiter_point():
    powers = np.arange(-30.0, -9.0, 1.0)

    found = compression_point(steps(powers))

    assert limiter_p1db() == pytest.approx(-14.41, abs=0.01)
    assert found == pytest.approx(limiter_p1db(), abs=0.2)


def test_order_does_not_matter():
    powers = np.arange(-30.0, -9.0, 1.0)
    ordered = compression_point(steps(powers))

    assert compression_point(steps(powers[::-1])) == ordered
    shuffled = np.random.default_rng(3).permutation(powers)
    assert compression_point(steps(shuffled)) == ordered


def test_interpolation_between_bracketing_steps():
    # the loss of amplitude gain is half the 1 dB loss at -10 dBm (0.1 mW) and twice it at 0 dBm (1 mW),
    # so the point lies a third of the way in mW, at 0.4 mW
    loss = 1 - 10 ** (-1 / 20)
    table = [(-20.0, 1.0), (-10.0, (1 - loss / 2) * 10 ** (10 / 20)), (0.0, (1 - 2 * loss) * 10 ** (20 / 20))]

    assert compression_point(table) == pytest.approx(10 * np.log10(0.4), abs=1e-9)
    assert compression_point(table[::-1]) == pytest.approx(10 * np.log10(0.4), abs=1e-9)


def test_cubic_between_the_last_two_wide_steps():
    # the bench's spacing moved down by 14 dB, so the cubic limiter compresses only past -17 dBm
    powers = [-44.0, -24.0, -20.0, -17.0, -14.0]
    table = steps(powers)
    gain = [20 * np.log10(amplitude) - power for power, amplitude in table]
    assert gain[0] - gain[3] < 1.0 < gain[0] - gain[4]

    assert compression_point(table) == pytest.approx(limiter_p1db(), abs=0.005)


def test_range_without_1db_drop_fails():
    with pytest.raises(MeasureError, match="beyond the swept range"):
        compression_point(steps([-30.0, -25.0, -20.0]))


@pytest.mark.parametrize("table", [
    [(-30.0, 1.0)],
    [(-30.0, 1.0), (-30.0, 2.0)],
    [(-30.0, 1.0), (-20.0, 0.0)],
    [(-30.0, 1.0), (-20.0, np.nan)],
])
def test_bad_compression_tables(table):
    with pytest.raises(MeasureError):
        compression_point(table)


def uneven_time(stop, count, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_fundamental_of_sine_with_harmonic():
    frequency = 2.1e9
    time = uneven_time(12e-9, 8000)
    signal = 0.1 + 0.3 * np.sin(2 * np.pi * frequency * time + 0.4) + 0.12 * np.cos(4 * np.pi * frequency * time)

    amplitude = fundamental_amplitude(time, signal, frequency, 10e-9)

    assert amplitude == pytest.approx(0.3, rel=2e-3)
    assert fundamental_amplitude(time, signal, 2 * frequency, 10e-9) == pytest.approx(0.12, rel=2e-3)


def test_fundamental_uses_the_last_window():
    frequency = 1e9
    time = np.linspace(0.0, 20e-9, 20001)
    envelope = np.where(time < 10e-9, 1.0, 0.25)

    assert fundamental_amplitude(time, envelope * np.sin(2 * np.pi * frequency * time), frequency,
                                 10e-9) == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("window", [10.2e-9, 30e-9])
def test_bad_window(window):
    time = np.linspace(0.0, 20e-9, 2001)
    with pytest.raises(MeasureError, match="window"):
        fundamental_amplitude(time, np.sin(2 * np.pi * 1e9 * time), 1e9, window)
