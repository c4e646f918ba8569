# ------------------------------------------------------------------------------
# test_timing.py    Tests of the timing bench's sources and search log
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

from linetag import pattern, stimulus, timing  # noqa: E402
from linetag.timing import TimingError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "timing"
DECK = ROOT / "benches" / "timing.sp"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
def test_committed_file_is_current():
    assert (ROOT / "benches" / timing.FILENAME).read_text() == timing.render(), \
        f"benches/{timing.FILENAME} is stale; run {stimulus.COMMAND}"


def edge_times(transitions, shifts):
    return [time + sum(coefficient * shifts.get(shift, 0.0) for shift, coefficient in terms.items())
            for time, _, terms in transitions]


# With every shift at zero the sources are those of the plain stimulus.
@pytest.mark.parametrize("name", stimulus.INPUTS)
def test_unshifted_inputs_match_the_plain_stimulus(name):
    cycles = pattern.timing()
    initial, plain = stimulus.input_transitions(cycles, name)
    moved_initial, moved = timing.input_transitions(cycles, name)
    assert moved_initial == initial
    assert edge_times(moved, {}) == pytest.approx([time for time, _ in plain])
    assert [level for _, level, _ in moved] == [level for _, level in plain]


# A setup shift moves every opening of its own group earlier and nothing else.
@pytest.mark.parametrize("group", list(timing.GROUPS))
def test_setup_shift_moves_only_its_group(group):
    cycles = pattern.timing()
    for name in stimulus.INPUTS:
        _, moved = timing.input_transitions(cycles, name)
        _, plain = stimulus.input_transitions(cycles, name)
        shifted = edge_times(moved, {f"open_{group}": 0.3})
        for time, new_time in zip([time for time, _ in plain], shifted):
            opening = any(abs(time - (pattern.edge_time(index) - pattern.SETUP)) < 1e-9
                          for index in range(len(cycles)))
            expected = time - 0.3 if opening and timing.group_of(name) == group else time
            assert new_time == pytest.approx(expected), (name, time)


def test_hold_shift_moves_closings_later():
    cycles = pattern.timing()
    _, moved = timing.input_transitions(cycles, "d7")
    closings = [pattern.edge_time(index) + pattern.HOLD for index in range(len(cycles))]
    shifted = edge_times(moved, {"close_d": 0.25})
    base = edge_times(moved, {})
    for time, new_time in zip(base, shifted):
        late = any(abs(time - closing) < 1e-9 for closing in closings)
        assert new_time == pytest.approx(time + 0.25 if late else time)


# The low-time shift shortens every low phase alike and keeps the high phases.
def test_low_shift_shortens_every_low_phase():
    cycles = pattern.timing()
    _, clock = timing.clock_transitions(cycles)
    times = np.array(edge_times(clock, {"low_time": -1.5}))
    rises, falls = times[0::2], times[1::2]
    assert falls - rises == pytest.approx(np.full(len(cycles), pattern.HIGH_TIME))
    assert rises[1:] - falls[:-1] == pytest.approx(np.full(len(cycles) - 1, 2.5))

    for name in ["en", "a2", "d9"]:
        _, moved = timing.input_transitions(cycles, name)
        shifted = edge_times(moved, {"low_time": -1.5})
        for index, edge in enumerate(rises):
            before = [time for time in shifted if edge - 1.2 < time < edge]
            after = [time for time in shifted if edge < time < edge + 0.8]
            assert all(time == pytest.approx(edge - pattern.SETUP) for time in before), name
            assert all(time == pytest.approx(edge + pattern.HOLD) for time in after), name


def test_high_shift_moves_only_the_clock_fall():
    cycles = pattern.timing()
    _, clock = timing.clock_transitions(cycles)
    times = np.array(edge_times(clock, {"high_time": -1.0}))
    assert times[1::2] - times[0::2] == pytest.approx(np.full(len(cycles), 3.0))


def test_sources_name_every_shift():
    text = timing.render()
    for shift in timing.SHIFTS:
        assert re.search(rf"^v{shift}\s+{shift}\s+0 0$", text, re.M), shift
    for name in ["clk"] + stimulus.INPUTS:
        assert re.search(rf"^b{name} {name}_src 0 v = v\(vddb\)", text, re.M), name


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The deck's own search table must be the module's.
def test_deck_search_table_matches():
    deck = DECK.read_text()
    blocks = re.findall(r"^if \$number eq (\d+)\n(.*?)^end$", deck, re.M | re.S)
    assert len(blocks) == len(timing.SEARCHES)
    defaults = dict(re.findall(r"^set (halvings|low|high) = (\S+)$", deck, re.M))
    for number, body in blocks:
        search = timing.search_by_number(int(number))
        settings = defaults | dict(re.findall(r"^\s+set (\w+) = (\S+)$", body, re.M))
        assert settings["shift"] == search.shift
        assert settings["pin"] == search.pin
        assert settings["source"] == f"{search.pin}_src"
        assert float(settings["base"]) == pytest.approx(search.base)
        assert float(settings["low"]) == pytest.approx(search.low)
        assert float(settings["high"]) == pytest.approx(search.high)
        assert int(settings["halvings"]) == search.halvings


