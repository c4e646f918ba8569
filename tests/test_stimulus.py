# ------------------------------------------------------------------------------
# test_stimulus.py    Tests of the schedules and the generated sources
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from linetag import pattern, stimulus  # noqa: E402

BENCHES = list(stimulus.BENCH_SCHEDULES)
WINDOWED = [bench for bench in BENCHES if bench not in stimulus.STEADY]
SCHEDULES = {
    "march": pattern.march,
    "power": pattern.power,
    "leakage": pattern.leakage,
    "core": pattern.core,
    "clock_q": pattern.clock_q,
    "energy": pattern.energy,
}


def committed(bench):
    return (ROOT / "benches" / f"{bench}_stimulus.spice").read_text()


def sources(text):
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^v(\w+) (\w+)_src 0 pwl\(([^)]*)\)", joined, re.M):
        fields = match.group(3).replace("{vdd}", "1").split()
        times = [float(field.rstrip("n")) for field in fields[0::2]]
        levels = [float(field) for field in fields[1::2]]
        assert match.group(1) == match.group(2)
        found[match.group(1)] = (np.array(times), np.array(levels))
    return found


def parameters(text):
    return {key: float(value.rstrip("n"))
            for key, value in re.findall(r"^\.param (\w+)\s*= (\S+)", text, re.M)}


def level(source, time):
    return float(np.interp(time, *source))


def input_value(cycle, name):
    return stimulus.input_level(cycle, name)


# ------------------------------------------------------------------------------
# Committed files
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bench", BENCHES)
def test_committed_file_is_current(bench):
    assert committed(bench) == stimulus.render(bench), \
        f"benches/{bench}_stimulus.spice is stale; run {stimulus.COMMAND}"


@pytest.mark.parametrize("bench", BENCHES)
def test_every_input_has_a_source(bench):
    found = sources(committed(bench))
    assert sorted(found) == sorted(["clk"] + stimulus.INPUTS)
    assert len(stimulus.INPUTS) == 22


def test_main_writes_every_file(tmp_path):
    stimulus.main([str(tmp_path)])
    for bench in BENCHES:
        assert (tmp_path / f"{bench}_stimulus.spice").read_text() == committed(bench)


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bench", WINDOWED)
def test_inputs_valid_only_in_their_window(bench):
    cycles = SCHEDULES[bench]()
    found = sources(committed(bench))
    for index, cycle in enumerate(cycles):
        edge = pattern.edge_time(index)
        for name in stimulus.INPUTS:
            value = input_value(cycle, name)
            source = found[name]
            assert level(source, edge - pattern.SETUP + 0.06) == value, (name, index)
            assert level(source, edge) == value, (name, index)
            assert level(source, edge + pattern.HOLD - 0.06) == value, (name, index)
            assert level(source, edge - pattern.SETUP - 0.06) == 1 - value, (name, index)
            assert level(source, edge + pattern.HOLD + 0.06) == 1 - value, (name, index)
            assert level(source, edge - pattern.SETUP) == pytest.approx(0.5), (name, index)
            assert level(source, edge + pattern.HOLD) == pytest.approx(0.5), (name, index)


@pytest.mark.parametrize("bench", WINDOWED)
def test_inverse_of_the_nearest_window_between_windows(bench):
    cycles = SCHEDULES[bench]()
    found = sources(committed(bench))
    for index in range(len(cycles) - 1):
        closing = pattern.edge_time(index) + pattern.HOLD
        opening = pattern.edge_time(index + 1) - pattern.SETUP
        middle = (closing + opening) / 2
        for name in stimulus.INPUTS:
            source = found[name]
            assert level(source, middle - 0.06) == 1 - input_value(cycles[index], name)
            assert level(source, middle + 0.06) == 1 - input_value(cycles[index + 1], name)


# A steady input holds its value from one window's opening to the next one's,
# so it moves only where the value changes.
@pytest.mark.parametrize("bench", sorted(stimulus.STEADY))
def test_steady_inputs_move_only_between_values(bench):
    cycles = SCHEDULES[bench]()
    found = sources(committed(bench))
    for name in stimulus.INPUTS:
        source = found[name]
        times, levels = source
        moves = np.count_nonzero(np.diff(levels[1:]))
        values = [input_value(cycle, name) for cycle in cycles]
        assert moves == sum(first != second for first, second in zip(values, values[1:])), name
        for index, value in enumerate(values):
            edge = pattern.edge_time(index)
            assert level(source, edge - pattern.SETUP + 0.06) == value, (name, index)
            assert level(source, edge + pattern.PERIOD - pattern.SETUP - 0.06) == value, (name, index)


