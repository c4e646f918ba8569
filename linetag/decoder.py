# ------------------------------------------------------------------------------
# decoder.py    Edge times and wordline pulses of the decoder bench
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from linetag.march import between, crossings

# ------------------------------------------------------------------------------
# Saved vectors
# ------------------------------------------------------------------------------
SUPPLY    = "v(vdd)"
CLOCK     = "v(clk)"
ENABLE    = "v(en)"
WRITE     = "v(we)"
ADDRESS   = [f"v(a{bit})" for bit in range(4)]
CLKI      = "v(clki)"
BDT       = "v(bdt)"
WCE       = "v(wce)"
SAE       = "v(sae)"
DEN       = "v(xdec.den)"
PREDECODE = [f"v(xdec.pa{line})" for line in range(4)] + [f"v(xdec.pb{line})" for line in range(4)]
WORDLINES = [f"v(wl{row})" for row in range(16)]

# "Low" and "risen" for the ordering margins, as a share of the supply
LOW_SHARE = 0.1

NS = 1e-9
PS = 1e-12


class DecoderError(Exception):
    pass


@dataclass
class Cycle:
    edge: float
    end: float
    enable: bool
    write: bool
    address: int


@dataclass
class Result:
    accesses: int
    wl_pulses: int
    wrong_rows: int
    stray_edges: int
    clki_ns: float
    bdt_fall_ns: float
    den_rise_ns: float
    wl_rise_ns: float
    sae_ns: float
    wl_low_ns: float
    den_low_ns: float
    bdt_rise_ns: float
    predecode_ns: float
    den_margin_ps: float
    bdt_wl_ps: float
    wl_bdt_ps: float
    fall_margin_ns: float
    wce_lead_ps: float
    pin_setup_ns: float
    pin_hold_ns: float
    powerup_wl_mv: float

    def figures(self):
        lines = []
        for name, value in vars(self).items():
            if isinstance(value, (int, np.integer)):
                lines.append((name, f"{value:d}"))
            else:
                lines.append((name, f"{value:.4f}"))
        return lines


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def first(instants, start, end, what):
    found = between(instants, start, end)
    if len(found) == 0:
        raise DecoderError(f"{what} between {start / NS:.3f} and {end / NS:.3f} ns")
    return float(found[0])


def level_at(time, values, instant, half):
    return bool(np.interp(instant, time, values) > half)


# ------------------------------------------------------------------------------
# Schedule, read from the pins at each rising clock edge
# ------------------------------------------------------------------------------
def cycles_from_pins(waves, half):
    time = waves["time"]
    edges = crossings(time, waves[CLOCK], half, rising=True)
    if len(edges) == 0:
        raise DecoderError("the clock pin never rises")
    ends = np.append(edges[1:], time[-1])
    cycles = []
    for edge, end in zip(edges, ends):
        address = sum(level_at(time, waves[name], edge, half) << bit
                      for bit, name in enumerate(ADDRESS))
        cycles.append(Cycle(edge=float(edge), end=float(end),
                            enable=level_at(time, waves[ENABLE], edge, half),
                            write=level_at(time, waves[WRITE], edge, half),
                            address=address))
    return cycles


