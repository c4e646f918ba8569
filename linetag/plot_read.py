# ------------------------------------------------------------------------------
# plot_read.py    Plot of one march read cycle
# ------------------------------------------------------------------------------
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

from linetag import pattern, rawfile

NS = 1e-9


def main():
    parser = argparse.ArgumentParser(description="Plot one read cycle of a march run")
    parser.add_argument("raw", help="march.raw of a march run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--cycle", type=int, default=21, help="schedule index of a read cycle")
    parser.add_argument("--column", type=int, default=0)
    parser.add_argument("--netlist", default="extracted column",
                        help="what was simulated, for the title")
    arguments = parser.parse_args()

    cycles = pattern.march()
    cycle = cycles[arguments.cycle]
    if not cycle.enable or cycle.write:
        parser.error(f"cycle {arguments.cycle} is not a read")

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
        (f"BL{column}", f"v(xdut.xarr.xcol{column}.bl)"),
        (f"BLB{column}", f"v(xdut.xarr.xcol{column}.blb)"),
        (f"Q{column}", f"v(q{column})"),
    ]
    figure, axes = plot.subplots(figsize=(7, 3.6), dpi=100)
    for label, name in traces:
        axes.plot(shown, np.asarray(waves[name])[window], label=label, linewidth=1.2)
    axes.set_xlabel("time after the CLK source edge (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Read of row {cycle.address}, march at tt, {arguments.netlist}")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="center right", fontsize=7, ncol=1)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
