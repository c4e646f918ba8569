# ------------------------------------------------------------------------------
# test_decoder.py    Tests of the decoder bench analysis and its post script
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from linetag import decoder, rawfile  # noqa: E402
from linetag.decoder import DecoderError, analyse  # noqa: E402

VDD    = 1.8
PERIOD = 8.0
FIRST  = 2.0
STEP   = 0.002
RAMP   = 0.02
NS     = 1e-9

# ------------------------------------------------------------------------------
# Synthetic control and decoder
# ------------------------------------------------------------------------------
# Per enabled cycle, edge times in ns after the clock edge at the pin.
TIMING = {
    "clki":     0.20,
    "bdt_fall": 0.35,
    "den_rise": 0.40,
    "wl_rise":  0.60,
    "sae":      0.90,
    "den_low":  1.30,
    "wl_low":   1.40,
    "bdt_rise": 1.60,
}

# Write row 5, read row 5, EN low with WE high on row 10, read row 10.
SCHEDULE = [(1, 1, 5), (1, 0, 5), (0, 1, 10), (1, 0, 10)]


class Bench:
    """Ideal waveforms of a working decoder, which a test edits before building."""

    def __init__(self, schedule=SCHEDULE, timing=None):
        self.schedule = schedule
        self.timing = [dict(TIMING) for _ in schedule]
        for index, changes in (timing or {}).items():
            self.timing[index].update(changes)
        self.edges = [FIRST + PERIOD * index for index in range(len(schedule))]
        self.stop = self.edges[-1] + PERIOD
        self.transitions = {}
        self.initial = {}
        self.dropped = set()
        self._pins()
        self._predecode()
        self._control()

    def add(self, name, time, level):
        self.transitions.setdefault(name, []).append((time, level))

    def _pins(self):
        names = [decoder.ENABLE, decoder.WRITE] + decoder.ADDRESS
        for name in names:
            self.initial[name] = 0
        for edge, (enable, write, address) in zip(self.edges, self.schedule):
            levels = [enable, write] + [(address >> bit) & 1 for bit in range(4)]
            for name, level in zip(names, levels):
                self.add(name, edge - 1.0, level)
                self.add(name, edge + 0.6, 1 - level)

    def _predecode(self):
        for line in range(4):
            self.initial[decoder.PREDECODE[line]] = int(line == 0)
            self.initial[decoder.PREDECODE[4 + line]] = int(line == 0)
        for edge, (_, _, address) in zip(self.edges, self.schedule):
            for line in range(4):
                self.add(decoder.PREDECODE[line], edge - 0.5, int(address & 3 == line))
                self.add(decoder.PREDECODE[4 + line], edge - 0.5, int(address >> 2 == line))

    def _control(self):
        self.initial[decoder.BDT] = 1
        self.initial[decoder.WCE] = 1
        previous_write = False
        for edge, timing, (enable, write, address) in zip(self.edges, self.timing, self.schedule):
            self.add(decoder.CLOCK, edge, 1)
            self.add(decoder.CLOCK, edge + 4.0, 0)
            self.add(decoder.CLKI, edge + timing["clki"], 1)
            self.add(decoder.CLKI, edge + 4.2, 0)
            if write != previous_write:
                self.add(decoder.WCE, edge - 0.7, 1 - write)
            previous_write = write
            if not enable:
                continue
            self.add(decoder.BDT, edge + timing["bdt_fall"], 0)
            self.add(decoder.BDT, edge + timing["bdt_rise"], 1)
            self.add(decoder.DEN, edge + timing["den_rise"], 1)
            self.add(decoder.DEN, edge + timing["den_low"], 0)
            self.add(decoder.WORDLINES[address], edge + timing["wl_rise"], 1)
            self.add(decoder.WORDLINES[address], edge + timing["wl_low"], 0)
            if not write:
                self.add(decoder.SAE, edge + timing["sae"], 1)
                self.add(decoder.SAE, edge + 4.0, 0)

    def pulse(self, row, cycle, start=0.7, end=1.2):
        edge = self.edges[cycle]
        self.add(decoder.WORDLINES[row], edge + start, 1)
        self.add(decoder.WORDLINES[row], edge + end, 0)

    def build(self):
        time = np.arange(0.0, self.stop, STEP)
        names = ([decoder.SUPPLY, decoder.CLOCK, decoder.ENABLE, decoder.WRITE]
                 + decoder.ADDRESS + [decoder.CLKI, decoder.BDT, decoder.WCE, decoder.SAE,
                                      decoder.DEN] + decoder.PREDECODE + decoder.WORDLINES)
        columns = [time * NS]
        kept = ["time"]
        for name in names:
            if name in self.dropped:
                continue
            kept.append(name)
            if name == decoder.SUPPLY:
                columns.append(np.full_like(time, VDD))
                continue
            columns.append(trace(time, self.initial.get(name, 0),
                                 sorted(self.transitions.get(name, []))))
        return rawfile.Waveforms("synthetic", "Transient Analysis", kept,
                                 np.column_stack(columns))


