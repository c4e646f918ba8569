# ------------------------------------------------------------------------------
# model_bench.py    Block runs, read model and short macro read
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from linetag import march, model, model_stimulus, pattern, rawfile

ROOT      = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"
NS        = 1e-9

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
COLUMNS           = 16
BITLINE_STEP      = 0.02
WORDLINE_LEVELS   = 10

# Bitline discharge of the column run, in ns and C
# The constant current is the cell's own at full wordline, because the sense
# nodes behind the isolation pair lag a fast discharge. A slow 50 uA ramp read
# about 30 fF near VDD at tt against 25 fF at the cell's 133 uA, and the model's
# split at SAE fell 20% short of the macro read.
DISCHARGE_START   = 1.0
DISCHARGE_CHARGE  = 80e-15
CAPACITANCE_STEP  = 0.05
CAPACITANCE_GUARD = 0.05

# Input windows of the column run, in ns, in the order of a read
PIN_WINDOWS       = {"bdt": 1.0, "wl": 2.0, "sae": 3.0, "din": 4.0, "wce": 5.0}
PIN_WIDTH         = 1.0
PIN_EDGE          = 0.05

# The wordline's charge is taken over its rise only. Over the whole window the
# cell discharges the floating bitline and pulls about 10% more charge through
# the access device's gate-drain capacitance, which a wordline of the macro
# does not carry before SAE, and at tt its rise came 9 ps late.
WORDLINE_WIDTH    = 0.15

# SAE delays of the sense run after the wordline at the sources, in ns
# The sense amplifier takes its split when the isolation pair closes, up to
# 0.15 ns after SAE at ss_cold, so a delay under 0.09 ns gives a split of a few
# mV of either sign that still resolves, and has no place on a log axis. The
# longest delay lets the bitline reach ground at fs_hot and with a cell of half
# the current (make model-perturb).
SENSE_DELAYS      = (0.09, 0.12, 0.16, 0.22, 0.35, 0.6, 2.0)
SENSE_POINTS      = 4

# The sense run ends a little after its last read. Under the trapezoidal rule a
# stop time on the last source breakpoint failed at ss_cold with a time step
# too small.
SENSE_TAIL        = 0.37

# Mismatch draws
SEEDS             = tuple(range(1, 17))
REPEATED_SEED     = SEEDS[0]
OFFSET_RANGE      = 0.06
OFFSET_STEPS      = 8
OFFSET_STOP       = 4.5

SUPPLY_TOLERANCE  = 0.02

# Sense noise band, in Hz
NOISE_START       = 1.0
NOISE_STOP        = 100e9

# Extracted core, whose wire capacitances couple edges into the bitlines
CORE              = "linetag_core"
CONTROL_LINES     = {"sae": "sae", "xdec_doneb": "xdec.doneb"}

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small",
                        re.IGNORECASE | re.MULTILINE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------
def environment(variables=None):
    variables = os.environ if variables is None else variables
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR",
                                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not variables.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    try:
        vdd = float(variables["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {variables['SIGNOFF_VDD']!r}") from None
    if not vdd > 0:
        raise BenchError(f"SIGNOFF_VDD of {vdd} V")
    settings = {"corner": variables["SIGNOFF_CORNER"], "vdd": vdd,
                "directory": Path(variables["SIGNOFF_DIR"]),
                "header": Path(variables["SIGNOFF_HEADER"]),
                "netlist": Path(variables["SIGNOFF_NETLIST"])}
    for key in ("directory", "header", "netlist"):
        if not settings[key].exists():
            raise BenchError(f"{settings[key]} does not exist")
    return settings


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def fill(template, values):
    text = template
    for key, value in values.items():
        token = f"@{key}@"
        if token not in text:
            raise BenchError(f"the template has no {token}")
        text = text.replace(token, str(value))
    left = sorted(set(re.findall(r"@([A-Z_]+)@", text)))
    if left:
        raise BenchError("the template still holds " + ", ".join(f"@{key}@" for key in left))
    return text


def run_deck(name, text, directory):
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    content = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice exited with {status} on {deck}, see {log}")
    check_log(content, log)
    return content


def check_log(content, path):
    found = ERROR_LINE.search(content)
    if found:
        line = content[content.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0]
        raise BenchError(f"{path}: {line.strip()}")


def read_values(content, names, path):
    values = {}
    for key, text in FIGURE_LINE.findall(content):
        if key not in names:
            continue
        if key in values:
            raise BenchError(f"{path}: {key} is printed twice")
        try:
            values[key] = float(text)
        except ValueError:
            raise BenchError(f"{path}: {key} = {text!r} is not a number") from None
        if not np.isfinite(values[key]):
            raise BenchError(f"{path}: {key} = {text}")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path}: no line for " + ", ".join(missing))
    return values


