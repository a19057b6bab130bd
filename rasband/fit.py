import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, nnls

BOLTZMANN = 1.380649e-23

# the coil's inductance is held, so that gm, the tank and the coil's R have
# one least-squares minimum (scaling gm, 1/R, C and 1/L together leaves the
# curves unchanged)
COIL_INDUCTANCE = 6e-9

# band name and its code (band1, band0)
BANDS = {"2g1": (0, 0), "1g9": (0, 1), "1g8": (1, 1), "spare": (1, 0)}

PARAMETERS = (
    "rin", "cin", "gm", "g3", "rcoil",
    "c_2g1", "g_2g1", "c_1g9", "g_1g9", "c_1g8", "g_1g8", "c_spare", "g_spare",
    "ratio_high", "ratio_low", "vnoise", "inoise",
)

UNITS = {
    "rin": "ohm", "cin": "F", "gm": "S", "g3": "A/V^3", "rcoil": "ohm",
    "ratio_high": "", "ratio_low": "", "vnoise": "V/sqrt(Hz)", "inoise": "A/sqrt(Hz)",
}
for _band in BANDS:
    UNITS[f"c_{_band}"] = "F"
    UNITS[f"g_{_band}"] = "S"

# points within this distance of a mode's peak gain carry the fit
SPAN_DB = 3.0

TOLERANCE = dict(xtol=1e-13, ftol=1e-13, gtol=1e-13, max_nfev=20000)


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Fixture:
    """The source and external match, as differential elements."""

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


@dataclass
class Sweep:
    """One mode of an ac sweep, differential phasors for a source of ac 1."""

    band: str
    lowgain: bool
    frequency: np.ndarray
    match: np.ndarray
    gate: np.ndarray
    tank: np.ndarray
    out: np.ndarray

    @property
    def gain(self):
        return self.out / self.match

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


# model equations

def input_impedance(params, omega):
    """Per half."""
    return 1.0 / (1.0 / params["rin"] + 1j * omega * params["cin"])


def tank_impedance(params, band, omega):
    coil = params["rcoil"] + 1j * omega * COIL_INDUCTANCE
    return 1.0 / (params[f"g_{band}"] + 1j * omega * params[f"c_{band}"] + 1.0 / coil)


def gate_gain(params, fixture, omega):
    """Differential gate voltage over the differential voltage at the match input."""
    load = 2.0 * input_impedance(params, omega)
    return load / (fixture.series(omega) + load)


def tank_gain(params, band, omega):
    return -params["gm"] * tank_impedance(params, band, omega)


def gain(params, fixture, band, lowgain, omega):
    ratio = params["ratio_low"] if lowgain else params["ratio_high"]
    return gate_gain(params, fixture, omega) * tank_gain(params, band, omega) * ratio


def input_noise(params, fixture, omega):
    """Noise density referred to the source EMF, V/sqrt(Hz)."""
    thevenin, impedance = fixture.thevenin(omega)
    device = 2.0 * params["vnoise"] ** 2 + 0.5 * params["inoise"] ** 2 * np.abs(impedance) ** 2
    return np.sqrt(fixture.noise(omega) + device / np.abs(thevenin) ** 2)


def gate_per_emf(params, fixture, omega):
    """Gate amplitude of one half over the differential source EMF."""
    thevenin, impedance = fixture.thevenin(omega)
    load = 2.0 * input_impedance(params, omega)
    return 0.5 * np.abs(thevenin * load / (impedance + load))


def compression_db(params, fixture, omega, emf):
    amplitude = gate_per_emf(params, fixture, omega) * np.asarray(emf)
    return 20.0 * np.log10(np.abs(1.0 - 0.75 * params["g3"] / params["gm"] * amplitude**2))


def iip3_dbm(params, fixture, omega):
    """Available power of each tone at which the cubic term's IM3 equals the tone."""
    if params["g3"] <= 0:
        raise FitError(f"g3 = {params['g3']:g} gives no third-order intercept")
    amplitude = math.sqrt(4.0 * params["gm"] / (3.0 * params["g3"]))
    emf = amplitude / gate_per_emf(params, fixture, omega)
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


def _log_residual(model, measured):
    difference = np.log(model) - np.log(measured)
    # the imaginary part is a phase, wrapped to a half turn
    phase = np.angle(np.exp(1j * difference.imag))
    return np.concatenate([difference.real, phase])


def _solve(residual, start, lower, upper):
    result = least_squares(residual, start, bounds=(lower, upper), method="trf", x_scale="jac", **TOLERANCE)
    if not result.success:
        raise FitError(f"least squares did not converge: {result.message}")
    # a parameter held by its bound is set to the bound itself, which a start
    # from elsewhere reaches too, not to the solver's last step near it
    x = np.array(result.x)
    x[result.active_mask == -1] = np.asarray(lower, dtype=float)[result.active_mask == -1]
    x[result.active_mask == 1] = np.asarray(upper, dtype=float)[result.active_mask == 1]
    return x