def _name(index, cycle):
    if not cycle.enable:
        return f"cycle {index} (EN low)"
    return f"cycle {index} ({'write' if cycle.write else 'read'} row {cycle.address})"


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------
def analyse(waves, vdd):
    if not vdd > 0:
        raise DecoderError(f"a supply of {vdd} V sets no threshold")
    half = vdd / 2
    low = LOW_SHARE * vdd
    time = waves["time"]
    cycles = cycles_from_pins(waves, half)
    if not any(cycle.enable for cycle in cycles):
        raise DecoderError("the schedule has no enabled access")

    def edges(name, level, rising):
        return crossings(time, waves[name], level, rising)

    clock_falls = edges(CLOCK, half, False)
    clki_rises = edges(CLKI, half, True)
    bdt_falls, bdt_rises = edges(BDT, half, False), edges(BDT, half, True)
    den_rises, den_falls = edges(DEN, half, True), edges(DEN, half, False)
    den_lows = edges(DEN, low, False)
    sae_rises = edges(SAE, half, True)
    wce_rises = edges(WCE, half, True)
    wl_rises = [edges(name, half, True) for name in WORDLINES]
    wl_starts = [edges(name, low, True) for name in WORDLINES]
    wl_falls = [edges(name, half, False) for name in WORDLINES]
    wl_lows = [edges(name, low, False) for name in WORDLINES]
    predecode = [np.concatenate([edges(name, half, True), edges(name, half, False)])
                 for name in PREDECODE]
    pins = [ENABLE, WRITE] + ADDRESS
    pin_moves = [np.concatenate([edges(name, half, True), edges(name, half, False)])
                 for name in pins]

    times = {key: [] for key in ("clki", "bdt_fall", "den_rise", "wl_rise", "sae",
                                 "wl_low", "den_low", "bdt_rise", "predecode")}
    margins = {key: [] for key in ("den", "bdt_wl", "wl_bdt", "fall", "wce", "setup", "hold")}
    counts = {"accesses": 0, "pulses": 0, "wrong": 0, "stray": 0}
    failures = []

    for index, cycle in enumerate(cycles):
        start, end, edge = cycle.edge, cycle.end, cycle.edge
        name = _name(index, cycle)
        pulses = [len(between(rises, start, end)) for rises in wl_rises]

        if not cycle.enable:
            counts["wrong"] += sum(pulses)
            counts["stray"] += (len(between(bdt_falls, start, end))
                                + len(between(den_rises, start, end))
                                + len(between(sae_rises, start, end)))
            continue

        counts["accesses"] += 1
        counts["pulses"] += sum(pulses)
        counts["wrong"] += sum(count for row, count in enumerate(pulses) if row != cycle.address)
        if cycle.write:
            counts["stray"] += len(between(sae_rises, start, end))

        try:
            row = cycle.address
            opened = max([fall for fall in clock_falls if fall < edge], default=float(time[0]))
            clock_fall = first(clock_falls, edge, end, f"{name}: no clock fall")
            clki = first(clki_rises, edge, end, f"{name}: no clki rise")
            bdt_fall = first(bdt_falls, edge, end, f"{name}: no BDT fall")
            den_rise = first(den_rises, edge, end, f"{name}: no DEN rise")
            wl_start = first(wl_starts[row], edge, end, f"{name}: no rise on wl{row}")
            wl_rise = first(wl_rises[row], edge, end, f"{name}: no rise on wl{row}")
            wl_low = first(wl_falls[row], wl_rise, end, f"{name}: wl{row} never falls")
            wl_floor = first(wl_lows[row], wl_rise, end, f"{name}: wl{row} never low")
            den_low = first(den_falls, den_rise, end, f"{name}: DEN never falls")
            den_floor = first(den_lows, den_rise, end, f"{name}: DEN never low")
            bdt_rise = first(bdt_rises, bdt_fall, end, f"{name}: BDT never rises")
            settled = max([float(moves.max()) for moves in
                           (between(line, opened, den_rise) for line in predecode) if len(moves)],
                          default=opened)
            sae = None
            if not cycle.write:
                sae = first(sae_rises, edge, end, f"{name}: no SAE rise")
        except DecoderError as error:
            failures.append(str(error))
            continue

        for key, instant in (("clki", clki), ("bdt_fall", bdt_fall), ("den_rise", den_rise),
                             ("wl_rise", wl_rise), ("wl_low", wl_low), ("den_low", den_low),
                             ("bdt_rise", bdt_rise), ("predecode", settled), ("sae", sae)):
            if instant is not None:
                times[key].append(instant - edge)
        margins["den"].append(den_rise - settled)
        margins["bdt_wl"].append(wl_start - bdt_fall)
        margins["wl_bdt"].append(bdt_rise - wl_floor)
        margins["fall"].append(clock_fall - max(wl_floor, den_floor))

        # WCE lead, on every read whose WCE rose since the last edge
        if not cycle.write:
            earlier = cycles[index - 1].edge if index > 0 else float(time[0])
            leading = between(wce_rises, earlier, bdt_fall)
            lagging = between(wce_rises, bdt_fall, end)
            if len(leading):
                margins["wce"].append(bdt_fall - leading[-1])
            elif len(lagging):
                margins["wce"].append(bdt_fall - lagging[0])
            elif index > 0 and cycles[index - 1].enable and cycles[index - 1].write:
                failures.append(f"{name}: WCE never rises after the write")

        # Input window at the pins
        for moves in pin_moves:
            before = between(moves, opened, edge)
            after = between(moves, edge, clock_fall)
            if len(before):
                margins["setup"].append(edge - before.max())
            if len(after):
                margins["hold"].append(after.min() - edge)

    if not margins["wce"] and not failures:
        failures.append("no read has a WCE rise, so the WCE lead is not measured")
    if not times["sae"] and not failures:
        failures.append("no enabled read, so SAE is not timed")
    if not margins["setup"] or not margins["hold"]:
        failures.append("no input pin moves around an enabled edge")
    if failures:
        raise DecoderError("; ".join(failures))

    before_first = time < cycles[0].edge
    powerup = max(float(waves[name][before_first].max()) for name in WORDLINES)

    return Result(
        accesses=counts["accesses"],
        wl_pulses=counts["pulses"],
        wrong_rows=counts["wrong"],
        stray_edges=counts["stray"],
        clki_ns=max(times["clki"]) / NS,
        bdt_fall_ns=max(times["bdt_fall"]) / NS,
        den_rise_ns=max(times["den_rise"]) / NS,
        wl_rise_ns=max(times["wl_rise"]) / NS,
        sae_ns=max(times["sae"]) / NS,
        wl_low_ns=max(times["wl_low"]) / NS,
        den_low_ns=max(times["den_low"]) / NS,
        bdt_rise_ns=max(times["bdt_rise"]) / NS,
        predecode_ns=max(times["predecode"]) / NS,
        den_margin_ps=min(margins["den"]) / PS,
        bdt_wl_ps=min(margins["bdt_wl"]) / PS,
        wl_bdt_ps=min(margins["wl_bdt"]) / PS,
        fall_margin_ns=min(margins["fall"]) / NS,
        wce_lead_ps=min(margins["wce"]) / PS,
        pin_setup_ns=min(margins["setup"]) / NS,
        pin_hold_ns=min(margins["hold"]) / NS,
        powerup_wl_mv=powerup * 1e3,
    )
