#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_bist.py    Icarus bench of the March C- self-test controller
# ------------------------------------------------------------------------------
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

OPERATIONS = 800
READS      = 400
WRITES     = 400

RESULT_KEYS = (
    "done", "pass", "fail_addr", "fail_bit", "unknown_results", "cycles", "operations",
    "reads", "writes", "sequence_errors", "window_violations", "unknown_pins", "late_reads",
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


def stuck(word, bit, value):
    return Case(f"stuck{value}_w{word}_b{bit}",
                ("+fault=stuck", f"+victim_word={word}", f"+victim_bit={bit}", f"+value={value}"),
                location=(word, bit))


def transition(word, bit, edge):
    return Case(f"no_{edge}_w{word}_b{bit}",
                ("+fault=transition", f"+victim_word={word}", f"+victim_bit={bit}", f"+edge={edge}"),
                location=(word, bit))


def decoder(kind, address, target=None, float_word=None):
    name = f"decoder_{kind}_a{address}" + (f"_w{target}" if target is not None else "")
    plusargs = [f"+fault=decoder_{kind}", f"+address={address}"]
    if target is not None:
        plusargs.append(f"+target_word={target}")
    if float_word is not None:
        plusargs.append(f"+float_word={float_word:04x}")
    return Case(name, tuple(plusargs))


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


# Word pairs with the aggressor below and above the victim, and bit pairs of
# one word in both orders.
COUPLED = [
    ((2, 7), (13, 7)),
    ((14, 4), (1, 4)),
    ((5, 2), (5, 9)),
    ((11, 12), (11, 1)),
]

CASES = (
    [Case("fault_free", faulty=False)]
    + [stuck(5, 3, 0), stuck(10, 12, 1), stuck(15, 15, 0), stuck(0, 0, 1)]
    + [transition(3, 0, "rise"), transition(12, 15, "fall")]
    + [decoder("alias", 6, 9), decoder("alias", 12, 1),
       decoder("none", 4, float_word=0xA5C3),
       decoder("double", 11, 2), decoder("double", 2, 13)]
    + [coupling(aggressor, victim, edge, value)
       for aggressor, victim in COUPLED
       for edge in ("rise", "fall")
       for value in (0, 1, None)]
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
    if case.location and (result["fail_addr"], result["fail_bit"]) != case.location:
        wrong.append(f"first failure at word {result['fail_addr']} bit {result['fail_bit']}")
    expected = {"operations": OPERATIONS, "reads": READS, "writes": WRITES}
    for key in ("unknown_results", "sequence_errors", "window_violations", "unknown_pins",
                "late_reads"):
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


def compile_bench(folder, name, sources):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", "tb", "-o", str(image), *sources],
        folder / f"{name}.compile.log")
    return image


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        bench = compile_bench(folder, "bist_tb", BENCH + MODEL + CONTROLLER)
        reset = compile_bench(folder, "bist_reset_tb", RESET + MODEL + CONTROLLER)

        outputs = []
        for case in CASES:
            outputs.append(run(["vvp", "-n", str(bench), f"+case={case.name}", *case.plusargs],
                               folder / f"case_{case.name}.log"))
        failures, lines = count_failures(CASES, "".join(outputs))
        reset_result = parse_reset(run(["vvp", "-n", str(reset)], folder / "reset.log"))
    except (BenchError, OSError) as error:
        print(f"run_bist: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print(f"reset test: {reset_result['edges']} edges after release, "
          f"{reset_result['cycles']} cycles to done")
    print(f"cases = {len(CASES)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset_result['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