def read_table(path, columns):
    if not Path(path).is_file():
        raise BenchError(f"{path}: no such table")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.size == 0 or table.shape[1] != columns:
        raise BenchError(f"{path}: {table.shape[1] if table.size else 0} columns, "
                         f"{columns} expected")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: NaN or infinite values")
    return table


# ------------------------------------------------------------------------------
# Macro netlist
# ------------------------------------------------------------------------------
def subcircuits(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text,
                                                re.IGNORECASE | re.MULTILINE)}


def coupling_capacitances(text, subcircuit):
    """Wire capacitance between each pair of nets of one extracted subcircuit,
    in F, keyed by the pair in either order."""
    found = {}
    inside = False
    for line in text.splitlines():
        start = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start:
            inside = start.group(1).lower() == subcircuit.lower()
            continue
        if re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            inside = False
            continue
        if not inside or not re.match(r"\s*c", line, re.IGNORECASE):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise BenchError(f"{subcircuit}: capacitor line {line.strip()!r} is short")
        try:
            value = float(fields[3])
        except ValueError:
            raise BenchError(f"{subcircuit}: capacitor value {fields[3]!r} is not a "
                             "number") from None
        pair = frozenset((fields[1].lower(), fields[2].lower()))
        found[pair] = found.get(pair, 0.0) + value
    if not found:
        raise BenchError(f"no extracted capacitor in subcircuit {subcircuit}")
    return found


def coupling(capacitances, first, second):
    return capacitances.get(frozenset((first.lower(), second.lower())), 0.0)


# The macro's SPICE includes its own copy of the column, and the extraction in
# the cell netlist must take its place, so every subcircuit that the netlist
# defines is dropped while the includes are inlined.
def macro_netlist(path, supplied, lines=None):
    lines = [] if lines is None else lines
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    dropping = None
    for line in path.read_text().splitlines():
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include and dropping is None:
            macro_netlist(path.parent / include.group(1).strip("\"'"), supplied, lines)
            continue
        start = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start and start.group(1).lower() in supplied:
            dropping = start.group(1)
        if dropping is None:
            lines.append(line)
        elif re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            dropping = None
    if dropping is not None:
        raise BenchError(f"{path}: subcircuit {dropping} has no .ends")
    return lines


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def first_crossing(time, values, level, rising, start, end):
    found = march.crossings(time, values, level, rising)
    found = found[(found >= start) & (found < end)]
    return float(found[0]) if len(found) else None


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def cell_current(table, vdd, levels):
    """CellCurrent from the nested sweep: BL from vdd to 0 at each wordline
    level from 0 to vdd. Columns hold BL, current, BL, QB - Q, BL, WL."""
    if table.shape[1] != 6:
        raise BenchError(f"{table.shape[1]} columns in the cell sweep, 6 expected")
    rows = table.shape[0]
    if rows % levels:
        raise BenchError(f"{rows} sweep points do not split into {levels} wordline levels")
    points = rows // levels
    bitline = table[:points, 0]
    wordline = table[::points, 5]
    for level in range(levels):
        group = table[level * points:(level + 1) * points]
        if not np.allclose(group[:, 0], bitline, atol=1e-9):
            raise BenchError(f"wordline level {level} sweeps other bitline voltages")
        if not np.allclose(group[:, 5], wordline[level], atol=1e-9):
            raise BenchError(f"wordline level {level} moves within its sweep")
    if abs(wordline[0]) > 1e-6 or abs(wordline[-1] - vdd) > 1e-6:
        raise BenchError(f"the wordline steps from {wordline[0]} to {wordline[-1]} V, "
                         f"not from 0 to {vdd} V")
    if abs(bitline[0] - vdd) > 1e-6 or abs(bitline[-1]) > 1e-6:
        raise BenchError(f"the sweep runs from {bitline[0]} to {bitline[-1]} V, "
                         f"not from {vdd} V to 0")
    stored = table[:, 3]
    if np.min(stored) < vdd / 2:
        raise BenchError(f"the cell flipped in the sweep (QB - Q of {np.min(stored):.3f} V)")
    current = table[:, 1].reshape(levels, points)[:, ::-1]
    return model.CellCurrent(bitline[::-1], current, wordline)


# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------
def capacitance_curve(time, voltage, current, start, vdd, step=CAPACITANCE_STEP,
                      guard=CAPACITANCE_GUARD):
    """C(V) of a bitline that a constant current discharges from start on."""
    if not current > 0:
        raise BenchError(f"discharge current of {current} A")
    levels = np.arange(vdd - guard, guard - 1e-9, -step)
    times = []
    for level in levels:
        instant = first_crossing(time, voltage, level, False, start, time[-1] + 1)
        if instant is None:
            raise BenchError(f"the bitline never falls through {level:.2f} V")
        times.append(instant)
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise BenchError("the bitline does not fall steadily under the discharge current")
    capacitance = current * np.diff(times) / step
    middle = (levels[:-1] + levels[1:]) / 2
    return model.BitlineCapacitance(middle[::-1], capacitance[::-1])


def pin_capacitance(time, current, start, width, vdd):
    window = (time >= start) & (time <= start + width)
    if np.count_nonzero(window) < 3:
        raise BenchError(f"no points in the window from {start / NS:.2f} ns")
    charge = abs(float(np.trapezoid(current[window], time[window])))
    if not charge > 0:
        raise BenchError(f"no charge in the window from {start / NS:.2f} ns")
    return charge / vdd


def start_level(time, bitline, complement, instant, vdd):
    """Mean level of the two floating bitlines as the wordline starts. The BDT
    fall lifts both above the supply, and a level far from it means that the
    precharge or the run is wrong."""
    level = (march.value_at(time, bitline, instant) + march.value_at(time, complement, instant)) / 2
    if not 0.9 * vdd < level < 1.2 * vdd:
        raise BenchError(f"the bitlines start at {level:.3f} V for a supply of {vdd:.3f} V")
    return level


# ------------------------------------------------------------------------------
# Bitline couplings
# ------------------------------------------------------------------------------
def bitline_names(column):
    return f"xarr_xcol{column}_bl", f"xarr_xcol{column}_blb"


def read_lines(capacitances, column, read, start):
    """Bitlines of one column in one read of the macro: the discharging and
    the high line, with the edges that couple into each and the neighbouring
    bitlines that move the other way."""
    def ends(index):
        true, complement = bitline_names(index)
        return (complement, true) if (read["word"] >> index) & 1 else (true, complement)

    low, high = ends(column)
    for line in (low, high):
        if not any(line in pair for pair in capacitances):
            raise BenchError(f"the extracted core has no net {line}")

    def edges(line):
        return [model.Coupling(name, coupling(capacitances, line, name), wave)
                for name, wave in read["lines"].items()]

    neighbour_low = neighbour_high = 0.0
    for other in (column - 1, column + 1):
        if 0 <= other < COLUMNS:
            other_low, other_high = ends(other)
            neighbour_high += coupling(capacitances, high, other_low)
            neighbour_low += coupling(capacitances, low, other_high)
    return model.Bitlines(start, edges(low), edges(high), neighbour_low, neighbour_high)


