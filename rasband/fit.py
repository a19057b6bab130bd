import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, nnls, root

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# reference of every temperature term, the kit's own
TNOM = 27.0

# the coil's inductance is held, so that gm, the tank and the coil's R have
# one least-squares minimum (scaling gm, 1/R, C and 1/L together leaves the
# curves unchanged)
COIL_INDUCTANCE = 6e-9

# Rb and Cb at their drawn values (res_high_po 0.35 x 9 um with its heads at
# 325 ohm/sq, MIM 30 x 30 um). Rb moves S11 by about 1e-4 for 10 %, so a
# fitted value would be set by the solver's start
GATE_RESISTANCE = 9.93e3
BLOCKING_CAPACITANCE = 1.8e-12

# band name and its code (band1, band0)
BANDS = {"2g1": (0, 0), "1g9": (0, 1), "1g8": (1, 1), "spare": (1, 0)}

PARAMETERS = (
    "cin", "gm", "tc1_gm", "tc2_gm", "g3", "c3", "imax", "rf", "tc_rf", "rcoil", "tc_rcoil",
    "c_2g1", "g_2g1", "c_1g9", "g_1g9", "c_1g8", "g_1g8", "c_spare", "g_spare",
    "ratio_high", "ratio_low", "rnoise", "gnoise",
)

UNITS = {
    "cin": "F", "gm": "S", "tc1_gm": "1/K", "tc2_gm": "1/K^2", "g3": "A/V^3", "c3": "F/V^2", "imax": "A",
    "rf": "ohm", "tc_rf": "1/K", "rcoil": "ohm", "tc_rcoil": "1/K",
    "ratio_high": "", "ratio_low": "", "rnoise": "ohm", "gnoise": "S",
}
for _band in BANDS:
    UNITS[f"c_{_band}"] = "F"
    UNITS[f"g_{_band}"] = "S"

# points within this distance of a mode's peak gain carry the fit
SPAN_DB = 3.0

TOLERANCE = dict(xtol=1e-13, ftol=1e-13, gtol=1e-13, max_nfev=20000)

# points of the describing-function integral over one period
QUADRATURE = 64


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Fixture:
    """The source and external match, as differential elements, at the circuit's temperature in K."""

    source: float
    shunt_l: float
    shunt_r: float
    series_c: float
    series_r: float
    temperature: float

    def shunt(self, omega):
        return self.shunt_r + 1j * omega * self.shunt_l

    def series(self, omega):
        return 2.0 * (self.series_r + 1.0 / (1j * omega * self.series_c))

    def thevenin(self, omega):
        """Open-circuit gate voltage over the source EMF, and the impedance seen from the gates."""
        shunt = self.shunt(omega)
        gain = shunt / (self.source + shunt)
        impedance = self.source * shunt / (self.source + shunt) + self.series(omega)
        return gain, impedance

    def noise(self, omega):
        """Noise density squared of the match's own resistors, referred to the source EMF."""
        shunt = self.shunt(omega)
        gain, _ = self.thevenin(omega)
        four_kt = 4.0 * BOLTZMANN * self.temperature
        at_gate = four_kt * self.shunt_r * np.abs(self.source / (self.source + shunt)) ** 2
        at_gate = at_gate + four_kt * 2.0 * self.series_r
        return at_gate / np.abs(gain) ** 2

    @property
    def celsius(self):
        return self.temperature - KELVIN


@dataclass
class Sweep:
    """One mode of an ac sweep at one temperature in C, differential phasors for a source of ac 1."""

    band: str
    lowgain: bool
    frequency: np.ndarray
    match: np.ndarray
    gate: np.ndarray
    tank: np.ndarray
    out: np.ndarray
    temperature: float = TNOM

    @property
    def gain(self):
        return self.out / self.match

    @property
    def s11(self):
        """For a source EMF of 1 behind the reference resistance."""
        return 2.0 * self.match - 1.0

    def impedance(self, source):
        """Differential impedance at the match input, for a source EMF of 1."""
        return source * self.match / (1.0 - self.match)

    def span(self):
        magnitude = 20.0 * np.log10(np.abs(self.gain))
        return magnitude >= magnitude.max() - SPAN_DB