def fit_input(sweeps, fixture, start=None):
    omega, measured = [], []
    for sweep in sweeps:
        span = sweep.span()
        omega.append(2 * np.pi * sweep.frequency[span])
        measured.append((sweep.gate / sweep.match)[span])
    omega = np.concatenate(omega)
    measured = np.concatenate(measured)

    def residual(x):
        params = {"rin": x[0] * 100.0, "cin": x[1] * 1e-12}
        return _log_residual(gate_gain(params, fixture, omega), measured)

    if start is None:
        start = {"rin": 100.0, "cin": 0.1e-12}
    x = _solve(residual, [start["rin"] / 100.0, start["cin"] / 1e-12], [0.01, 0.0], [100.0, 100.0])
    return {"rin": x[0] * 100.0, "cin": x[1] * 1e-12}


def _tank_start(sweeps):
    start = {"rcoil": 10.0}
    gms = []
    for sweep in sweeps:
        transfer = np.abs(sweep.tank / sweep.gate)
        peak = np.argmax(transfer)
        omega = 2 * np.pi * sweep.frequency[peak]
        start[f"c_{sweep.band}"] = 1.0 / (omega**2 * COIL_INDUCTANCE)
        start[f"g_{sweep.band}"] = 1e-3
        gms.append(transfer[peak] * (1e-3 + start["rcoil"] / (omega * COIL_INDUCTANCE) ** 2))
    start["gm"] = float(np.median(gms))
    return start


def fit_tank(sweeps, start=None):
    high = [sweep for sweep in sweeps if not sweep.lowgain]
    bands = [sweep.band for sweep in high]
    scales = {"gm": 1e-2, "rcoil": 10.0}
    for band in bands:
        scales[f"c_{band}"] = 1e-12
        scales[f"g_{band}"] = 1e-3
    names = list(scales)
    data = []
    for sweep in high:
        span = sweep.span()
        data.append((sweep.band, 2 * np.pi * sweep.frequency[span], (sweep.tank / sweep.gate)[span]))

    def unpack(x):
        return {name: value * scales[name] for name, value in zip(names, x)}

    def residual(x):
        params = unpack(x)
        return np.concatenate([
            _log_residual(tank_gain(params, band, omega), measured) for band, omega, measured in data
        ])

    if start is None:
        start = _tank_start(high)
    x0 = [start[name] / scales[name] for name in names]
    lower = [1e-3 if name.startswith(("gm", "c_")) else 0.0 for name in names]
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
            model = gain(unit, fixture, sweep.band, lowgain, omega)
            logs.append(np.log(np.abs(sweep.gain[span])) - np.log(np.abs(model)))
        ratios[key] = float(np.exp(np.mean(np.concatenate(logs))))
    return ratios


def fit_noise(points):
    if len({point.fixture.source for point in points}) < 2:
        raise FitError("the noise fit needs at least two source resistances to part vnoise from inoise")
    rows, targets = [], []
    for point in points:
        omega = 2 * np.pi * point.frequency
        if not (np.isfinite(point.density) and point.density > 0):
            raise FitError(f"noise density {point.density!r} at {point.frequency:g} Hz")
        thevenin, impedance = point.fixture.thevenin(omega)
        weight = 1.0 / point.density**2
        rows.append([
            weight * 2.0 / abs(thevenin) ** 2,
            weight * 0.5 * abs(impedance) ** 2 / abs(thevenin) ** 2,
        ])
        targets.append(weight * (point.density**2 - point.fixture.noise(omega)))
    # scaled to order one, so that nnls meets its tolerances
    scale = np.array([1e-18, 1e-24])
    solution, _ = nnls(np.array(rows) * scale, np.array(targets))
    vnoise2, inoise2 = solution * scale
    return {"vnoise": math.sqrt(vnoise2), "inoise": math.sqrt(inoise2)}


def fit_cubic(compression, params, start=None):
    steps = sorted(compression.steps)
    if len(steps) < 3:
        raise FitError(f"the compression fit needs at least three steps (got {len(steps)})")
    powers = np.array([power for power, _ in steps])
    amplitudes = np.array([amplitude for _, amplitude in steps])
    if np.any(amplitudes <= 0) or not np.all(np.isfinite(amplitudes)):
        raise FitError("a compression step has no output")
    emf = np.sqrt(8.0 * compression.fixture.source * 10.0 ** ((powers - 30.0) / 10.0))
    measured = 20.0 * np.log10(amplitudes / emf)
    measured = measured - measured[0]
    omega = 2 * np.pi * compression.frequency
    gate = gate_per_emf(params, compression.fixture, omega) * emf
    # ratio g3/gm stays below the value that would null the largest step
    ceiling = 1.0 / (0.75 * gate.max() ** 2)

    def residual(x):
        factor = 1.0 - 0.75 * x[0] * ceiling * gate**2
        model = 20.0 * np.log10(factor / factor[0])
        return model - measured

    x0 = 0.5 if start is None else min(start["g3"] / start["gm"] / ceiling, 0.99)
    x = _solve(residual, [x0], [-1.0], [0.999])
    return {"g3": float(x[0] * ceiling * params["gm"])}


def fit(sweeps, noise_points, compression, fixture, start=None):
    """Every parameter of the model, from the transistors' sweeps at one corner.

    start, a full parameter set, replaces the starting values that are
    otherwise taken from the data.
    """
    _check_sweeps(sweeps)
    params = {}
    params.update(fit_input(sweeps, fixture, start))
    params.update(fit_tank(sweeps, start))
    params.update(fit_ratios(sweeps, fixture, params))
    params.update(fit_noise(noise_points))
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