# ------------------------------------------------------------------------------
# Control and decoder
# ------------------------------------------------------------------------------
def clock_timing(waves, cycles, vdd, prefix=""):
    """Wordline waveform and SAE rise after the clock edge for each read, with
    the waveforms of the lines that couple into the bitlines."""
    half = vdd / 2
    time = waves.time
    edges = march.crossings(time, waves["v(clk)"], half, rising=True)
    if len(edges) != len(cycles):
        raise BenchError(f"{len(edges)} rising clock edges for {len(cycles)} cycles")
    reads = []
    for index, row, word in model_stimulus.expected_reads(cycles):
        edge = edges[index]
        end = edge + pattern.PERIOD * NS
        wordline = waves[f"v({prefix}wl{row})"]
        rise = first_crossing(time, wordline, half, True, edge, end)
        sae = first_crossing(time, waves[f"v({prefix}sae)"], half, True, edge, end)
        if rise is None:
            raise BenchError(f"cycle {index}: wordline {row} does not rise")
        if sae is None:
            raise BenchError(f"cycle {index}: SAE does not rise")
        window = (time >= edge) & (time <= sae + 0.5 * NS)
        wave = model.Wordline(time[window] - edge, wordline[window])
        lines = {f"wl{row}": wave}
        for name, vector in CONTROL_LINES.items():
            lines[name] = model.Waveform(time[window] - edge, waves[f"v({prefix}{vector})"][window])
        reads.append({"cycle": index, "row": row, "word": word, "wordline": rise - edge,
                      "sae": sae - edge, "wave": wave, "lines": lines})
    return reads


# ------------------------------------------------------------------------------
# Sense amplifier
# ------------------------------------------------------------------------------
def sense_points(waves, reads, vdd):
    """Split at SAE and delay from SAE to Q of every timed read, by Q edge.

    A timed read that leaves Q where it was did not resolve its split. It is
    counted, and its split must lie below every split that did resolve."""
    half = vdd / 2
    time = waves.time
    sae = waves["v(sae)"]
    output = waves["v(q)"]
    bitline = waves["v(xcol.bl)"]
    complement = waves["v(xcol.blb)"]
    points = {"rise": [], "fall": []}
    unresolved = {"rise": [], "fall": []}
    ends = [read.start * NS for read in reads[1:]] + [time[-1]]

    for number, (read, end) in enumerate(zip(reads, ends)):
        start = read.start * NS
        high = read.row == model_stimulus.ONE_ROW
        enable = first_crossing(time, sae, half, True, start, end)
        if enable is None:
            raise BenchError(f"sense read {number}: SAE does not rise")
        before = march.value_at(time, output, start) > half
        after = march.value_at(time, output, end - 0.1 * NS) > half
        if not read.timed:
            if after != high:
                raise BenchError(f"sense read {number} of row {read.row} at a long SAE "
                                 f"delay leaves Q at {int(after)}")
            continue
        if before == high:
            raise BenchError(f"sense read {number}: Q is already {int(high)} before it")

        name = "rise" if high else "fall"
        split = (march.value_at(time, bitline, enable) - march.value_at(time, complement, enable))
        split = split if high else -split
        moved = first_crossing(time, output, half, high, enable, end)
        if after != high or moved is None:
            unresolved[name].append(split)
        else:
            points[name].append((split, moved - enable))

    tables = {}
    for name, found in points.items():
        if len(found) < SENSE_POINTS:
            raise BenchError(f"{len(found)} resolved sense points for Q {name}, "
                             f"{SENSE_POINTS} needed")
        smallest = min(split for split, _ in found)
        if unresolved[name] and max(unresolved[name]) >= smallest:
            raise BenchError(f"Q {name}: a split of {max(unresolved[name]) * 1e3:.1f} mV "
                             f"failed while {smallest * 1e3:.1f} mV resolved")
        tables[name] = model.SenseDelay(*np.array(found).T, vdd)
    return tables, {name: len(found) for name, found in unresolved.items()}


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------
def spread_from_draws(draws, repeat):
    """Spread of the seeded draws, once they are shown to differ and to repeat."""
    if len(draws) < 2:
        raise BenchError(f"{len(draws)} mismatch draws")
    offsets = np.array([draw["offset"] for draw in draws.values()])
    currents = np.array([draw["cell_current"] for draw in draws.values()])
    if len(np.unique(currents)) != len(currents):
        raise BenchError("two seeds drew the same cell current; mismatch is off")
    if len(np.unique(offsets)) < 2:
        raise BenchError("every seed drew the same offset; mismatch is off")
    seed, again = repeat
    if draws[seed] != again:
        raise BenchError(f"seed {seed} gave {draws[seed]} and then {again}")
    return model.Spread.from_draws(offsets, currents)


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------
def macro_edges(waves, cycles, vdd, prefix="xdut."):
    """Clock-to-Q access of every Q bit that a read flips, by edge, with the
    bitline split at SAE of every read."""
    half = vdd / 2
    time = waves.time
    edges = march.crossings(time, waves["v(clk)"], half, rising=True)
    if len(edges) != len(cycles):
        raise BenchError(f"{len(edges)} rising clock edges for {len(cycles)} cycles")
    outputs = [waves[f"v(q{bit})"] for bit in range(pattern.WORD_BITS)]
    timed = {"rise": [], "fall": []}
    per_bit = {"rise": set(), "fall": set()}
    splits = {"rise": [], "fall": []}
    errors = []

    for index, row, word in model_stimulus.expected_reads(cycles):
        edge = edges[index]
        sample = edge + pattern.SAMPLE * NS
        sae = first_crossing(time, waves[f"v({prefix}sae)"], half, True, edge, sample)
        if sae is None:
            raise BenchError(f"cycle {index}: SAE does not rise")
        for bit, output in enumerate(outputs):
            expected = (word >> bit) & 1
            if int(march.value_at(time, output, sample) > half) != expected:
                errors.append(f"cycle {index} bit {bit}")
                continue
            name = "rise" if expected else "fall"
            split = (march.value_at(time, waves[f"v({prefix}xcore.xarr_xcol{bit}_bl)"], sae)
                     - march.value_at(time, waves[f"v({prefix}xcore.xarr_xcol{bit}_blb)"], sae))
            splits[name].append(split if expected else -split)
            if int(march.value_at(time, output, edge) > half) == expected:
                continue
            moved = first_crossing(time, output, half, bool(expected), edge, sample)
            if moved is None:
                errors.append(f"cycle {index} bit {bit} never crosses")
                continue
            timed[name].append(moved - edge)
            per_bit[name].add(bit)

    if errors:
        raise BenchError("wrong or untimed reads: " + ", ".join(errors))
    for name in timed:
        missing = sorted(set(range(pattern.WORD_BITS)) - per_bit[name])
        if missing:
            raise BenchError(f"Q {name} never timed on bits {missing}")
    return timed, splits


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def _common(settings):
    return {"HEADER": settings["header"], "NETLIST": settings["netlist"]}


