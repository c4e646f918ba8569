# ------------------------------------------------------------------------------
# test_march.py    Tests of the march analysis and its post script
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from linetag import march, pattern  # noqa: E402
from linetag.march import MarchError, analyse  # noqa: E402

VDD = 1.8

# ------------------------------------------------------------------------------
# Synthetic macro
# ------------------------------------------------------------------------------
# Edge times in ns after the clock edge at the macro pin.
CLOCK_DELAY = 0.2
BDT_FALL    = 0.35
WORDLINE_ON = 0.6
SAE_RISE    = 0.9
ACCESS      = 1.3
WORDLINE_OFF = 1.4
BDT_RISE    = 1.6
WCE_DELAY   = 0.2
DISCHARGE   = 0.5


class Macro:
    """Ideal waveforms of a working macro, as transitions that a test can edit."""

    def __init__(self, cycles, vdd=VDD):
        self.cycles = cycles
        self.vdd = vdd
        self.edges = [pattern.edge_time(index) + CLOCK_DELAY for index in range(len(cycles))]
        self.digital = {}
        self.analog = {}
        self._build()

    def _set(self, name, initial=0):
        self.digital[name] = [initial, []]

    def add(self, name, time, level, width=0.1):
        self.digital[name][1].append((time, level, width))

    def _build(self):
        for name in ([march.CLOCK, march.BDT, march.WCE, march.SAE]
                     + march.OUTPUTS + march.WORDLINES):
            self._set(name)
        self.digital[march.BDT][0] = 1
        q_levels = [0] * pattern.WORD_BITS
        stored = {}

        for index, (cycle, edge) in enumerate(zip(self.cycles, self.edges)):
            self.add(march.CLOCK, edge, 1)
            self.add(march.CLOCK, edge + pattern.HIGH_TIME, 0)
            self._add_wce(index, edge)
            if not cycle.enable:
                continue

            self.add(march.BDT, edge + BDT_FALL, 0)
            self.add(march.BDT, edge + BDT_RISE, 1)
            wordline = march.WORDLINES[cycle.address]
            self.add(wordline, edge + WORDLINE_ON, 1)
            self.add(wordline, edge + WORDLINE_OFF, 0)

            if cycle.write:
                stored[cycle.address] = cycle.data
                self._bitlines_write(edge, cycle.data)
                continue

            word = stored[cycle.address]
            self.add(march.SAE, edge + SAE_RISE, 1)
            self.add(march.SAE, edge + pattern.HIGH_TIME, 0)
            self._bitlines_read(edge, word)
            for bit in range(pattern.WORD_BITS):
                level = (word >> bit) & 1
                if level != q_levels[bit]:
                    self.add(march.OUTPUTS[bit], edge + ACCESS, level)
                    q_levels[bit] = level

    # WCE is the inverse of WE through a latch that is transparent while CLK is
    # low, and WE is windowed like the stimulus.
    def _add_wce(self, index, edge):
        write = self.cycles[index].write
        self.add(march.WCE, edge - pattern.SETUP + WCE_DELAY, 1 - write)
        if index + 1 < len(self.cycles):
            following = self.cycles[index + 1].write
            self.add(march.WCE, edge + pattern.HIGH_TIME + WCE_DELAY, following)

    def _bitlines_read(self, edge, word):
        for bit in range(pattern.WORD_BITS):
            low = march.COMPLEMENTS[bit] if (word >> bit) & 1 else march.BITLINES[bit]
            self.analog.setdefault(low, []).extend([
                (edge + WORDLINE_ON, self.vdd),
                (edge + BDT_RISE, self.vdd - DISCHARGE),
                (edge + BDT_RISE + 0.4, self.vdd)])

    def _bitlines_write(self, edge, word):
        for bit in range(pattern.WORD_BITS):
            low = march.COMPLEMENTS[bit] if (word >> bit) & 1 else march.BITLINES[bit]
            self.analog.setdefault(low, []).extend([
                (edge + 0.5, self.vdd), (edge + 0.7, 0.0),
                (edge + 1.5, 0.0), (edge + 1.9, self.vdd)])

    def points(self, name):
        if name in self.analog:
            return sorted(self.analog[name])
        if name not in self.digital:
            return [(0.0, self.vdd)]
        initial, transitions = self.digital[name]
        level = initial
        points = [(0.0, level * self.vdd)]
        for time, new, width in sorted(transitions):
            if new == level:
                continue
            points += [(time - width / 2, level * self.vdd), (time + width / 2, new * self.vdd)]
            level = new
        return points

    def waves(self, stop=None):
        stop = pattern.stop_time(self.cycles) if stop is None else stop
        names = ([march.CLOCK, march.BDT, march.WCE, march.SAE] + march.OUTPUTS
                 + march.WORDLINES + march.BITLINES + march.COMPLEMENTS)
        curves = {name: self.points(name) for name in names}
        grid = set(np.arange(0.0, stop, 0.5))
        for points in curves.values():
            grid.update(time for time, _ in points if 0 <= time <= stop)
        grid = np.array(sorted(grid | {stop}))

        waves = {"time": grid * 1e-9, march.SUPPLY: np.full(len(grid), self.vdd)}
        for name, points in curves.items():
            times, values = zip(*points)
            waves[name] = np.interp(grid, times, values)
        return waves

    def remove(self, name, time):
        transitions = self.digital[name][1]
        transitions[:] = [item for item in transitions if abs(item[0] - time) > 1e-9]

    def move(self, name, time, new_time):
        transitions = self.digital[name][1]
        transitions[:] = [(new_time if abs(item[0] - time) < 1e-9 else item[0], *item[1:])
                          for item in transitions]


