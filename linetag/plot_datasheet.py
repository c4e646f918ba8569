# ------------------------------------------------------------------------------
# plot_datasheet.py    Datasheet curves from one sign-off run
# ------------------------------------------------------------------------------
import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

from linetag import snm

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]
FIGURE_SIZE = (5.0, 3.2)
RESOLUTION = 110


class RunError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
def read_values(spec):
    """Rows of values.csv as (row, where, value), every value a float."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    values = []
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                values.append((record["row"], record["where"], float(record["value"])))
            except (KeyError, TypeError, ValueError):
                raise RunError(f"{path}: unreadable record {record}") from None
    return values


def per_corner(values, row):
    """One value for each locked corner of a row, in corner order."""
    found = {where: value for name, where, value in values if name == row}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise RunError(f"row {row} has no value at {', '.join(missing)}")
    return np.array([found[corner] for corner in CORNERS])


def figures(log):
    """The 'name = number' lines of a bench's run.log or command.log."""
    path = Path(log)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def offset_samples(spec, corner):
    folders = sorted(Path(spec, "offset").glob(f"{corner}_sample_*"))
    samples = []
    for folder in folders:
        found = figures(folder / "run.log")
        if "offset_mv" not in found:
            raise RunError(f"{folder}: no offset_mv")
        samples.append(found["offset_mv"])
    if len(samples) < 2:
        raise RunError(f"{spec}: fewer than two offset samples at {corner}")
    return np.array(samples)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def plot_corners(spec, output):
    values = read_values(spec)
    access = per_corner(values, "access_time")
    split = per_corner(values, "bitline_split")
    positions = np.arange(len(CORNERS))

    figure, (left, right) = plot.subplots(1, 2, figsize=(FIGURE_SIZE[0] * 1.4, FIGURE_SIZE[1]))
    left.bar(positions, access, color="tab:blue")
    left.axhline(4.0, color="tab:red", linestyle="--", label="limit 4.0 ns")
    left.axhline(3.0, color="tab:orange", linestyle=":", label="stretch 3.0 ns")
    left.set_ylabel("CLK to Q (ns)")
    left.set_title("Read access", fontsize=9)
    left.legend(fontsize=7, loc="upper right")

    right.bar(positions, split, color="tab:green")
    right.axhline(100.0, color="tab:red", linestyle="--", label="limit 100 mV")
    right.set_ylabel("BL split at SAE (mV)")
    right.set_title("Bitline split", fontsize=9)
    right.legend(fontsize=7, loc="upper right")

    for axis in (left, right):
        axis.set_xticks(positions, CORNERS, fontsize=7)
        axis.grid(axis="y", alpha=0.3)
    figure.suptitle("March on the extracted column", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=RESOLUTION)


def plot_butterfly(spec, output):
    values = read_values(spec)
    margins = [(value, where) for name, where, value in values if name == "read_snm"]
    if not margins:
        raise RunError("no read_snm values")
    worst_margin, worst = min(margins)
    sample = worst.replace(" sample ", "_sample_")
    typical = "tt_sample_1"

    figure, axis = plot.subplots(figsize=(FIGURE_SIZE[1] * 1.15, FIGURE_SIZE[1] * 1.15))
    for name, colour in ((typical, "tab:blue"), (sample, "tab:red")):
        folder = Path(spec, "snm", name)
        forward = snm.load_curve(folder / "butterfly_q.txt")
        backward = snm.load_curve(folder / "butterfly_qb.txt")
        label = name.replace("_sample_", " sample ")
        axis.plot(forward[:, 0], forward[:, 1], color=colour, label=label)
        axis.plot(backward[:, 1], backward[:, 0], color=colour)
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_aspect("equal")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Read butterfly, worst {worst_margin:.0f} mV at {worst}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=RESOLUTION)


def plot_offset(spec, output, corners=("tt", "ss_cold", "fs_hot")):
    figure, axis = plot.subplots(figsize=FIGURE_SIZE)
    bins = np.arange(-30, 31, 2.5)
    for corner in corners:
        samples = offset_samples(spec, corner)
        label = f"{corner}, sigma {np.std(samples, ddof=1):.2f} mV"
        axis.hist(samples, bins=bins, histtype="step", linewidth=1.4, label=label)
    axis.axvline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("Input offset (mV)")
    axis.set_ylabel("Samples")
    axis.set_title("Sense amplifier offset, 30 fixed-seed samples", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=RESOLUTION)


def plot_model(spec, output):
    model = []
    measured = []
    for corner in CORNERS:
        found = figures(Path(spec, "model", corner, "command.log"))
        for name in ("access_ns", "measured_access_ns"):
            if name not in found:
                raise RunError(f"model run at {corner} printed no {name}")
        model.append(found["access_ns"])
        measured.append(found["measured_access_ns"])
    model = np.array(model)
    measured = np.array(measured)
    positions = np.arange(len(CORNERS))

    figure, axis = plot.subplots(figsize=FIGURE_SIZE)
    axis.bar(positions - 0.2, measured, width=0.4, label="extracted transistors")
    axis.bar(positions + 0.2, model, width=0.4, label="model")
    for position, ours, theirs in zip(positions, model, measured):
        error = 100 * abs(ours - theirs) / theirs
        axis.annotate(f"{error:.1f}%", (position, max(ours, theirs)), ha="center",
                      va="bottom", fontsize=7)
    axis.set_xticks(positions, CORNERS, fontsize=7)
    axis.set_ylabel("CLK to Q, slowest edge (ns)")
    axis.set_title("Read access, model against transistors", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=RESOLUTION)


PLOTS = {
    "corners": plot_corners,
    "butterfly": plot_butterfly,
    "offset": plot_offset,
    "model": plot_model,
}


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("spec", help="spec folder of a signoff run")
    parser.add_argument("output", help="PNG to write")
    arguments = parser.parse_args()
    try:
        PLOTS[arguments.plot](arguments.spec, arguments.output)
    except (RunError, snm.CurveError) as error:
        parser.exit(1, f"error: {error}\n")


if __name__ == "__main__":
    main()
