# ------------------------------------------------------------------------------
# march.py    Bit errors and read timing of the march bench
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from linetag import pattern

# ------------------------------------------------------------------------------
# Saved vectors
# ------------------------------------------------------------------------------
CLOCK       = "v(clk)"
SUPPLY      = "v(vdd)"
BDT         = "v(xdut.bdt)"
WCE         = "v(xdut.wce)"
SAE         = "v(xdut.sae)"
OUTPUTS     = [f"v(q{bit})" for bit in range(pattern.WORD_BITS)]
WORDLINES   = [f"v(xdut.wl{row})" for row in range(pattern.ROWS)]
BITLINES    = [f"v(xdut.xcore.xarr_xcol{bit}_bl)" for bit in range(pattern.WORD_BITS)]
COMPLEMENTS = [f"v(xdut.xcore.xarr_xcol{bit}_blb)" for bit in range(pattern.WORD_BITS)]

MINIMUM_BITS = 512
NS           = 1e-9
LOW_SHARE    = 0.1


class MarchError(Exception):
    pass


@dataclass
class Result:
    bit_errors: int = 0
    bits_compared: int = 0
    reads_timed: int = 0
    wordline_pulses_min: int = 0
    wordline_pulses_max: int = 0
    access_ns: float = 0.0
    bitline_split_mv: float = 0.0
    wce_lead_ps: float = 0.0
    bdt_wordline_ps: float = 0.0
    wordline_bdt_ps: float = 0.0
    clk_bdt_ns: float = 0.0
    bdt_wordline_ns: float = 0.0
    wordline_sae_ns: float = 0.0
    sae_q_ns: float = 0.0
    wordline_sae_min_ps: float = 0.0
    findings: list = field(default_factory=list)

    def figures(self):
        return [("bit_errors", f"{self.bit_errors:d}"),
                ("bits_compared", f"{self.bits_compared:d}"),
                ("reads_timed", f"{self.reads_timed:d}"),
                ("wordline_pulses_min", f"{self.wordline_pulses_min:d}"),
                ("wordline_pulses_max", f"{self.wordline_pulses_max:d}"),
                ("access_ns", f"{self.access_ns:.4f}"),
                ("bitline_split_mv", f"{self.bitline_split_mv:.1f}"),
                ("wce_lead_ps", f"{self.wce_lead_ps:.1f}"),
                ("bdt_wordline_ps", f"{self.bdt_wordline_ps:.1f}"),
                ("wordline_bdt_ps", f"{self.wordline_bdt_ps:.1f}"),
                ("clk_bdt_ns", f"{self.clk_bdt_ns:.4f}"),
                ("bdt_wordline_ns", f"{self.bdt_wordline_ns:.4f}"),
                ("wordline_sae_ns", f"{self.wordline_sae_ns:.4f}"),
                ("sae_q_ns", f"{self.sae_q_ns:.4f}"),
                ("wordline_sae_min_ps", f"{self.wordline_sae_min_ps:.1f}")]


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise MarchError(f"no data at {instant / NS:.3f} ns, the run covers "
                         f"{time[0] / NS:.3f} to {time[-1] / NS:.3f} ns")
    return float(np.interp(instant, time, values))


def between(instants, start, end):
    return instants[(instants >= start) & (instants < end)]


def expected_words(cycles):
    stored = {}
    expected = []
    for index, cycle in enumerate(cycles):
        word = None
        if cycle.enable and cycle.write:
            stored[cycle.address] = cycle.data
        elif cycle.enable:
            if cycle.address not in stored:
                raise MarchError(f"cycle {index} reads row {cycle.address} before any write")
            word = stored[cycle.address]
        expected.append(word)
    return expected


