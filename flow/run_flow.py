#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py    Stock OpenROAD flow and final timing of the controller
# ------------------------------------------------------------------------------
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
BENCH = ROOT / "tb" / "run_bist.py"
CONFIG = FLOW / "config.mk"
DESIGN = "linetag_bist"
PLATFORM = "sky130hd"
LIBRARIES = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
MAX_CORES = 2

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------
def worst_slack(text, side):
    """Worst slack in ns from OpenSTA's report_worst_slack, side max or min."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {side} reads '{found[0]}'") from None
    # An empty path group reports an infinite slack, which is no pass.
    if not abs(value) < 1e6:
        raise FlowError(f"worst slack {side} is {found[0]}: no path is constrained")
    return value


def worst_over_corners(slacks):
    """Setup and hold slack as the worst over {corner: {"max": ns, "min": ns}}."""
    if not slacks:
        raise FlowError("no corner was timed")
    setup = min(slacks[corner]["max"] for corner in slacks)
    hold = min(slacks[corner]["min"] for corner in slacks)
    return setup, hold


def route_drc_count(text):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line.startswith(("\t", " ")) and re.match(r"\s*(srcs:|congestion information:|comment:)", line):
            pass
        elif re.match(r"\s*bbox = \(", line):
            boxes += 1
        else:
            raise FlowError(f"DRC report line {number} is not understood: {line.strip()[:60]}")
    if boxes != count:
        raise FlowError(f"DRC report lists {count} violations but {boxes} boxes")
    return count


def route_log_count(text):
    """Violations left after the detailed router's last iteration, from its log."""
    found = re.findall(r"Number of violations = (\d+)", text)
    if not found:
        raise FlowError("the routing log gives no violation count")
    return int(found[-1])


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("check_antennas gives no single count of net and pin violations")
    if int(nets[0]) == 0 and int(pins[0]) != 0:
        raise FlowError("check_antennas counts pin violations on no net")
    return int(nets[0])


def final_checks(text):
    """Unrouted nets, cells, cell area and die size from final_checks.tcl."""
    patterns = {
        "unrouted_nets": r"^Unrouted nets: (\d+)\s*$",
        "cells": r"^Standard cells: (\d+)\s*$",
        "area_um2": rf"^Standard cell area: {NUMBER} um2\s*$",
        "die": rf"^Die size: {NUMBER} x {NUMBER} um\s*$",
    }
    figures = {}
    for name, pattern in patterns.items():
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"final checks give {len(found)} lines for {name}")
        figures[name] = found[0]
    width, height = (float(value) for value in figures.pop("die"))
    figures["die_width_um"] = width
    figures["die_height_um"] = height
    figures["unrouted_nets"] = int(figures["unrouted_nets"])
    figures["cells"] = int(figures["cells"])
    figures["area_um2"] = float(figures["area_um2"])
    if figures["cells"] == 0 or figures["area_um2"] <= 0 or width <= 0 or height <= 0:
        raise FlowError("final checks find an empty design")
    return figures


def electrical_violations(text):
    """Pins over a slew, capacitance or fanout limit, from report_check_types."""
    count = 0
    row = re.compile(rf"^\S+\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \(VIOLATED\)\s*$")
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or re.fullmatch(r"-+", stripped):
            continue
        if stripped in ("max slew", "max capacitance", "max fanout") or stripped.startswith("Pin "):
            continue
        if not row.match(stripped):
            raise FlowError(f"electrical report line {number} is not understood: {stripped[:60]}")
        count += 1
    return count


def check_setup_clean(text):
    """check_setup must find no unconstrained port, endpoint or loop."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines:
        raise FlowError(f"check_setup: {lines[0]}")


def route_violations(report_text, log_text):
    """DRC count of the report, which must agree with the router's log."""
    listed = route_drc_count(report_text)
    logged = route_log_count(log_text)
    if listed != logged:
        raise FlowError(f"the DRC report lists {listed} violations, the routing log {logged}")
    return listed


# ------------------------------------------------------------------------------
# Routed netlist bench
# ------------------------------------------------------------------------------
def load_bench():
    specification = importlib.util.spec_from_file_location("run_bist", BENCH)
    bench = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(bench)
    return bench


