# ------------------------------------------------------------------------------
# test_flow.py    Tests of the flow script's report readers
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

specification = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run_flow)
FlowError = run_flow.FlowError


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def test_slack_values():
    text = case("timing_slow_setup_miss.log")
    assert run_flow.worst_slack(text, "max") == pytest.approx(-0.3787)
    assert run_flow.worst_slack(text, "min") == pytest.approx(0.5058)


def timed(*names):
    return {name.split("_")[1]: {side: run_flow.worst_slack(case(name), side)
                                  for side in ("max", "min")}
            for name in names}


@pytest.mark.parametrize("order", [1, -1])
def test_setup_miss_at_slow_corner_wins_in_either_order(order):
    slacks = timed(*["timing_slow_setup_miss.log", "timing_fast_clean.log"][::order])
    setup, hold = run_flow.worst_over_corners(slacks)
    assert setup == pytest.approx(-0.3787)
    assert hold == pytest.approx(0.1453)


@pytest.mark.parametrize("order", [1, -1])
def test_hold_miss_at_fast_corner_wins_in_either_order(order):
    slacks = timed(*["timing_slow_clean.log", "timing_fast_hold_miss.log"][::order])
    setup, hold = run_flow.worst_over_corners(slacks)
    assert setup == pytest.approx(0.4120)
    assert hold == pytest.approx(-0.0374)


def test_unconstrained_slack_raises():
    with pytest.raises(FlowError, match="constrained"):
        run_flow.worst_slack(case("timing_unconstrained.log"), "max")


def test_missing_hold_line_raises():
    with pytest.raises(FlowError, match="worst slack min"):
        run_flow.worst_slack(case("timing_truncated.log"), "min")


def test_no_corner_raises():
    with pytest.raises(FlowError):
        run_flow.worst_over_corners({})


def test_unconstrained_ports_raise():
    run_flow.check_setup_clean(case("check_setup_clean.rpt"))
    with pytest.raises(FlowError, match="missing set_output_delay"):
        run_flow.check_setup_clean(case("check_setup_unconstrained.rpt"))


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def test_clean_route():
    report = case("route_drc_clean.rpt")
    assert run_flow.route_violations(report, case("route_clean.log")) == 0


def test_route_violations_counted():
    report = case("route_drc_violations.rpt")
    assert run_flow.route_drc_count(report) == 3
    assert run_flow.route_log_count(case("route_violations.log")) == 3
    assert run_flow.route_violations(report, case("route_violations.log")) == 3


def test_report_and_log_must_agree():
    with pytest.raises(FlowError, match="lists 0 violations, the routing log 3"):
        run_flow.route_violations(case("route_drc_clean.rpt"), case("route_violations.log"))
    with pytest.raises(FlowError, match="lists 3 violations, the routing log 0"):
        run_flow.route_violations(case("route_drc_violations.rpt"), case("route_clean.log"))


@pytest.mark.parametrize("name", ["route_drc_truncated.rpt", "route_drc_garbled.rpt"])
def test_garbled_drc_report_raises(name):
    with pytest.raises(FlowError):
        run_flow.route_drc_count(case(name))


def test_crashed_router_log_raises():
    with pytest.raises(FlowError, match="no violation count"):
        run_flow.route_log_count(case("route_crashed.log"))


def test_missing_report_raises(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        run_flow.read(tmp_path / "5_route_drc.rpt")


# ------------------------------------------------------------------------------
# Electrical limits
# ------------------------------------------------------------------------------
def test_electrical_violations():
    assert run_flow.electrical_violations(case("electrical_clean.rpt")) == 0
    assert run_flow.electrical_violations(case("electrical_violations.rpt")) == 3


def test_garbled_electrical_report_raises():
    with pytest.raises(FlowError, match="line 5"):
        run_flow.electrical_violations(case("electrical_garbled.rpt"))


# ------------------------------------------------------------------------------
# Antennas, open nets and size
# ------------------------------------------------------------------------------
def test_clean_checks():
    text = case("checks_clean.log")
    assert run_flow.antenna_violations(text) == 0
    figures = run_flow.final_checks(text)
    assert figures == {"unrouted_nets": 0, "cells": 476, "area_um2": pytest.approx(4110.19),
                       "die_width_um": pytest.approx(92.805),
                       "die_height_um": pytest.approx(92.805)}


def test_checks_with_violations():
    text = case("checks_violations.log")
    assert run_flow.antenna_violations(text) == 2
    figures = run_flow.final_checks(text)
    assert figures["unrouted_nets"] == 1
    assert figures["die_width_um"] == pytest.approx(92.805)
    assert figures["die_height_um"] == pytest.approx(90.100)


def test_truncated_checks_raise():
    text = case("checks_truncated.log")
    assert run_flow.antenna_violations(text) == 0
    with pytest.raises(FlowError, match="cells"):
        run_flow.final_checks(text)


def test_missing_antenna_count_raises():
    with pytest.raises(FlowError, match="check_antennas"):
        run_flow.antenna_violations(case("timing_fast_clean.log"))


# ------------------------------------------------------------------------------
# Routed netlist bench
# ------------------------------------------------------------------------------
def test_missing_netlist_raises(tmp_path):
    with pytest.raises(FlowError, match="netlist bench"):
        run_flow.netlist_bench(tmp_path / "6_final.v", tmp_path / "bench")


def test_unknown_word_case_is_noted_when_left_out(tmp_path, monkeypatch):
    bench = run_flow.load_bench()
    monkeypatch.setattr(run_flow, "load_bench", lambda: bench)
    monkeypatch.setattr(bench, "netlist_sources", lambda netlist: [])
    monkeypatch.setattr(bench, "run_benches", lambda *arguments: (0, ["ok"], {"unknown_outputs": 0}))
    failures, lines, reset, notes = run_flow.netlist_bench(tmp_path / "6_final.v", tmp_path)
    assert notes == ["note: read_unknown_r170 is not run on the routed netlist, because "
                     "the gate models carry an unknown Q into pass and fail_addr"]