@dataclass
class NoisePoint:
    fixture: Fixture
    frequency: float
    density: float


@dataclass
class Compression:
    fixture: Fixture
    frequency: float
    steps: list


# model equations, per half unless named differential

def transconductance(params, celsius):
    delta = celsius - TNOM
    return params["gm"] * (1.0 + params["tc1_gm"] * delta + params["tc2_gm"] * delta**2)


def feedback_resistance(params, celsius):
    return params["rf"] * (1.0 + params["tc_rf"] * (celsius - TNOM))


def coil_resistance(params, celsius):
    return params["rcoil"] * (1.0 + params["tc_rcoil"] * (celsius - TNOM))


def feedback_admittance(params, omega, celsius):
    return 1.0 / (feedback_resistance(params, celsius) + 1.0 / (1j * omega * BLOCKING_CAPACITANCE))


def tank_admittance(params, band, omega, celsius, amplitude=0.0):
    """With the tank's cubic charge c3 v^3 at a tank amplitude, by its fundamental."""
    coil = coil_resistance(params, celsius) + 1j * omega * COIL_INDUCTANCE
    capacitance = params[f"c_{band}"]
    if amplitude:
        capacitance = capacitance + 0.75 * params["c3"] * amplitude**2
    return params[f"g_{band}"] + 1j * omega * capacitance + 1.0 / coil


def gate_admittance(params, omega):
    """Rb and cin alone."""
    return 1.0 / GATE_RESISTANCE + 1j * omega * params["cin"]


def tank_gain(params, band, omega, celsius=TNOM):
    """Tank over gate voltage, with the feedback's own current into the tank."""
    feedback = feedback_admittance(params, omega, celsius)
    return -(transconductance(params, celsius) - feedback) / (tank_admittance(params, band, omega, celsius) + feedback)


def input_admittance(params, band, omega, celsius=TNOM):
    """Seen at the gate: Rb, cin and the feedback to a tank that follows the gate."""
    feedback = feedback_admittance(params, omega, celsius)
    return gate_admittance(params, omega) + feedback * (1.0 - tank_gain(params, band, omega, celsius))


def gate_gain(params, fixture, band, omega, celsius=TNOM):
    """Differential gate voltage over the differential voltage at the match input."""
    load = 2.0 / input_admittance(params, band, omega, celsius)
    return load / (fixture.series(omega) + load)


def gain(params, fixture, band, lowgain, omega, celsius=TNOM):
    ratio = params["ratio_low"] if lowgain else params["ratio_high"]
    return gate_gain(params, fixture, band, omega, celsius) * tank_gain(params, band, omega, celsius) * ratio


def match_impedance(params, fixture, band, omega, celsius=TNOM):
    """Differential impedance at the match input."""
    load = 2.0 / input_admittance(params, band, omega, celsius)
    shunt = fixture.shunt(omega)
    inside = fixture.series(omega) + load
    return shunt * inside / (shunt + inside)


def s11(params, fixture, band, omega, celsius=TNOM):
    """Differential reflection at the match input, referred to the source resistance."""
    impedance = match_impedance(params, fixture, band, omega, celsius)
    return (impedance - fixture.source) / (impedance + fixture.source)


def noise_densities(params, celsius):
    """Squared input-referred noise voltage and current of one half at the circuit's temperature.

    The voltage is the channel's, so it follows T / gm; the current is resistive and follows T.
    """
    four_kt = 4.0 * BOLTZMANN * (celsius + KELVIN)
    scale = params["gm"] / transconductance(params, celsius)
    return four_kt * params["rnoise"] * scale, four_kt * params["gnoise"]


def input_noise(params, fixture, omega):
    """Noise density referred to the source EMF, V/sqrt(Hz), at the fixture's temperature.

    Both sources stand at the input pin, ahead of the feedback, so the model's
    own input impedance does not enter.
    """
    thevenin, impedance = fixture.thevenin(omega)
    voltage, current = noise_densities(params, fixture.celsius)
    device = 2.0 * voltage + 0.5 * current * np.abs(impedance) ** 2
    return np.sqrt(fixture.noise(omega) + device / np.abs(thevenin) ** 2)