def netlist_bench(netlist, folder):
    """Self-test bench on the routed netlist: wrong verdicts, result lines, reset
    test and the notes of cases left out."""
    bench = load_bench()
    cases = [case for case in bench.CASES if not case.netlist_skip]
    notes = [f"note: {case.name} is not run on the routed netlist, because {case.netlist_skip}"
             for case in bench.CASES if case.netlist_skip]
    try:
        controller = bench.netlist_sources(netlist)
        failures, lines, reset = bench.run_benches(folder, controller, bench.NETLIST_OPTIONS, cases)
    except (bench.BenchError, OSError) as error:
        raise FlowError(f"netlist bench: {error}") from None
    return failures, lines, reset, notes


# ------------------------------------------------------------------------------
# Tool runs
# ------------------------------------------------------------------------------
def run(command, log, environment):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"{' '.join(map(str, command))} exited with {result.returncode}, "
                        f"see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def openroad(script, log, environment):
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    return run(command, log, environment)


def read(path):
    if not Path(path).is_file():
        raise FlowError(f"{path} is missing")
    return Path(path).read_text(errors="replace")


def main():
    start = time.monotonic()
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = run_dir / "orfs"
    reports = run_dir / "reports"
    if work.exists():
        shutil.rmtree(work)
    reports.mkdir(parents=True, exist_ok=True)
    (run_dir / "home").mkdir(exist_ok=True)

    # KLayout keeps its settings in HOME, so the run gets a HOME of its own.
    environment = dict(os.environ)
    environment["HOME"] = str(run_dir / "home")
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    pdk = environment.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    cores = min(MAX_CORES, os.cpu_count() or 1)
    flow_home = Path(environment["FLOW_HOME"])

    # Stock flow
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    run(make, run_dir / "flow.log", environment)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    flow_reports = work / "reports" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        read(path)

    # Final timing, one corner a session
    slacks = {}
    electrical = 0
    for corner, library in CORNER_LIBS.items():
        corner_reports = reports / corner
        corner_reports.mkdir(exist_ok=True)
        environment.update(LINETAG_LIB=str(Path(pdk) / LIBRARIES / library),
                           LINETAG_ODB=str(odb), LINETAG_SPEF=str(spef),
                           LINETAG_SDC=str(FLOW / f"{DESIGN}.sdc"),
                           LINETAG_REPORTS=str(corner_reports))
        text = openroad(FLOW / "final_timing.tcl", corner_reports / "timing.log", environment)
        slacks[corner] = {"max": worst_slack(text, "max"), "min": worst_slack(text, "min")}
        check_setup_clean(read(corner_reports / "check_setup.rpt"))
        electrical += electrical_violations(read(corner_reports / "electrical.rpt"))
    setup, hold = worst_over_corners(slacks)

    # Routing checks and size
    environment.update(LINETAG_REPORTS=str(reports))
    checks = openroad(FLOW / "final_checks.tcl", reports / "checks.log", environment)
    antennas = antenna_violations(checks)
    figures = final_checks(checks)
    drc = route_violations(read(flow_reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    violations = drc + antennas + figures["unrouted_nets"] + electrical

    # Self-test bench on the routed netlist
    netlist = results / "6_final.v"
    read(netlist)
    netlist_failures, verdicts, reset, notes = netlist_bench(netlist, run_dir / "netlist_bench")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in CORNER_LIBS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['max']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['min']:.4f}")
    print(f"violations = {violations}")
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"unrouted_nets = {figures['unrouted_nets']}")
    print(f"electrical_violations = {electrical}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area_um2']:.2f}")
    print(f"die_width_um = {figures['die_width_um']:.3f}")
    print(f"die_height_um = {figures['die_height_um']:.3f}")
    for line in verdicts:
        if "WRONG" in line:
            print(line)
    for line in notes:
        print(line)
    print(f"netlist_cases = {len(verdicts)}")
    print(f"netlist_failures = {netlist_failures}")
    print(f"netlist_unknown_outputs = {reset['unknown_outputs']}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
