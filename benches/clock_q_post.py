# ------------------------------------------------------------------------------
# clock_q_post.py    Figures of the clock-to-Q bench from its raw files
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from linetag import clock_q, pattern, rawfile  # noqa: E402


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not directory or not vdd:
        print("clock_q_post: SIGNOFF_DIR or SIGNOFF_VDD is not set", file=sys.stderr)
        return 2

    figures = []
    try:
        vdd = float(vdd)
        for index, load in enumerate(clock_q.LOADS_FF):
            waves = rawfile.read(Path(directory) / f"clock_q{index}.raw")
            result = clock_q.analyse(waves, pattern.clock_q(), vdd)
            figures += [(f"least_{load}ff_ns", f"{result.least_ns:.4f}"),
                        (f"greatest_{load}ff_ns", f"{result.greatest_ns:.4f}"),
                        (f"edges_{load}ff", f"{result.edges:d}")]
            if index == 0:
                clock, data = clock_q.slews(waves, vdd)
                figures += [("clk_slew_ps", f"{clock / clock_q.PS:.1f}"),
                            ("input_slew_ps", f"{data / clock_q.PS:.1f}")]
    except (rawfile.RawFileError, clock_q.ClockQError, ValueError) as error:
        print(f"clock_q_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