def march_macro():
    return Macro(pattern.march())


def read_indices(cycles):
    return [index for index, cycle in enumerate(cycles) if cycle.enable and not cycle.write]


READS = read_indices(pattern.march())
WRITES = [index for index, cycle in enumerate(pattern.march()) if cycle.enable and cycle.write]
IGNORED = [index for index, cycle in enumerate(pattern.march()) if not cycle.enable]


# ------------------------------------------------------------------------------
# A working macro
# ------------------------------------------------------------------------------
def test_schedule_shape():
    cycles = pattern.march()
    assert len(cycles) == 68
    assert len(READS) == 32
    assert sum(cycle.enable and cycle.write for cycle in cycles) == 32
    assert sum(not cycle.enable for cycle in cycles) == 4


def test_clean_run_figures():
    result = analyse(march_macro().waves(), pattern.march(), VDD)

    assert result.bit_errors == 0
    assert result.bits_compared == 32 * 16 + 34 * 16
    assert result.reads_timed == 32
    assert result.wordline_pulses_min == 1
    assert result.wordline_pulses_max == 1
    assert result.access_ns == pytest.approx(ACCESS, abs=1e-6)
    assert result.bitline_split_mv == pytest.approx(
        1e3 * DISCHARGE * (SAE_RISE - WORDLINE_ON) / (BDT_RISE - WORDLINE_ON), abs=0.01)
    assert result.wce_lead_ps == pytest.approx(
        1e3 * (BDT_FALL + pattern.SETUP - WCE_DELAY), abs=0.01)
    assert result.bdt_wordline_ps == pytest.approx(1e3 * (WORDLINE_ON - BDT_FALL), abs=0.01)
    assert result.wordline_bdt_ps == pytest.approx(1e3 * (BDT_RISE - WORDLINE_OFF - 0.04), abs=0.01)
    assert result.findings == []


def test_figures_print_as_name_equals_number():
    result = analyse(march_macro().waves(), pattern.march(), VDD)
    lines = dict(result.figures())
    assert lines["bit_errors"] == "0"
    assert lines["access_ns"] == "1.3000"
    assert lines["wce_lead_ps"] == "1150.0"
    assert lines["bdt_wordline_ps"] == "250.0"
    assert lines["wordline_bdt_ps"] == "160.0"


