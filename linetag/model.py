# ------------------------------------------------------------------------------
# model.py    Access time, bitline split and read failure rate
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from scipy import integrate, interpolate, stats

LN10 = np.log(10.0)

# ------------------------------------------------------------------------------
# Read failure target
# ------------------------------------------------------------------------------
# The split that the offset requires is the one that fails once in 1e12 reads
# on the offset alone, so 1e9 reads fail with a probability of 1e-3.
READS             = 1e9
REQUIRED_FAILURE  = 1e-12
REQUIRED_SIGMA    = float(stats.norm.isf(REQUIRED_FAILURE))

# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------
RELATIVE_TOLERANCE = 1e-8
ABSOLUTE_TOLERANCE = 1e-9
MAXIMUM_STEP       = 1e-12
SEARCH_LIMIT       = 10e-9

# A current below this share of the largest is taken as the simulator's zero.
CURRENT_NOISE      = 1e-3


class ModelError(Exception):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ModelError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds NaN or infinite values")
    return values


def _ascending(name, values):
    if values.size < 2 or np.any(np.diff(values) <= 0):
        raise ModelError(f"{name} must rise strictly, with two points or more")


# ------------------------------------------------------------------------------
# Cell read current
# ------------------------------------------------------------------------------
class CellCurrent:
    """Read current into the cell against bitline voltage, and wordline voltage
    where a family of sweeps is given."""

    def __init__(self, bitline, current, wordline=None):
        self.bitline = _finite("bitline voltage", bitline)
        _ascending("bitline voltage", self.bitline)
        current = _finite("cell current", current)

        if wordline is None:
            if current.shape != self.bitline.shape:
                raise ModelError(f"{current.size} currents for {self.bitline.size} voltages")
            self.wordline = None
            self.current = current
            self._curve = interpolate.interp1d(self.bitline, current, bounds_error=False,
                                               fill_value=(current[0], current[-1]))
        else:
            self.wordline = _finite("wordline voltage", wordline)
            _ascending("wordline voltage", self.wordline)
            if current.shape != (self.wordline.size, self.bitline.size):
                raise ModelError(f"currents of shape {current.shape} for "
                                 f"{self.wordline.size} wordline and "
                                 f"{self.bitline.size} bitline voltages")
            self.current = current
            self._surface = interpolate.RegularGridInterpolator(
                (self.wordline, self.bitline), current, bounds_error=False, fill_value=None)

        largest = float(np.max(np.abs(current)))
        if not np.max(current) > 0:
            raise ModelError("the cell current is never positive; a discharging cell "
                             "draws current from the bitline")
        if np.min(current) < -CURRENT_NOISE * largest:
            raise ModelError(f"the cell current falls to {np.min(current):.3e} A, below zero; "
                             "the sweep has the wrong sign or the cell flipped")

    def __call__(self, voltage, wordline=None):
        voltage = np.clip(voltage, self.bitline[0], self.bitline[-1])
        if self.wordline is None:
            return max(float(self._curve(voltage)), 0.0)
        level = np.clip(wordline, self.wordline[0], self.wordline[-1])
        return max(float(self._surface((level, voltage))), 0.0)

    def scaled(self, factor):
        if not factor > 0:
            raise ModelError(f"current factor {factor} is not positive")
        return CellCurrent(self.bitline, self.current * factor, self.wordline)

    def at_full_wordline(self, voltage):
        if self.wordline is None:
            return self(voltage)
        return self(voltage, self.wordline[-1])


# ------------------------------------------------------------------------------
# Bitline capacitance
# ------------------------------------------------------------------------------
class BitlineCapacitance:
    """Bitline capacitance against its voltage, or one value for every voltage."""

    def __init__(self, voltage, capacitance=None):
        if capacitance is None:
            value = float(_finite("bitline capacitance", [voltage])[0])
            if not value > 0:
                raise ModelError(f"bitline capacitance of {value} F")
            self.voltage = None
            self.capacitance = np.array([value])
            return
        self.voltage = _finite("capacitance voltage", voltage)
        _ascending("capacitance voltage", self.voltage)
        self.capacitance = _finite("bitline capacitance", capacitance)
        if self.capacitance.shape != self.voltage.shape:
            raise ModelError(f"{self.capacitance.size} capacitances for "
                             f"{self.voltage.size} voltages")
        if np.any(self.capacitance <= 0):
            raise ModelError("a bitline capacitance is not positive")

    def __call__(self, voltage):
        if self.voltage is None:
            return float(self.capacitance[0])
        return float(np.interp(voltage, self.voltage, self.capacitance))

    def scaled(self, factor):
        if self.voltage is None:
            return BitlineCapacitance(self.capacitance[0] * factor)
        return BitlineCapacitance(self.voltage, self.capacitance * factor)

    # Charge over swing between two voltages
    def mean(self, low, high):
        if self.voltage is None:
            return float(self.capacitance[0])
        charge, _ = integrate.quad(self, low, high, limit=200)
        return charge / (high - low)