def trace(time, initial, transitions):
    points_t = [time[0]]
    points_v = [initial * VDD]
    level = initial
    for instant, new in transitions:
        points_t += [instant - RAMP / 2, instant + RAMP / 2]
        points_v += [level * VDD, new * VDD]
        level = new
    points_t.append(time[-1])
    points_v.append(level * VDD)
    return np.interp(time, points_t, points_v)


def near(value, expected, tolerance=0.001):
    return abs(value - expected) < tolerance


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_working_decoder():
    result = analyse(Bench().build(), VDD)
    assert result.accesses == 3
    assert result.wl_pulses == 3
    assert result.wrong_rows == 0
    assert result.stray_edges == 0
    assert near(result.bdt_fall_ns, 0.35)
    assert near(result.den_rise_ns, 0.40)
    assert near(result.wl_rise_ns, 0.60)
    assert near(result.sae_ns, 0.90)
    assert near(result.wl_low_ns, 1.40)
    assert near(result.den_low_ns, 1.30)
    assert near(result.bdt_rise_ns, 1.60)
    assert near(result.predecode_ns, -0.5)
    assert near(result.den_margin_ps, 900.0, 1.0)
    assert near(result.wce_lead_ps, 1050.0, 1.0)
    assert near(result.pin_setup_ns, 1.0)
    assert near(result.pin_hold_ns, 0.6)
    assert result.powerup_wl_mv < 1.0


def test_ordering_margins_use_the_low_threshold():
    result = analyse(Bench().build(), VDD)
    # A 20 ps ramp crosses 10% of the supply 8 ps before its midpoint.
    assert near(result.bdt_wl_ps, (0.60 - 0.35) * 1e3 - 8.0, 0.5)
    assert near(result.wl_bdt_ps, (1.60 - 1.40) * 1e3 - 8.0, 0.5)
    assert near(result.fall_margin_ns, 4.0 - 1.40 - 0.008, 0.001)


@pytest.mark.parametrize("late", [0, 1])
def test_latest_edge_wins_in_either_order(late):
    early = 1 - late
    bench = Bench(timing={late: {"bdt_fall": 0.50, "wl_rise": 0.75, "bdt_rise": 1.90},
                          early: {"bdt_fall": 0.30, "wl_rise": 0.55, "bdt_rise": 1.50}})
    result = analyse(bench.build(), VDD)
    assert near(result.bdt_fall_ns, 0.50)
    assert near(result.wl_rise_ns, 0.75)
    assert near(result.bdt_rise_ns, 1.90)


@pytest.mark.parametrize("tight", [1, 3])
def test_smallest_margin_wins_in_either_order(tight):
    loose = 4 - tight
    bench = Bench(timing={tight: {"bdt_fall": 0.55}, loose: {"bdt_fall": 0.30}})
    result = analyse(bench.build(), VDD)
    assert near(result.bdt_wl_ps, (0.60 - 0.55) * 1e3 - 8.0, 0.5)
    assert near(result.wce_lead_ps, (0.70 + 0.30) * 1e3, 1.0)