# ------------------------------------------------------------------------------
# Access time
# ------------------------------------------------------------------------------
def test_access_is_timed_at_half_supply():
    macro = march_macro()
    read = READS[5]
    edge = macro.edges[read]
    name = march.OUTPUTS[3]
    level = (macro.cycles[read].data >> 3) & 1 ^ 1
    macro.remove(name, edge + ACCESS)
    # A 2 ns ramp from 0.8 ns crosses VDD/2 at 1.8 ns and VDD/4 at 1.3 ns.
    macro.add(name, edge + 1.8, level, width=2.0)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bit_errors == 0
    assert result.access_ns == pytest.approx(1.8, abs=1e-6)


@pytest.mark.parametrize("first, second", [(2.1, 1.7), (1.7, 2.1)])
def test_access_worst_in_both_orders(first, second):
    macro = march_macro()
    for read, access in zip(READS[3:5], (first, second)):
        edge = macro.edges[read]
        macro.move(march.OUTPUTS[6], edge + ACCESS, edge + access)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bit_errors == 0
    assert result.access_ns == pytest.approx(2.1, abs=1e-6)


def test_access_takes_the_last_crossing():
    macro = march_macro()
    read = READS[11]
    edge = macro.edges[read]
    name = march.OUTPUTS[8]
    level = (macro.cycles[read].data >> 8) & 1 ^ 1
    macro.add(name, edge + 1.5, 1 - level)
    macro.add(name, edge + 2.4, level)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bit_errors == 0
    assert result.access_ns == pytest.approx(2.4, abs=1e-6)


def test_access_counts_from_the_pin_edge():
    macro = march_macro()
    waves = macro.waves()
    result = analyse(waves, pattern.march(), VDD)
    assert result.access_ns == pytest.approx(ACCESS, abs=1e-6)
    assert macro.edges[READS[0]] - pattern.edge_time(READS[0]) == pytest.approx(CLOCK_DELAY)


def test_output_that_never_moves():
    macro = march_macro()
    read = READS[10]
    macro.remove(march.OUTPUTS[9], macro.edges[read] + ACCESS)

    result = analyse(macro.waves(), pattern.march(), VDD)

    # It is wrong in this read and right again in the next.
    assert result.bit_errors == 1
    assert result.reads_timed == 32
    assert any(f"cycle {read} " in finding for finding in result.findings)


def test_no_transition_timed_fails():
    macro = march_macro()
    for name in march.OUTPUTS:
        macro.digital[name][1].clear()
    with pytest.raises(MarchError, match="no Q transition"):
        analyse(macro.waves(), pattern.march(), VDD)


# ------------------------------------------------------------------------------
# Access breakdown
# ------------------------------------------------------------------------------
def breakdown(result):
    return (result.clk_bdt_ns, result.bdt_wordline_ns, result.wordline_sae_ns, result.sae_q_ns)


def slow_read(macro, read, bdt_fall, wordline_on, sae_rise, access, bit=6):
    edge = macro.edges[read]
    row = macro.cycles[read].address
    macro.move(march.BDT, edge + BDT_FALL, edge + bdt_fall)
    macro.move(march.WORDLINES[row], edge + WORDLINE_ON, edge + wordline_on)
    macro.move(march.SAE, edge + SAE_RISE, edge + sae_rise)
    macro.move(march.OUTPUTS[bit], edge + ACCESS, edge + access)


def test_breakdown_of_a_clean_run():
    result = analyse(march_macro().waves(), pattern.march(), VDD)

    expected = (BDT_FALL, WORDLINE_ON - BDT_FALL, SAE_RISE - WORDLINE_ON, ACCESS - SAE_RISE)
    assert breakdown(result) == pytest.approx(expected, abs=1e-6)
    assert sum(breakdown(result)) == pytest.approx(result.access_ns, abs=1e-6)
    assert result.wordline_sae_min_ps == pytest.approx(1e3 * (SAE_RISE - WORDLINE_ON), abs=0.01)