# ------------------------------------------------------------------------------
# Wordline
# ------------------------------------------------------------------------------
class Wordline:
    """Wordline waveform after the clock edge. A step gives the full level at
    its time, a waveform gives the simulated ramp."""

    def __init__(self, time, voltage=None):
        if voltage is None:
            self.step = float(_finite("wordline time", [time])[0])
            self.time = None
            return
        self.step = None
        self.time = _finite("wordline time", time)
        _ascending("wordline time", self.time)
        self.voltage = _finite("wordline voltage", voltage)
        if self.voltage.shape != self.time.shape:
            raise ModelError(f"{self.voltage.size} wordline voltages for {self.time.size} times")

    @property
    def start(self):
        return self.step if self.step is not None else float(self.time[0])

    def __call__(self, time):
        return float(np.interp(time, self.time, self.voltage))


# ------------------------------------------------------------------------------
# Bitline discharge
# ------------------------------------------------------------------------------
def _slope(cell, capacitance, wordline):
    def slope(time, state):
        voltage = state[0]
        if wordline.step is not None:
            current = cell.at_full_wordline(voltage)
        else:
            current = cell(voltage, wordline(time))
        return [-current / capacitance(voltage)]
    return slope


def bitline_voltage(cell, capacitance, wordline, vdd, time):
    """Bitline voltage at a time after the clock edge, from dV/dt = -I(V)/C(V)
    with the bitline at vdd until the wordline starts."""
    if not vdd > 0:
        raise ModelError(f"supply of {vdd} V")
    start = wordline.start
    if time <= start:
        return vdd
    solution = integrate.solve_ivp(_slope(cell, capacitance, wordline), (start, time), [vdd],
                                   rtol=RELATIVE_TOLERANCE, atol=ABSOLUTE_TOLERANCE,
                                   max_step=MAXIMUM_STEP)
    if not solution.success:
        raise ModelError(f"bitline integration failed: {solution.message}")
    return float(solution.y[0, -1])


def split_at(cell, capacitance, wordline, vdd, time):
    return vdd - bitline_voltage(cell, capacitance, wordline, vdd, time)


def time_to_split(cell, capacitance, wordline, vdd, split, limit):
    """Time after the clock edge at which the split reaches its value, or None
    if it does not within the limit."""
    if not split > 0:
        raise ModelError(f"split of {split} V")
    if split >= vdd:
        return None

    def reached(time, state):
        return state[0] - (vdd - split)
    reached.terminal = True
    reached.direction = -1

    solution = integrate.solve_ivp(_slope(cell, capacitance, wordline), (wordline.start, limit),
                                   [vdd], rtol=RELATIVE_TOLERANCE, atol=ABSOLUTE_TOLERANCE,
                                   max_step=MAXIMUM_STEP, events=reached)
    if not solution.success:
        raise ModelError(f"bitline integration failed: {solution.message}")
    if len(solution.t_events[0]) == 0:
        return None
    return float(solution.t_events[0][0])


# Closed form for a step wordline: t = integral of C(V) / I(V) dV
def time_to_split_step(cell, capacitance, step, vdd, split):
    if not 0 < split < vdd:
        raise ModelError(f"split of {split} V for a supply of {vdd} V")

    def inverse_slope(voltage):
        current = cell.at_full_wordline(voltage)
        if not current > 0:
            raise ModelError(f"no cell current at {voltage:.3f} V")
        return capacitance(voltage) / current
    duration, _ = integrate.quad(inverse_slope, vdd - split, vdd, limit=200)
    return step + duration