def current_law(params, celsius, voltage):
    """Tank current of one half against its gate voltage.

    The cubic is held at its peak beyond it, and the clip's first term is of
    the ninth order, so g3 alone sets the small-signal intercept.
    """
    gm = transconductance(params, celsius)
    voltage = np.asarray(voltage, dtype=float)
    if params["g3"] > 0:
        peak = math.sqrt(gm / (3.0 * params["g3"]))
        voltage = np.clip(voltage, -peak, peak)
    current = gm * voltage - params["g3"] * voltage**3
    return current / (1.0 + (current / params["imax"]) ** 8) ** 0.125


def describing_gm(params, celsius, amplitude):
    """Fundamental of the tank current over a gate amplitude."""
    if amplitude <= 0:
        return transconductance(params, celsius)
    angle = 2.0 * np.pi * (np.arange(QUADRATURE) + 0.5) / QUADRATURE
    current = current_law(params, celsius, amplitude * np.cos(angle))
    return float(2.0 * np.mean(current * np.cos(angle)) / amplitude)


def _half(params, fixture, band, omega, celsius, gm, tank_amplitude=0.0):
    """Gate and tank of one half for a differential source EMF of 1, and the
    tank voltage per unit current injected into the tank with the EMF off."""
    thevenin, impedance = fixture.thevenin(omega)
    source = 2.0 / impedance
    feedback = feedback_admittance(params, omega, celsius)
    tank = tank_admittance(params, band, omega, celsius, tank_amplitude)
    matrix = np.array([[source + gate_admittance(params, omega) + feedback, -feedback],
                       [gm - feedback, tank + feedback]])
    # one column the source, the other a unit current into the tank
    (gate, _), (out, injected) = np.linalg.solve(matrix, [[source * 0.5 * thevenin, 0.0], [0.0, 1.0]])
    return gate, out, injected


def gate_per_emf(params, fixture, band, omega, celsius):
    gate, _, _ = _half(params, fixture, band, omega, celsius, transconductance(params, celsius))
    return abs(gate)


def large_signal(params, fixture, band, omega, celsius, emf, start=None):
    """Tank phasor of one half at a source EMF amplitude, by the describing
    functions of the current law and of the tank's cubic charge.

    start, the log gate and tank amplitudes of a nearby EMF, helps the solver
    along a rising sweep. Returns the phasor and the log amplitudes.
    """
    def amplitudes(x):
        gate_amplitude, tank_amplitude = np.exp(x)
        gm = describing_gm(params, celsius, gate_amplitude)
        gate, out, _ = _half(params, fixture, band, omega, celsius, gm, tank_amplitude)
        return gate * emf, out * emf

    def mismatch(x):
        gate, out = amplitudes(x)
        return [math.log(abs(gate)) - x[0], math.log(abs(out)) - x[1]]

    if start is None:
        gate, out, _ = _half(params, fixture, band, omega, celsius, transconductance(params, celsius))
        start = [math.log(abs(gate) * emf), math.log(abs(out) * emf)]
    # the solver's own flag is not trusted near a start that already balances,
    # so the balance itself decides
    solution = root(mismatch, start, method="hybr", options={"xtol": 1e-13})
    x = solution.x
    if max(abs(value) for value in mismatch(x)) > 1e-9:
        raise FitError(f"no gate and tank amplitudes balance an EMF of {emf:g} V: {solution.message}")
    _, out = amplitudes(x)
    return out, x


def compression(params, fixture, omega, emf, band="2g1"):
    """Tank phasor at each EMF amplitude over its small-signal value."""
    celsius = fixture.celsius
    _, small, _ = _half(params, fixture, band, omega, celsius, transconductance(params, celsius))
    ratios = []
    start = None
    for each in np.atleast_1d(np.asarray(emf, dtype=float)):
        out, start = large_signal(params, fixture, band, omega, celsius, each, start)
        ratios.append(out / (small * each))
    return np.array(ratios)