# The slower read sets the breakdown, whichever of the two comes first.
@pytest.mark.parametrize("first, second", [(2.1, 1.8), (1.8, 2.1)])
def test_breakdown_of_the_slowest_read(first, second):
    macro = march_macro()
    slow_read(macro, READS[4], 0.45, 0.65, 1.05, first)
    slow_read(macro, READS[20], 0.30, 0.80, 1.25, second, bit=11)

    result = analyse(macro.waves(), pattern.march(), VDD)

    slowest = (0.45, 0.20, 0.40, 1.05) if first > second else (0.30, 0.50, 0.45, 0.85)
    assert result.bit_errors == 0
    assert result.access_ns == pytest.approx(2.1, abs=1e-6)
    assert breakdown(result) == pytest.approx(slowest, abs=1e-6)
    assert sum(breakdown(result)) == pytest.approx(result.access_ns, abs=1e-6)


def test_breakdown_ends_at_the_last_q_crossing():
    macro = march_macro()
    read = READS[9]
    slow_read(macro, read, BDT_FALL, WORDLINE_ON, SAE_RISE, 1.7, bit=2)
    slow_read(macro, read, BDT_FALL, WORDLINE_ON, SAE_RISE, 2.3, bit=13)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.access_ns == pytest.approx(2.3, abs=1e-6)
    assert result.sae_q_ns == pytest.approx(2.3 - SAE_RISE, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.15, 0.45), (0.45, 0.15)])
def test_wordline_sae_min_in_both_orders(first, second):
    macro = march_macro()
    for read, delay in zip((READS[3], READS[25]), (first, second)):
        edge = macro.edges[read]
        macro.move(march.SAE, edge + SAE_RISE, edge + WORDLINE_ON + delay)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.wordline_sae_min_ps == pytest.approx(150.0, abs=0.01)


@pytest.mark.parametrize("edge_name", ["BDT fall", "wordline rise", "SAE rise"])
def test_breakdown_without_an_edge_fails(edge_name):
    macro = march_macro()
    read = READS[14]
    edge = macro.edges[read]
    slow_read(macro, read, BDT_FALL, WORDLINE_ON, SAE_RISE, 2.2)
    if edge_name == "BDT fall":
        macro.remove(march.BDT, edge + BDT_FALL)
        macro.remove(march.BDT, edge + BDT_RISE)
    elif edge_name == "wordline rise":
        row = macro.cycles[read].address
        macro.remove(march.WORDLINES[row], edge + WORDLINE_ON)
        macro.remove(march.WORDLINES[row], edge + WORDLINE_OFF)
    else:
        macro.remove(march.SAE, edge + SAE_RISE)
        macro.remove(march.SAE, edge + pattern.HIGH_TIME)

    with pytest.raises(MarchError, match=f"cycle {read} .*the slowest read, has no {edge_name}"):
        analyse(macro.waves(), pattern.march(), VDD)


def test_no_wordline_before_sae_fails():
    macro = march_macro()
    for read in READS:
        edge = macro.edges[read]
        row = macro.cycles[read].address
        macro.remove(march.WORDLINES[row], edge + WORDLINE_ON)
        macro.remove(march.WORDLINES[row], edge + WORDLINE_OFF)
    with pytest.raises(MarchError, match="no SAE rise was timed against a wordline rise"):
        analyse(macro.waves(), pattern.march(), VDD)


# ------------------------------------------------------------------------------
# Held output
# ------------------------------------------------------------------------------
def test_output_moves_in_a_write():
    macro = march_macro()
    cycles = pattern.march()
    write = next(index for index in range(READS[15], len(cycles)) if cycles[index].write)
    edge = macro.edges[write]
    for bit in (0, 1, 2):
        name = march.OUTPUTS[bit]
        held = (cycles[READS[15]].data >> bit) & 1 ^ 1
        macro.add(name, edge + 1.0, 1 - held)
        macro.add(name, edge + 2.0 * pattern.PERIOD + 1.0, held)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bit_errors == 2 * 3


