# ------------------------------------------------------------------------------
# model.py    Access time, bitline split and read yield
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np
from scipy import integrate, interpolate, stats

# ------------------------------------------------------------------------------
# Read failure target
# ------------------------------------------------------------------------------
# The split that the offset requires fails one bit in 1e9 on the offset alone,
# which is the offset mean plus six sigma.
BIT_FAILURE       = 1e-9
REQUIRED_SIGMA    = float(stats.norm.isf(BIT_FAILURE))

# Organisation and long runs
WORD_BITS         = 16
WORDS             = 16
READS             = 1e9

# Upper bound of a sigma from a few draws
CONFIDENCE        = 0.95

# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------
RELATIVE_TOLERANCE = 1e-8
ABSOLUTE_TOLERANCE = 1e-9
MAXIMUM_STEP       = 1e-12

# A current below this share of the largest is taken as the simulator's zero.
CURRENT_NOISE      = 1e-3

# Offset grid of the yield integral, in sigma either side of the mean
OFFSET_GRID_SIGMA  = 10.0
OFFSET_GRID_POINTS = 4001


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
# Waveforms
# ------------------------------------------------------------------------------
class Waveform:
    """A line's voltage against time after the clock edge, held at its end
    values outside the run."""

    def __init__(self, time, voltage):
        self.time = _finite("waveform time", time)
        _ascending("waveform time", self.time)
        self.voltage = _finite("waveform voltage", voltage)
        if self.voltage.shape != self.time.shape:
            raise ModelError(f"{self.voltage.size} voltages for {self.time.size} times")
        self._slope = np.gradient(self.voltage, self.time)

    def __call__(self, time):
        return float(np.interp(time, self.time, self.voltage))

    def slope(self, time):
        if time < self.time[0] or time > self.time[-1]:
            return 0.0
        return float(np.interp(time, self.time, self._slope))


class Wordline(Waveform):
    """Wordline after the clock edge. A step gives the full level at its time,
    a waveform the simulated ramp."""

    def __init__(self, time, voltage=None):
        if voltage is None:
            self.step = float(_finite("wordline time", [time])[0])
            self.time = None
            return
        self.step = None
        super().__init__(time, voltage)

    @property
    def start(self):
        return self.step if self.step is not None else float(self.time[0])

    def slope(self, time):
        return 0.0 if self.step is not None else super().slope(time)


# ------------------------------------------------------------------------------
# Coupling into the bitlines
# ------------------------------------------------------------------------------
@dataclass
class Coupling:
    """A wire capacitance of the extraction from a switching line into one
    bitline, which adds C dV/dt of that line to the bitline's charge."""
    name: str
    capacitance: float
    wave: Waveform

    def __post_init__(self):
        if not np.isfinite(self.capacitance) or self.capacitance < 0:
            raise ModelError(f"coupling {self.name} of {self.capacitance} F")


@dataclass
class Bitlines:
    """Start level at the wordline rise and the couplings of the two bitlines
    of a read. The neighbour is the wire capacitance from each bitline to the
    adjacent bitline of the next column that moves the other way in this
    read, so the falling neighbour pulls the high bitline down."""
    start: float
    low: list = field(default_factory=list)
    high: list = field(default_factory=list)
    neighbour_low: float = 0.0
    neighbour_high: float = 0.0

    def __post_init__(self):
        if not np.isfinite(self.start) or not self.start > 0:
            raise ModelError(f"bitline start level of {self.start} V")
        for value in (self.neighbour_low, self.neighbour_high):
            if not np.isfinite(value) or value < 0:
                raise ModelError(f"neighbour coupling of {value} F")


def _injection(couplings, time):
    return sum(coupling.capacitance * coupling.wave.slope(time) for coupling in couplings)


# ------------------------------------------------------------------------------
# Bitline discharge
# ------------------------------------------------------------------------------
def _pair_slope(cell, capacitance, wordline, lines):
    """dV/dt of the discharging and the high bitline. Each neighbour wire is
    charged by the difference of the slopes at its two ends, which gives a
    2 x 2 system at every step."""
    def slope(time, state):
        low, high = state
        if wordline.step is not None:
            current = cell.at_full_wordline(low) if time >= wordline.step else 0.0
        else:
            current = cell(low, wordline(time))
        total_low = capacitance(low)
        total_high = capacitance(high)
        charge_low = -current + _injection(lines.low, time)
        charge_high = _injection(lines.high, time)
        determinant = total_low * total_high - lines.neighbour_low * lines.neighbour_high
        return [(total_high * charge_low + lines.neighbour_low * charge_high) / determinant,
                (total_low * charge_high + lines.neighbour_high * charge_low) / determinant]
    return slope


