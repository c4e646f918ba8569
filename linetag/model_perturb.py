# ------------------------------------------------------------------------------
# model_perturb.py    Weak-cell perturbation of the model and the macro
# ------------------------------------------------------------------------------
import argparse
import re
import shutil
import sys
from pathlib import Path

from linetag import march, model, model_bench, rawfile

AGREEMENT_PCT = 15.0
FIGURES       = {"access": ("access_ns", "measured_access_ns"),
                 "split": ("split_mv", "measured_split_mv")}

ACCESS_DEVICE = re.compile(r"^(\s*x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+"
                           r"(sky130_fd_pr__nfet_01v8)\b(.*)$", re.IGNORECASE)
WORDLINE      = re.compile(r"^wl\d*$", re.IGNORECASE)
BITLINE       = re.compile(r"(^|_)blb?$", re.IGNORECASE)
LENGTH        = re.compile(r"(\s)l\s*=\s*[0-9.eE+-]+", re.IGNORECASE)


class PerturbError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def lengthen_access(text, length):
    """The cell netlist with every access device (an nfet gated by a wordline
    with a bitline on its drain or source) drawn at a new length."""
    lines = []
    count = 0
    for line in text.splitlines():
        found = ACCESS_DEVICE.match(line)
        if found:
            drain, gate, source = found.group(2), found.group(3), found.group(4)
            if WORDLINE.match(gate) and (BITLINE.search(drain) or BITLINE.search(source)):
                changed, replaced = LENGTH.subn(rf"\g<1>l={length:g}", line, count=1)
                if replaced != 1:
                    raise PerturbError(f"access device without a length: {line.strip()!r}")
                line = changed
                count += 1
        lines.append(line)
    if count == 0:
        raise PerturbError("no access device found in the netlist")
    return "\n".join(lines) + "\n", count


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise PerturbError(f"{path}: no such file")
    found = {}
    for name, text in model_bench.FIGURE_LINE.findall(path.read_text(errors="replace")):
        try:
            found[name] = float(text)
        except ValueError:
            raise PerturbError(f"{path}: {name} = {text!r} is not a number") from None
    return found


def compare(nominal, perturbed):
    """Shift of each figure in the model and in the macro read, and the
    difference of the two shifts as a share of the macro's."""
    rows = {}
    for name, (ours, theirs) in FIGURES.items():
        for figures in (nominal, perturbed):
            missing = [key for key in (ours, theirs) if key not in figures]
            if missing:
                raise PerturbError(f"no figure {', '.join(missing)}")
        model_shift = perturbed[ours] - nominal[ours]
        macro_shift = perturbed[theirs] - nominal[theirs]
        if macro_shift == 0:
            raise PerturbError(f"the perturbation leaves the macro's {name} unmoved")
        rows[name] = (model_shift, macro_shift,
                      100.0 * abs(model_shift - macro_shift) / abs(macro_shift))
    return rows


def supply(header):
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text(),
                       re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise PerturbError(f"{header}: {len(found)} vdd parameters, one expected")
    return float(found[0])


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run(nominal, output, length):
    # ngspice runs in the output folder, so every include path is absolute
    nominal = Path(nominal).resolve()
    output = Path(output).resolve()
    output.mkdir(parents=True, exist_ok=True)
    shutil.copy(nominal / "header.spice", output / "header.spice")
    text, count = lengthen_access((nominal / "cells.spice").read_text(), length)
    (output / "cells.spice").write_text(text)

    settings = {"corner": nominal.name, "vdd": supply(output / "header.spice"),
                "directory": output, "header": output / "header.spice",
                "netlist": output / "cells.spice"}
    results = model_bench.figures(settings)
    (output / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in results))
    before = read_figures(nominal / "command.log")
    after = read_figures(output / "command.log")
    return count, before, after, compare(before, after)


def main(arguments):
    parser = argparse.ArgumentParser(description="Model and macro under a weak cell")
    parser.add_argument("nominal", help="model run folder of one corner from signoff sim")
    parser.add_argument("output", help="folder for the perturbed run")
    parser.add_argument("--length", type=float, default=0.6,
                        help="access device length in um, 0.15 as drawn")
    options = parser.parse_args(arguments)
    try:
        count, before, after, rows = run(options.nominal, options.output, options.length)
    except (PerturbError, model_bench.BenchError, model.ModelError, rawfile.RawFileError,
            march.MarchError, ValueError, OSError) as error:
        print(f"model_perturb: {error}", file=sys.stderr)
        return 1

    print(f"access devices lengthened to {options.length:g} um: {count}")
    print(f"cell current: {before['cell_current_ua']:.2f} uA nominal, "
          f"{after['cell_current_ua']:.2f} uA perturbed")
    print(f"{'figure':8} {'model shift':>12} {'macro shift':>12} {'difference':>11}")
    failed = False
    for name, (ours, theirs, difference) in rows.items():
        print(f"{name:8} {ours:12.4f} {theirs:12.4f} {difference:10.1f}%")
        failed |= difference > AGREEMENT_PCT
    print(f"shifts agree within {AGREEMENT_PCT:g}%: {'no' if failed else 'yes'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