def iip3_dbm(params, fixture, omega, band="2g1"):
    """Available power of each tone at which the IM3 of both cubic terms equals the tone, by the small-signal loop."""
    celsius = fixture.celsius
    gm = transconductance(params, celsius)
    gate, out, injected = _half(params, fixture, band, omega, celsius, gm)
    # at a gate amplitude a per tone, the IM3 current into the tank is
    # 3/4 a^3 (g3 - j w c3 |H|^2 H), with H the tank over the gate
    transfer = out / gate
    cubic = abs(params["g3"] - 1j * omega * params["c3"] * abs(transfer) ** 2 * transfer)
    if cubic == 0:
        raise FitError("g3 = c3 = 0 gives no third-order intercept")
    amplitude = math.sqrt(4.0 * abs(transfer) / (3.0 * cubic * abs(injected)))
    emf = amplitude / abs(gate)
    watts = emf**2 / (8.0 * fixture.source)
    return 10.0 * math.log10(watts) + 30.0


# fit

def _check_sweeps(sweeps):
    high = {sweep.band for sweep in sweeps if not sweep.lowgain}
    missing = [band for band in BANDS if band not in high]
    if missing:
        raise FitError(f"the sweep has no high-gain run of band {', '.join(missing)}")
    if not any(sweep.lowgain for sweep in sweeps):
        raise FitError("the sweep has no low-gain run")
    for sweep in sweeps:
        arrays = (sweep.frequency, sweep.match, sweep.gate, sweep.tank, sweep.out)
        if any(np.size(array) != np.size(sweep.frequency) for array in arrays):
            raise FitError(f"band {sweep.band}: vectors of different lengths")
        if np.size(sweep.frequency) < 10:
            raise FitError(f"band {sweep.band}: only {np.size(sweep.frequency)} points")
        if not all(np.all(np.isfinite(array)) for array in arrays):
            raise FitError(f"band {sweep.band}: the sweep holds NaN or infinite values")
        if np.any(np.abs(sweep.match) == 0) or np.any(np.abs(sweep.gate) == 0):
            raise FitError(f"band {sweep.band}: a zero input voltage")
    temperatures = sorted({sweep.temperature for sweep in sweeps if not sweep.lowgain})
    if len(temperatures) < 3:
        raise FitError(f"the temperature terms need sweeps at three temperatures (got {len(temperatures)})")
    for temperature in temperatures:
        bands = {sweep.band for sweep in sweeps if not sweep.lowgain and sweep.temperature == temperature}
        if bands != set(BANDS):
            raise FitError(f"the sweep at {temperature:g} C lacks band {', '.join(sorted(set(BANDS) - bands))}")


def _log_residual(model, measured):
    difference = np.log(model) - np.log(measured)
    # the imaginary part is a phase, wrapped to a half turn
    phase = np.angle(np.exp(1j * difference.imag))
    return np.concatenate([difference.real, phase])


def _solve(residual, start, lower, upper):
    # a moved start of a value held at its bound lies outside, so it is brought back
    start = np.clip(np.asarray(start, dtype=float), lower, upper)
    result = least_squares(residual, start, bounds=(lower, upper), method="trf", x_scale="jac", **TOLERANCE)
    if not result.success:
        raise FitError(f"least squares did not converge: {result.message}")
    # a parameter held by its bound is set to the bound itself, which a start
    # from elsewhere reaches too, not to the solver's last step near it
    x = np.array(result.x)
    x[result.active_mask == -1] = np.asarray(lower, dtype=float)[result.active_mask == -1]
    x[result.active_mask == 1] = np.asarray(upper, dtype=float)[result.active_mask == 1]
    return x


def _small_signal_start(sweeps):
    start = {"cin": 0.3e-12, "rf": 1.2e3, "tc_rf": 0.0, "rcoil": 10.0, "tc_rcoil": 0.0, "tc1_gm": 0.0, "tc2_gm": 0.0}
    gms = []
    for sweep in sweeps:
        if sweep.lowgain or sweep.temperature != TNOM:
            continue
        transfer = np.abs(sweep.tank / sweep.gate)
        peak = np.argmax(transfer)
        omega = 2 * np.pi * sweep.frequency[peak]
        start[f"c_{sweep.band}"] = 1.0 / (omega**2 * COIL_INDUCTANCE)
        start[f"g_{sweep.band}"] = 1e-3
        gms.append(transfer[peak] * (1e-3 + start["rcoil"] / (omega * COIL_INDUCTANCE) ** 2))
    start["gm"] = float(np.median(gms))
    return start


