# ------------------------------------------------------------------------------
# test_snm.py    Read noise margin from butterfly curves
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from linetag import snm

SUPPLY = 1.8


def step(threshold, width=0.001):
    """An inverter that switches from SUPPLY to 0 over width volts at threshold."""
    forced = np.linspace(0, SUPPLY, 1801)
    response = SUPPLY * np.clip((threshold + width / 2 - forced) / width, 0, 1)
    return np.column_stack([forced, response])


def write(path, curve):
    path.write_text("".join(f" {x:.8e}  {y:.8e} \n" for x, y in curve))
    return path


# ------------------------------------------------------------------------------
# Known squares
# ------------------------------------------------------------------------------
# With step inverters the lobes are rectangles: a by (SUPPLY - b) with qb high,
# and (SUPPLY - a) by b with q high.
def test_symmetric_steps():
    qb_high, q_high = snm.lobes(step(0.9), step(0.9))
    assert qb_high == pytest.approx(0.9, abs=0.003)
    assert q_high == pytest.approx(0.9, abs=0.003)


def test_smaller_lobe_with_q_high():
    qb_high, q_high = snm.lobes(step(0.8), step(0.7))
    assert qb_high == pytest.approx(0.8, abs=0.003)
    assert q_high == pytest.approx(0.7, abs=0.003)
    assert snm.read_snm(step(0.8), step(0.7)) == pytest.approx(0.7, abs=0.003)


def test_smaller_lobe_with_qb_high():
    qb_high, q_high = snm.lobes(step(1.0), step(1.1))
    assert qb_high == pytest.approx(0.7, abs=0.003)
    assert q_high == pytest.approx(0.8, abs=0.003)
    assert snm.read_snm(step(1.0), step(1.1)) == pytest.approx(0.7, abs=0.003)


def test_sloped_inverters():
    # Linear transition from 0.6 V to 1.2 V with gain -3. The largest square in
    # each lobe runs from (0, 1.2) to (0.6, 1.8), and its mirror.
    forced = np.linspace(0, SUPPLY, 1801)
    response = np.clip(SUPPLY - 3 * (forced - 0.6), 0, SUPPLY)
    curve = np.column_stack([forced, response])
    assert snm.read_snm(curve, curve) == pytest.approx(0.6, abs=0.003)


def logistic(threshold):
    forced = np.linspace(0, SUPPLY, 1801)
    return np.column_stack([forced, SUPPLY / (1 + np.exp((forced - threshold) / 0.08))])


def brute_force(forward, backward):
    """Largest square with its lower left corner on the backward curve and its upper right corner under the forward one."""
    best = 0.0
    for y0 in np.linspace(0, SUPPLY, 721):
        x0 = np.interp(y0, backward[:, 0], backward[:, 1])
        low, high = 0.0, SUPPLY
        for _ in range(40):
            side = (low + high) / 2
            fits = y0 + side <= np.interp(x0 + side, forward[:, 0], forward[:, 1])
            low, high = (side, high) if fits else (low, side)
        best = max(best, low)
    return best


@pytest.mark.parametrize("first, second", [(0.8, 0.95), (0.95, 0.8)])
def test_smooth_inverters_against_search(first, second):
    forward, backward = logistic(first), logistic(second)
    qb_high, q_high = snm.lobes(forward, backward)
    assert qb_high == pytest.approx(brute_force(forward, backward), abs=0.004)
    assert q_high == pytest.approx(brute_force(backward, forward), abs=0.004)


def test_lost_lobe_is_not_positive():
    # The backward inverter never pulls q low, so the cell holds only q high.
    forced = np.linspace(0, SUPPLY, 1801)
    stuck = np.column_stack([forced, np.full_like(forced, SUPPLY)])
    qb_high, q_high = snm.lobes(step(0.9), stuck)
    assert qb_high <= 0.003
    assert snm.read_snm(step(0.9), stuck) <= 0.003


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def test_file_round_trip(tmp_path):
    forward = snm.load_curve(write(tmp_path / "forward.txt", step(0.8)))
    backward = snm.load_curve(write(tmp_path / "backward.txt", step(0.7)))
    assert snm.read_snm(forward, backward) == pytest.approx(0.7, abs=0.003)


def test_missing_file(tmp_path):
    with pytest.raises(snm.CurveError, match="no such file"):
        snm.load_curve(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(snm.CurveError, match="empty"):
        snm.load_curve(tmp_path / "empty.txt")


@pytest.mark.parametrize("text, message", [
    ("0 1.8\n0.1 oops\n", "not a number"),
    ("0 1.8 0.2\n", "two columns"),
    ("".join(f"{0.1 * n} 1.8\n" for n in range(5)), "fewer than"),
    ("".join(f"{0.1 * n} {'nan' if n == 3 else 1.8}\n" for n in range(20)), "not finite"),
    ("".join(f"{0.1 * (n % 7)} 1.8\n" for n in range(20)), "does not rise"),
])
def test_garbled_file(tmp_path, text, message):
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(snm.CurveError, match=message):
        snm.load_curve(tmp_path / "garbled.txt")


def test_short_sweep():
    with pytest.raises(snm.CurveError, match="sweep covers"):
        snm.lobes(step(0.9)[:900], step(0.9))
    with pytest.raises(snm.CurveError, match="sweep covers"):
        snm.lobes(step(0.9), step(0.9)[100:])


def test_disjoint_curves():
    forward = step(0.9)
    backward = step(0.9)
    backward[:, 1] += 10
    with pytest.raises(snm.CurveError):
        snm.lobes(forward, backward)
