# ------------------------------------------------------------------------------
# energy_post.py    Figures of the energy bench from its raw file
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from linetag import energy, pattern, rawfile  # noqa: E402


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("energy_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        waves = rawfile.read(Path(directory) / "energy.raw")
        result = energy.analyse(waves, pattern.energy())
    except (rawfile.RawFileError, energy.EnergyError, ValueError) as error:
        print(f"energy_post: {error}", file=sys.stderr)
        return 1

    print(f"read_pj = {result.read_pj:.4f}")
    print(f"write_pj = {result.write_pj:.4f}")
    print(f"idle_pj = {result.idle_pj:.4f}")
    print(f"reads = {result.reads:d}")
    print(f"writes = {result.writes:d}")
    print(f"idles = {result.idles:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
