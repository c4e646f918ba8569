# ------------------------------------------------------------------------------
# pattern.py    Cycle schedules of the macro benches
# ------------------------------------------------------------------------------
from typing import NamedTuple

# ------------------------------------------------------------------------------
# Timing at the sources, in ns
# ------------------------------------------------------------------------------
RAMP_TIME       = 10.0
FIRST_EDGE      = 20.0
PERIOD          = 8.0
HIGH_TIME       = 4.0
SETUP           = 1.0
HOLD            = 0.6
EDGE            = 0.1
SAMPLE          = 7.5

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
ROWS            = 16
WORD_BITS       = 16
WORD_MASK       = (1 << WORD_BITS) - 1
ADDRESS_BITS    = 4

# Power window
# Each averaged period starts 3.5 ns after a rising edge at the source, so it
# holds one clock fall, one input window and one whole access.
POWER_OFFSET    = 3.5
POWER_CYCLES    = 16

# Energy window
# Each cycle is charged from 1.5 ns before its edge, so that it holds its own
# input change, its access, the clock fall and the restore.
ENERGY_OFFSET   = 1.5
ENERGY_IDLE     = 3

# Standby window
STANDBY_DELAY   = 40.0
STANDBY_LENGTH  = 20.0


class Cycle(NamedTuple):
    enable: int
    write: int
    address: int
    data: int


def checkerboard(row):
    return sum(((row + bit) % 2) << bit for bit in range(WORD_BITS))


def inverse(word):
    return ~word & WORD_MASK


def edge_time(index):
    return FIRST_EDGE + PERIOD * index


def stop_time(cycles):
    return edge_time(len(cycles))


# ------------------------------------------------------------------------------
# Schedule builder
# ------------------------------------------------------------------------------
class _Schedule:
    def __init__(self):
        self.cycles = []
        self.stored = {}

    def idle(self):
        self.cycles.append(Cycle(0, 0, 0, 0))

    def write(self, row, word):
        self.cycles.append(Cycle(1, 1, row, word))
        self.stored[row] = word

    # D carries the inverse of the stored word, so a false write shows.
    def read(self, row):
        self.cycles.append(Cycle(1, 0, row, inverse(self.stored[row])))

    # An ignored EN would write the inverse into a row that is read next.
    def ignored_write(self, row):
        self.cycles.append(Cycle(0, 1, row, inverse(self.stored[row])))

    def ignored_read(self, row):
        self.cycles.append(Cycle(0, 0, row, inverse(self.stored[row])))


# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------
def march():
    schedule = _Schedule()

    # Checkerboard, rows upward
    # The clock stays low for 10 ns after the supply ramp, which clears the
    # fired and done latches and precharges the bitlines, so the march opens
    # with a write and no idle cycle. Row 0 is read straight after row 1 is
    # written. It holds the opposite word, so its read needs the bitline that
    # the write pulled to ground fully restored.
    for row in range(ROWS):
        schedule.write(row, checkerboard(row))
        if row == 1:
            schedule.read(0)

    # Reads downward from the last row written
    # Each read takes a row of the other parity than the read before, so every
    # bit of Q flips and is timed.
    for row in reversed(range(1, ROWS)):
        schedule.read(row)
        if row == 9:
            schedule.ignored_write(8)
            schedule.ignored_read(7)

    # Inverse, rows downward
    for row in reversed(range(ROWS)):
        schedule.write(row, inverse(checkerboard(row)))
        if row == ROWS - 2:
            schedule.read(ROWS - 1)

    # Reads upward from the last row written
    for row in range(ROWS - 1):
        schedule.read(row)
        if row == 7:
            schedule.ignored_write(8)
            schedule.ignored_read(9)

    return tuple(schedule.cycles)


# A word and its inverse into rows 0 and 1, then both read, so that every bit
# of Q flips between the reads.
def core():
    schedule = _Schedule()
    schedule.write(0, checkerboard(1))
    schedule.write(1, checkerboard(0))
    schedule.read(0)
    schedule.read(1)
    return tuple(schedule.cycles)


# Write, read straight after a write of the other word, an ignored write into
# the row just read, and a read of the other row. Every bit of Q flips between
# the two reads.
def timing():
    schedule = _Schedule()
    schedule.write(0, checkerboard(1))
    schedule.write(1, checkerboard(0))
    schedule.read(0)
    schedule.ignored_write(0)
    schedule.read(1)
    return tuple(schedule.cycles)


# Two rows of opposite words read three times, so that every bit of Q rises
# and falls once after the first read.
def clock_q():
    schedule = _Schedule()
    schedule.write(0, checkerboard(1))
    schedule.write(1, checkerboard(0))
    schedule.read(0)
    schedule.read(1)
    schedule.read(0)
    return tuple(schedule.cycles)


# Idle cycles with the clock running, then writes and reads. The second pair
# of writes flips every cell written, and every read after the first flips
# every bit of Q.
def energy():
    schedule = _Schedule()
    for _ in range(ENERGY_IDLE):
        schedule.idle()
    schedule.write(0, checkerboard(1))
    schedule.write(1, checkerboard(0))
    schedule.read(0)
    schedule.read(1)
    schedule.write(0, checkerboard(0))
    schedule.write(1, checkerboard(1))
    schedule.read(1)
    schedule.read(0)
    for _ in range(ENERGY_IDLE):
        schedule.idle()
    return tuple(schedule.cycles)


def power():
    schedule = _Schedule()
    schedule.idle()
    schedule.idle()

    for row in range(POWER_CYCLES // 2):
        schedule.write(row, checkerboard(row))
        schedule.read(row)

    return tuple(schedule.cycles)


def power_window(cycles):
    first = next(index for index, cycle in enumerate(cycles) if cycle.enable)
    start = edge_time(first) - PERIOD + POWER_OFFSET
    return start, start + POWER_CYCLES * PERIOD


def leakage():
    schedule = _Schedule()
    schedule.idle()
    schedule.idle()
    schedule.write(0, checkerboard(0))
    schedule.read(0)
    return tuple(schedule.cycles)


# The clock falls last, and then every source holds still.
def standby_window(cycles):
    last_edge = edge_time(len(cycles) - 1) + HIGH_TIME
    start = last_edge + STANDBY_DELAY
    return start, start + STANDBY_LENGTH