def _cycle_name(index, cycle):
    if not cycle.enable:
        return f"cycle {index} (EN low, row {cycle.address})"
    kind = "write" if cycle.write else "read"
    return f"cycle {index} ({kind} row {cycle.address})"


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------
def analyse(waves, cycles, vdd, minimum_bits=MINIMUM_BITS):
    if not vdd > 0:
        raise MarchError(f"supply of {vdd} V cannot set a threshold")
    if not cycles:
        raise MarchError("the schedule is empty")
    half = vdd / 2
    time = waves["time"]
    period = pattern.PERIOD * NS
    sample_delay = pattern.SAMPLE * NS

    edges = crossings(time, waves[CLOCK], half, rising=True)
    if len(edges) != len(cycles):
        raise MarchError(f"{len(edges)} rising clock edges at the pin for "
                         f"{len(cycles)} scheduled cycles")
    bounds = np.append(edges, edges[-1] + period)

    outputs = [waves[name] for name in OUTPUTS]
    output_moves = [np.sort(np.concatenate([crossings(time, output, half, rising=True),
                                            crossings(time, output, half, rising=False)]))
                    for output in outputs]
    wordline_rises = [crossings(time, waves[name], half, rising=True) for name in WORDLINES]
    wordline_lows = [crossings(time, waves[name], LOW_SHARE * vdd, rising=False)
                     for name in WORDLINES]
    wordlines = [waves[name] for name in WORDLINES]
    sae_rises = crossings(time, waves[SAE], half, rising=True)
    bdt_falls = crossings(time, waves[BDT], half, rising=False)
    bdt_rises = crossings(time, waves[BDT], half, rising=True)
    wce_rises = crossings(time, waves[WCE], half, rising=True)
    bitlines = [waves[name] for name in BITLINES]
    complements = [waves[name] for name in COMPLEMENTS]

    result = Result()
    failures = []
    pulse_counts = []
    access_times = []
    splits = []
    leads = []
    precharge_gaps = []
    release_gaps = []
    sense_delays = []
    slowest = None
    last_read = None

    for index, (cycle, word) in enumerate(zip(cycles, expected_words(cycles))):
        start, end = bounds[index], bounds[index + 1]
        sample = start + sample_delay
        name = _cycle_name(index, cycle)

        # Wordlines
        rows = [row for row in range(pattern.ROWS)
                for _ in between(wordline_rises[row], start, end)]
        still_high = [row for row in range(pattern.ROWS)
                      if value_at(time, wordlines[row], sample) > half]
        wanted = [cycle.address] if cycle.enable else []
        if rows != wanted or still_high:
            result.bit_errors += pattern.WORD_BITS
            result.findings.append(f"{name}: wordline pulses on rows {rows}, "
                                   f"high at the sample {still_high}")
        if cycle.enable:
            pulse_counts.append(len(rows))

        # BDT fall ahead of the addressed wordline
        falls = between(bdt_falls, start, end)
        fired = []
        if cycle.enable:
            fired = between(wordline_rises[cycle.address], start, end)
            if len(falls) == 0:
                failures.append(f"{name}: BDT never falls")
            elif len(fired):
                precharge_gaps.append(fired[0] - falls[0])

                # Wordline low ahead of the BDT rise
                lows = between(wordline_lows[cycle.address], fired[0], np.inf)
                restores = between(bdt_rises, falls[0], end)
                if len(lows) == 0:
                    failures.append(f"{name}: wl{cycle.address} never falls low")
                elif len(restores) == 0:
                    failures.append(f"{name}: BDT never rises")
                else:
                    release_gaps.append(restores[0] - lows[0])

        # Held output
        levels = [int(value_at(time, output, sample) > half) for output in outputs]
        if word is None:
            if last_read is not None:
                errors = _compare(levels, last_read)
                result.bits_compared += pattern.WORD_BITS
                result.bit_errors += errors
                if errors:
                    result.findings.append(f"{name}: Q {_word(levels)} moved from "
                                           f"the last read {last_read:04x}")
            continue

        # Read data and access
        last_read = word
        initial = [int(value_at(time, output, start) > half) for output in outputs]
        wrong = 0
        timed = 0
        read_moves = []
        for bit in range(pattern.WORD_BITS):
            expected = (word >> bit) & 1
            missed = levels[bit] != expected
            if initial[bit] != expected:
                moves = between(output_moves[bit], start, sample)
                if len(moves):
                    access_times.append(moves.max() - start)
                    read_moves.append(moves.max())
                    timed += 1
                else:
                    missed = True
            wrong += missed
        result.bits_compared += pattern.WORD_BITS
        result.bit_errors += wrong
        result.reads_timed += timed > 0
        if wrong:
            result.findings.append(f"{name}: Q {_word(levels)} for {word:04x}")

        # Bitline split at sense
        sense = between(sae_rises, start, end)
        if len(sense) == 0:
            failures.append(f"{name}: SAE never rises")
        else:
            for bit in range(pattern.WORD_BITS):
                split = (value_at(time, bitlines[bit], sense[0])
                         - value_at(time, complements[bit], sense[0]))
                splits.append(split if (word >> bit) & 1 else -split)
            if len(fired):
                sense_delays.append(sense[0] - fired[0])

        # Edges of the slowest read
        if read_moves and (slowest is None or max(read_moves) - start > slowest[0]):
            slowest = (max(read_moves) - start, name, start, falls[:1], fired[:1], sense[:1],
                       max(read_moves))

        # WCE lead over BDT
        if len(falls) == 0:
            continue
        earlier = edges[index - 1] if index > 0 else time[0]
        rises = wce_rises[(wce_rises > earlier) & (wce_rises < falls[0])]
        if len(rises) == 0:
            failures.append(f"{name}: WCE has no rise before BDT falls")
            continue
        leads.append(falls[0] - rises[-1])

    # Totals
    if not pulse_counts:
        failures.append("the schedule has no enabled access")
    if result.bits_compared < minimum_bits:
        failures.append(f"{result.bits_compared} bits compared, fewer than {minimum_bits}")
    if not access_times:
        failures.append("no Q transition was timed")
    if not precharge_gaps:
        failures.append("no wordline rise was timed against a BDT fall")
    if not release_gaps:
        failures.append("no BDT rise was timed against a wordline fall")
    if not sense_delays:
        failures.append("no SAE rise was timed against a wordline rise")
    if slowest is not None:
        _, slowest_name, read_start, fall, rise, sense, last_move = slowest
        for found, edge_name in ((fall, "BDT fall"), (rise, "wordline rise"), (sense, "SAE rise")):
            if len(found) == 0:
                failures.append(f"{slowest_name}, the slowest read, has no {edge_name}")
    if failures:
        raise MarchError("; ".join(failures))

    result.wordline_pulses_min = min(pulse_counts)
    result.wordline_pulses_max = max(pulse_counts)
    result.access_ns = max(access_times) / NS
    result.bitline_split_mv = min(splits) * 1e3
    result.wce_lead_ps = min(leads) * 1e12
    result.bdt_wordline_ps = min(precharge_gaps) * 1e12
    result.wordline_bdt_ps = min(release_gaps) * 1e12
    result.wordline_sae_min_ps = min(sense_delays) * 1e12

    # Access breakdown of the slowest read
    result.clk_bdt_ns = (fall[0] - read_start) / NS
    result.bdt_wordline_ns = (rise[0] - fall[0]) / NS
    result.wordline_sae_ns = (sense[0] - rise[0]) / NS
    result.sae_q_ns = (last_move - sense[0]) / NS
    return result


def _compare(levels, word):
    return sum(level != (word >> bit) & 1 for bit, level in enumerate(levels))


def _word(levels):
    return f"{sum(level << bit for bit, level in enumerate(levels)):04x}"
