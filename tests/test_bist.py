# ------------------------------------------------------------------------------
# test_bist.py    Tests of the self-test bench's log parser and verdicts
# ------------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bist"

specification = importlib.util.spec_from_file_location("run_bist", ROOT / "tb" / "run_bist.py")
run_bist = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run_bist)

BY_NAME = {case.name: case for case in run_bist.CASES}

LISTED = [BY_NAME[name] for name in
          ("fault_free", "stuck0_w5_b3", "decoder_alias_a6_w9", "coupling_rise_to0_w5b2_w5b9")]
READ_FAULTS = [BY_NAME[name] for name in
               ("read_flip_r321_b0", "read_flip_r400_b12", "read_unknown_r170")]

CLEAN = {
    "done": 1, "pass": 0, "fail_addr": 5, "fail_bit": 3, "unknown_results": 0, "cycles": 803,
    "result_changes": 0, "operations": 800, "reads": 400, "writes": 400, "sequence_errors": 0,
    "window_violations": 0, "unknown_pins": 0, "late_reads": 0, "fault_word": -1,
}


def log(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Case logs
# ------------------------------------------------------------------------------
def test_clean_log_counts_no_failure():
    failures, lines = run_bist.count_failures(LISTED, log("clean.log"))
    assert failures == 0
    assert len(lines) == len(LISTED)


def test_passing_fault_counts_one_failure():
    failures, lines = run_bist.count_failures(LISTED, log("wrong_verdict.log"))
    assert failures == 1
    assert "fault passed" in lines[1]


def test_log_cut_short_raises():
    with pytest.raises(run_bist.BenchError):
        run_bist.count_failures(LISTED, log("cut_short.log"))


def test_garbled_count_raises():
    with pytest.raises(run_bist.BenchError):
        run_bist.count_failures(LISTED, log("garbled.log"))


def test_missing_case_raises():
    with pytest.raises(run_bist.BenchError, match="1 of 5"):
        run_bist.count_failures(LISTED + [run_bist.stuck(0, 0, 1)], log("clean.log"))


def test_unlisted_case_raises():
    with pytest.raises(run_bist.BenchError, match="unlisted"):
        run_bist.count_failures(LISTED[:3], log("clean.log"))


def test_repeated_case_raises():
    text = log("clean.log")
    with pytest.raises(run_bist.BenchError, match="twice"):
        run_bist.count_failures(LISTED, text + text.splitlines()[0] + "\n")


def test_misspelt_result_line_raises():
    text = log("clean.log").replace("result case=fault_free", "resultcase=fault_free")
    with pytest.raises(run_bist.BenchError, match="garbled"):
        run_bist.count_failures(LISTED, text)


@pytest.mark.parametrize("key", ["result_changes", "fault_word"])
def test_line_without_new_key_raises(key):
    text = re.sub(rf" {key}=-?\d+", "", log("clean.log"))
    with pytest.raises(run_bist.BenchError, match=f"lacks {key}"):
        run_bist.count_failures(LISTED, text)


def test_read_fault_log_counts_no_failure():
    failures, lines = run_bist.count_failures(READ_FAULTS, log("read_faults.log"))
    assert failures == 0
    assert "first failure 15.12" in lines[1]


def test_early_done_fails_every_case():
    cases = [BY_NAME["fault_free"], BY_NAME["read_flip_r400_b12"]]
    failures, lines = run_bist.count_failures(cases, log("early_done.log"))
    assert failures == 2
    assert lines[0].endswith("WRONG done after 802 cycles")
    assert "fault passed" in lines[1] and "result_changes 1" in lines[1]


def test_unknown_word_taken_as_match_fails():
    failures, lines = run_bist.count_failures([BY_NAME["read_unknown_r170"]],
                                              log("unknown_match.log"))
    assert failures == 1
    assert "fault passed" in lines[0]


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("key, value, reason", [
    ("done", 0, "never done"),
    ("pass", 1, "fault passed"),
    ("fail_addr", 4, "first failure at word 4 bit 3"),
    ("fail_bit", 2, "first failure at word 5 bit 2"),
    ("cycles", 802, "done after 802 cycles"),
    ("result_changes", 1, "result_changes 1"),
    ("operations", 799, "operations 799"),
    ("reads", 401, "reads 401"),
    ("sequence_errors", 1, "sequence_errors 1"),
    ("window_violations", 2, "window_violations 2"),
    ("unknown_pins", 1, "unknown_pins 1"),
    ("late_reads", 1, "late_reads 1"),
    ("unknown_results", 4, "unknown_results 4"),
])
def test_each_check_can_fail(key, value, reason):
    case = run_bist.stuck(5, 3, 0)
    assert run_bist.judge(case, CLEAN) == []
    assert run_bist.judge(case, dict(CLEAN, **{key: value})) == [reason]


def test_fault_free_run_must_pass():
    case = run_bist.Case("fault_free", faulty=False)
    assert run_bist.judge(case, dict(CLEAN, **{"pass": 1})) == []
    assert run_bist.judge(case, CLEAN) == ["fault-free run failed"]


def test_decoder_fault_names_its_word():
    case = BY_NAME["decoder_none_a4"]
    assert run_bist.judge(case, dict(CLEAN, fail_addr=4, fail_bit=0)) == []
    assert run_bist.judge(case, dict(CLEAN, fail_addr=0, fail_bit=0)) == [
        "first failure at word 0 bit 0"]


def test_read_flip_names_the_word_of_its_read():
    case = BY_NAME["read_flip_r400_b12"]
    assert run_bist.judge(case, dict(CLEAN, fail_addr=15, fail_bit=12, fault_word=15)) == []
    assert run_bist.judge(case, dict(CLEAN, fail_addr=15, fail_bit=3, fault_word=15)) == [
        "first failure at word 15 bit 3"]
    assert run_bist.judge(case, dict(CLEAN, fail_addr=0, fail_bit=12, fault_word=15)) == [
        "first failure at word 0 bit 12"]


def test_read_fault_that_never_came_fails():
    case = BY_NAME["read_flip_r400_b12"]
    assert run_bist.judge(case, dict(CLEAN, fault_word=-1)) == ["faulty read never came"]


def test_unknown_word_checks_the_word_alone():
    case = BY_NAME["read_unknown_r170"]
    assert run_bist.judge(case, dict(CLEAN, fail_addr=9, fail_bit=0, fault_word=9)) == []
    assert run_bist.judge(case, dict(CLEAN, fail_addr=9, fail_bit=5, fault_word=9)) == []
    assert run_bist.judge(case, dict(CLEAN, fail_addr=8, fail_bit=0, fault_word=9)) == [
        "first failure at word 8 bit 0"]


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
def test_reset_count_is_read():
    assert run_bist.parse_reset(log("reset.log"))["unknown_outputs"] == 3


def test_unfinished_reset_test_raises():
    with pytest.raises(run_bist.BenchError, match="never reached done"):
        run_bist.parse_reset(log("reset_unfinished.log"))


def test_missing_reset_line_raises():
    with pytest.raises(run_bist.BenchError):
        run_bist.parse_reset("")


# ------------------------------------------------------------------------------
# Tool runs
# ------------------------------------------------------------------------------
def test_failing_tool_raises(tmp_path):
    with pytest.raises(run_bist.BenchError, match="exited with 1"):
        run_bist.run(["false"], tmp_path / "false.log")


def test_runtime_error_with_status_zero_raises(tmp_path):
    with pytest.raises(run_bist.BenchError, match="VVP ERROR"):
        run_bist.run(["echo", "VVP ERROR: %cmp/u operand width mismatch"], tmp_path / "echo.log")


def test_quiet_tool_output_is_returned(tmp_path):
    assert run_bist.run(["echo", "result"], tmp_path / "echo.log") == "result\n"


# ------------------------------------------------------------------------------
# Case list
# ------------------------------------------------------------------------------
def test_case_list_covers_every_fault_family():
    names = [case.name for case in run_bist.CASES]
    assert len(names) == len(set(names))
    assert sum(not case.faulty for case in run_bist.CASES) == 1
    plusargs = [" ".join(case.plusargs) for case in run_bist.CASES]
    for family in ("stuck", "transition", "decoder_alias", "decoder_none", "decoder_double",
                   "coupling_idempotent", "coupling_inversion", "read_flip", "read_unknown"):
        assert any(f"+fault={family}" in line for line in plusargs), family


def test_every_faulty_case_names_a_location():
    assert all(case.location for case in run_bist.CASES if case.faulty)


def test_read_flips_hit_first_and_last_read_of_each_element():
    reads = sorted(read for read, _ in run_bist.FLIPPED)
    last_background = run_bist.READS - 5 * 16
    expected = []
    for element in range(5):
        first = last_background + 16 * element + 1
        expected += [first, first + 15]
    assert reads == expected


def test_only_the_unknown_word_is_left_out_of_the_netlist_run():
    skipped = [case.name for case in run_bist.CASES if case.netlist_skip]
    assert skipped == ["read_unknown_r170"]


def test_coupling_pairs_cover_both_orders():
    pairs = run_bist.COUPLED
    between = [(a, v) for a, v in pairs if a[0] != v[0]]
    within  = [(a, v) for a, v in pairs if a[0] == v[0]]
    assert any(a[0] < v[0] for a, v in between) and any(a[0] > v[0] for a, v in between)
    assert any(a[1] < v[1] for a, v in within) and any(a[1] > v[1] for a, v in within)
