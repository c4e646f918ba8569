# ------------------------------------------------------------------------------
# plot_read.py    Plot of one march read cycle
# ------------------------------------------------------------------------------
import argparse
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

from linetag import march, pattern, rawfile

NS = 1e-9
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "linetag.limits.toml"


# A signoff run writes each corner's files into a folder named after the corner.
def run_corner(raw, limits=LIMITS):
    corners = {corner["name"] for corner in tomllib.loads(Path(limits).read_text())["corner"]}
    name = Path(raw).resolve().parent.name
    if name not in corners:
        raise ValueError(f"{raw}: folder {name!r} is no corner of {Path(limits).name}")
    return name


def main():
    parser = argparse.ArgumentParser(description="Plot one read cycle of a march run")
    parser.add_argument("raw", help="march.raw of a march run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--cycle", type=int, default=33, help="schedule index of a read cycle")
    parser.add_argument("--column", type=int, default=0)
    parser.add_argument("--netlist", default="extracted array",
                        help="what was simulated, for the title")
    arguments = parser.parse_args()

    cycles = pattern.march()
    cycle = cycles[arguments.cycle]
    if not cycle.enable or cycle.write:
        parser.error(f"cycle {arguments.cycle} is not a read")

    try:
        corner = run_corner(arguments.raw)
    except ValueError as error:
        parser.error(str(error))
    waves = rawfile.read(arguments.raw)
    time = waves["time"]
    start = pattern.edge_time(arguments.cycle) * NS - 0.5 * NS
    stop = start + 4.0 * NS
    window = (time >= start) & (time <= stop)
    shown = (time[window] - pattern.edge_time(arguments.cycle) * NS) / NS

    # Traces
    column = arguments.column
    traces = [
        ("CLK", "v(clk)"),
        ("BDT", "v(xdut.bdt)"),
        (f"WL{cycle.address}", f"v(xdut.wl{cycle.address})"),
        ("SAE", "v(xdut.sae)"),
        (f"BL{column}", march.BITLINES[column]),
        (f"BLB{column}", march.COMPLEMENTS[column]),
        (f"Q{column}", f"v(q{column})"),
    ]
    figure, axes = plot.subplots(figsize=(7, 3.6), dpi=100)
    for label, name in traces:
        axes.plot(shown, np.asarray(waves[name])[window], label=label, linewidth=1.2)
    axes.set_xlabel("time after the CLK source edge (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Read of row {cycle.address}, march at {corner}, {arguments.netlist}")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="center right", fontsize=7, ncol=1)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