def _template(name):
    path = TEMPLATES / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"{path}: no such template")
    return path.read_text()


def run_cell(settings):
    vdd = settings["vdd"]
    values = dict(_common(settings), VDD=f"{vdd:.4f}", STEP=f"{-BITLINE_STEP:g}",
                  WORDLINE_STEP=f"{vdd / (WORDLINE_LEVELS - 1):.6f}")
    run_deck("cell", fill(_template("cell"), values), settings["directory"])
    return cell_current(read_table(settings["directory"] / "cell.txt", 6), vdd, WORDLINE_LEVELS)


def run_column(settings, current):
    vdd = settings["vdd"]
    if not current > 0:
        raise BenchError(f"discharge current of {current} A")
    length = DISCHARGE_CHARGE / current / NS
    stop = max(PIN_WINDOWS.values()) + PIN_WIDTH
    if DISCHARGE_START + length + 0.01 >= stop:
        raise BenchError(f"a discharge of {length:.2f} ns runs past the end of the run")
    ns = lambda value: f"{value:.3f}n"
    values = dict(_common(settings),
                  CURRENT=f"{current:g}",
                  CURRENT_START=ns(DISCHARGE_START),
                  CURRENT_RISE=ns(DISCHARGE_START + 0.01),
                  CURRENT_END=ns(DISCHARGE_START + length),
                  CURRENT_STOP=ns(DISCHARGE_START + length + 0.01),
                  STOP=ns(stop))
    for pin, start in PIN_WINDOWS.items():
        values[f"{pin.upper()}_EDGE"] = ns(start)
        values[f"{pin.upper()}_END"] = ns(start + PIN_EDGE)
    run_deck("column", fill(_template("column"), values), settings["directory"])

    waves = rawfile.read(settings["directory"] / "column.raw")
    start = (DISCHARGE_START + 0.01) * NS
    bitline = capacitance_curve(waves.time, waves["v(xbitline.bl)"], current, start, vdd)
    complement = capacitance_curve(waves.time, waves["v(xbitline_b.blb)"], current, start, vdd)
    widths = dict.fromkeys(PIN_WINDOWS, PIN_WIDTH) | {"wl": WORDLINE_WIDTH}
    pins = {pin: pin_capacitance(waves.time, waves[f"i(v{pin})"], window * NS,
                                 widths[pin] * NS, vdd)
            for pin, window in PIN_WINDOWS.items()}
    start = start_level(waves.time, waves["v(xpins.bl)"], waves["v(xpins.blb)"],
                        PIN_WINDOWS["wl"] * NS, vdd)
    return bitline, complement, pins, start


