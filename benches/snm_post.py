#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# snm_post.py    Read noise margin from the snm butterfly files
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from linetag import snm


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        forward = snm.load_curve(folder / "butterfly_q.txt")
        backward = snm.load_curve(folder / "butterfly_qb.txt")
        margin = snm.read_snm(forward, backward)
    except snm.CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {margin * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
