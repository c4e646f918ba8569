#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_bist.py    Icarus bench of the March C- self-test controller
# ------------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CONTROLLER = ["rtl/linetag_bist.sv"]
MODEL      = ["tb/linetag_macro_model.sv"]
BENCH      = ["tb/linetag_bist_tb.sv"]
RESET      = ["tb/linetag_bist_reset_tb.sv"]

# Routed netlist on the kit's functional cell models, with 1 ns in each register
CELL_MODELS     = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
NETLIST_OPTIONS = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

OPERATIONS = 800
READS      = 400
WRITES     = 400
CYCLES     = 803

# Word named by the model as the one that its faulty read addressed
FAULTY_READ = "faulty read"

RESULT_KEYS = (
    "done", "pass", "fail_addr", "fail_bit", "unknown_results", "cycles", "result_changes",
    "operations", "reads", "writes", "sequence_errors", "window_violations", "unknown_pins",
    "late_reads", "fault_word",
)
RESET_KEYS = ("done", "pass", "cycles", "edges", "unknown_outputs")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    name: str
    plusargs: tuple = ()
    faulty: bool = True
    location: tuple = None      # (word, bit) that the first failing read must name
    netlist_skip: str = None    # why the routed netlist run leaves the case out


def stuck(word, bit, value):
    return Case(f"stuck{value}_w{word}_b{bit}",
                ("+fault=stuck", f"+victim_word={word}", f"+victim_bit={bit}", f"+value={value}"),
                location=(word, bit))


def transition(word, bit, edge):
    return Case(f"no_{edge}_w{word}_b{bit}",
                ("+fault=transition", f"+victim_word={word}", f"+victim_bit={bit}", f"+edge={edge}"),
                location=(word, bit))


def decoder(kind, address, target=None, float_word=None, location=None):
    name = f"decoder_{kind}_a{address}" + (f"_w{target}" if target is not None else "")
    plusargs = [f"+fault=decoder_{kind}", f"+address={address}"]
    if target is not None:
        plusargs.append(f"+target_word={target}")
    if float_word is not None:
        plusargs.append(f"+float_word={float_word:04x}")
    return Case(name, tuple(plusargs), location=location)


def coupling(aggressor, victim, edge, value=None):
    kind = "inversion" if value is None else "idempotent"
    effect = "invert" if value is None else f"to{value}"
    name = (f"coupling_{edge}_{effect}_w{aggressor[0]}b{aggressor[1]}"
            f"_w{victim[0]}b{victim[1]}")
    plusargs = [f"+fault=coupling_{kind}", f"+edge={edge}",
                f"+aggressor_word={aggressor[0]}", f"+aggressor_bit={aggressor[1]}",
                f"+victim_word={victim[0]}", f"+victim_bit={victim[1]}"]
    if value is not None:
        plusargs.append(f"+value={value}")
    return Case(name, tuple(plusargs), location=victim)


def read_flip(read, bit):
    return Case(f"read_flip_r{read}_b{bit}",
                ("+fault=read_flip", f"+read={read}", f"+victim_bit={bit}"),
                location=(FAULTY_READ, bit))


# An unknown word has no lowest bit, so only the word is checked.
def read_unknown(read):
    return Case(f"read_unknown_r{read}", ("+fault=read_unknown", f"+read={read}"),
                location=(FAULTY_READ, None),
                netlist_skip="the gate models carry an unknown Q into pass and fail_addr")


# Word pairs with the aggressor below and above the victim, and bit pairs of
# one word in both orders.
COUPLED = [
    ((2, 7), (13, 7)),
    ((14, 4), (1, 4)),
    ((5, 2), (5, 9)),
    ((11, 12), (11, 1)),
]

# First and last read of every element in the last background (0x00FF), with
# bits from both bytes
FLIPPED = [
    (321, 0), (336, 15), (337, 8), (352, 7), (353, 1),
    (368, 14), (369, 9), (384, 6), (385, 3), (400, 12),
]

# A decoder fault is first seen in the first background, in a read whose
# difference includes bit 0 (all ones, or the floating word 0xA5C3).
CASES = (
    [Case("fault_free", faulty=False)]
    + [stuck(5, 3, 0), stuck(10, 12, 1), stuck(15, 15, 0), stuck(0, 0, 1)]
    + [transition(3, 0, "rise"), transition(12, 15, "fall")]
    + [decoder("alias", 6, 9, location=(9, 0)), decoder("alias", 12, 1, location=(12, 0)),
       decoder("none", 4, float_word=0xA5C3, location=(4, 0)),
       decoder("double", 11, 2, location=(11, 0)), decoder("double", 2, 13, location=(13, 0))]
    + [coupling(aggressor, victim, edge, value)
       for aggressor, victim in COUPLED
       for edge in ("rise", "fall")
       for value in (0, 1, None)]
    + [read_flip(read, bit) for read, bit in FLIPPED]
    + [read_unknown(170)]
)


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------
def parse_fields(line, keys):
    fields = {}
    for token in line.split()[1:]:
        key, separator, value = token.partition("=")
        if not separator or key in fields:
            raise BenchError(f"garbled line: {line!r}")
        fields[key] = value
    missing = [key for key in keys if key not in fields]
    if missing:
        raise BenchError(f"line lacks {', '.join(missing)}: {line!r}")
    try:
        numbers = {key: int(fields[key]) for key in keys}
    except ValueError:
        raise BenchError(f"garbled line: {line!r}") from None
    return fields, numbers