def run_control(settings, cycles, pins):
    farads = lambda value: f"{value * 1e15:.3f}f"
    values = dict(_common(settings), ROOT=ROOT,
                  C_WORDLINE=farads(COLUMNS * pins["wl"]), C_DATA=farads(pins["din"]),
                  C_BDT=farads(COLUMNS * pins["bdt"]), C_WCE=farads(COLUMNS * pins["wce"]),
                  C_SAE=farads(COLUMNS * pins["sae"]),
                  FIRST_ROW=model_stimulus.FIRST_ROW, SECOND_ROW=model_stimulus.SECOND_ROW,
                  STOP=f"{pattern.stop_time(cycles):.2f}n")
    run_deck("control", fill(_template("control"), values), settings["directory"])
    return clock_timing(rawfile.read(settings["directory"] / "control.raw"), cycles,
                        settings["vdd"])


def run_sense(settings, pins):
    farads = lambda value: f"{value * 1e15:.3f}f"
    reads, stop = model_stimulus.sense_reads(SENSE_DELAYS)
    values = dict(_common(settings),
                  C_WORDLINE=farads((COLUMNS - 1) * pins["wl"]),
                  C_SAE=farads((COLUMNS - 1) * pins["sae"]),
                  SOURCES=model_stimulus.render_sense(reads), STOP=f"{stop + SENSE_TAIL:.2f}n")
    run_deck("sense", fill(_template("sense"), values), settings["directory"])
    return sense_points(rawfile.read(settings["directory"] / "sense.raw"), reads,
                        settings["vdd"])


def run_draw(settings, seed, name, pins):
    values = dict(_common(settings), SEED=seed, RANGE=f"{OFFSET_RANGE:g}",
                  C_SAE=f"{(COLUMNS - 1) * pins['sae'] * 1e15:.3f}f",
                  STEPS=OFFSET_STEPS, STOP=f"{OFFSET_STOP:g}n")
    content = run_deck(name, fill(_template("mismatch"), values), settings["directory"])
    found = read_values(content, ["offset", "cell_current", "cell_stored"],
                        settings["directory"] / f"{name}.log")
    if found["cell_stored"] < settings["vdd"] / 2:
        raise BenchError(f"seed {seed}: the cell flipped when it was read")
    return {"offset": found["offset"], "cell_current": found["cell_current"]}


def run_draws(settings, pins):
    draws = {seed: run_draw(settings, seed, f"mismatch_{seed}", pins) for seed in SEEDS}
    again = run_draw(settings, REPEATED_SEED, f"mismatch_{REPEATED_SEED}_again", pins)
    return spread_from_draws(draws, (REPEATED_SEED, again))


def run_noise(settings):
    values = dict(_common(settings), START=f"{NOISE_START:g}", STOP=f"{NOISE_STOP:g}")
    content = run_deck("noise", fill(_template("noise"), values), settings["directory"])
    return sense_noise(content, settings["vdd"], settings["directory"] / "noise.log")


def sense_noise(content, vdd, path):
    found = read_values(content, ["sense_common", "sense_noise"], path)
    if not 0.9 * vdd < found["sense_common"] < 1.2 * vdd:
        raise BenchError(f"the sense nodes sit at {found['sense_common']:.3f} V, not at "
                         f"the precharged bitlines")
    if not 0 < found["sense_noise"] < 0.1:
        raise BenchError(f"sense noise of {found['sense_noise']} V")
    return found["sense_noise"]