def test_wce_lead_is_negative_when_bdt_falls_first():
    bench = Bench()
    bench.transitions[decoder.WCE] = [(time + 1.2 if level else time, level)
                                      for time, level in bench.transitions[decoder.WCE]]
    result = analyse(bench.build(), VDD)
    assert near(result.wce_lead_ps, (0.35 - 0.5) * 1e3, 1.0)


def test_wce_that_never_rises_after_a_write_fails():
    bench = Bench()
    bench.transitions[decoder.WCE] = [move for move in bench.transitions[decoder.WCE]
                                      if move[1] == 0]
    with pytest.raises(DecoderError, match="WCE"):
        analyse(bench.build(), VDD)


# ------------------------------------------------------------------------------
# Pulse counts
# ------------------------------------------------------------------------------
def test_pulse_on_another_row_is_wrong():
    bench = Bench()
    bench.pulse(row=9, cycle=1)
    result = analyse(bench.build(), VDD)
    assert result.wl_pulses == 4
    assert result.wrong_rows == 1


def test_pulse_with_enable_low_is_wrong():
    bench = Bench()
    bench.pulse(row=10, cycle=2)
    result = analyse(bench.build(), VDD)
    assert result.wl_pulses == 3
    assert result.wrong_rows == 1


def test_second_pulse_on_the_addressed_row_is_counted():
    bench = Bench()
    bench.pulse(row=5, cycle=1, start=2.0, end=2.5)
    result = analyse(bench.build(), VDD)
    assert result.wl_pulses == 4
    assert result.wrong_rows == 0


def test_wordline_high_before_the_first_edge_is_reported():
    bench = Bench()
    bench.add(decoder.WORDLINES[3], 1.0, 1)
    bench.add(decoder.WORDLINES[3], 1.2, 0)
    result = analyse(bench.build(), VDD)
    assert near(result.powerup_wl_mv, VDD * 1e3, 1.0)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_missing_wordline_pulse_fails():
    bench = Bench()
    bench.transitions[decoder.WORDLINES[10]] = []
    with pytest.raises(DecoderError, match="wl10"):
        analyse(bench.build(), VDD)


def test_bdt_that_never_falls_fails():
    bench = Bench()
    bench.transitions[decoder.BDT] = []
    with pytest.raises(DecoderError, match="BDT"):
        analyse(bench.build(), VDD)


def test_missing_vector_fails():
    bench = Bench()
    bench.dropped.add(decoder.SAE)
    with pytest.raises(rawfile.RawFileError, match="sae"):
        analyse(bench.build(), VDD)


def test_schedule_without_access_fails():
    bench = Bench(schedule=[(0, 0, 3), (0, 1, 4)])
    with pytest.raises(DecoderError, match="no enabled access"):
        analyse(bench.build(), VDD)


def test_zero_supply_fails():
    with pytest.raises(DecoderError, match="supply"):
        analyse(Bench().build(), 0.0)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------
def _post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    environment.pop("SIGNOFF_VDD", None)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "decoder_post.py")],
                          env=environment, capture_output=True, text=True)


def test_post_fails_without_raw_file(tmp_path):
    finished = _post(tmp_path)
    assert finished.returncode != 0
    assert "no such raw file" in finished.stderr
    assert " = " not in finished.stdout


def test_post_fails_on_empty_raw_file(tmp_path):
    (tmp_path / "decoder.raw").write_bytes(b"")
    finished = _post(tmp_path)
    assert finished.returncode != 0
    assert "empty" in finished.stderr


def test_post_fails_on_garbled_raw_file(tmp_path):
    (tmp_path / "decoder.raw").write_bytes(b"not a raw file\n")
    finished = _post(tmp_path)
    assert finished.returncode != 0
    assert " = " not in finished.stdout

