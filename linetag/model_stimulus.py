# ------------------------------------------------------------------------------
# model_stimulus.py    Schedules and sources of the model bench
# ------------------------------------------------------------------------------
from typing import NamedTuple

from linetag import pattern, stimulus

# ------------------------------------------------------------------------------
# Short read of the macro
# ------------------------------------------------------------------------------
# The two rows differ in every address bit and hold a word and its inverse, so
# each read after the first flips every Q bit.
FIRST_ROW  = 5
SECOND_ROW = 10
WORD       = pattern.checkerboard(FIRST_ROW)
READS      = 4


def macro_cycles():
    stored = {FIRST_ROW: WORD, SECOND_ROW: pattern.inverse(WORD)}
    cycles = [pattern.Cycle(0, 0, 0, 0),
              pattern.Cycle(1, 1, FIRST_ROW, stored[FIRST_ROW]),
              pattern.Cycle(1, 1, SECOND_ROW, stored[SECOND_ROW])]

    # D carries the inverse of the stored word, so a false write shows
    for index in range(READS):
        row = FIRST_ROW if index % 2 == 0 else SECOND_ROW
        cycles.append(pattern.Cycle(1, 0, row, pattern.inverse(stored[row])))
    return tuple(cycles)


def expected_reads(cycles):
    stored = {}
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.enable and cycle.write:
            stored[cycle.address] = cycle.data
        elif cycle.enable:
            if cycle.address not in stored:
                raise ValueError(f"cycle {index} reads row {cycle.address} before any write")
            reads.append((index, cycle.address, stored[cycle.address]))
    return reads


def render_macro(cycles):
    rule = "* " + "-" * 78
    lines = [rule, "* model_stimulus.spice    Input sources of the short read", rule,
             "", "* Timing",
             f".param ramp_time = {stimulus.nanoseconds(pattern.RAMP_TIME)}",
             f".param stop_time = {stimulus.nanoseconds(pattern.stop_time(cycles))}",
             "", "* Clock"]
    lines += stimulus.source_lines("clk", stimulus.pwl_points(*stimulus.clock_transitions(cycles)))
    lines += ["", "* Inputs"]
    for name in stimulus.INPUTS:
        lines += stimulus.source_lines(
            name, stimulus.pwl_points(*stimulus.input_transitions(cycles, name)))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reads of one column
# ------------------------------------------------------------------------------
# Times in ns at the sources, from the BDT fall of each read.
SENSE_FIRST              = 1.0
SENSE_WORDLINE           = 0.3
SENSE_WORDLINE_AFTER_SAE = 0.5
SENSE_BDT_AFTER_SAE      = 0.7
SENSE_SAE_WIDTH          = 1.2
SENSE_SAE_TIMED          = 2.6
SENSE_RECOVERY           = 3.5
SENSE_EDGE               = 0.05
SENSE_SETTING            = 0.4

ZERO_ROW = 0
ONE_ROW  = 1


class SenseRead(NamedTuple):
    start: float
    row: int
    delay: float
    timed: bool

    @property
    def width(self):
        return SENSE_SAE_TIMED if self.timed else SENSE_SAE_WIDTH


# Every timed read follows a read of the other row at a long SAE delay, so Q
# starts from the opposite level even where the timed read before it failed.
# SAE of a timed read stays high as long as in a macro read at ss_cold, from
# its rise to the clock fall, because a small split resolves late there. The
# sense nodes get 3.5 ns to recover, near the 4 ns of the macro, since 1.0 ns
# left the latch at ss_cold leaning to its last decision.
def sense_reads(delays):
    if not delays:
        raise ValueError("no SAE delay to read at")
    order = []
    for delay in delays:
        if not delay > -SENSE_WORDLINE:
            raise ValueError(f"SAE at {delay} ns from the wordline comes before the BDT fall")
        order += [(ZERO_ROW, SENSE_SETTING, False), (ONE_ROW, delay, True),
                  (ONE_ROW, SENSE_SETTING, False), (ZERO_ROW, delay, True)]
    reads = []
    start = SENSE_FIRST
    for row, delay, timed in order:
        read = SenseRead(start, row, delay, timed)
        reads.append(read)
        start += SENSE_WORDLINE + max(delay, 0) + read.width + SENSE_RECOVERY
    return reads, start


def _pulses(intervals):
    points = [(0.0, 0)]
    for rise, fall in intervals:
        points += [(rise, 0), (rise + SENSE_EDGE, 1), (fall, 1), (fall + SENSE_EDGE, 0)]
    return points


def _source(name, points, inverted=False):
    lines = [f"v{name} {name}_src 0 pwl("]
    for start in range(0, len(points), stimulus.POINTS_PER_LINE):
        chunk = points[start:start + stimulus.POINTS_PER_LINE]
        lines.append("+ " + "  ".join(
            f"{stimulus.nanoseconds(time)} {stimulus.level_text(1 - level if inverted else level)}"
            for time, level in chunk))
    lines.append("+ )")
    return lines


def render_sense(reads):
    sae = []
    wordlines = {ZERO_ROW: [], ONE_ROW: []}
    precharge_off = []
    for read in reads:
        wordline = read.start + SENSE_WORDLINE
        enable = wordline + read.delay
        wordlines[read.row].append((wordline, enable + SENSE_WORDLINE_AFTER_SAE))
        sae.append((enable, enable + read.width))
        precharge_off.append((read.start, enable + SENSE_BDT_AFTER_SAE))

    lines = _source("bdt", _pulses(precharge_off), inverted=True)
    lines += _source("zero", _pulses(wordlines[ZERO_ROW]))
    lines += _source("one", _pulses(wordlines[ONE_ROW]))
    lines += _source("sae", _pulses(sae))
    return "\n".join(lines)
