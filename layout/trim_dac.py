"""Layout of trim_dac, the offset-trim DAC of opamp1."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import geometry  # noqa: E402

PORTS = "trim5 trim4 trim3 trim2 trim1 trim0 vrefp vrefn outp outn fbin fbout ib vdd vss".split()

GAP = 1.2            # between device outlines in a row
STRAP = 0.2          # met2 strap width
STRAP_PITCH = 0.55   # closest straps of two nets
TRACK = 0.3          # met3 track width
TRACK_PITCH = 0.9
MARGIN = 1.2         # row edge to the nearest track
SPINE_PITCH = 0.6
EDGE = 0.8           # length of a port pad at the left edge

# DEVICES
# Each entry: instance name, device cell and the nets of its pins. Strips are
# taken left to right as s, d, s, d ...; g is the gate and b the body ring.

NMOS_ROW = [
    ("xmnd", "trim_dac_nmirror", dict(s="vss", d="ib", g="ib", b="vss")),
    ("xmnm", "trim_dac_nbias", dict(s="vss", d="pbias", g="ib", b="vss")),
    ("xmn1", "trim_dac_nload", dict(s="vss", d="mir", g="mir", b="vss")),
    ("xmn2", "trim_dac_nload", dict(s="vss", d="gate", g="mir", b="vss")),
    ("xmf", "trim_dac_nfollow", dict(s="fbout", d="pcas", g="gate", b="vss")),
    ("xsb0", "trim_dac_nsw1", dict(s="sel", d="c0", g="trim0", b="vss")),
    ("xsb1", "trim_dac_nsw1", dict(s="sel", d="c1", g="trim1", b="vss")),
    ("xsb2", "trim_dac_nsw1", dict(s="sel", d="c2", g="trim2", b="vss")),
    ("xsb3", "trim_dac_nsw2", dict(s="sel", d="c3", g="trim3", b="vss")),
    ("xsb4", "trim_dac_nsw4", dict(s="sel", d="c4", g="trim4", b="vss")),
    ("xsp", "trim_dac_nsw4", dict(s="outp", d="sel", g="sgnb", b="vss")),
    ("xsn", "trim_dac_nsw4", dict(s="outn", d="sel", g="trim5", b="vss")),
    ("xmsgn", "trim_dac_nsw1", dict(s="vss", d="sgnb", g="trim5", b="vss")),
]

PMOS_ROW = [
    ("xmpd", "trim_dac_pbias", dict(s="vdd", d="pbias", g="pbias", b="vdd")),
    ("xmpt", "trim_dac_pbias", dict(s="vdd", d="tail", g="pbias", b="vdd")),
    ("xmp1", "trim_dac_pin", dict(s="tail", d="mir", g="tap1", b="vdd")),
    ("xmp2", "trim_dac_pin", dict(s="tail", d="gate", g="fbin", b="vdd")),
    ("xmrc", "trim_dac_pcas", dict(s="pgate", d="pcas", g="pcas", b="vdd")),
    ("xmc4", "trim_dac_pcas", dict(s="d4", d="c4", g="pcas", b="vdd")),
    ("xmc3", "trim_dac_pc3", dict(s="d3", d="c3", g="pcas", b="vdd")),
    ("xmc2", "trim_dac_pc2", dict(s="d2", d="c2", g="pcas", b="vdd")),
    ("xmc1", "trim_dac_pc1", dict(s="d1", d="c1", g="pcas", b="vdd")),
    ("xmc0", "trim_dac_pc0", dict(s="d0", d="c0", g="pcas", b="vdd")),
    ("xsd0", "trim_dac_psw1", dict(s="vss", d="c0", g="trim0", b="vdd")),
    ("xsd1", "trim_dac_psw1", dict(s="vss", d="c1", g="trim1", b="vdd")),
    ("xsd2", "trim_dac_psw1", dict(s="vss", d="c2", g="trim2", b="vdd")),
    ("xsd3", "trim_dac_psw2", dict(s="vss", d="c3", g="trim3", b="vdd")),
    ("xsd4", "trim_dac_psw4", dict(s="vss", d="c4", g="trim4", b="vdd")),
    ("xmsgp", "trim_dac_psw2", dict(s="vdd", d="sgnb", g="trim5", b="vdd")),
]

# UNIT ARRAY
# Four columns of twelve units inside a ring of dummies. Units of one group sit
# in pairs point-symmetric about the centre, so every group shares the centroid
# of the sixteen diodes; xmu0 has a dummy as its partner.
COLUMNS, ROWS = 4, 12
GROUPS = [("u4", 8), ("r", 8), ("u3", 4), ("u2", 2), ("u1", 1)]
UNIT_NETS = {"r": "pgate", "u0": "d0", "u1": "d1", "u2": "d2", "u3": "d3", "u4": "d4"}
UNIT_TRACKS = {"vdd": -3.0, "pgate": -2.2, "d0": -1.2, "d1": -0.4, "d2": 0.4, "d3": 1.2, "d4": 2.0}


def snap(value):
    return round(value * 200) / 200


class Pin:
    def __init__(self, net, x, y, layer, up):
        self.net, self.x, self.y, self.layer, self.up = net, snap(x), snap(y), layer, up

    def moved(self, dx, dy):
        return Pin(self.net, self.x + dx, self.y + dy, self.layer, self.up)


def outline(cell):
    box = cell.bbox()
    dbu = geometry.DBU
    return box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu


def ring_top(cell):
    """Centre line of the top edge of a device's guard ring, and the ring's left end."""
    x0, y0, x1, y1 = max(geometry.shapes_on(cell, "li"), key=lambda b: b[3])
    return (y0 + y1) / 2, x0


def unit_map(pitch_x, pitch_y):
    """Interior slot (column, row) -> group, point-symmetric about the centre."""
    slots = [(c, r) for c in range(COLUMNS) for r in range(ROWS)]
    pairs = []
    for c, r in slots:
        partner = (COLUMNS - 1 - c, ROWS - 1 - r)
        if (c, r) < partner:
            distance = math.hypot((c - (COLUMNS - 1) / 2) * pitch_x, (r - (ROWS - 1) / 2) * pitch_y)
            pairs.append((distance, (c, r), partner))
    pairs.sort()
    assignment = {}
    _, first, partner = pairs[0]
    assignment[first], assignment[partner] = "u0", "dummy"
    rest = pairs[1:]
    counts = {name: 0 for name, _ in GROUPS}
    for rank, (_, slot, partner) in enumerate(rest):
        # spread each group evenly over the distance ranks
        name = max((n for n, total in GROUPS if counts[n] < total),
                   key=lambda n: dict(GROUPS)[n] * (rank + 1) / len(rest) - counts[n])
        counts[name] += 1
        assignment[slot] = assignment[partner] = name
    return assignment


# ROWS OF DEVICES

def mos_row(layout, devices, entries, name, pmos):
    row = layout.create_cell(name)
    pins = []
    x = 0.0
    spans = []
    for instance, device, nets in entries:
        cell = devices[device]
        x0, y0, x1, y1 = outline(cell)
        cx = x - x0
        geometry.place(row, cell, cx, 0)
        spans.append((x, y0, x + x1 - x0, y1))
        x += x1 - x0 + GAP

        metal = geometry.shapes_on(cell, "met1")
        strips = sorted((b for b in metal if b[1] < 0 < b[3]), key=lambda b: b[0])
        gates = sorted((b for b in metal if b[1] >= 0), key=lambda b: b[0])
        for index, (sx0, sy0, sx1, sy1) in enumerate(strips):
            net = nets["s"] if index % 2 == 0 else nets["d"]
            pins.append(Pin(net, cx + (sx0 + sx1) / 2, (sy0 + sy1) / 2, "met1", False))
        gx0, gy0, _, gy1 = gates[0]
        gx1 = gates[-1][2]
        if len(gates) > 1:
            geometry.rect(row, "met1", cx + gx0, gy0, cx + gx1, gy1)
        pins.append(Pin(nets["g"], cx + (gates[0][0] + gates[0][2]) / 2, (gy0 + gy1) / 2, "met1", True))
        ry, rx = ring_top(cell)
        pins.append(Pin(nets["b"], cx + rx + 0.4, ry, "li", True))

    if pmos:
        geometry.rect(row, "nwell", spans[0][0], min(s[1] for s in spans),
                      spans[-1][2], max(s[3] for s in spans))
    return row, pins


def resistor_string(row, cell, cx, segments_per_unit, taps):
    """Joins a resistor cell's segments in series; taps maps a net to a position in units."""
    metal = geometry.shapes_on(cell, "met1")
    top = sorted((b for b in metal if b[1] > 0), key=lambda b: b[0])
    bottom = sorted((b for b in metal if b[3] < 0), key=lambda b: b[0])
    count = len(top)
    for index in range(count - 1):
        pads = bottom if index % 2 == 0 else top
        x0, y0, _, y1 = pads[index]
        geometry.rect(row, "met1", cx + x0, y0, cx + pads[index + 1][2], y1)

    pins = []
    for net, unit in taps.items():
        position = unit * segments_per_unit
        if position == 0 or position == count:
            pad = top[0] if position == 0 else top[-1]
            pins.append(Pin(net, cx + (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2, "met1", True))
        else:
            # an inner node sits on a bottom jumper; its strap climbs over the string
            left, right = bottom[position - 1], bottom[position]
            pins.append(Pin(net, cx + (left[2] + right[0]) / 2, (left[1] + left[3]) / 2, "met1", True))
    ry, _ = ring_top(cell)
    pins.append(Pin("vss", cx + (top[2][0] + top[2][2]) / 2, ry, "li", True))
    return pins


def resistor_row(layout, devices):
    row = layout.create_cell("trim_dac_resistors")
    pins = []
    x = 0.0
    for device, per_unit, taps in (("trim_dac_rd", 15, {"vrefp": 0, "tap1": 3, "vrefn": 4}),
                                   ("trim_dac_rt", 10, {"fbout": 0, "vrefn": 5})):
        cell = devices[device]
        x0, _, x1, _ = outline(cell)
        cx = x - x0
        geometry.place(row, cell, cx, 0)
        pins += resistor_string(row, cell, cx, per_unit, taps)
        x += x1 - x0 + 2 * GAP
    return row, pins


def unit_array(layout, devices):
    row = layout.create_cell("trim_dac_array")
    unit = devices["trim_dac_unit"]
    _, y0, x1, y1 = outline(unit)

    # neighbours share their guard ring edges
    ring = max(geometry.shapes_on(unit, "li"), key=lambda b: b[3])
    ring_width = ring[3] - ring[1]
    pitch_x = snap(ring[2] - ring[0] - ring_width)
    pitch_y = snap(ring[3] + ring[1])
    metal = geometry.shapes_on(unit, "met1")
    strip = max(b[2] for b in metal if b[1] < 0 < b[3])
    bar = min((b for b in metal if b[1] >= 0), key=lambda b: b[1])
    bar_inner, bar_top, bar_middle = bar[2] - 0.08, bar[3], (bar[1] + bar[3]) / 2
    assignment = unit_map(pitch_x, pitch_y)
    bottom, top = y0, (ROWS + 1) * pitch_y + y1
    pins = []

    for c in range(COLUMNS + 2):
        cx = c * pitch_x
        inner = 0 < c <= COLUMNS
        tracks = UNIT_TRACKS if inner else {"vdd": UNIT_TRACKS["vdd"]}
        for net, offset in tracks.items():
            geometry.wire(row, "met2", [(cx + offset, bottom), (cx + offset, top)], STRAP)
            pins.append(Pin(net, cx + offset, bottom, "met2", False))

        # well ties on every ring line
        for r in range(ROWS + 3):
            geometry.via(row, cx + UNIT_TRACKS["vdd"], (r - 0.5) * pitch_y, "li", "met2")

        for r in range(ROWS + 2):
            cy = r * pitch_y
            geometry.place(row, unit, cx, cy)
            group = assignment.get((c - 1, r - 1), "dummy")
            if group == "dummy":
                # source, drain and gate all on vdd
                for sign in (-1, 1):
                    geometry.rect(row, "met1", cx + sign * strip, cy, cx + sign * bar_inner, cy + bar_top)
                geometry.via(row, cx + UNIT_TRACKS["vdd"], cy + bar_middle, "met1", "met2")
                continue
            drain = UNIT_NETS[group]
            geometry.rect(row, "met1", cx - strip, cy - 0.115, cx + UNIT_TRACKS["vdd"], cy + 0.115)
            geometry.via(row, cx + UNIT_TRACKS["vdd"], cy, "met1", "met2")
            geometry.rect(row, "met1", cx + UNIT_TRACKS[drain], cy - 0.115, cx + strip, cy + 0.115)
            geometry.via(row, cx + UNIT_TRACKS[drain], cy, "met1", "met2")
            geometry.via(row, cx + UNIT_TRACKS["pgate"], cy + bar_middle, "met1", "met2")

    # compensation capacitor to the right of the array
    cap = devices["trim_dac_cc"]
    cx0, cy0, _, _ = outline(cap)
    capx = (COLUMNS + 1) * pitch_x + x1 + 3 - cx0
    capy = bottom + 3.0 - cy0
    geometry.place(row, cap, capx, capy)
    drop = capy + cy0 - 1.4
    top_plate = capx - 8.0
    geometry.wire(row, "met4", [(top_plate, capy - 10.0), (top_plate, drop)], 1.0)
    geometry.via(row, top_plate, drop, "met2", "met4")
    bottom_plate = capx + 8.0
    geometry.wire(row, "met3", [(bottom_plate, capy + cy0 + 0.2), (bottom_plate, drop)], 0.5)
    geometry.via(row, bottom_plate, drop, "met2", "met3")
    for net, x in (("gate", top_plate), ("vss", bottom_plate)):
        geometry.wire(row, "met2", [(x, drop), (x, bottom)], STRAP)
        pins.append(Pin(net, x, bottom, "met2", False))
    return row, pins


# ROUTING

def check_straps(pins, where):
    ordered = sorted(pins, key=lambda p: p.x)
    for left, right in zip(ordered, ordered[1:]):
        if left.net != right.net and right.x - left.x < STRAP_PITCH:
            raise RuntimeError(f"{where}: straps of {left.net} and {right.net} at x = {left.x:.3f}, {right.x:.3f}")


def draw(layout, devices_root, labels=True):
    devices = geometry.load_devices(layout, os.path.join(devices_root, "trim_dac"))
    top = layout.create_cell("trim_dac")

    rows = [resistor_row(layout, devices),
            mos_row(layout, devices, NMOS_ROW, "trim_dac_nmos", False),
            mos_row(layout, devices, PMOS_ROW, "trim_dac_pmos", True),
            unit_array(layout, devices)]

    # channel k lies above row k: the lower half takes row k's upward straps,
    # the upper half row k+1's downward ones
    channels = []
    for k in range(len(rows) - 1):
        lower = sorted({p.net for p in rows[k][1] if p.up})
        upper = sorted({p.net for p in rows[k + 1][1] if not p.up})
        channels.append((lower, upper))

    used = {}
    for lower, upper in channels:
        for net in lower + upper:
            used[net] = used.get(net, 0) + 1
    spine_nets = [net for net in PORTS if used.get(net, 0) > 1]
    spine_nets += sorted(net for net in used if net not in PORTS and used[net] > 1)
    spine_x = {net: 1.5 + index * SPINE_PITCH for index, net in enumerate(spine_nets)}
    left = 1.5 + len(spine_nets) * SPINE_PITCH + 1.5

    # stack rows and channels
    y = 0.0
    offsets = []
    tracks = {}
    for k, (cell, pins) in enumerate(rows):
        x0, y0, x1, y1 = outline(cell)
        dy = y - y0
        offsets.append((snap(left - x0), snap(dy)))
        y = snap(y + y1 - y0)
        if k < len(channels):
            lower, upper = channels[k]
            y += MARGIN
            for net in lower:
                tracks[(k, "lower", net)] = y
                y += TRACK_PITCH
            y += MARGIN
            for net in upper:
                tracks[(k, "upper", net)] = y
                y += TRACK_PITCH
            y += MARGIN - TRACK_PITCH

    spans = {}
    for k, (cell, pins) in enumerate(rows):
        dx, dy = offsets[k]
        geometry.place(top, cell, dx, dy)
        placed = [p.moved(dx, dy) for p in pins]
        for up in (True, False):
            group = [p for p in placed if p.up == up]
            channel = k if up else k - 1
            if not group:
                continue
            check_straps(group, f"row {k} {'up' if up else 'down'}")
            for pin in group:
                track = tracks[(channel, "lower" if up else "upper", pin.net)]
                if pin.layer != "met2":
                    geometry.via(top, pin.x, pin.y, pin.layer, "met2")
                geometry.wire(top, "met2", [(pin.x, pin.y), (pin.x, track)], STRAP)
                geometry.via(top, pin.x, track, "met2", "met3")
                span = spans.setdefault((channel, "lower" if up else "upper", pin.net), [pin.x, pin.x])
                span[0], span[1] = min(span[0], pin.x), max(span[1], pin.x)

    # tracks, spines and ports
    pins = {}
    spine_ends = {}
    for (k, side, net), y_track in sorted(tracks.items(), key=lambda item: item[1]):
        x_min, x_max = spans[(k, side, net)]
        if net in spine_x:
            x_min = min(x_min, spine_x[net])
            geometry.via(top, spine_x[net], y_track, "met2", "met3")
            ends = spine_ends.setdefault(net, [y_track, y_track])
            ends[1] = y_track
        if net in PORTS and net not in pins:
            x_min = 0.0
            geometry.rect(top, "met3", 0.0, y_track - 0.25, EDGE, y_track + 0.25)
            pins[net] = ("met3", EDGE / 2, y_track)
        geometry.wire(top, "met3", [(x_min, y_track), (x_max, y_track)], TRACK)
    for net, (y0, y1) in spine_ends.items():
        geometry.wire(top, "met2", [(spine_x[net], y0), (spine_x[net], y1)], STRAP)

    missing = [net for net in PORTS if net not in pins]
    if missing:
        raise RuntimeError(f"ports without a track: {missing}")
    if labels:
        for net, (metal, x, y) in pins.items():
            geometry.label(top, metal, net, x, y)
    return top, pins


def main():
    parser = argparse.ArgumentParser(description="Draws trim_dac.")
    parser.add_argument("--devices", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    layout = geometry.new_layout()
    cell, pins = draw(layout, args.devices)
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    layout.write(args.output)
    box = cell.bbox()
    print(f"trim_dac: {box.width() * geometry.DBU:.2f} x {box.height() * geometry.DBU:.2f} um")
    for net in PORTS:
        metal, x, y = pins[net]
        print(f"  {net:6s} {metal} {x:8.3f} {y:8.3f}")


if __name__ == "__main__":
    main()
