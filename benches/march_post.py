# ------------------------------------------------------------------------------
# march_post.py    Figures of the march bench from its raw file
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from linetag import march, pattern, rawfile  # noqa: E402

# The ramped supply must end within this share of the corner's value.
SUPPLY_TOLERANCE = 0.02


def supply(waves, corner_vdd):
    if march.SUPPLY in waves:
        final = float(waves[march.SUPPLY][-1])
        if corner_vdd is not None and abs(final - corner_vdd) > SUPPLY_TOLERANCE * corner_vdd:
            raise march.MarchError(f"supply ends at {final:.3f} V, the corner sets "
                                   f"{corner_vdd:.3f} V")
        return final
    if corner_vdd is None:
        raise march.MarchError("neither v(vdd) nor SIGNOFF_VDD gives the supply")
    return corner_vdd


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("march_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    corner_vdd = os.environ.get("SIGNOFF_VDD")

    try:
        corner_vdd = float(corner_vdd) if corner_vdd else None
        waves = rawfile.read(Path(directory) / "march.raw")
        result = march.analyse(waves, pattern.march(), supply(waves, corner_vdd))
    except (rawfile.RawFileError, march.MarchError, ValueError) as error:
        print(f"march_post: {error}", file=sys.stderr)
        return 1

    for finding in result.findings:
        print(f"march_post: {finding}", file=sys.stderr)
    for name, value in result.figures():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