def test_output_moves_in_an_en_low_cycle():
    macro = march_macro()
    cycles = pattern.march()
    ignored = READS[7] + 1
    assert not cycles[ignored].enable
    edge = macro.edges[ignored]
    name = march.OUTPUTS[4]
    held = (cycles[READS[7]].data >> 4) & 1 ^ 1
    macro.add(name, edge + 1.0, 1 - held)
    macro.add(name, edge + 5.0, held)
    macro.add(name, edge + 7.4, 1 - held)
    macro.add(name, edge + 7.7, held)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bit_errors == 1
    assert "EN low" in result.findings[0]


# ------------------------------------------------------------------------------
# Wordlines
# ------------------------------------------------------------------------------
def pulse(macro, row, start, end):
    macro.add(march.WORDLINES[row], start, 1)
    macro.add(march.WORDLINES[row], end, 0)


def test_extra_row_in_an_access():
    macro = march_macro()
    cycle = 5
    pulse(macro, 11, macro.edges[cycle] + 0.7, macro.edges[cycle] + 1.3)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bit_errors == 16
    assert result.wordline_pulses_min == 1
    assert result.wordline_pulses_max == 2


def test_second_pulse_on_the_addressed_row():
    macro = march_macro()
    cycle = READS[2]
    row = macro.cycles[cycle].address
    pulse(macro, row, macro.edges[cycle] + 2.0, macro.edges[cycle] + 2.8)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bit_errors == 16
    assert result.wordline_pulses_max == 2


def test_wrong_row_fires():
    macro = march_macro()
    cycle = READS[4]
    edge = macro.edges[cycle]
    row = macro.cycles[cycle].address
    macro.remove(march.WORDLINES[row], edge + WORDLINE_ON)
    macro.remove(march.WORDLINES[row], edge + WORDLINE_OFF)
    pulse(macro, row ^ 2, edge + WORDLINE_ON, edge + WORDLINE_OFF)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bit_errors == 16
    assert result.wordline_pulses_min == 1


def test_no_pulse_in_an_access():
    macro = march_macro()
    cycle = 20
    edge = macro.edges[cycle]
    row = macro.cycles[cycle].address
    macro.remove(march.WORDLINES[row], edge + WORDLINE_ON)
    macro.remove(march.WORDLINES[row], edge + WORDLINE_OFF)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bit_errors == 16
    assert result.wordline_pulses_min == 0
    assert result.wordline_pulses_max == 1


@pytest.mark.parametrize("cycle", IGNORED)
def test_pulse_with_en_low(cycle):
    macro = march_macro()
    assert not macro.cycles[cycle].enable
    pulse(macro, macro.cycles[cycle].address, macro.edges[cycle] + 0.6, macro.edges[cycle] + 1.4)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bit_errors == 16


def test_wordline_left_high():
    macro = march_macro()
    cycle = 30
    edge = macro.edges[cycle]
    row = macro.cycles[cycle].address
    macro.move(march.WORDLINES[row], edge + WORDLINE_OFF, edge + 7.8)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bit_errors == 16
    assert result.wordline_bdt_ps == pytest.approx(1e3 * (BDT_RISE - 7.8 - 0.04), abs=0.01)


# ------------------------------------------------------------------------------
# Bitline split
# ------------------------------------------------------------------------------
def discharge(macro, read, bit, depth, right_side=True):
    edge = macro.edges[read]
    value = (macro.cycles[read].data ^ pattern.WORD_MASK) >> bit & 1
    low = march.COMPLEMENTS[bit] if value == right_side else march.BITLINES[bit]
    for name in (march.BITLINES[bit], march.COMPLEMENTS[bit]):
        points = macro.analog.setdefault(name, [(0.0, VDD)])
        points[:] = [point for point in points
                     if not edge <= point[0] <= edge + BDT_RISE + 0.5]
    macro.analog[low] += [(edge + WORDLINE_ON, VDD), (edge + SAE_RISE, VDD - depth),
                          (edge + BDT_RISE, VDD - depth), (edge + BDT_RISE + 0.4, VDD)]