def bitline_pair(cell, capacitance, wordline, vdd, time, lines=None):
    """Discharging and high bitline voltages at a time after the clock edge,
    from C(V) dV/dt = -I(V, VWL) + sum of C dV/dt of the coupled lines, with
    both bitlines at the start level when the wordline starts."""
    if not vdd > 0:
        raise ModelError(f"supply of {vdd} V")
    lines = Bitlines(vdd) if lines is None else lines
    start = wordline.start
    if time <= start:
        return lines.start, lines.start
    solution = integrate.solve_ivp(_pair_slope(cell, capacitance, wordline, lines),
                                   (start, time), [lines.start, lines.start],
                                   rtol=RELATIVE_TOLERANCE, atol=ABSOLUTE_TOLERANCE,
                                   max_step=MAXIMUM_STEP)
    if not solution.success:
        raise ModelError(f"bitline integration failed: {solution.message}")
    return float(solution.y[0, -1]), float(solution.y[1, -1])


def bitline_voltage(cell, capacitance, wordline, vdd, time, lines=None):
    return bitline_pair(cell, capacitance, wordline, vdd, time, lines)[0]


def split_at(cell, capacitance, wordline, vdd, time, lines=None):
    low, high = bitline_pair(cell, capacitance, wordline, vdd, time, lines)
    return high - low


# ------------------------------------------------------------------------------
# Sense-to-Q delay
# ------------------------------------------------------------------------------
class SenseDelay:
    """Delay from SAE to Q against the split at SAE, for one Q edge. It is
    interpolated in the logarithm of the split, as a latch resolves. Past the
    last point the bitline is at ground, so the last delay holds. Below the
    first point the latch law of the two smallest points is carried down to
    a quarter of the first split, and no further."""

    FULL_SWING_SHARE = 0.95
    EXTENSION        = 0.25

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
        rise = self.delay[0] - self.delay[1]
        self._law = max(rise, 0.0) / np.log(self.split[1] / self.split[0])

    @property
    def lowest(self):
        return float(self.split[0] * self.EXTENSION)

    def __call__(self, split):
        if not split > 0 or not np.isfinite(split):
            raise ModelError(f"split of {split} V at SAE")
        if split < self.lowest:
            raise ModelError(f"split of {split * 1e3:.1f} mV lies below a quarter of the "
                             f"smallest sense point of {self.split[0] * 1e3:.1f} mV")
        if split < self.split[0]:
            return float(self.delay[0] + self._law * np.log(self.split[0] / split))
        if split >= self.split[-1]:
            return float(self.delay[-1])
        return float(np.interp(np.log(split), np.log(self.split), self.delay))


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------
def sigma_upper(sigma, draws, confidence=CONFIDENCE):
    """Upper bound of a sigma estimated from a number of draws, from the
    chi-squared distribution of the sample variance."""
    if draws < 2:
        raise ModelError(f"{draws} draws give no sigma")
    degrees = draws - 1
    return float(sigma * np.sqrt(degrees / stats.chi2.ppf(1 - confidence, degrees)))


@dataclass
class Spread:
    offset_mean: float
    offset_sigma: float
    current_sigma: float
    draws: int = 0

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
        if offsets.size != currents.size:
            raise ModelError(f"{offsets.size} offset draws for {currents.size} current draws")
        if np.any(currents <= 0):
            raise ModelError("a cell current draw is not positive")
        return cls(float(np.mean(offsets)), float(np.std(offsets, ddof=1)),
                   float(np.std(currents, ddof=1) / np.mean(currents)), int(offsets.size))

    def upper(self, confidence=CONFIDENCE):
        """The same spread with both sigmas at their upper bound."""
        if self.draws < 2:
            raise ModelError("the spread does not say how many draws gave it")
        return Spread(self.offset_mean, sigma_upper(self.offset_sigma, self.draws, confidence),
                      sigma_upper(self.current_sigma, self.draws, confidence), self.draws)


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
    sign: int
    access: float
    split: float
    sensitivity: float
    required: float
    fails: bool

    def split_sigma(self, spread):
        return abs(self.sensitivity) * spread.current_sigma

    def margin(self, spread):
        """Frozen margin of a bit in sigma of the offset and split spread."""
        return ((self.split - self.sign * spread.offset_mean)
                / np.hypot(spread.offset_sigma, self.split_sigma(spread)))


def required_split(sign, spread):
    return sign * spread.offset_mean + REQUIRED_SIGMA * spread.offset_sigma


