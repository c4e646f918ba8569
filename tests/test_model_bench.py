# ------------------------------------------------------------------------------
# test_model_bench.py    Parsers and block analyses of the model bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from linetag import model, model_bench, model_stimulus, pattern  # noqa: E402
from linetag.model_bench import BenchError  # noqa: E402
from linetag.rawfile import RawFileError, Waveforms  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
VDD   = 1.8
NS    = 1e-9


def waves(time, **vectors):
    names = ["time"] + [f"v({name})" for name in vectors]
    data = np.column_stack([time] + list(vectors.values()))
    return Waveforms("synthetic", "Transient Analysis", names, data)


def ramp(time, start, low, high, width=20e-12):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


# ------------------------------------------------------------------------------
# Environment and templates
# ------------------------------------------------------------------------------
def test_environment_needs_every_variable(tmp_path):
    with pytest.raises(BenchError):
        model_bench.environment({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"})


def test_environment_refuses_a_garbled_supply(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("*\n")
    variables = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8 V", "SIGNOFF_DIR": str(tmp_path),
                 "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                 "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    with pytest.raises(BenchError):
        model_bench.environment(variables)
    variables["SIGNOFF_VDD"] = "1.62"
    assert model_bench.environment(variables)["vdd"] == pytest.approx(1.62)


def test_fill_replaces_every_token():
    assert model_bench.fill("a @ONE@ b @TWO@", {"ONE": 1, "TWO": "x"}) == "a 1 b x"


def test_fill_refuses_unknown_and_left_tokens():
    with pytest.raises(BenchError):
        model_bench.fill("a @ONE@", {"ONE": 1, "TWO": 2})
    with pytest.raises(BenchError):
        model_bench.fill("a @ONE@ @TWO@", {"ONE": 1})


@pytest.mark.parametrize("name", ["cell", "column", "control", "sense", "mismatch", "noise",
                                  "macro"])
def test_every_template_has_a_title_and_its_tokens(name):
    text = (ROOT / "benches" / "model" / f"{name}.sp").read_text()
    assert text.splitlines()[0].startswith("linetag model bench")
    assert "@HEADER@" in text and "@NETLIST@" in text
    assert "num_threads=1" in text


# ------------------------------------------------------------------------------
# Logs and tables
# ------------------------------------------------------------------------------
def test_values_from_a_log():
    content = (CASES / "mismatch.log").read_text()
    values = model_bench.read_values(content, ["offset", "cell_current"], "mismatch.log")
    assert values == {"offset": pytest.approx(-0.00203125), "cell_current": pytest.approx(132.951e-6)}
    model_bench.check_log(content, "mismatch.log")


def test_missing_value_line_fails():
    content = (CASES / "mismatch_outside.log").read_text()
    with pytest.raises(BenchError):
        model_bench.check_log(content, "mismatch_outside.log")
    with pytest.raises(BenchError):
        model_bench.read_values(content, ["offset", "cell_current"], "mismatch_outside.log")


def test_nan_value_fails():
    content = (CASES / "mismatch_nan.log").read_text()
    with pytest.raises(BenchError):
        model_bench.read_values(content, ["cell_current"], "mismatch_nan.log")


def test_twice_printed_and_garbled_values_fail():
    with pytest.raises(BenchError):
        model_bench.read_values("offset = 1\noffset = 2\n", ["offset"], "log")
    with pytest.raises(BenchError):
        model_bench.read_values("offset = 1.0.2\n", ["offset"], "log")


def test_sense_noise_from_a_log():
    content = (CASES / "noise.log").read_text()
    assert model_bench.sense_noise(content, VDD, "noise.log") == pytest.approx(632.853e-6)


@pytest.mark.parametrize("name", ["noise_floating.log", "noise_empty.log"])
def test_sense_noise_of_floating_bitlines_or_no_total_fails(name):
    with pytest.raises(BenchError):
        model_bench.sense_noise((CASES / name).read_text(), VDD, name)


def test_timestep_failure_is_an_error():
    with pytest.raises(BenchError):
        model_bench.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-07\n", "log")


def test_cell_table():
    cell = model_bench.cell_current(model_bench.read_table(CASES / "cell.txt", 6), VDD, 3)
    assert cell.at_full_wordline(VDD) == pytest.approx(120e-6)
    assert cell(1.2, 0.9) == pytest.approx(50e-6)
    assert cell(0.9, 1.8) == pytest.approx(80e-6)


@pytest.mark.parametrize("name, columns", [("cell_garbled.txt", 6), ("cell.txt", 4),
                                           ("missing.txt", 6)])
def test_bad_tables_fail(name, columns):
    with pytest.raises(BenchError):
        model_bench.read_table(CASES / name, columns)


def test_cell_table_of_the_wrong_shape_fails():
    with pytest.raises(BenchError):
        model_bench.cell_current(model_bench.read_table(CASES / "cell_short.txt", 6), VDD, 3)
    with pytest.raises(BenchError):
        model_bench.cell_current(model_bench.read_table(CASES / "cell.txt", 6), VDD, 5)


def test_flipped_cell_fails():
    with pytest.raises(BenchError):
        model_bench.cell_current(model_bench.read_table(CASES / "cell_flipped.txt", 6), VDD, 3)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def test_macro_netlist_inlines_and_drops_supplied_cells(tmp_path):
    (tmp_path / "column.spice").write_text(".subckt col a b\nr1 a b 1k\n.ends\n")
    (tmp_path / "array.spice").write_text(".include column.spice\n.subckt arr a b\n"
                                          "x1 a b col\n.ends\n")
    (tmp_path / "top.spice").write_text("* top\n.include array.spice\n.subckt top a\n"
                                        "x1 a 0 arr\n.ends\n")
    lines = model_bench.macro_netlist(tmp_path / "top.spice", {"col"})
    text = "\n".join(lines)
    assert ".subckt arr" in text and ".subckt top" in text
    assert "r1 a b" not in text and ".subckt col" not in text
    assert model_bench.subcircuits(text) == {"arr", "top"}


def test_macro_netlist_fails_on_a_missing_include(tmp_path):
    (tmp_path / "top.spice").write_text(".include nowhere.spice\n")
    with pytest.raises(BenchError):
        model_bench.macro_netlist(tmp_path / "top.spice", set())


def test_real_macro_netlist_keeps_control_and_drops_the_column():
    text = "\n".join(model_bench.macro_netlist(ROOT / "spice" / "linetag.spice",
                                               {"linetag_column"}))
    assert model_bench.subcircuits(text) == {"linetag_control", "linetag_rowdec",
                                             "linetag_array", "linetag_core", "linetag"}


def test_real_macro_netlist_drops_the_drawn_core_and_its_blocks():
    supplied = {"linetag_core", "linetag_rowdec", "linetag_array", "linetag_column"}
    text = "\n".join(model_bench.macro_netlist(ROOT / "spice" / "linetag.spice", supplied))
    assert model_bench.subcircuits(text) == {"linetag_control", "linetag"}


# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------
def discharge(capacitance, current=50e-6, start=1 * NS):
    time = np.linspace(0, 3 * NS, 3001)
    voltage = VDD - current * np.clip(time - start, 0, None) / capacitance
    return time, voltage


@pytest.mark.parametrize("capacitance", [25e-15, 50e-15])
def test_capacitance_of_a_linear_discharge(capacitance):
    time, voltage = discharge(capacitance)
    curve = model_bench.capacitance_curve(time, voltage, 50e-6, 1 * NS, VDD)
    assert np.allclose(curve.capacitance, capacitance, rtol=1e-3)


def test_capacitance_refuses_a_rising_bitline_and_a_negative_current():
    time, voltage = discharge(30e-15)
    with pytest.raises(BenchError):
        model_bench.capacitance_curve(time, 2 * VDD - voltage, 50e-6, 1 * NS, VDD)
    with pytest.raises(BenchError):
        model_bench.capacitance_curve(time, voltage, -50e-6, 1 * NS, VDD)


def test_pin_capacitance_from_its_charge():
    time = np.linspace(0, 2 * NS, 2001)
    capacitance = 11e-15
    current = -capacitance * np.gradient(ramp(time, 1 * NS, 0, VDD, 50e-12), time)
    assert model_bench.pin_capacitance(time, current, 0.95 * NS, 1 * NS, VDD) == \
        pytest.approx(capacitance, rel=1e-2)
    with pytest.raises(BenchError):
        model_bench.pin_capacitance(time, 0 * current, 0.95 * NS, 1 * NS, VDD)


# ------------------------------------------------------------------------------
# Control
# ------------------------------------------------------------------------------
def control_waves(cycles, wordline_delay=0.65 * NS, sae_delay=0.87 * NS, skip=None):
    time = np.arange(0, pattern.stop_time(cycles) * NS, 5e-12)
    clock = np.zeros_like(time)
    lines = {row: np.zeros_like(time) for row in (model_stimulus.FIRST_ROW,
                                                   model_stimulus.SECOND_ROW)}
    sae = np.zeros_like(time)
    done = np.full_like(time, VDD)
    for index, cycle in enumerate(cycles):
        edge = pattern.edge_time(index) * NS
        clock += ramp(time, edge, 0, VDD) - ramp(time, edge + 4 * NS, 0, VDD)
        if cycle.enable and index != skip:
            lines[cycle.address] += (ramp(time, edge + wordline_delay, 0, VDD)
                                     - ramp(time, edge + 1.4 * NS, 0, VDD))
            done -= (ramp(time, edge + wordline_delay + 50e-12, 0, VDD)
                     - ramp(time, edge + 1.5 * NS, 0, VDD))
        if cycle.enable and not cycle.write:
            sae += ramp(time, edge + sae_delay, 0, VDD) - ramp(time, edge + 4 * NS, 0, VDD)
    vectors = {"clk": clock, "sae": sae, "xdec.doneb": done}
    vectors.update({f"wl{row}": line for row, line in lines.items()})
    return waves(time, **vectors)


def test_clock_timing_of_every_read():
    cycles = model_stimulus.macro_cycles()
    reads = model_bench.clock_timing(control_waves(cycles), cycles, VDD)
    assert len(reads) == model_stimulus.READS
    for read, (_, row, word) in zip(reads, model_stimulus.expected_reads(cycles)):
        assert read["wordline"] == pytest.approx(0.65 * NS, abs=1e-12)
        assert read["sae"] == pytest.approx(0.87 * NS, abs=1e-12)
        assert read["wave"](0.5 * NS) == 0 and read["wave"](0.8 * NS) == pytest.approx(VDD)
        assert (read["row"], read["word"]) == (row, word)
        assert set(read["lines"]) == {f"wl{row}", "sae", "xdec_doneb"}
        assert read["lines"]["xdec_doneb"](0.65 * NS) == pytest.approx(VDD)
        assert read["lines"]["xdec_doneb"](0.8 * NS) == pytest.approx(0.0, abs=1e-9)
        assert read["lines"]["sae"].slope(0.87 * NS) == pytest.approx(VDD / 20e-12, rel=1e-2)


def test_clock_timing_fails_without_a_wordline():
    cycles = model_stimulus.macro_cycles()
    with pytest.raises(BenchError):
        model_bench.clock_timing(control_waves(cycles, skip=4), cycles, VDD)


def test_clock_timing_fails_without_the_done_line():
    cycles = model_stimulus.macro_cycles()
    found = control_waves(cycles)
    names = [name.replace("xdec.doneb", "xdec.other") for name in found.names]
    with pytest.raises(RawFileError):
        model_bench.clock_timing(Waveforms("renamed", found.plotname, names, found.data),
                                 cycles, VDD)


# ------------------------------------------------------------------------------
# Couplings
# ------------------------------------------------------------------------------
def core_caps():
    return model_bench.coupling_capacitances((CASES / "core_caps.spice").read_text(),
                                             "linetag_core")


def test_capacitances_of_one_subcircuit_in_either_order():
    found = core_caps()
    assert model_bench.coupling(found, "xarr_xcol1_bl", "wl5") == pytest.approx(1.0e-16)
    assert model_bench.coupling(found, "wl5", "xarr_xcol1_bl") == pytest.approx(1.0e-16)
    assert model_bench.coupling(found, "bl", "sae") == 0.0
    assert model_bench.coupling(found, "xarr_xcol0_bl", "xdec_doneb") == pytest.approx(1.2e-15)


def test_capacitances_of_a_missing_or_garbled_core_fail():
    text = (CASES / "core_caps.spice").read_text()
    with pytest.raises(BenchError):
        model_bench.coupling_capacitances(text, "linetag_top")
    with pytest.raises(BenchError):
        model_bench.coupling_capacitances((CASES / "core_caps_garbled.spice").read_text(),
                                          "linetag_core")


def coupling_read(word):
    time = np.linspace(0, 2 * NS, 201)
    line = model.Waveform(time, np.zeros_like(time))
    return {"word": word, "lines": {"wl5": line, "sae": line, "xdec_doneb": line}}


def test_read_lines_of_a_checkerboard_middle_column():
    # Column 1 holds 1 and discharges BLB; column 0 holds 0 and discharges BL,
    # so its BLB beside column 1's BLB stays high; column 2 holds 0, so its BL
    # beside column 1's high BL falls.
    lines = model_bench.read_lines(core_caps(), 1, coupling_read(0b010), VDD + 0.04)
    assert lines.start == pytest.approx(VDD + 0.04)
    assert lines.neighbour_high == pytest.approx(1.9e-15)
    assert lines.neighbour_low == pytest.approx(1.8e-15)
    low = {coupling.name: coupling.capacitance for coupling in lines.low}
    high = {coupling.name: coupling.capacitance for coupling in lines.high}
    assert low == {"wl5": 0.0, "sae": pytest.approx(3e-17), "xdec_doneb": 0.0}
    assert high == {"wl5": pytest.approx(1.0e-16), "sae": 0.0, "xdec_doneb": 0.0}


def test_read_lines_of_the_edge_column_beside_the_decoder():
    lines = model_bench.read_lines(core_caps(), 0, coupling_read(0b001), VDD)
    high = {coupling.name: coupling.capacitance for coupling in lines.high}
    assert high["xdec_doneb"] == pytest.approx(1.2e-15)
    assert lines.neighbour_high == 0.0
    assert lines.neighbour_low == pytest.approx(1.8e-15)


def test_read_lines_with_alike_neighbours_see_no_neighbour():
    lines = model_bench.read_lines(core_caps(), 1, coupling_read(0b111), VDD)
    assert lines.neighbour_high == 0.0 and lines.neighbour_low == 0.0


def test_read_lines_of_an_unknown_column_fail():
    with pytest.raises(BenchError):
        model_bench.read_lines(core_caps(), 9, coupling_read(0), VDD)


def test_start_level_of_the_floating_bitlines():
    time = np.linspace(0, 3 * NS, 301)
    bitline = VDD + 0.04 * (time > 1 * NS)
    complement = VDD + 0.02 * (time > 1 * NS)
    assert model_bench.start_level(time, bitline, complement, 2 * NS, VDD) == \
        pytest.approx(VDD + 0.03)
    with pytest.raises(BenchError):
        model_bench.start_level(time, 0 * bitline, complement, 2 * NS, VDD)


# ------------------------------------------------------------------------------
# Sense
# ------------------------------------------------------------------------------
def sense_waves(reads, split_rate=4e9, delay=lambda split: 300e-12 + 20e-12 / split,
                limit=0.0, failing=()):
    """A column read: the low bitline falls at split_rate V/s from the wordline,
    and Q follows SAE by the delay, unless the split is below limit or the SAE
    delay is one of those failing."""
    stop = reads[-1].start * NS + 8 * NS
    time = np.arange(0, stop, 2e-12)
    sae = np.zeros_like(time)
    bitline = np.full_like(time, VDD)
    complement = np.full_like(time, VDD)
    output = np.zeros_like(time)
    level = 0
    ends = [read.start * NS for read in reads[1:]] + [stop]
    for read, end in zip(reads, ends):
        wordline = (read.start + model_stimulus.SENSE_WORDLINE) * NS
        enable = wordline + read.delay * NS
        window = (time >= wordline) & (time < end - 1 * NS)
        drop = np.clip((time - wordline) * split_rate, 0, VDD)
        low = complement if read.row == model_stimulus.ONE_ROW else bitline
        low[window] = VDD - drop[window]
        sae += ramp(time, enable - 10e-12, 0, VDD) - ramp(time, enable + read.width * NS, 0, VDD)
        split = (enable - wordline) * split_rate
        target = int(read.row == model_stimulus.ONE_ROW)
        if split >= limit and read.delay not in failing and target != level:
            output = np.where(time >= enable + delay(split), target * VDD, output)
            level = target
    return waves(time, sae=sae, q=output, **{"xcol.bl": bitline, "xcol.blb": complement})


def test_sense_points_recover_the_delay_law():
    reads, _ = model_stimulus.sense_reads((0.01, 0.03, 0.1, 0.2, 0.5))
    tables, unresolved = model_bench.sense_points(sense_waves(reads), reads, VDD)
    assert unresolved == {"rise": 0, "fall": 0}
    for name in ("rise", "fall"):
        table = tables[name]
        assert len(table.split) == 5
        assert table.split[0] == pytest.approx(4e9 * 0.01 * NS, rel=1e-2)
        assert table(0.4) == pytest.approx(300e-12 + 20e-12 / 0.4, rel=1e-2)


def test_unresolved_small_splits_are_counted():
    reads, _ = model_stimulus.sense_reads((0.01, 0.03, 0.1, 0.2, 0.3, 0.5))
    tables, unresolved = model_bench.sense_points(sense_waves(reads, limit=0.09), reads, VDD)
    assert unresolved == {"rise": 1, "fall": 1}
    assert tables["rise"].split[0] == pytest.approx(0.12, rel=1e-2)
    assert tables["fall"].split[0] == pytest.approx(0.12, rel=1e-2)


def test_failure_above_a_resolved_split_fails():
    reads, _ = model_stimulus.sense_reads((0.01, 0.03, 0.1, 0.2, 0.3, 0.5))
    with pytest.raises(BenchError):
        model_bench.sense_points(sense_waves(reads, failing=(0.1,)), reads, VDD)


def test_too_few_resolved_points_fail():
    reads, _ = model_stimulus.sense_reads((0.01, 0.03, 0.1, 0.5))
    with pytest.raises(BenchError):
        model_bench.sense_points(sense_waves(reads, limit=0.09), reads, VDD)


def test_swapped_bitlines_are_caught():
    reads, _ = model_stimulus.sense_reads((0.01, 0.03, 0.1, 0.2, 0.5))
    found = sense_waves(reads)
    swapped = Waveforms("swapped", found.plotname,
                        ["time", "v(sae)", "v(q)", "v(xcol.blb)", "v(xcol.bl)"], found.data)
    with pytest.raises(model.ModelError):
        model_bench.sense_points(swapped, reads, VDD)


def test_sense_schedule_sets_q_before_every_timed_read():
    reads, _ = model_stimulus.sense_reads((0.0, 0.1))
    for before, read in zip(reads, reads[1:]):
        if read.timed:
            assert not before.timed and before.row != read.row
    with pytest.raises(ValueError):
        model_stimulus.sense_reads(())
    with pytest.raises(ValueError):
        model_stimulus.sense_reads((-0.5,))


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------
def draws(count=4):
    return {seed: {"offset": 0.001 * (seed - 2), "cell_current": 100e-6 + 1e-6 * seed}
            for seed in range(1, count + 1)}


def test_spread_of_differing_draws_that_repeat():
    found = draws()
    spread = model_bench.spread_from_draws(found, (1, dict(found[1])))
    assert spread.offset_mean == pytest.approx(0.0005)


def test_draws_that_do_not_repeat_fail():
    found = draws()
    with pytest.raises(BenchError):
        model_bench.spread_from_draws(found, (1, {"offset": 0.0, "cell_current": 101e-6}))


def test_draws_that_do_not_differ_fail():
    same = {seed: {"offset": 0.001, "cell_current": 100e-6} for seed in range(1, 5)}
    with pytest.raises(BenchError):
        model_bench.spread_from_draws(same, (1, dict(same[1])))


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------
def macro_waves(cycles, rise=1.2 * NS, fall=1.33 * NS, stuck=None, initial=0):
    time = np.arange(0, pattern.stop_time(cycles) * NS, 5e-12)
    clock = np.zeros_like(time)
    sae = np.zeros_like(time)
    outputs = [np.full_like(time, initial * VDD) for _ in range(pattern.WORD_BITS)]
    bitlines = [np.full_like(time, VDD) for _ in range(pattern.WORD_BITS)]
    complements = [np.full_like(time, VDD) for _ in range(pattern.WORD_BITS)]
    levels = [initial] * pattern.WORD_BITS
    reads = {index: word for index, _, word in model_stimulus.expected_reads(cycles)}
    for index in range(len(cycles)):
        edge = pattern.edge_time(index) * NS
        clock += ramp(time, edge, 0, VDD) - ramp(time, edge + 4 * NS, 0, VDD)
        if index not in reads:
            continue
        sae += ramp(time, edge + 0.87 * NS, 0, VDD) - ramp(time, edge + 4 * NS, 0, VDD)
        for bit in range(pattern.WORD_BITS):
            value = (reads[index] >> bit) & 1
            low = complements[bit] if value else bitlines[bit]
            low -= ramp(time, edge + 0.7 * NS, 0, 0.6, 170e-12) - \
                ramp(time, edge + 2 * NS, 0, 0.6, 100e-12)
            if value != levels[bit] and bit != stuck:
                delay = rise if value else fall
                outputs[bit] = np.where(time >= edge + delay, value * VDD, outputs[bit])
                levels[bit] = value
    vectors = {"clk": clock, "xdut.sae": sae}
    vectors.update({f"q{bit}": output for bit, output in enumerate(outputs)})
    for bit in range(pattern.WORD_BITS):
        vectors[f"xdut.xcore.xarr_xcol{bit}_bl"] = bitlines[bit]
        vectors[f"xdut.xcore.xarr_xcol{bit}_blb"] = complements[bit]
    return waves(time, **vectors)


@pytest.mark.parametrize("initial", [0, 1])
def test_macro_edges_time_both_edges_of_every_bit(initial):
    cycles = model_stimulus.macro_cycles()
    timed, splits = model_bench.macro_edges(macro_waves(cycles, initial=initial), cycles, VDD)
    assert len(timed["rise"]) >= pattern.WORD_BITS and len(timed["fall"]) >= pattern.WORD_BITS
    assert max(timed["rise"]) == pytest.approx(1.2 * NS, abs=1e-11)
    assert max(timed["fall"]) == pytest.approx(1.33 * NS, abs=1e-11)
    assert min(splits["rise"]) == pytest.approx(0.6, abs=1e-3)
    assert min(splits["fall"]) == pytest.approx(0.6, abs=1e-3)


def test_unequal_edges_in_both_orders():
    cycles = model_stimulus.macro_cycles()
    for rise, fall in ((1.2 * NS, 1.4 * NS), (1.4 * NS, 1.2 * NS)):
        timed, _ = model_bench.macro_edges(macro_waves(cycles, rise=rise, fall=fall), cycles, VDD)
        assert max(max(timed["rise"]), max(timed["fall"])) == pytest.approx(1.4 * NS, abs=1e-11)


def test_a_stuck_bit_fails():
    cycles = model_stimulus.macro_cycles()
    with pytest.raises(BenchError):
        model_bench.macro_edges(macro_waves(cycles, stuck=7), cycles, VDD)


def test_short_read_flips_every_bit_both_ways():
    reads = model_stimulus.expected_reads(model_stimulus.macro_cycles())
    words = [word for _, _, word in reads]
    for bit in range(pattern.WORD_BITS):
        values = [(word >> bit) & 1 for word in words]
        assert (0, 1) in zip(values, values[1:]) and (1, 0) in zip(values, values[1:])
    assert len({row for _, row, _ in reads}) == 2