def run_macro(settings, cycles):
    directory = settings["directory"]
    supplied = subcircuits(settings["netlist"].read_text())
    (directory / "macro.spice").write_text(
        "\n".join(macro_netlist(ROOT / "spice" / "linetag.spice", supplied)) + "\n")
    run_deck("macro", fill(_template("macro"), _common(settings)), directory)
    waves = rawfile.read(directory / "macro.raw")
    supply = float(waves["v(vdd)"][-1])
    if abs(supply - settings["vdd"]) > SUPPLY_TOLERANCE * settings["vdd"]:
        raise BenchError(f"the macro supply ends at {supply:.3f} V, the corner sets "
                         f"{settings['vdd']:.3f} V")
    return macro_edges(waves, cycles, settings["vdd"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def predictions(reads, edges, vdd, spread, capacitances, start):
    """Every column of every read, each with its own couplings. Columns whose
    couplings are alike share one solution."""
    found = []
    solved = {}
    for number, read in enumerate(reads):
        for column in range(COLUMNS):
            edge = edges["rise"] if (read["word"] >> column) & 1 else edges["fall"]
            lines = read_lines(capacitances, column, read, start)
            key = (number, edge.name, lines.neighbour_low, lines.neighbour_high,
                   tuple(c.capacitance for c in lines.low), tuple(c.capacitance for c in lines.high))
            if key not in solved:
                solved[key] = model.predict(edge, read["wave"], read["sae"], vdd, spread, lines)
            found.append((column, read, lines, solved[key]))
    return found


def split_budget(edge, read, vdd, lines):
    """Split of one read from the discharge alone, with the start level, and
    with every coupling."""
    plain = model.split_at(edge.cell, edge.capacitance, read["wave"], vdd, read["sae"])
    started = model.split_at(edge.cell, edge.capacitance, read["wave"], vdd, read["sae"],
                             model.Bitlines(lines.start))
    return plain, started


def figures(settings):
    vdd = settings["vdd"]
    directory = settings["directory"]
    cycles = model_stimulus.macro_cycles()
    (directory / "model_stimulus.spice").write_text(model_stimulus.render_macro(cycles))
    capacitances = coupling_capacitances(settings["netlist"].read_text(), CORE)

    cell = run_cell(settings)
    bitline, complement, pins, start = run_column(settings, cell.at_full_wordline(vdd))
    reads = run_control(settings, cycles, pins)
    sense, unresolved = run_sense(settings, pins)
    spread = run_draws(settings, pins)
    noise = run_noise(settings)
    timed, measured_splits = run_macro(settings, cycles)

    edges = {"rise": model.Edge("rise", 1, cell, complement, sense["rise"]),
             "fall": model.Edge("fall", -1, cell, bitline, sense["fall"])}
    found = predictions(reads, edges, vdd, spread, capacitances, start)
    every = [prediction for _, _, _, prediction in found]
    failing = [prediction for prediction in every if prediction.fails]

    # Least split and its budget
    column, read, lines, smallest = min(found, key=lambda item: item[3].split)
    plain, started = split_budget(edges[smallest.edge], read, vdd, lines)
    measured_split = min(min(measured_splits["rise"]), min(measured_splits["fall"]))

    # Yield, taking the weakest rise and fall of any column for every column
    weakest = [min((p for p in every if p.sign == sign), key=lambda p: p.margin(spread))
               for sign in (1, -1)]
    estimate = model.read_yield(weakest, spread)
    bound = model.read_yield(weakest, spread.upper())

    # Noise of the bit that sits at the failure target
    weakest_margin = min(p.split - p.sign * spread.offset_mean
                         - model.REQUIRED_SIGMA * np.hypot(spread.offset_sigma, p.split_sigma(spread))
                         for p in weakest)
    per_read, per_run = model.noise_failure(weakest_margin, noise)

    measured = max(max(timed["rise"]), max(timed["fall"]))
    rows = [
        ("split_error_pct",         model.error_pct(smallest.split, measured_split), "{:.2f}"),
        ("split_mv",                smallest.split * 1e3, "{:.1f}"),
        ("measured_split_mv",       measured_split * 1e3, "{:.1f}"),
        ("split_column",            column, "{:d}"),
        ("split_discharge_mv",      plain * 1e3, "{:.1f}"),
        ("split_start_mv",          started * 1e3, "{:.1f}"),
        ("start_above_vdd_mv",      (start - vdd) * 1e3, "{:.1f}"),
        ("neighbour_ff",            lines.neighbour_high * 1e15, "{:.3f}"),
        ("wordline_coupling_ff",    lines.high[0].capacitance * 1e15, "{:.3f}"),
        ("doneb_coupling_ff",       max(c.capacitance for c in lines.high + lines.low
                                        if c.name == "xdec_doneb") * 1e15, "{:.3f}"),
        ("required_split_mv",       max(p.required for p in every) * 1e3, "{:.1f}"),
        ("reads_failing",           len(failing), "{:d}"),
        ("margin_sigma",            estimate.margin_sigma, "{:.2f}"),
        ("margin_sigma_upper",      bound.margin_sigma, "{:.2f}"),
        ("bit_yield_pct",           estimate.bit * 100, "{:.6f}"),
        ("word_yield_pct",          estimate.word * 100, "{:.6f}"),
        ("macro_yield_pct",         estimate.macro * 100, "{:.6f}"),
        ("macro_yield_upper_pct",   bound.macro * 100, "{:.6f}"),
        ("offset_sigma_upper_mv",   spread.upper().offset_sigma * 1e3, "{:.3f}"),
        ("current_sigma_upper_pct", spread.upper().current_sigma * 100, "{:.2f}"),
        ("sense_noise_uv",          noise * 1e6, "{:.1f}"),
        ("noise_margin_mv",         weakest_margin * 1e3, "{:.1f}"),
        ("noise_log10_read",        per_read, "{:.1f}"),
        ("noise_log10_1e9_reads",   per_run, "{:.1f}"),
        ("clock_wl_ns",             np.mean([read["wordline"] for read in reads]) / NS, "{:.4f}"),
        ("clock_sae_ns",            np.mean([read["sae"] for read in reads]) / NS, "{:.4f}"),
        ("cell_current_ua",         cell.at_full_wordline(vdd) * 1e6, "{:.2f}"),
        ("bitline_ff",              bitline.mean(0, vdd) * 1e15, "{:.2f}"),
        ("bitline_b_ff",            complement.mean(0, vdd) * 1e15, "{:.2f}"),
        ("sense_rise_full_ps",      sense["rise"].delay[-1] * 1e12, "{:.1f}"),
        ("sense_fall_full_ps",      sense["fall"].delay[-1] * 1e12, "{:.1f}"),
        ("sense_rise_least_mv",     sense["rise"].split[0] * 1e3, "{:.1f}"),
        ("sense_fall_least_mv",     sense["fall"].split[0] * 1e3, "{:.1f}"),
        ("sense_unresolved",        unresolved["rise"] + unresolved["fall"], "{:d}"),
        ("offset_sigma_mv",         spread.offset_sigma * 1e3, "{:.3f}"),
        ("offset_mean_mv",          spread.offset_mean * 1e3, "{:.3f}"),
        ("cell_current_sigma_pct",  spread.current_sigma * 100, "{:.2f}"),
        ("draws",                   spread.draws, "{:d}"),
        ("measured_access_ns",      measured / NS, "{:.4f}"),
        ("measured_rise_mean_ns",   np.mean(timed["rise"]) / NS, "{:.4f}"),
        ("measured_fall_mean_ns",   np.mean(timed["fall"]) / NS, "{:.4f}"),
        ("edges_rising",            len(timed["rise"]), "{:d}"),
        ("edges_falling",           len(timed["fall"]), "{:d}"),
    ]

    # A read that fails even at the mean offset has no access, so the access
    # rows print nothing
    if all(prediction.access is not None for prediction in every):
        slowest = model.worst(every, lambda prediction: prediction.access)
        rows[:0] = [("access_error_pct", model.error_pct(slowest.access, measured), "{:.2f}"),
                    ("access_ns",        slowest.access / NS, "{:.4f}")]
    return [(name, template.format(value)) for name, value, template in rows]


def main():
    try:
        settings = environment()
        results = figures(settings)
    except (BenchError, model.ModelError, rawfile.RawFileError, march.MarchError,
            ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