# scales bring every unknown near one; temperature terms are offsets, so their
# scale is their size over 100 K
SCALES = {
    "cin": 1e-12, "gm": 1e-2, "tc1_gm": 1e-3, "tc2_gm": 1e-5, "rf": 1e3, "tc_rf": 1e-3,
    "rcoil": 10.0, "tc_rcoil": 1e-3,
}
SIGNED = {"tc1_gm", "tc2_gm", "tc_rf", "tc_rcoil"}


def fit_small_signal(sweeps, fixture, start=None):
    """gm, the coil, the feedback, the gate's capacitance and the tank of every
    band, over the high-gain sweeps at every temperature."""
    high = [sweep for sweep in sweeps if not sweep.lowgain]
    bands = sorted({sweep.band for sweep in high}, key=list(BANDS).index)
    scales = dict(SCALES)
    for band in bands:
        scales[f"c_{band}"] = 1e-12
        scales[f"g_{band}"] = 1e-3
    names = list(scales)
    data = []
    for sweep in high:
        span = sweep.span()
        data.append((
            sweep.band, sweep.temperature, 2 * np.pi * sweep.frequency[span],
            (sweep.tank / sweep.gate)[span], sweep.impedance(fixture.source)[span],
        ))

    def unpack(x):
        return {name: value * scales[name] for name, value in zip(names, x)}

    def residual(x):
        params = unpack(x)
        parts = []
        for band, celsius, omega, tank, impedance in data:
            parts.append(_log_residual(tank_gain(params, band, omega, celsius), tank))
            parts.append(_log_residual(match_impedance(params, fixture, band, omega, celsius), impedance))
        return np.concatenate(parts)

    if start is None:
        start = _small_signal_start(high)
    x0 = [start[name] / scales[name] for name in names]
    lower = [-1e3 if name in SIGNED else (1e-3 if name.startswith(("gm", "c_", "rf")) else 0.0) for name in names]
    upper = [1e3] * len(names)
    return unpack(_solve(residual, x0, lower, upper))


def fit_ratios(sweeps, fixture, params):
    ratios = {}
    for key, lowgain in (("ratio_high", False), ("ratio_low", True)):
        logs = []
        for sweep in sweeps:
            if sweep.lowgain != lowgain:
                continue
            span = sweep.span()
            omega = 2 * np.pi * sweep.frequency[span]
            unit = dict(params, ratio_high=1.0, ratio_low=1.0)
            model = gain(unit, fixture, sweep.band, lowgain, omega, sweep.temperature)
            logs.append(np.log(np.abs(sweep.gain[span])) - np.log(np.abs(model)))
        ratios[key] = float(np.exp(np.mean(np.concatenate(logs))))
    return ratios


def fit_noise(points, params):
    if len({point.fixture.source for point in points}) < 2:
        raise FitError("the noise fit needs at least two source resistances to part the noise voltage from the current")
    if len({point.fixture.temperature for point in points}) < 3:
        raise FitError("the noise fit needs noise at three temperatures")
    rows, targets = [], []
    unit = dict(params, rnoise=1.0, gnoise=1.0)
    for point in points:
        omega = 2 * np.pi * point.frequency
        if not (np.isfinite(point.density) and point.density > 0):
            raise FitError(f"noise density {point.density!r} at {point.frequency:g} Hz")
        thevenin, impedance = point.fixture.thevenin(omega)
        voltage, current = noise_densities(unit, point.fixture.celsius)
        weight = 1.0 / point.density**2
        rows.append([
            weight * 2.0 * voltage / abs(thevenin) ** 2,
            weight * 0.5 * current * abs(impedance) ** 2 / abs(thevenin) ** 2,
        ])
        targets.append(weight * (point.density**2 - point.fixture.noise(omega)))
    # gnoise in mS, so that both columns are of one size and nnls meets its tolerances
    scale = np.array([1.0, 1e-3])
    solution, _ = nnls(np.array(rows) * scale, np.array(targets))
    rnoise, gnoise = solution * scale
    return {"rnoise": float(rnoise), "gnoise": float(gnoise)}