# ------------------------------------------------------------------------------
# Sense-to-Q delay
# ------------------------------------------------------------------------------
class SenseDelay:
    """Delay from SAE to Q against the split at SAE, for one Q edge. It is
    interpolated in the logarithm of the split, as a latch resolves. Past the
    last point the bitline is at ground, so the last delay holds."""

    FULL_SWING_SHARE = 0.95

    def __init__(self, split, delay, vdd):
        split = _finite("sense split", split)
        delay = _finite("sense delay", delay)
        if split.shape != delay.shape:
            raise ModelError(f"{delay.size} delays for {split.size} splits")
        if np.any(split <= 0):
            raise ModelError("a sense split is not positive; the edge is timed on the "
                             "wrong polarity")
        if np.any(delay <= 0):
            raise ModelError("a sense delay is not positive")
        order = np.argsort(split)
        self.split = split[order]
        self.delay = delay[order]
        _ascending("sense split", self.split)
        if self.split[-1] < self.FULL_SWING_SHARE * vdd:
            raise ModelError(f"the largest sense split is {self.split[-1] * 1e3:.0f} mV, "
                             f"short of the full swing of {vdd:.2f} V")

    def __call__(self, split):
        if not split > 0 or not np.isfinite(split):
            raise ModelError(f"split of {split} V at SAE")
        if split < self.split[0]:
            raise ModelError(f"split of {split * 1e3:.1f} mV lies below the smallest "
                             f"sense point of {self.split[0] * 1e3:.1f} mV")
        if split >= self.split[-1]:
            return float(self.delay[-1])
        return float(np.interp(np.log(split), np.log(self.split), self.delay))


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------
@dataclass
class Spread:
    offset_mean: float
    offset_sigma: float
    current_sigma: float

    def __post_init__(self):
        for name in ("offset_mean", "offset_sigma", "current_sigma"):
            if not np.isfinite(getattr(self, name)):
                raise ModelError(f"{name} is not a number")
        if not self.offset_sigma > 0:
            raise ModelError(f"offset sigma of {self.offset_sigma} V")
        if not 0 <= self.current_sigma < 0.5:
            raise ModelError(f"cell current sigma of {self.current_sigma:.3f} of its mean")

    @classmethod
    def from_draws(cls, offsets, currents):
        offsets = _finite("offset draws", offsets)
        currents = _finite("cell current draws", currents)
        if offsets.size < 2 or currents.size < 2:
            raise ModelError("a spread needs two draws or more")
        if np.any(currents <= 0):
            raise ModelError("a cell current draw is not positive")
        return cls(float(np.mean(offsets)), float(np.std(offsets, ddof=1)),
                   float(np.std(currents, ddof=1) / np.mean(currents)))


def log_failure(margin_sigma, reads=1.0):
    """Natural logarithm of the probability of at least one failure in a
    number of reads, each failing when a unit normal exceeds the margin."""
    per_read = float(stats.norm.logsf(margin_sigma))
    if reads == 1:
        return per_read
    # 1 - (1 - p)^n, kept in logarithms where n p is small
    count = np.log(reads)
    if per_read + count < np.log(1e-6):
        return per_read + count + np.log1p(-0.5 * np.exp(per_read + count))
    return float(np.log(-np.expm1(reads * np.log1p(-np.exp(per_read)))))


# ------------------------------------------------------------------------------
# Access
# ------------------------------------------------------------------------------
@dataclass
class Edge:
    name: str
    sign: int
    cell: CellCurrent
    capacitance: BitlineCapacitance
    sense: SenseDelay


@dataclass
class Prediction:
    edge: str
    access: float
    split: float
    required: float
    limited: bool
    margin_sigma: float
    log_failure_read: float
    log_failure_reads: float


def predict(edge, wordline, sae, vdd, spread):
    """Access of one Q edge after the clock edge.

    A Q rising read discharges BLB and needs split - offset > 0, a falling one
    discharges BL and needs split + offset > 0, so sign is +1 or -1. The split
    required is the larger of the offset's and the least that the nominal
    sense amplifier was seen to resolve."""
    if edge.sign not in (1, -1):
        raise ModelError(f"edge sign {edge.sign}")
    if not sae > wordline.start:
        raise ModelError(f"SAE at {sae * 1e9:.3f} ns is not after the wordline "
                         f"at {wordline.start * 1e9:.3f} ns")

    split = split_at(edge.cell, edge.capacitance, wordline, vdd, sae)
    bias = edge.sign * spread.offset_mean
    required = max(bias + REQUIRED_SIGMA * spread.offset_sigma, float(edge.sense.split[0]))
    if required <= 0:
        raise ModelError(f"required split of {required * 1e3:.1f} mV")

    if split >= required:
        access = sae + edge.sense(split)
        limited = False
    else:
        reached = time_to_split(edge.cell, edge.capacitance, wordline, vdd, required,
                                limit=sae + SEARCH_LIMIT)
        if reached is None:
            raise ModelError(f"{edge.name}: the bitline never reaches the "
                             f"{required * 1e3:.1f} mV that the offset requires")
        access = reached + edge.sense(required)
        limited = True

    # Split spread from the current spread, by central difference
    step = max(spread.current_sigma, 1e-3)
    high = split_at(edge.cell.scaled(1 + step), edge.capacitance, wordline, vdd, sae)
    low = split_at(edge.cell.scaled(1 - step), edge.capacitance, wordline, vdd, sae)
    split_sigma = (high - low) / (2 * step) * spread.current_sigma
    margin = (split - bias) / np.hypot(spread.offset_sigma, split_sigma)

    return Prediction(edge.name, access, split, required, limited, float(margin),
                      log_failure(margin), log_failure(margin, READS))


def worst(predictions, key):
    """The prediction with the largest value of key, the first of equals."""
    if not predictions:
        raise ModelError("no prediction to choose from")
    values = [key(prediction) for prediction in predictions]
    if not all(np.isfinite(values)):
        raise ModelError("a prediction is not a number")
    return predictions[int(np.argmax(values))]


def error_pct(model, measured):
    if not measured > 0 or not np.isfinite(model):
        raise ModelError(f"cannot compare a model access of {model} with {measured}")
    return 100.0 * abs(model - measured) / measured
