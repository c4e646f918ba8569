# ------------------------------------------------------------------------------
# snm.py    Read static noise margin from butterfly curves
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

MINIMUM_POINTS = 10


class CurveError(ValueError):
    pass


def load_curve(path):
    """Read a wrdata file of one DC sweep: forced node in the first column, the opposite node in the second."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise CurveError(f"{path}: empty")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise CurveError(f"{path}:{number}: expected two columns, found {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    curve = np.array(rows)
    check_curve(curve, str(path))
    return curve


def check_curve(curve, name="curve"):
    curve = np.asarray(curve, dtype=float)
    if curve.ndim != 2 or curve.shape[1] != 2:
        raise CurveError(f"{name}: expected rows of two values")
    if len(curve) < MINIMUM_POINTS:
        raise CurveError(f"{name}: {len(curve)} points, fewer than {MINIMUM_POINTS}")
    if not np.all(np.isfinite(curve)):
        raise CurveError(f"{name}: holds a value that is not finite")
    if not np.all(np.diff(curve[:, 0]) > 0):
        raise CurveError(f"{name}: the forced voltage does not rise at every step")
    return curve


# ------------------------------------------------------------------------------
# Largest squares
# ------------------------------------------------------------------------------
def lobes(forward, backward, points=4001):
    """Side of the largest square in each lobe, in volts.

    forward holds (q, qb) with q forced and backward (qb, q) with qb forced. Both curves are rotated by 45
    degrees, and a square's diagonal then lies along the new vertical axis, so its side is the largest gap
    between the curves over 1/sqrt(2). The lobes are divided by the line q = qb. The first value is the
    lobe with qb high, the second the one with q high, and a lobe that the curves do not enclose gives
    zero or less.
    """
    forward = check_curve(forward, "forward curve")
    backward = check_curve(backward, "backward curve")
    supply = max(forward[-1, 0], backward[-1, 0])
    for name, curve in (("forward", forward), ("backward", backward)):
        if curve[0, 0] > 0.01 * supply or curve[-1, 0] < 0.99 * supply:
            raise CurveError(f"the {name} sweep covers {curve[0, 0]:.3g} V to {curve[-1, 0]:.3g} V, not 0 V to {supply:.3g} V")
    mirrored = backward[:, ::-1]

    def rotated(curve):
        along = (curve[:, 0] - curve[:, 1]) / math.sqrt(2)
        across = (curve[:, 0] + curve[:, 1]) / math.sqrt(2)
        order = np.argsort(along)
        return along[order], across[order]

    along_one, across_one = rotated(forward)
    along_two, across_two = rotated(mirrored)
    start, stop = max(along_one[0], along_two[0]), min(along_one[-1], along_two[-1])
    if not stop > start:
        raise CurveError("the two curves share no range")
    grid = np.linspace(start, stop, points)
    gap = np.interp(grid, along_one, across_one) - np.interp(grid, along_two, across_two)
    upper = grid < 0
    lower = grid > 0
    qb_high = np.max(gap[upper]) / math.sqrt(2) if upper.any() else 0.0
    q_high = np.max(-gap[lower]) / math.sqrt(2) if lower.any() else 0.0
    return qb_high, q_high


def read_snm(forward, backward):
    """Read static noise margin in volts, the smaller lobe's square."""
    return min(lobes(forward, backward))
