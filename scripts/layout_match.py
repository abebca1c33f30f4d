"""Matching figures of the drawn core, from Magic's flat extraction and from the extracted netlist."""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

QUOTED = re.compile(r'"([^"]*)"')
UNITS = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)[a-zA-Z]*$")


# MAGIC EXTRACTION
class Device:
    def __init__(self, model, x, y, params, nets):
        self.model, self.x, self.y, self.params, self.nets = model, x, y, params, nets

    @property
    def terminals(self):
        """Nets after the substrate and the gate, body or top plate."""
        return self.nets[2:]


def read_devices(path):
    """Devices of a Magic .ext file, with their place and sizes in um."""
    text = Path(path).read_text()
    micron = None
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("scale "):
            fields = line.split()
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: scale line without three numbers")
            # Magic's length unit is given in units of 1e-8 um
            micron = float(fields[3]) * 1e-8
        if not line.startswith("device "):
            continue
        if micron is None:
            raise ValueError(f"{path}:{number}: device before the scale line")
        head = line.split('"', 1)[0].split()
        nets = QUOTED.findall(line)
        if len(head) < 7 or len(nets) < 3:
            raise ValueError(f"{path}:{number}: unreadable device line")
        try:
            x, y = (int(head[3]) + int(head[5])) / 2, (int(head[4]) + int(head[6])) / 2
        except ValueError as error:
            raise ValueError(f"{path}:{number}: unreadable device place") from error
        params = {}
        for token in head[7:]:
            key, _, value = token.partition("=")
            if not value:
                raise ValueError(f"{path}:{number}: unreadable parameter {token}")
            params[key] = float(value) * micron
        devices.append(Device(head[2], x * micron, y * micron, params, nets))
    if micron is None:
        raise ValueError(f"{path}: no scale line, not a Magic extraction")
    if not devices:
        raise ValueError(f"{path}: no devices")
    return devices


def select(devices, model, **sizes):
    """Devices of one model whose sizes (um) match within 0.5%. Magic extracts a drawn
    res_high_po unit about 0.16 um short."""
    return [d for d in devices if d.model == model
            and all(abs(d.params.get(key, math.nan) - value) < 0.005 * value for key, value in sizes.items())]


def centroid(group):
    return (sum(d.x for d in group) / len(group), sum(d.y for d in group) / len(group))


def centroid_offset(first, second):
    """Distance between the centroids of two groups, in um."""
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    return math.hypot(x1 - x2, y1 - y2)


def capacitor_sides(devices, ground="vss"):
    """Active units by top-plate net; units with a grounded or shorted plate are dummies."""
    sides = defaultdict(list)
    for d in devices:
        top, bottom = d.nets[1], d.nets[2]
        if top != bottom and ground not in (top, bottom):
            sides[top].append(d)
    return two_groups(sides, "capacitor")


def gate_sides(devices):
    """Fingers by gate net; a finger whose gate is on its own source or drain is a dummy."""
    sides = defaultdict(list)
    for d in devices:
        if d.nets[1] not in d.terminals:
            sides[d.nets[1]].append(d)
    return two_groups(sides, "pair")