def parse_results(text):
    results = {}
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        if not line.startswith("result "):
            raise BenchError(f"garbled line: {line!r}")
        fields, numbers = parse_fields(line, RESULT_KEYS)
        name = fields.get("case")
        if not name:
            raise BenchError(f"result without a case: {line!r}")
        if name in results:
            raise BenchError(f"case {name} reported twice")
        results[name] = numbers
    return results


def parse_reset(text):
    lines = [line for line in text.splitlines() if line.startswith("reset")]
    if len(lines) != 1:
        raise BenchError(f"reset test printed {len(lines)} result lines, not 1")
    _, numbers = parse_fields(lines[0], RESET_KEYS)
    if numbers["done"] != 1:
        raise BenchError("reset test never reached done")
    return numbers


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------
def judge(case, result):
    wrong = []
    if result["done"] != 1:
        wrong.append("never done")
    if not case.faulty and result["pass"] != 1:
        wrong.append("fault-free run failed")
    if case.faulty and result["pass"] != 0:
        wrong.append("fault passed")
    if case.location:
        word, bit = case.location
        if word == FAULTY_READ:
            word = result["fault_word"]
        if word < 0:
            wrong.append("faulty read never came")
        elif result["fail_addr"] != word or (bit is not None and result["fail_bit"] != bit):
            wrong.append(f"first failure at word {result['fail_addr']} bit {result['fail_bit']}")
    if result["cycles"] != CYCLES:
        wrong.append(f"done after {result['cycles']} cycles")
    expected = {"operations": OPERATIONS, "reads": READS, "writes": WRITES}
    for key in ("unknown_results", "result_changes", "sequence_errors", "window_violations",
                "unknown_pins", "late_reads"):
        expected[key] = 0
    for key, value in expected.items():
        if result[key] != value:
            wrong.append(f"{key} {result[key]}")
    return wrong


def count_failures(cases, text):
    results = parse_results(text)
    names = [case.name for case in cases]
    missing = [name for name in names if name not in results]
    if missing:
        raise BenchError(f"{len(missing)} of {len(names)} cases gave no result: "
                         + ", ".join(missing))
    stray = sorted(set(results) - set(names))
    if stray:
        raise BenchError("results of unlisted cases: " + ", ".join(stray))

    failures = 0
    lines = []
    for case in cases:
        result = results[case.name]
        wrong = judge(case, result)
        failures += bool(wrong)
        verdict = "WRONG " + "; ".join(wrong) if wrong else "ok"
        lines.append(f"  {case.name:34s} pass {result['pass']}  first failure "
                     f"{result['fail_addr']:2d}.{result['fail_bit']:<2d}  {verdict}")
    return failures, lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(command, log):
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    log.write_text(output)
    if completed.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {completed.returncode}:\n{output}")
    # vvp reports some runtime faults and carries on with status 0
    for line in output.splitlines():
        if "ERROR" in line or line.startswith(("FATAL", "ERROR", "Error")):
            raise BenchError(f"{' '.join(command)}: {line}")
    return output


def compile_bench(folder, name, sources, options=()):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", *options, "-I", "tb",
         "-o", str(image), *sources],
        folder / f"{name}.compile.log")
    return image


def netlist_sources(netlist):
    """Cell models and the routed netlist, in place of the RTL."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    models = Path(pdk) / CELL_MODELS
    sources = [models / "primitives.v", models / "sky130_fd_sc_hd.v", Path(netlist)]
    for path in sources:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return [str(path) for path in sources]


def run_benches(folder, controller, options=(), cases=CASES):
    """Every case and the reset test on one controller: failures, lines, reset."""
    folder.mkdir(parents=True, exist_ok=True)
    bench = compile_bench(folder, "bist_tb", BENCH + MODEL + controller, options)
    reset = compile_bench(folder, "bist_reset_tb", RESET + MODEL + controller, options)

    outputs = []
    for case in cases:
        outputs.append(run(["vvp", "-n", str(bench), f"+case={case.name}", *case.plusargs],
                           folder / f"case_{case.name}.log"))
    failures, lines = count_failures(cases, "".join(outputs))
    reset_result = parse_reset(run(["vvp", "-n", str(reset)], folder / "reset.log"))
    return failures, lines, reset_result


def main(arguments):
    parser = argparse.ArgumentParser(description="Icarus bench of the self-test controller")
    parser.add_argument("--netlist", help="routed netlist to run in place of the RTL")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist")

    try:
        if options.netlist:
            cases = [case for case in CASES if not case.netlist_skip]
            controller = netlist_sources(Path(options.netlist).resolve())
            failures, lines, reset_result = run_benches(folder, controller, NETLIST_OPTIONS, cases)
        else:
            cases = CASES
            failures, lines, reset_result = run_benches(folder, CONTROLLER)
    except (BenchError, OSError) as error:
        print(f"run_bist: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    for case in CASES:
        if case not in cases:
            print(f"note: {case.name} is not run on the routed netlist, because {case.netlist_skip}")
    print(f"reset test: {reset_result['edges']} edges after release, "
          f"{reset_result['cycles']} cycles to done")
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset_result['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
