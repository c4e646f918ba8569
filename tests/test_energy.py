# ------------------------------------------------------------------------------
# test_energy.py    Tests of the per-cycle energy analysis
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from linetag import energy, pattern  # noqa: E402
from linetag.energy import EnergyError  # noqa: E402

VDD = 1.8

# Charge of each kind of cycle in pC, drawn as a 1 ns pulse after the edge
CHARGE = {"read": 1.5, "write": 2.5, "idle": 0.25}


def waves(cycles, charges=CHARGE, stop=None):
    stop = pattern.stop_time(cycles) if stop is None else stop
    time = np.arange(0.0, stop, 0.005) * 1e-9
    current = np.zeros_like(time)
    clock = np.zeros_like(time)
    for index, cycle in enumerate(cycles):
        edge = pattern.edge_time(index) * 1e-9
        clock[(time >= edge) & (time < edge + pattern.HIGH_TIME * 1e-9)] = VDD
        kind = "idle" if not cycle.enable else "write" if cycle.write else "read"
        pulse = (time >= edge + 0.2e-9) & (time < edge + 1.2e-9)
        current[pulse] -= charges[kind] * 1e-12 / 1e-9
    return {"time": time, energy.CLOCK: clock, energy.SUPPLY: np.full_like(time, VDD),
            energy.CURRENT: current}


def test_kinds_of_the_energy_schedule():
    kinds = energy.kinds(pattern.energy())
    assert kinds.count("read") == 3
    assert kinds.count("write") == 2
    assert kinds.count("idle") == 4
    assert kinds[:3] == [None, "idle", "idle"]


def test_energy_per_cycle():
    cycles = pattern.energy()
    result = energy.analyse(waves(cycles), cycles)
    assert result.read_pj == pytest.approx(1.5 * VDD, rel=0.01)
    assert result.write_pj == pytest.approx(2.5 * VDD, rel=0.01)
    assert result.idle_pj == pytest.approx(0.25 * VDD, rel=0.01)
    assert (result.reads, result.writes, result.idles) == (3, 2, 4)


# Read and write charges swapped, so a swapped label shows.
def test_read_and_write_in_both_orders():
    cycles = pattern.energy()
    swapped = {"read": 2.5, "write": 1.5, "idle": 0.25}
    result = energy.analyse(waves(cycles, swapped), cycles)
    assert result.read_pj == pytest.approx(2.5 * VDD, rel=0.01)
    assert result.write_pj == pytest.approx(1.5 * VDD, rel=0.01)


def test_integral_of_a_known_signal():
    time = np.linspace(0, 10e-9, 1001)
    values = np.full_like(time, 2.0)
    assert energy.integral(time, values, 1.234e-9, 5.0e-9) == pytest.approx(2.0 * 3.766e-9)


def test_a_short_run_fails():
    cycles = pattern.energy()
    with pytest.raises(EnergyError, match="rising clock edges|outside the run"):
        energy.analyse(waves(cycles, stop=100.0), cycles)


def test_a_schedule_without_reads_fails():
    cycles = pattern.energy()[:3] + pattern.energy()[-3:]
    with pytest.raises(EnergyError, match="no counted read or write"):
        energy.analyse(waves(cycles), cycles)
