import math
from collections.abc import Mapping

import numpy as np

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0


class MeasureError(ValueError):
    pass


def _finite(name, values, allow_complex=False):
    array = np.asarray(values)
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if np.iscomplexobj(array) and not allow_complex:
        raise MeasureError(f"{name} must be real")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def noise_figure_db(inoise, r_source=200.0):
    """Noise figure from the input-referred noise density (V/sqrt(Hz)) of a noiseless source.

    The reference is 290 K whatever the circuit temperature, so the source
    resistor must be noiseless in the simulation.
    """
    vn = _finite("input noise", inoise).astype(float)
    if np.any(vn < 0):
        raise MeasureError("input noise density is negative")
    if not r_source > 0:
        raise MeasureError(f"source resistance must be positive (got {r_source})")
    factor = 1.0 + vn**2 / (4.0 * BOLTZMANN * T_REFERENCE * r_source)
    figure = 10.0 * np.log10(factor)
    return float(figure) if figure.ndim == 0 else figure


def rollett_k(s11, s12, s21, s22):
    """Rollett stability factor K for each point of the S-parameter arrays."""
    s11, s12, s21, s22 = np.broadcast_arrays(
        *(_finite(name, value, allow_complex=True).astype(complex)
          for name, value in (("S11", s11), ("S12", s12), ("S21", s21), ("S22", s22)))
    )
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12*S21 is zero, so K is undefined")
    k = (1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2.0 * loop)
    return float(k) if k.ndim == 0 else k


def compression_point(steps, drop_db=1.0):
    """Input power (dBm) at which the gain has fallen drop_db below its small-signal value.

    steps holds (available input power in dBm, fundamental output amplitude)
    pairs in any order. The small-signal gain is taken at the lowest power.
    Between the two steps that bracket the crossing, the fractional loss of
    amplitude gain is interpolated linearly in input power in mW, not dBm.
    That is exact for a cubic, whose loss grows in proportion to the input
    power, whereas a straight line in dB reads low by up to 0.7 dB on the
    LNA's clipping when the steps are 4 dB apart.
    """
    pairs = sorted((float(power), float(amplitude)) for power, amplitude in steps)
    if len(pairs) < 2:
        raise MeasureError(f"compression needs at least two steps (got {len(pairs)})")
    powers = np.array([power for power, _ in pairs])
    amplitudes = np.array([amplitude for _, amplitude in pairs])
    _finite("input powers", powers)
    _finite("output amplitudes", amplitudes)
    if np.any(np.diff(powers) == 0):
        raise MeasureError("two compression steps have the same input power")
    if np.any(amplitudes <= 0):
        raise MeasureError("an output amplitude is zero or negative")

    gain = 20.0 * np.log10(amplitudes) - powers
    drop = gain[0] - gain
    beyond = np.nonzero(drop >= drop_db)[0]
    if beyond.size == 0:
        raise MeasureError(
            f"gain falls only {drop.max():.3f} dB up to {powers[-1]:g} dBm, "
            f"so the {drop_db:g} dB point is beyond the swept range"
        )

    upper = beyond[0]
    lower = upper - 1
    loss = 1.0 - 10.0 ** (-drop / 20.0)
    target = 1.0 - 10.0 ** (-drop_db / 20.0)
    milliwatts = 10.0 ** (powers / 10.0)
    fraction = (target - loss[lower]) / (loss[upper] - loss[lower])
    return float(10.0 * np.log10(milliwatts[lower] + fraction * (milliwatts[upper] - milliwatts[lower])))


def fundamental_amplitude(time, signal, frequency, window, samples_per_period=64):
    """Peak amplitude of the component at frequency over the last window seconds."""
    return float(abs(fundamental_phasor(time, signal, frequency, window, samples_per_period)))


def fundamental_phasor(time, signal, frequency, window, samples_per_period=64):
    """Phasor of the component at frequency over the last window seconds,
    as the peak amplitude against cos(2 pi f t) from t = 0.

    The window must hold a whole number of periods. The waveform is resampled
    uniformly by linear interpolation on the simulator's own time points,
    because ngspice steps are uneven, and a single DFT bin is evaluated.
    """
    time = _finite("time", time).astype(float)
    signal = _finite("signal", signal).astype(float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and signal must be 1-D arrays of one length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if not (frequency > 0 and window > 0):
        raise MeasureError(f"frequency and window must be positive (got {frequency}, {window})")

    periods = window * frequency
    cycles = round(periods)
    if cycles < 1 or abs(periods - cycles) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"window {window:g} s holds {periods:.6g} periods, not a whole number")
    stop = time[-1]
    start = stop - window
    if start < time[0] - 1e-6 * window:
        raise MeasureError(
            f"window {window:g} s is longer than the simulated {stop - time[0]:g} s"
        )

    inside = np.count_nonzero(time >= start)
    per_period = max(samples_per_period, math.ceil(2 * inside / cycles))
    count = cycles * per_period
    grid = start + window * np.arange(count) / count
    samples = np.interp(grid, time, signal)
    return complex(2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid)))


def worst(values, sense):
    """The worst entry and its key (mapping) or index (sequence).

    sense "min" makes the smallest value the worst, "max" the largest. The
    first of equal values is returned.
    """
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max' (got {sense!r})")
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise MeasureError("no values to pick the worst from")

    best_key, best_value = None, None
    for key, value in items:
        number = float(value)
        if math.isnan(number):
            raise MeasureError(f"value for {key!r} is NaN")
        if best_value is None or (number < best_value if sense == "min" else number > best_value):
            best_key, best_value = key, number
    return best_value, best_key


def emf_amplitude(power_dbm, r_source=200.0):
    """Peak EMF of a source of resistance r_source whose available power is power_dbm."""
    watts = 10.0 ** ((power_dbm - 30.0) / 10.0)
    return math.sqrt(8.0 * r_source * watts)


def figure_lines(figures):
    """The 'name = number' lines of (name, value) pairs; a value that is not finite is an error."""
    lines = []
    for name, value in figures:
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a finite number ({value})")
        lines.append(f"{name} = {value:.6g}")
    return lines