@pytest.mark.parametrize("first, second", [(0.060, 0.120), (0.120, 0.060)])
def test_split_worst_in_both_orders(first, second):
    macro = march_macro()
    discharge(macro, READS[8], 5, first)
    discharge(macro, READS[20], 12, second)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bitline_split_mv == pytest.approx(60.0, abs=0.01)


# Read 1 expects bit 7 low and read 2 expects it high.
@pytest.mark.parametrize("read", [READS[1], READS[2]])
def test_split_sign_follows_the_read_value(read):
    macro = march_macro()
    discharge(macro, read, 7, 0.080, right_side=False)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bitline_split_mv == pytest.approx(-80.0, abs=0.01)


def test_read_without_sae_fails():
    macro = march_macro()
    edge = macro.edges[READS[9]]
    macro.remove(march.SAE, edge + SAE_RISE)
    macro.remove(march.SAE, edge + pattern.HIGH_TIME)
    with pytest.raises(MarchError, match=f"cycle {READS[9]} .*SAE never rises"):
        analyse(macro.waves(), pattern.march(), VDD)


# ------------------------------------------------------------------------------
# WCE lead
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(0.15, 0.60), (0.60, 0.15)])
def test_wce_lead_worst_in_both_orders(first, second):
    macro = march_macro()
    for read, lead in zip((READS[0], READS[16]), (first, second)):
        edge = macro.edges[read]
        macro.move(march.WCE, edge - pattern.SETUP + WCE_DELAY, edge + BDT_FALL - lead)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.wce_lead_ps == pytest.approx(150.0, abs=0.01)


def test_wce_lead_takes_the_last_rise():
    macro = march_macro()
    read = READS[13]
    edge = macro.edges[read]
    macro.move(march.WCE, edge - pattern.SETUP + WCE_DELAY, edge + BDT_FALL - 0.2)
    macro.add(march.WCE, edge - 3.0, 1)
    macro.add(march.WCE, edge - 2.0, 0)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.wce_lead_ps == pytest.approx(200.0, abs=0.01)


def test_wce_rising_after_bdt_fails():
    macro = march_macro()
    read = READS[0]
    edge = macro.edges[read]
    macro.move(march.WCE, edge - pattern.SETUP + WCE_DELAY, edge + BDT_FALL + 0.2)
    with pytest.raises(MarchError, match=f"cycle {read} .*no rise before BDT"):
        analyse(macro.waves(), pattern.march(), VDD)


def test_wce_rise_before_the_previous_access_is_not_taken():
    macro = march_macro()
    read = READS[6]
    edge = macro.edges[read]
    macro.remove(march.WCE, edge - pattern.SETUP + WCE_DELAY)
    macro.remove(march.WCE, edge - pattern.PERIOD + pattern.HIGH_TIME + WCE_DELAY)
    with pytest.raises(MarchError, match=f"cycle {read} .*WCE has no rise"):
        analyse(macro.waves(), pattern.march(), VDD)


@pytest.mark.parametrize("cycle", [READS[31], WRITES[7]])
def test_access_without_bdt_fall_fails(cycle):
    macro = march_macro()
    edge = macro.edges[cycle]
    macro.remove(march.BDT, edge + BDT_FALL)
    macro.remove(march.BDT, edge + BDT_RISE)
    with pytest.raises(MarchError, match=f"cycle {cycle} .*BDT never falls"):
        analyse(macro.waves(), pattern.march(), VDD)


# ------------------------------------------------------------------------------
# BDT fall ahead of the wordline
# ------------------------------------------------------------------------------
def _move_wordline(macro, index, rise):
    cycle = macro.cycles[index]
    edge = macro.edges[index]
    macro.move(march.WORDLINES[cycle.address], edge + WORDLINE_ON, edge + rise)


