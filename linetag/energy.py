# ------------------------------------------------------------------------------
# energy.py    Supply energy of each cycle of the energy bench
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from linetag import pattern
from linetag.march import crossings, expected_words

CLOCK   = "v(clk)"
SUPPLY  = "v(vdd)"
CURRENT = "i(vdd_macro)"

NS = 1e-9
PJ = 1e-12


class EnergyError(Exception):
    pass


@dataclass
class Result:
    read_pj: float
    write_pj: float
    idle_pj: float
    reads: int
    writes: int
    idles: int


def integral(time, values, start, end):
    if start < time[0] or end > time[-1]:
        raise EnergyError(f"window {start / NS:.2f} to {end / NS:.2f} ns lies outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    levels = np.concatenate([[np.interp(start, time, values)], values[inside],
                             [np.interp(end, time, values)]])
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)))


# A write counts where it flips every cell of its row, a read where it flips
# every bit of Q, and an idle cycle where the cycle before it was idle too, so
# that no input moves in it.
def kinds(cycles):
    found = []
    stored = {}
    last_read = None
    for index, (cycle, word) in enumerate(zip(cycles, expected_words(cycles))):
        kind = None
        if cycle.enable and cycle.write:
            if cycle.address in stored and cycle.data == pattern.inverse(stored[cycle.address]):
                kind = "write"
            stored[cycle.address] = cycle.data
        elif cycle.enable:
            if last_read is not None and word == pattern.inverse(last_read):
                kind = "read"
            last_read = word
        elif index > 0 and not cycles[index - 1].enable and cycles[index - 1] == cycle:
            kind = "idle"
        found.append(kind)
    return found


def analyse(waves, cycles):
    time = waves["time"]
    supply = waves[SUPPLY]
    power = -waves[CURRENT] * supply
    edges = crossings(time, waves[CLOCK], supply[-1] / 2, rising=True)
    if len(edges) != len(cycles):
        raise EnergyError(f"{len(edges)} rising clock edges for {len(cycles)} cycles")

    energies = {"read": [], "write": [], "idle": []}
    for index, kind in enumerate(kinds(cycles)):
        if kind is None:
            continue
        start = (pattern.edge_time(index) - pattern.ENERGY_OFFSET) * NS
        energies[kind].append(integral(time, power, start, start + pattern.PERIOD * NS))

    empty = [kind for kind, values in energies.items() if not values]
    if empty:
        raise EnergyError(f"the schedule has no counted {' or '.join(empty)} cycle")
    return Result(np.mean(energies["read"]) / PJ, np.mean(energies["write"]) / PJ,
                  np.mean(energies["idle"]) / PJ, len(energies["read"]),
                  len(energies["write"]), len(energies["idle"]))