def predict(edge, wordline, sae, vdd, spread, lines=None):
    """Access of one Q edge after the clock edge.

    A Q rising read discharges BLB and needs split - offset > 0, a falling one
    discharges BL and needs split + offset > 0, so sign is +1 or -1. SAE fires
    from the inverter chain at its own time, so a split below the one that the
    offset requires at the failure target is a failing read, never a later
    access. The access is that of a bit with the mean offset, and there is
    none where even that bit reads wrong."""
    if edge.sign not in (1, -1):
        raise ModelError(f"edge sign {edge.sign}")
    if not sae > wordline.start:
        raise ModelError(f"SAE at {sae * 1e9:.3f} ns is not after the wordline "
                         f"at {wordline.start * 1e9:.3f} ns")

    split = split_at(edge.cell, edge.capacitance, wordline, vdd, sae, lines)
    required = required_split(edge.sign, spread)
    resolves = split > edge.sign * spread.offset_mean
    access = sae + edge.sense(split) if resolves else None

    # Split against the relative cell current, by central difference
    step = max(spread.current_sigma, 1e-3)
    high = split_at(edge.cell.scaled(1 + step), edge.capacitance, wordline, vdd, sae, lines)
    low = split_at(edge.cell.scaled(1 - step), edge.capacitance, wordline, vdd, sae, lines)
    return Prediction(edge.name, edge.sign, access, split, (high - low) / (2 * step),
                      required, split < required)


def worst(predictions, key):
    """The prediction with the largest value of key, the first of equals."""
    if not predictions:
        raise ModelError("no prediction to choose from")
    values = [key(prediction) for prediction in predictions]
    if not all(value is not None and np.isfinite(value) for value in values):
        raise ModelError("a prediction is not a number")
    return predictions[int(np.argmax(values))]


def error_pct(model, measured):
    if model is None or not measured > 0 or not np.isfinite(model):
        raise ModelError(f"cannot compare a model figure of {model} with {measured}")
    return 100.0 * abs(model - measured) / measured


# ------------------------------------------------------------------------------
# Yield
# ------------------------------------------------------------------------------
# Offset and cell current are frozen in a die, so a bit either fails every read
# or none. A bit is one cell and the sense amplifier of its column. Both edges
# of a bit share the amplifier's offset and use the two access devices of the
# cell, and the 16 words of a column share one amplifier.
def _cell_fails(prediction, spread, offsets):
    margin = prediction.split - prediction.sign * offsets
    sigma = prediction.split_sigma(spread)
    if sigma > 0:
        return stats.norm.sf(margin / sigma)
    return (margin < 0).astype(float)


@dataclass
class Yield:
    bit: float
    word: float
    macro: float
    margin_sigma: float


def read_yield(predictions, spread):
    """Yield of a bit, a word and the macro, taking the given predictions of
    one column for every column."""
    signs = {prediction.sign for prediction in predictions}
    if signs != {1, -1}:
        raise ModelError("a yield needs a rise and a fall prediction")
    unit = np.linspace(-OFFSET_GRID_SIGMA, OFFSET_GRID_SIGMA, OFFSET_GRID_POINTS)
    weight = stats.norm.pdf(unit)
    weight /= np.trapezoid(weight, unit)
    offsets = spread.offset_mean + spread.offset_sigma * unit

    # A cell given its column's offset
    passes = np.ones_like(offsets)
    for prediction in predictions:
        passes *= 1.0 - _cell_fails(prediction, spread, offsets)

    bit = float(np.clip(np.trapezoid(passes * weight, unit), 0.0, 1.0))
    column = float(np.clip(np.trapezoid(passes ** WORDS * weight, unit), 0.0, 1.0))
    margin = min(prediction.margin(spread) for prediction in predictions)
    return Yield(bit, bit ** WORD_BITS, column ** WORD_BITS, float(margin))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def noise_failure(margin, noise_sigma, reads=READS):
    """Base-10 logarithms of the failure of one read, and of at least one in a
    number of reads, of a bit whose frozen margin is given, from the sense
    amplifier's input-referred noise."""
    if not noise_sigma > 0 or not np.isfinite(noise_sigma):
        raise ModelError(f"noise sigma of {noise_sigma} V")
    per_read = float(stats.norm.logsf(margin / noise_sigma))
    count = np.log(reads)
    if per_read + count < np.log(1e-6):
        many = per_read + count
    elif per_read > np.log1p(-1e-15):
        many = 0.0
    else:
        many = float(np.log(-np.expm1(reads * np.log1p(-np.exp(per_read)))))
    return per_read / np.log(10.0), many / np.log(10.0)