@pytest.mark.parametrize("bench", BENCHES)
def test_clock(bench):
    cycles = SCHEDULES[bench]()
    found = sources(committed(bench))
    times, levels = found["clk"]
    rising = np.nonzero((levels[:-1] == 0) & (levels[1:] == 1))[0]
    falling = np.nonzero((levels[:-1] == 1) & (levels[1:] == 0))[0]
    assert len(rising) == len(falling) == len(cycles)

    middles = (times[rising] + times[rising + 1]) / 2
    expected = [pattern.edge_time(index) for index in range(len(cycles))]
    assert middles == pytest.approx(expected)
    assert times[rising + 1] - times[rising] == pytest.approx(pattern.EDGE)
    high = (times[falling] + times[falling + 1]) / 2 - middles
    assert high == pytest.approx(pattern.HIGH_TIME)


@pytest.mark.parametrize("bench", BENCHES)
def test_sources_follow_the_supply_ramp(bench):
    for name, (times, levels) in sources(committed(bench)).items():
        assert times[0] == 0 and levels[0] == 0, name
        assert times[1] == pattern.RAMP_TIME, name
        assert np.all(np.diff(times) > 0), name
        steps = np.nonzero(np.diff(levels))[0]
        assert np.diff(times)[steps[1:]] == pytest.approx(pattern.EDGE), name


# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------
def test_march_schedule():
    cycles = pattern.march()
    assert len(cycles) == 68

    writes = [cycle for cycle in cycles[:17] if cycle.write]
    assert [cycle.address for cycle in writes] == list(range(16))
    assert all(cycle.enable for cycle in writes)
    assert writes[5].data == 0x5555 and writes[6].data == 0xAAAA

    # Reads straight after a write, of a neighbour and of the same row
    assert cycles[1] == pattern.Cycle(1, 1, 1, 0x5555)
    assert cycles[2] == pattern.Cycle(1, 0, 0, 0x5555)
    assert cycles[16] == pattern.Cycle(1, 1, 15, 0x5555)
    assert cycles[17] == pattern.Cycle(1, 0, 15, 0xAAAA)

    reads = cycles[17:34]
    assert [cycle.address for cycle in reads] == ([15, 14, 13, 12, 11, 10, 9, 8, 7]
                                                  + list(range(8, 0, -1)))
    assert reads[7] == pattern.Cycle(0, 1, 8, 0x5555)
    assert reads[8] == pattern.Cycle(0, 0, 7, 0xAAAA)
    assert reads[9] == pattern.Cycle(1, 0, 8, 0x5555)

    inverse = [cycle for cycle in cycles[34:51] if cycle.write]
    assert [cycle.address for cycle in inverse] == list(range(15, -1, -1))
    assert all(cycle.enable for cycle in inverse)
    assert inverse[0] == pattern.Cycle(1, 1, 15, 0xAAAA)
    assert cycles[35] == pattern.Cycle(1, 1, 14, 0x5555)
    assert cycles[36] == pattern.Cycle(1, 0, 15, 0x5555)
    assert cycles[50] == pattern.Cycle(1, 1, 0, 0x5555)
    assert cycles[51] == pattern.Cycle(1, 0, 0, 0xAAAA)

    reads = cycles[51:68]
    assert [cycle.address for cycle in reads] == list(range(10)) + list(range(8, 15))
    assert reads[8] == pattern.Cycle(0, 1, 8, 0xAAAA)
    assert reads[9] == pattern.Cycle(0, 0, 9, 0x5555)
    assert reads[10] == pattern.Cycle(1, 0, 8, 0xAAAA)


# Every read but the first flips every bit of Q, so each one is timed.
def test_march_reads_alternate():
    words = [pattern.inverse(cycle.data) for cycle in pattern.march()
             if cycle.enable and not cycle.write]
    assert len(words) == 32
    assert all(first ^ second == pattern.WORD_MASK for first, second in zip(words, words[1:]))


# Every row is read once with its checkerboard word and once with the inverse.
def test_march_covers_every_row():
    stored = {}
    read = {True: [], False: []}
    for cycle in pattern.march():
        if cycle.enable and cycle.write:
            stored[cycle.address] = cycle.data
        elif cycle.enable:
            word = stored[cycle.address]
            assert cycle.data == pattern.inverse(word)
            read[word == pattern.checkerboard(cycle.address)].append(cycle.address)
    assert sorted(read[True]) == list(range(16))
    assert sorted(read[False]) == list(range(16))


