# ------------------------------------------------------------------------------
# column_rc.py    Wire resistance of the column's bitlines and cell nodes
# ------------------------------------------------------------------------------
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Magic names the pieces of a net NET__..., so the net is the part before "__".
PIECE = re.compile(r"__.*$")
WORDLINE = re.compile(r"^wl\d+$")
STORAGE = re.compile(r"^xcell\d+_qb?$")


class ExtractionError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str


@dataclass
class Result:
    bitline_ohm: float
    bitline_cell: str
    trunk_ohm: float
    storage_ohm: float
    storage_net: str
    resistors: int


def net_of(node):
    return PIECE.sub("", node)


def parse(text):
    resistors = []
    devices = []
    body = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            body = True
            continue
        if head == ".ends":
            body = False
            continue
        if not body:
            continue
        if head.startswith("r"):
            try:
                value = float(words[3])
            except (IndexError, ValueError):
                raise ExtractionError(f"line {number}: unreadable resistor: {line.strip()}") from None
            if not value > 0:
                raise ExtractionError(f"line {number}: resistor of {value} ohm")
            resistors.append((words[1], words[2], value))
        elif head.startswith("x"):
            if len(words) < 6:
                raise ExtractionError(f"line {number}: unreadable device: {line.strip()}")
            devices.append(Device(words[0], words[1], words[2], words[3], words[5]))
        elif head.startswith("c") or head.startswith("+"):
            continue
        else:
            raise ExtractionError(f"line {number}: unexpected line: {line.strip()}")
    if not devices:
        raise ExtractionError("no device in the extraction")
    return resistors, devices


# Effective resistance between every pair of nodes of one net, from the
# pseudo-inverse of its conductance matrix.
def effective_resistance(resistors, nodes):
    index = {node: position for position, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, value in resistors:
        if first in index and second in index:
            i, j = index[first], index[second]
            conductance[i, i] += 1 / value
            conductance[j, j] += 1 / value
            conductance[i, j] -= 1 / value
            conductance[j, i] -= 1 / value
    inverse = np.linalg.pinv(conductance)
    diagonal = np.diag(inverse)
    return diagonal[:, None] + diagonal[None, :] - 2 * inverse, index


def net_nodes(resistors, net):
    nodes = {node for first, second, _ in resistors for node in (first, second)
             if net_of(node) == net}
    return sorted(nodes)


def connected(resistors, nodes):
    neighbours = {node: set() for node in nodes}
    for first, second, _ in resistors:
        if first in neighbours and second in neighbours:
            neighbours[first].add(second)
            neighbours[second].add(first)
    seen, stack = {nodes[0]}, [nodes[0]]
    while stack:
        for node in neighbours[stack.pop()] - seen:
            seen.add(node)
            stack.append(node)
    return len(seen) == len(nodes)


# The bitline runs from each cell's access device to the sense amplifier's
# isolation device, and the worst cell is the one farthest away.
def bitline(resistors, devices, net="bl"):
    nodes = net_nodes(resistors, net)
    if not nodes:
        raise ExtractionError(f"no resistor on {net}; the extraction holds no wire resistance")
    if not connected(resistors, nodes):
        raise ExtractionError(f"the resistors of {net} do not form one network")
    resistance, index = effective_resistance(resistors, nodes)

    def terminal(device):
        return next((node for node in (device.drain, device.source) if node in index), None)

    cells = [device for device in devices
             if WORDLINE.match(net_of(device.gate)) and terminal(device)]
    sense = [device for device in devices
             if device.name.lower().startswith("xsense") or "xsense" in net_of(device.gate)]
    sense = [device for device in sense if terminal(device)]
    if not cells or not sense:
        raise ExtractionError(f"{net} has {len(cells)} access devices and {len(sense)} "
                              "sense-amplifier devices on its resistors")
    worst = max(((resistance[index[terminal(cell)], index[terminal(amplifier)]], cell)
                 for cell in cells for amplifier in sense), key=lambda pair: pair[0])

    # Trunk: the wire between the taps, without any device's own tap
    taps = {node for device in devices for node in (device.drain, device.source)}
    trunk = [index[node] for node in nodes if node not in taps]
    return float(worst[0]), net_of(worst[1].gate), float(resistance[np.ix_(trunk, trunk)].max())


# Storage nodes are drawn in li1 inside the cell, so their resistance is the
# largest between any two device terminals on them.
def storage(resistors, devices):
    worst = (0.0, "")
    nets = sorted({net_of(node) for first, second, _ in resistors for node in (first, second)
                   if STORAGE.match(net_of(node))})
    if not nets:
        raise ExtractionError("no resistor on a cell's storage node")
    for net in nets:
        nodes = net_nodes(resistors, net)
        if not connected(resistors, nodes):
            raise ExtractionError(f"the resistors of {net} do not form one network")
        resistance, index = effective_resistance(resistors, nodes)
        terminals = [index[node] for device in devices for node in (device.drain, device.gate,
                                                                    device.source)
                     if node in index]
        if len(terminals) < 2:
            continue
        largest = float(resistance[np.ix_(terminals, terminals)].max())
        if largest > worst[0]:
            worst = (largest, net)
    return worst


def analyse(text):
    resistors, devices = parse(text)
    bitline_ohm, cell, trunk_ohm = bitline(resistors, devices)
    storage_ohm, net = storage(resistors, devices)
    return Result(bitline_ohm, cell, trunk_ohm, storage_ohm, net, len(resistors))


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m linetag.column_rc EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        result = analyse(Path(arguments[0]).read_text())
    except (OSError, ExtractionError) as error:
        print(f"column_rc: {error}", file=sys.stderr)
        return 1
    print(f"resistors = {result.resistors}")
    print(f"bitline_ohm = {result.bitline_ohm:.1f}    worst cell on {result.bitline_cell}")
    print(f"trunk_ohm = {result.trunk_ohm:.1f}")
    print(f"storage_ohm = {result.storage_ohm:.1f}    on {result.storage_net}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