@pytest.mark.parametrize("first, second", [(0.45, 0.80), (0.80, 0.45)])
def test_bdt_wordline_worst_in_both_orders(first, second):
    macro = march_macro()
    _move_wordline(macro, WRITES[3], first)
    _move_wordline(macro, READS[20], second)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bdt_wordline_ps == pytest.approx(1e3 * (0.45 - BDT_FALL), abs=0.01)


def test_bdt_wordline_is_negative_when_the_wordline_leads():
    macro = march_macro()
    _move_wordline(macro, WRITES[10], BDT_FALL - 0.12)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.bdt_wordline_ps == pytest.approx(-120.0, abs=0.01)


# ------------------------------------------------------------------------------
# Wordline low ahead of the BDT rise
# ------------------------------------------------------------------------------
# The 0.1 ns ramps put the wordline's 10% point 40 ps after its nominal fall.
def _move_wordline_fall(macro, index, fall):
    cycle = macro.cycles[index]
    edge = macro.edges[index]
    macro.move(march.WORDLINES[cycle.address], edge + WORDLINE_OFF, edge + fall)


@pytest.mark.parametrize("first, second", [(1.50, 1.20), (1.20, 1.50)])
def test_wordline_bdt_worst_in_both_orders(first, second):
    macro = march_macro()
    _move_wordline_fall(macro, WRITES[5], first)
    _move_wordline_fall(macro, READS[12], second)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.wordline_bdt_ps == pytest.approx(1e3 * (BDT_RISE - 1.50 - 0.04), abs=0.01)


def test_wordline_bdt_is_negative_when_bdt_rises_first():
    macro = march_macro()
    _move_wordline_fall(macro, READS[3], BDT_RISE + 0.2)

    result = analyse(macro.waves(), pattern.march(), VDD)

    assert result.wordline_bdt_ps == pytest.approx(-240.0, abs=0.01)


def test_access_without_bdt_rise_fails():
    macro = march_macro()
    edge = macro.edges[WRITES[2]]
    macro.remove(march.BDT, edge + BDT_RISE)
    macro.remove(march.BDT, macro.edges[WRITES[2] + 1] + BDT_FALL)
    with pytest.raises(MarchError, match=f"cycle {WRITES[2]} .*BDT never rises"):
        analyse(macro.waves(), pattern.march(), VDD)


# ------------------------------------------------------------------------------
# Runs that cannot be measured
# ------------------------------------------------------------------------------
def test_missing_clock_edge_fails():
    macro = march_macro()
    macro.remove(march.CLOCK, macro.edges[-1])
    macro.remove(march.CLOCK, macro.edges[-1] + pattern.HIGH_TIME)
    with pytest.raises(MarchError, match="67 rising clock edges"):
        analyse(macro.waves(), pattern.march(), VDD)


def test_clock_glitch_fails():
    macro = march_macro()
    macro.add(march.CLOCK, macro.edges[3] + 5.0, 1)
    macro.add(march.CLOCK, macro.edges[3] + 5.5, 0)
    with pytest.raises(MarchError, match="69 rising clock edges"):
        analyse(macro.waves(), pattern.march(), VDD)


def test_too_few_bits_fail():
    cycles = pattern.leakage()
    with pytest.raises(MarchError, match="16 bits compared, fewer than 512"):
        analyse(Macro(cycles).waves(), cycles, VDD)


def test_run_too_short_fails():
    macro = march_macro()
    with pytest.raises(MarchError, match="no data at"):
        analyse(macro.waves(stop=pattern.stop_time(macro.cycles) - 1.0), pattern.march(), VDD)


def test_missing_vector_fails():
    waves = march_macro().waves()
    del waves[march.SAE]
    with pytest.raises(KeyError):
        analyse(waves, pattern.march(), VDD)


def test_bad_supply_fails():
    with pytest.raises(MarchError, match="threshold"):
        analyse(march_macro().waves(), pattern.march(), 0.0)


def test_read_before_write_fails():
    cycles = (pattern.Cycle(1, 0, 3, 0),)
    with pytest.raises(MarchError, match="reads row 3 before any write"):
        march.expected_words(cycles)