def test_deck_uses_the_timing_stimulus():
    deck = DECK.read_text()
    assert not deck.startswith("*")
    assert f".include $ROOT/benches/{timing.FILENAME}" in deck
    assert "tran 50p 60n 0 50p" in deck
    assert pattern.stop_time(pattern.timing()) == pytest.approx(60.0)


# ------------------------------------------------------------------------------
# Search log
# ------------------------------------------------------------------------------
def test_setup_search_result():
    result = timing.outcome(case("setup_a.log"))
    assert result.search.name == "setup_a"
    assert result.least == pytest.approx(0.10)
    assert result.failing == pytest.approx(0.08)
    # CLK reaches its pin 0.15 ns after its source, the earlier input 0.18 ns.
    assert result.pin_least == pytest.approx(0.10 + 0.15 - 0.18)
    assert result.pin_failing == pytest.approx(0.08 + 0.15 - 0.18)


def test_hold_takes_the_later_input_edge():
    text = case("setup_a.log").replace("timing search 3 shift open_a bracket -0.28 1.0 halvings 6",
                                       "timing search 7 shift close_a bracket -0.28 1.0 halvings 6")
    result = timing.outcome(text)
    assert result.search.name == "hold_a"
    assert result.pin_least == pytest.approx(0.10 + 0.22 - 0.15)


# Unequal input delays in both orders, so the worst edge is taken either way.
def test_setup_takes_the_earlier_input_edge_in_both_orders():
    swapped = (case("setup_a.log")
               .replace("input_rise_pin      =  2.082000e-08", "input_rise_pin      =  2.078000e-08")
               .replace("input_fall_pin      =  1.918000e-08", "input_fall_pin      =  1.922000e-08"))
    result = timing.outcome(swapped)
    assert result.pin_least == pytest.approx(0.10 + 0.15 - 0.18)
    result = timing.outcome(case("setup_a.log"))
    assert result.pin_least == pytest.approx(0.10 + 0.15 - 0.18)


def test_clock_high_search_result():
    result = timing.outcome(case("clock_high.log"))
    assert result.search.name == "clock_high"
    assert result.least == pytest.approx(3.78)
    assert result.failing == pytest.approx(3.76)
    assert result.pin_least == pytest.approx(3.78 + 0.12 - 0.15)


@pytest.mark.parametrize("name, message", [
    ("top_fails.log", "fails at the top"),
    ("off_bracket.log", "the bracket gives"),
    ("cut_short.log", "the search takes 8"),
    ("garbled.log", "unreadable step line"),
    ("no_delay.log", "no input_fall_pin"),
])
def test_broken_logs_fail(name, message):
    with pytest.raises(TimingError, match=message):
        timing.outcome(case(name))


def test_bottom_that_passes_fails():
    text = case("setup_a.log").replace("timing step 1 value -0.28 errors 19",
                                       "timing step 1 value -0.28 errors 0")
    with pytest.raises(TimingError, match="passes at the bottom"):
        timing.outcome(text)


def test_search_line_must_match_the_table():
    text = case("setup_a.log").replace("bracket -0.28 1.0", "bracket -0.5 1.0")
    with pytest.raises(TimingError, match="the table's"):
        timing.outcome(text)
    with pytest.raises(TimingError, match="0 search lines"):
        timing.outcome(case("setup_a.log").replace("timing search", "timing"))


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------
def run_post(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "timing_post.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_post_prints_figures(tmp_path):
    done = run_post(tmp_path, case("setup_a.log"))
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert float(figures["least_ns"]) == pytest.approx(0.10)
    assert float(figures["pin_least_ns"]) == pytest.approx(0.07)
    assert float(figures["resolution_ps"]) == pytest.approx(20.0)
    assert figures["search"] == "3"


def test_post_fails_on_a_broken_log(tmp_path):
    done = run_post(tmp_path, case("cut_short.log"))
    assert done.returncode == 1
    assert "the search takes 8" in done.stderr
    assert done.stdout == ""
