# ------------------------------------------------------------------------------
# test_clock_q.py    Tests of the clock-to-Q analysis
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from linetag import clock_q, pattern  # noqa: E402
from linetag.clock_q import ClockQError  # noqa: E402

VDD = 1.8
CLOCK_DELAY = 0.15
EDGE = 0.1


def ramp(time, start, low, high, width=EDGE):
    return low + (high - low) * np.clip((time - start) / width + 0.5, 0, 1)


# Ideal waves: each Q bit moves at its own delay after the clock at the pin,
# with rising bits at rise_delay and falling bits at fall_delay.
def waves(cycles, rise_delay=1.2, fall_delay=1.5, extra=None):
    time = np.arange(0.0, pattern.stop_time(cycles), 0.01)
    clock = np.zeros_like(time)
    for index in range(len(cycles)):
        edge = pattern.edge_time(index) + CLOCK_DELAY
        clock += ramp(time, edge, 0, VDD) - ramp(time, edge + pattern.HIGH_TIME, 0, VDD)

    found = {"time": time * 1e-9, clock_q.CLOCK: clock, clock_q.SUPPLY: np.full_like(time, VDD),
             clock_q.INPUT: ramp(time, 19.0, 0, VDD) - ramp(time, 20.6, 0, VDD, width=0.3)}
    stored = {}
    levels = [0] * pattern.WORD_BITS
    outputs = [np.zeros_like(time) for _ in range(pattern.WORD_BITS)]
    for index, cycle in enumerate(cycles):
        edge = pattern.edge_time(index) + CLOCK_DELAY
        if cycle.enable and cycle.write:
            stored[cycle.address] = cycle.data
            continue
        if not cycle.enable:
            continue
        word = stored[cycle.address]
        for bit in range(pattern.WORD_BITS):
            level = (word >> bit) & 1
            if level != levels[bit]:
                delay = rise_delay if level else fall_delay
                outputs[bit] += (level - levels[bit]) * ramp(time, edge + delay + 0.01 * bit, 0, VDD)
                levels[bit] = level
    for bit, output in enumerate(outputs):
        found[clock_q.OUTPUTS[bit]] = output
    if extra:
        extra(found, time)
    return found


def test_least_and_greatest():
    cycles = pattern.clock_q()
    result = clock_q.analyse(waves(cycles), cycles, VDD)
    assert result.edges == 32
    assert result.least_ns == pytest.approx(1.2, abs=0.005)
    assert result.greatest_ns == pytest.approx(1.5 + 0.15, abs=0.005)


# Unequal delays in both orders, so a swapped least and greatest shows.
def test_rise_and_fall_in_both_orders():
    cycles = pattern.clock_q()
    first = clock_q.analyse(waves(cycles, 0.9, 2.0), cycles, VDD)
    second = clock_q.analyse(waves(cycles, 2.0, 0.9), cycles, VDD)
    assert first.least_ns == pytest.approx(0.9, abs=0.005)
    assert second.least_ns == pytest.approx(0.9, abs=0.005)
    assert first.greatest_ns == pytest.approx(2.15, abs=0.005)
    assert second.greatest_ns == pytest.approx(2.15, abs=0.005)


def test_a_glitch_fails():
    cycles = pattern.clock_q()

    def glitch(found, time):
        found["v(q3)"] = found["v(q3)"] + ramp(time, 57.0, 0, VDD) - ramp(time, 57.5, 0, VDD)

    with pytest.raises(ClockQError, match="q3 moved"):
        clock_q.analyse(waves(cycles, extra=glitch), cycles, VDD)


def test_a_missing_edge_fails():
    cycles = pattern.clock_q()

    def stuck(found, time):
        found["v(q5)"] = np.zeros_like(time)

    with pytest.raises(ClockQError, match="q5 moved 0 times"):
        clock_q.analyse(waves(cycles, extra=stuck), cycles, VDD)


def test_a_missing_clock_edge_fails():
    cycles = pattern.clock_q()
    found = waves(cycles)
    found[clock_q.CLOCK] = np.where(found["time"] > 50e-9, 0.0, found[clock_q.CLOCK])
    with pytest.raises(ClockQError, match="rising clock edges"):
        clock_q.analyse(found, cycles, VDD)


def test_slews():
    cycles = pattern.clock_q()
    clock, data = clock_q.slews(waves(cycles), VDD)
    assert clock / clock_q.PS == pytest.approx(80, abs=2)
    assert data / clock_q.PS == pytest.approx(240, abs=2)