# Each half holds a read of the row just written, a read just after a write of
# a neighbour one address bit away with the opposite word, and EN low with WE
# high and with WE low. The EN-low write drives the inverse of the stored word
# into the row read next, as that read drives D.
@pytest.mark.parametrize("half", [slice(0, 34), slice(34, 68)])
def test_march_cycle_kinds(half):
    cycles = pattern.march()[half]
    after_write = [(write, read) for write, read in zip(cycles, cycles[1:])
                   if write.enable and write.write and read.enable and not read.write]
    assert any(read.address == write.address for write, read in after_write)
    assert any(bin(read.address ^ write.address).count("1") == 1 and read.data == write.data
               for write, read in after_write)
    assert any(not cycle.enable and not cycle.write for cycle in cycles)

    ignored = [index for index, cycle in enumerate(cycles) if not cycle.enable and cycle.write]
    assert len(ignored) == 1
    following = next(cycle for cycle in cycles[ignored[0] + 1:] if cycle.enable)
    assert following.address == cycles[ignored[0]].address
    assert not following.write and following.data == cycles[ignored[0]].data


def test_checkerboard():
    assert pattern.checkerboard(0) == 0xAAAA
    assert pattern.checkerboard(1) == 0x5555
    assert pattern.inverse(0xAAAA) == 0x5555


def test_power_window_holds_sixteen_periods():
    cycles = pattern.power()
    assert [(cycle.write, cycle.address) for cycle in cycles[2:6]] == [(1, 0), (0, 0), (1, 1), (0, 1)]
    start, end = pattern.power_window(cycles)
    assert end - start == pytest.approx(16 * pattern.PERIOD)

    times, levels = sources(committed("power"))["clk"]
    rising = times[1:][(levels[:-1] == 0) & (levels[1:] == 1)]
    falling = times[1:][(levels[:-1] == 1) & (levels[1:] == 0)]
    assert np.sum((rising > start) & (rising < end)) == 16
    assert np.sum((falling > start) & (falling < end)) == 16
    assert start > pattern.edge_time(1) + pattern.HOLD
    assert parameters(committed("power"))["power_to"] <= parameters(committed("power"))["stop_time"]


def test_standby_window_starts_40_ns_after_the_last_edge():
    text = committed("leakage")
    last = max(times[np.nonzero(np.diff(levels))[0][-1] + 1]
               for times, levels in sources(text).values())
    values = parameters(text)
    assert values["standby_from"] == pytest.approx(last - pattern.EDGE / 2 + 40.0)
    assert values["standby_to"] - values["standby_from"] == pytest.approx(20.0)
    assert values["stop_time"] > values["standby_to"]

    cycles = pattern.leakage()
    assert [(cycle.enable, cycle.write) for cycle in cycles] == [(0, 0), (0, 0), (1, 1), (1, 0)]
    assert level(sources(text)["en"], values["standby_from"]) == 0
    assert level(sources(text)["clk"], values["standby_from"]) == 0


def test_march_stop_time():
    assert parameters(committed("march"))["stop_time"] == pytest.approx(564.0)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bench", BENCHES)
def test_deck_uses_its_own_stimulus(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert not deck.startswith("*")
    assert f".include $ROOT/benches/{bench}_stimulus.spice" in deck
    used = set(re.findall(r"\{(\w+)\}", deck)) - {"vdd"}
    assert used and used <= set(parameters(committed(bench)))
    for name in ["clk"] + stimulus.INPUTS:
        assert re.search(rf"^xdrive_{name}\s+{name}_src\s+0 0 vddb vddb {name}\s", deck, re.M), name
    for bit in range(pattern.WORD_BITS):
        assert re.search(rf"^xload_q{bit}\s+0 q{bit}\s", deck, re.M)
        assert re.search(rf"^cwire_q{bit}\s+q{bit}\s+0 10f$", deck, re.M)


# Every read after the first flips every bit of Q.
def test_clock_q_reads_alternate():
    cycles = pattern.clock_q()
    reads = [pattern.inverse(cycle.data) for cycle in cycles if cycle.enable and not cycle.write]
    assert len(reads) == 3
    assert all(first ^ second == pattern.WORD_MASK for first, second in zip(reads, reads[1:]))