# ------------------------------------------------------------------------------
# Deck and post script
# ------------------------------------------------------------------------------
def test_deck_saves_what_the_analysis_reads():
    deck = (ROOT / "benches" / "march.sp").read_text()
    saves = " ".join(line for line in deck.splitlines() if line.startswith(".save"))
    needed = {march.CLOCK, march.SUPPLY, march.BDT, march.WCE, march.SAE, *march.OUTPUTS,
              *march.WORDLINES, *march.BITLINES, *march.COMPLEMENTS}
    saved = re.findall(r"v\([^)]*\)", saves)
    assert len(saved) == len(set(saved)) == 69
    assert set(saved) == needed
    assert re.search(r"^write march.raw$", deck, re.M)


def write_raw(path, waves):
    names = ["time"] + [name for name in waves if name != "time"]
    data = np.column_stack([waves[name] for name in names])
    lines = ["Title: * march", "Date: today", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(data)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.astype("<f8").tobytes())


def run_post(directory, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=vdd)
    if directory is None:
        del environment["SIGNOFF_DIR"]
    return subprocess.run([sys.executable, "benches/march_post.py"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


def test_post_prints_figures(tmp_path):
    write_raw(tmp_path / "march.raw", march_macro().waves())

    run = run_post(tmp_path)

    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert printed["bit_errors"] == "0"
    assert printed["bits_compared"] == "1056"
    assert float(printed["access_ns"]) == pytest.approx(ACCESS)
    assert float(printed["wce_lead_ps"]) == pytest.approx(1150.0)
    assert set(printed) == {"bit_errors", "bits_compared", "reads_timed",
                            "wordline_pulses_min", "wordline_pulses_max",
                            "access_ns", "bitline_split_mv", "wce_lead_ps",
                            "bdt_wordline_ps", "wordline_bdt_ps", "clk_bdt_ns", "bdt_wordline_ns",
                            "wordline_sae_ns", "sae_q_ns", "wordline_sae_min_ps"}

    # The printed parts add up to the printed access within their rounding.
    parts = [float(printed[name]) for name in
             ("clk_bdt_ns", "bdt_wordline_ns", "wordline_sae_ns", "sae_q_ns")]
    assert parts == pytest.approx([BDT_FALL, WORDLINE_ON - BDT_FALL,
                                   SAE_RISE - WORDLINE_ON, ACCESS - SAE_RISE], abs=1e-4)
    assert abs(sum(parts) - float(printed["access_ns"])) <= 2.5e-4
    assert float(printed["wordline_sae_min_ps"]) == pytest.approx(300.0)


def test_post_reports_bit_errors(tmp_path):
    macro = march_macro()
    macro.remove(march.OUTPUTS[2], macro.edges[READS[12]] + ACCESS)
    write_raw(tmp_path / "march.raw", macro.waves())

    run = run_post(tmp_path)

    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["bit_errors"] == "1"
    assert f"cycle {READS[12]} (read row" in run.stderr


def test_post_without_raw_file_fails(tmp_path):
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "no such raw file" in run.stderr
    assert figures(run.stdout) == {}


def test_post_with_garbled_raw_file_fails(tmp_path):
    (tmp_path / "march.raw").write_bytes(b"Title: x\nPlotname: Transient Analysis\n\x00\x17")
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert figures(run.stdout) == {}


def test_post_without_sae_fails(tmp_path):
    macro = march_macro()
    edge = macro.edges[READS[0]]
    macro.remove(march.SAE, edge + SAE_RISE)
    write_raw(tmp_path / "march.raw", macro.waves())

    run = run_post(tmp_path)

    assert run.returncode != 0
    assert "SAE never rises" in run.stderr
    assert figures(run.stdout) == {}


def test_post_checks_the_supply(tmp_path):
    write_raw(tmp_path / "march.raw", march_macro().waves())
    run = run_post(tmp_path, vdd="1.62")
    assert run.returncode != 0
    assert "supply ends at 1.800 V" in run.stderr


def test_post_without_run_folder_fails():
    run = run_post(None)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr
