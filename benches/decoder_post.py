# ------------------------------------------------------------------------------
# decoder_post.py    Figures of the decoder bench from its raw file
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from linetag import decoder, rawfile  # noqa: E402

# The ramped supply must end within this share of the corner's value.
SUPPLY_TOLERANCE = 0.02


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("decoder_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        waves = rawfile.read(Path(directory) / "decoder.raw")
        vdd = float(waves[decoder.SUPPLY][-1])
        corner_vdd = os.environ.get("SIGNOFF_VDD")
        if corner_vdd and abs(vdd - float(corner_vdd)) > SUPPLY_TOLERANCE * float(corner_vdd):
            raise decoder.DecoderError(f"supply ends at {vdd:.3f} V, the corner sets "
                                       f"{float(corner_vdd):.3f} V")
        result = decoder.analyse(waves, vdd)
    except (rawfile.RawFileError, decoder.DecoderError, ValueError) as error:
        print(f"decoder_post: {error}", file=sys.stderr)
        return 1

    for name, value in result.figures():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
