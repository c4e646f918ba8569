# ------------------------------------------------------------------------------
# clock_q.py    CLK-to-Q spread and pin slews of the clock-to-Q bench
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from linetag import pattern
from linetag.march import crossings, expected_words

CLOCK    = "v(clk)"
SUPPLY   = "v(vdd)"
INPUT    = "v(a0)"
OUTPUTS  = [f"v(q{bit})" for bit in range(pattern.WORD_BITS)]

# Loads of the bench's foreach line, in fF, one raw file each
LOADS_FF = [5, 10, 20, 50]

NS = 1e-9
PS = 1e-12


class ClockQError(Exception):
    pass


@dataclass
class Result:
    least_ns: float
    greatest_ns: float
    edges: int


def transition_time(time, values, vdd, rising, after):
    low, high = 0.1 * vdd, 0.9 * vdd
    first = crossings(time, values, low if rising else high, rising)
    last = crossings(time, values, high if rising else low, rising)
    first, last = first[first > after], last[last > after]
    if len(first) == 0 or len(last) == 0:
        raise ClockQError(f"no {'rising' if rising else 'falling'} edge after {after / NS:.2f} ns")
    return last[0] - first[0]


# Slowest 10 to 90% edge of the CLK pin and of an input pin after the supply ramp
def slews(waves, vdd):
    time = waves["time"]
    after = pattern.RAMP_TIME * NS
    clock = max(transition_time(time, waves[CLOCK], vdd, rising, after) for rising in (True, False))
    data = max(transition_time(time, waves[INPUT], vdd, rising, after) for rising in (True, False))
    return clock, data


# Every Q edge of a read that follows another read is timed from the CLK rise at
# the pin. Each bit must move exactly once where the word changes it, and
# never elsewhere.
def analyse(waves, cycles, vdd):
    if not vdd > 0:
        raise ClockQError(f"supply of {vdd} V cannot set a threshold")
    half = vdd / 2
    time = waves["time"]
    edges = crossings(time, waves[CLOCK], half, rising=True)
    if len(edges) != len(cycles):
        raise ClockQError(f"{len(edges)} rising clock edges for {len(cycles)} cycles")
    bounds = np.append(edges, time[-1])

    words = expected_words(cycles)
    delays = []
    for bit, name in enumerate(OUTPUTS):
        output = waves[name]
        moves = np.sort(np.concatenate([crossings(time, output, half, rising=True),
                                        crossings(time, output, half, rising=False)]))
        last_read = None
        for index, word in enumerate(words):
            start, end = bounds[index], bounds[index + 1]
            inside = moves[(moves >= start) & (moves < end)]
            if word is None:
                if last_read is not None and len(inside):
                    raise ClockQError(f"q{bit} moved in cycle {index}, which reads nothing")
                continue

            if last_read is not None:
                wanted = int(((word ^ last_read) >> bit) & 1)
                if len(inside) != wanted:
                    raise ClockQError(f"q{bit} moved {len(inside)} times in cycle {index}, "
                                      f"the words ask {wanted}")
                delays.extend(inside - start)
            last_read = word

    if not delays:
        raise ClockQError("no Q edge was timed")
    return Result(min(delays) / NS, max(delays) / NS, len(delays))