def resistor_chains(devices, ends, ground="vss"):
    """The two chains that start on the two end nets, as units joined end to end; units with an
    end on ground are dummies, and a chain that reaches both end nets belongs to something else."""
    units = [d for d in devices if ground not in d.terminals]
    parent = list(range(len(units)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    by_net = defaultdict(list)
    for index, d in enumerate(units):
        for net in d.terminals:
            by_net[net].append(index)
    for net, members in by_net.items():
        if net in ends:
            continue
        for index in members[1:]:
            parent[root(index)] = root(members[0])
    chains = defaultdict(list)
    for index, d in enumerate(units):
        chains[root(index)].append(d)
    found = {}
    for chain in chains.values():
        nets = {net for d in chain for net in d.terminals}
        touched = [net for net in ends if net in nets]
        if len(touched) == 1:
            if touched[0] in found:
                raise ValueError(f"resistor: two chains start on {touched[0]}")
            found[touched[0]] = chain
    return two_groups(found, "resistor")


def two_groups(groups, what):
    if len(groups) != 2:
        raise ValueError(f"{what}: {len(groups)} groups where two are drawn")
    first, second = groups.values()
    if len(first) != len(second):
        raise ValueError(f"{what}: {len(first)} units against {len(second)}")
    return list(groups.values())


def mirror_groups(devices, supply="vdd"):
    """Unit sources by drain net, and the diode group (drain on gate) apart; dummies are all on supply."""
    groups = defaultdict(list)
    diodes = []
    for d in devices:
        gate, source, drain = d.nets[1], *d.terminals[:2]
        if gate == supply and source == supply and drain == supply:
            continue
        if drain == supply:
            source, drain = drain, source
        if drain == gate:
            diodes.append(d)
        else:
            groups[drain].append(d)
    if not diodes:
        raise ValueError("mirror: no diode group")
    return diodes, sorted(groups.values(), key=len)


# EXTRACTED NETLIST
def value(text):
    match = VALUE.match(text.lower())
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * UNITS[match.group(2)]


def read_capacitors(path):
    """Capacitance between each pair of nets of a SPICE netlist (F), pairs as sorted tuples."""
    pairs = defaultdict(float)
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line[:1] not in "Cc" or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"{path}:{number}: capacitor without a value")
        first, second = fields[1], fields[2]
        if first != second:
            pairs[tuple(sorted((first, second)))] += value(fields[3])
    if not pairs:
        raise ValueError(f"{path}: no capacitors")
    return pairs


def coupling(pairs, first, second):
    return pairs.get(tuple(sorted((first, second))), 0.0)


def total(pairs, net):
    found = [c for pair, c in pairs.items() if net in pair]
    if not found:
        raise ValueError(f"no capacitance on {net}")
    return sum(found)


def imbalance(pairs, first, second):
    """|C(first) - C(second)| over their mean."""
    a, b = total(pairs, first), total(pairs, second)
    return abs(a - b) / ((a + b) / 2)


def worst_coupling(pairs, aggressors, victims):
    """The largest coupling from any aggressor to any victim, with the two nets."""
    return max((coupling(pairs, a, v), a, v) for a in aggressors for v in victims)


# FIGURES
CINT = dict(w=38.9, l=38.9)
PAIR = dict(w=12.5, l=4)
RESISTOR = "sky130_fd_pr__res_high_po_0p35"
RIN = dict(l=99.4)
RDAC = dict(l=100.4)
TRIM_UNIT = dict(w=1, l=8)
PHASES = ("p1", "p1b", "p2", "p2b", "p2b1", "p2b1b", "p2b0", "p2b0b", "rst", "rstb")


def figures(ext, netlist):
    devices = read_devices(ext)
    result = {
        "cint_offset_um": centroid_offset(*capacitor_sides(select(devices, "sky130_fd_pr__cap_mim_m3_1", **CINT))),
        "pair_offset_um": centroid_offset(*gate_sides(select(devices, "sky130_fd_pr__pfet_01v8_lvt", **PAIR))),
        "rin_offset_um": centroid_offset(*resistor_chains(select(devices, RESISTOR, **RIN), ("inp", "inn"))),
        "rdac_offset_um": centroid_offset(*resistor_chains(select(devices, RESISTOR, **RDAC), ("vrefp", "vrefn"))),
    }
    diodes, units = mirror_groups(select(devices, "sky130_fd_pr__pfet_01v8_lvt", **TRIM_UNIT))
    result["trim_offset_um"] = max(centroid_offset(diodes, group) for group in units if len(group) > 1)
    pairs = read_capacitors(netlist)
    result["vg_imbalance_pct"] = 100 * imbalance(pairs, "vgp", "vgn")
    result["phase_to_vg_ff"] = 1e15 * worst_coupling(pairs, PHASES, ("vgp", "vgn"))[0]
    result["dac_to_x1_ff"] = 1e15 * max(abs(coupling(pairs, node, "x1p") - coupling(pairs, node, "x1n"))
                                        for node in ("da", "db"))
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("ext", help="Magic's flat extraction of the core")
    parser.add_argument("netlist", help="the extracted netlist with parasitic capacitance")
    args = parser.parse_args()
    for name, number in figures(args.ext, args.netlist).items():
        print(f"{name} = {number:.4g}")


if __name__ == "__main__":
    sys.exit(main())
