# ------------------------------------------------------------------------------
# timing_post.py    Figures of one timing search from its log
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from linetag import timing  # noqa: E402


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("timing_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        text = (Path(directory) / "run.log").read_text()
        result = timing.outcome(text)
    except (OSError, timing.TimingError) as error:
        print(f"timing_post: {error}", file=sys.stderr)
        return 1

    for name, value in timing.figures(result):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