def _compression_data(compression):
    """EMF amplitudes, and the complex gain at each step over the weakest's."""
    steps = sorted(compression.steps, key=lambda step: step[0])
    if len(steps) < 3:
        raise FitError(f"the compression fit needs at least three steps (got {len(steps)})")
    powers = np.array([power for power, _ in steps])
    phasors = np.array([phasor for _, phasor in steps], dtype=complex)
    if np.any(np.abs(phasors) <= 0) or not np.all(np.isfinite(phasors)):
        raise FitError("a compression step has no output")
    emf = np.sqrt(8.0 * compression.fixture.source * 10.0 ** ((powers - 30.0) / 10.0))
    gains = phasors / emf
    return emf, gains / gains[0]


def fit_cubic(data, params, start=None):
    """g3, c3 and the clip imax, from the gain and phase at every compression step against the weakest."""
    emf, measured = _compression_data(data)
    fixture = data.fixture
    celsius = fixture.celsius
    omega = 2 * np.pi * data.frequency
    gm = transconductance(params, celsius)
    gate, out, _ = _half(params, fixture, "2g1", omega, celsius, gm)
    gate_max, tank_max = abs(gate) * emf.max(), abs(out) * emf.max()
    # g3 in units of the value whose cubic peaks at the largest small-signal
    # gate amplitude, c3 in units that move the 2.1 GHz tank by 1 % at the
    # largest small-signal tank amplitude, imax in units of the small-signal
    # current there
    units = np.array([gm / (3.0 * gate_max**2), 0.01 * params["c_2g1"] / (0.75 * tank_max**2), gm * gate_max])

    def unpack(x):
        return dict(params, g3=x[0] * units[0], c3=x[1] * units[1], imax=x[2] * units[2])

    # a trial that no amplitude balances counts as far off, so the solver steps back
    def residual(x):
        try:
            model = compression(unpack(x), fixture, omega, emf)
        except FitError:
            return np.full(2 * len(emf), 1e3)
        return _log_residual(model / model[0], measured)

    if start is None:
        x0 = [0.0, 0.0, 1.0]
    else:
        x0 = [start["g3"] / units[0], start["c3"] / units[1], start["imax"] / units[2]]
    x = _solve(residual, x0, [-10.0, -100.0, 0.05], [10.0, 100.0, 100.0])
    fitted = unpack(x)
    return {name: float(fitted[name]) for name in ("g3", "c3", "imax")}


def fit(sweeps, noise_points, compression, fixture, start=None):
    """Every parameter of the model, from the transistors' sweeps at one corner.

    start, a full parameter set, replaces the starting values that are
    otherwise taken from the data.
    """
    _check_sweeps(sweeps)
    params = {}
    params.update(fit_small_signal(sweeps, fixture, start))
    params.update(fit_ratios(sweeps, fixture, params))
    params.update(fit_noise(noise_points, params))
    params.update(fit_cubic(compression, params, start))
    return {name: params[name] for name in PARAMETERS}


def moved(params, factor=1.1):
    return {name: value * factor for name, value in params.items()}


# parameter files

def rounded(value):
    return float(f"{value:.3g}")


def format_params(params, corner):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    lines = [f"* rasband model fitted at {corner}, written by python3 -m rasband.model"]
    for name in PARAMETERS:
        lines.append(f".param {name} = {params[name]:.3g}")
    return "\n".join(lines) + "\n"


def parse_params(text, where="parameters"):
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        parts = stripped.split()
        if len(parts) != 4 or parts[0] != ".param" or parts[2] != "=":
            raise FitError(f"{where}:{number}: not a '.param NAME = VALUE' line: {line!r}")
        name = parts[1]
        if name not in PARAMETERS:
            raise FitError(f"{where}:{number}: unknown parameter {name}")
        if name in params:
            raise FitError(f"{where}:{number}: {name} is given twice")
        try:
            params[name] = float(parts[3])
        except ValueError:
            raise FitError(f"{where}:{number}: {parts[3]!r} is not a number") from None
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise FitError(f"{where}: parameters missing: {', '.join(missing)}")
    return params
