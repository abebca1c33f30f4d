import argparse
import os

import geometry

PORTS = "inp inn outp outn odp odn trimp trimn ibop1 vdd vss".split()
LEFT_PORTS = {"outp", "odp", "trimp", "ibop1", "vdd"}
BOTTOM_PORTS = {"inp": -1, "inn": 1}   # side of the pair each virtual ground leaves on

GAP = 1.5            # between device outlines in a row
STRAP = 0.14         # met2 strap width
STRAP_PITCH = 0.55   # closest straps of two nets
TRACK = 0.5          # met3 track width, as wide as the via pads
TRACK_PITCH = 0.9
SPINE = 0.3          # met4 spine width
SPINE_PITCH = 1.0
MARGIN = 1.2         # row edge to the nearest track
ROW_GAP = 1.0        # below a row whose channel is above it
CAP_DROP = 2.5       # MIM plate stubs reach this far below the capacitor

# DEVICES
# Each entry: instance name, device cell, the nets of its pins, and an optional flip.
# Transistor pins are named s (left strip), d (right strip), g and b;
# multi-finger cells list their strips and gates in order.

PMOS_ROW_1 = [
    ("xk1", "opamp1_p20", dict(s="vdd", g="cmd", d="tpp", b="vdd")),
    ("xt1", "opamp1_p20", dict(s="vdd", g="pb", d="tpp", b="vdd")),
] + [
    (f"xtail.{index}", "opamp1_p20", dict(s="vdd", g="pb", d="tail", b="vdd")) for index in range(8)
] + [
    ("xt2", "opamp1_p20", dict(s="vdd", g="pb", d="tpn", b="vdd")),
    ("xk2", "opamp1_p20", dict(s="vdd", g="cmd", d="tpn", b="vdd")),
]

PMOS_ROW_2 = [
    ("xcmd", "opamp1_p20", dict(s="vdd", g="cmd", d="cmd", b="vdd")),
    ("xpb.0", "opamp1_p20", dict(s="vdd", g="pb", d="pb", b="vdd")),
    ("xpnc", "opamp1_p20", dict(s="vdd", g="pb", d="ncas", b="vdd")),
    ("xpc1", "opamp1_p20_pc", dict(s="vdd", g="pcas", d="pc1", b="vdd")),
    ("xcp1", "opamp1_pcas", dict(s="tpp", g="pcas", d="o1p", b="vdd")),
    ("xd1", "opamp1_pout", dict(strips=["vdd", "odp", "vdd", "odp", "vdd"], g="o1p", b="vdd")),
    ("xd2", "opamp1_pout", dict(strips=["vdd", "odn", "vdd", "odn", "vdd"], g="o1n", b="vdd")),
    ("xcp2", "opamp1_pcas", dict(s="tpn", g="pcas", d="o1n", b="vdd")),
    ("xpc2", "opamp1_p20_pc", dict(s="pc1", g="pcas", d="pcas", b="vdd")),
    ("xpb.1", "opamp1_p20", dict(s="vdd", g="pb", d="pb", b="vdd")),
    ("xcmo", "opamp1_p20", dict(s="vdd", g="cmo", d="cmo", b="vdd")),
]

# Input pair: two rows of ten fingers, AABBBBAA over BBAAAABB, dummies at the
# ends tied to tail on every terminal.
PAIR_TOP = dict(
    strips=["tail", "tail", "trimn", "tail", "trimp", "tail", "trimp", "tail", "trimn", "tail", "tail"],
    gates=["tail", "inn", "inn", "inp", "inp", "inp", "inp", "inn", "inn", "tail"], b="tail")
PAIR_BOTTOM = dict(
    strips=["tail", "tail", "trimp", "tail", "trimn", "tail", "trimn", "tail", "trimp", "tail", "tail"],
    gates=["tail", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "tail"], b="tail")


def sink_row(first, second, top, bottom):
    """Three units of each of two sinks, alternating."""
    row = []
    for index in range(3):
        for name, (drain, source) in ((first, top), (second, bottom)):
            row.append((f"{name}.{index}", "opamp1_n20", dict(s=source, g="ibop1", d=drain, b="vss")))
    return row


NMOS_ROW_1 = (sink_row("xs1a", "xs2a", ("trimp", "s1"), ("trimn", "s2"))
              + sink_row("xl1a", "xl2a", ("odp", "l1"), ("odn", "l2")))
NMOS_ROW_2 = (sink_row("xs2b", "xs1b", ("s2", "vss"), ("s1", "vss"))
              + sink_row("xl2b", "xl1b", ("l2", "vss"), ("l1", "vss")))

NMOS_ROW_3 = [
    ("xnb1", "opamp1_n20", dict(s="nb1", g="ibop1", d="ibop1", b="vss")),
    ("xnb2", "opamp1_n20", dict(s="vss", g="ibop1", d="nb1", b="vss")),
    ("xnpb1", "opamp1_n20", dict(s="npb", g="ibop1", d="pb", b="vss")),
    ("xnpb2", "opamp1_n20", dict(s="vss", g="ibop1", d="npb", b="vss")),
    ("xnc1", "opamp1_n20_narrow", dict(s="nc1", g="ncas", d="ncas", b="vss")),
    ("xc1", "opamp1_ncas", dict(s="trimp", g="ncas", d="o1p", b="vss")),
    ("xe1", "opamp1_ncm", dict(s="ce", g="ncm", d="cmd", b="vss")),
    ("xe2", "opamp1_ncm", dict(s="ce", g="vref", d="cmo", b="vss")),
    ("xc2", "opamp1_ncas", dict(s="trimn", g="ncas", d="o1n", b="vss")),
    ("xnc2", "opamp1_n20_narrow", dict(s="nc2", g="ncas", d="nc1", b="vss")),
    ("xnc3", "opamp1_n20_narrow", dict(s="vss", g="ncas", d="nc2", b="vss")),
    ("xnpc1", "opamp1_n20_npc", dict(s="npc", g="ibop1", d="pcas", b="vss")),
    ("xnpc2", "opamp1_n20_npc", dict(s="vss", g="ibop1", d="npc", b="vss")),
    ("xet1", "opamp1_n20", dict(s="et", g="ibop1", d="ce", b="vss")),
    ("xet2", "opamp1_n20", dict(s="vss", g="ibop1", d="et", b="vss")),
]

# Miller capacitors and zero resistors mirror each other about x = 0.
PASSIVE_ROW = [
    ("xcc1", "opamp1_cc", dict(top="z1", bottom="odp")),
    ("xrz1", "opamp1_rz", dict(ends=["o1p", "z1"])),
    ("xrs1", "opamp1_rs", dict(ends=["outp", "ncm"])),
    ("xvr1", "opamp1_rv", dict(ends=["vdd", "vr1"])),
    ("xvr2", "opamp1_rv", dict(ends=["vr1", "vref"])),
    ("xrs3", "opamp1_rs", dict(ends=["ncm", "vss"])),
    ("xvr3", "opamp1_rv", dict(ends=["vref", "vss"])),
    ("xrs2", "opamp1_rs", dict(ends=["ncm", "outn"])),
    ("xrz2", "opamp1_rz", dict(ends=["z2", "o1n"])),
    ("xcc2", "opamp1_cc", dict(top="z2", bottom="odn"), "mirror_x"),
]

# Rows from top to bottom, each with the side its channel is on.
ROWS = [
    ("passive", PASSIVE_ROW, "below", None),
    ("pmos1", PMOS_ROW_1, "below", "nwell"),
    ("pmos2", PMOS_ROW_2, "below", "nwell"),
    ("nmos1", NMOS_ROW_1, "below", None),
    ("nmos2", NMOS_ROW_2, "below", None),
    ("nmos3", NMOS_ROW_3, "below", None),
    ("pair_top", [("xm.top", "opamp1_pair", PAIR_TOP, "mirror_y")], "above", "pair"),
    ("pair_bottom", [("xm.bottom", "opamp1_pair", PAIR_BOTTOM)], "below", "pair"),
]


# DEVICE PINS
# Pins are found from the generated shapes, in the cell's own coordinates,
# on the bottom side. A pin is (net, x, y, layer of the first via).

def centre(shape):
    x1, y1, x2, y2 = shape
    return (x1 + x2) / 2, (y1 + y2) / 2


def mos_pins(device, cell, nets, top_joins):
    metal = geometry.shapes_on(device, "met1")
    strips = sorted((s for s in metal if s[3] - s[1] > s[2] - s[0]), key=lambda s: s[0])
    gates = sorted((s for s in metal if s[2] - s[0] >= s[3] - s[1] and centre(s)[1] < 0),
                   key=lambda s: s[0])
    ring = geometry.shapes_on(device, "li")
    ring_x = centre(min((s for s in ring if s[3] - s[1] > s[2] - s[0]), key=lambda s: s[0]))[0]
    ring_y = centre(min(ring, key=lambda s: s[1]))[1]
    finger_x = [(centre(a)[0] + centre(b)[0]) / 2 for a, b in zip(strips, strips[1:])]

    pins = [(nets["b"], ring_x, ring_y, "li")]
    if "strips" in nets:
        strip_nets = nets["strips"]
    else:
        strip_nets = [nets["s"], nets["d"]]
    assert len(strip_nets) == len(strips), device.name

    joined = set()
    if top_joins:
        # Strips of one net are tied by met2 above the fingers, so one strap each will do.
        for level, net in enumerate(sorted(set(strip_nets))):
            members = [s for s, n in zip(strips, strip_nets) if n == net]
            y = members[0][3] - 0.3 - 0.6 * level
            for s in members:
                geometry.via(cell, centre(s)[0], y, "met1", "met2")
            geometry.wire(cell, "met2", [(centre(members[0])[0], y), (centre(members[-1])[0], y)], 0.32)
        # The gate pads are tied on met1 below the fingers.
        geometry.rect(cell, "met1", gates[0][0], gates[0][1], gates[-1][2], gates[-1][3])

    for s, net in zip(strips, strip_nets):
        if top_joins and net in joined:
            continue
        joined.add(net)
        pins.append((net, centre(s)[0], s[1] + 0.17, "met1"))

    if "gates" in nets:
        for pad, net in zip(gates, nets["gates"]):
            inside = [x for x in finger_x if pad[0] < x < pad[2]]
            pins.append((net, inside[0], centre(pad)[1], "met1"))
        assert len(gates) == len(nets["gates"]), device.name
    elif top_joins:
        # Between two strips that carry no strap
        strap_x = [p[1] for p in pins]
        x = max(finger_x, key=lambda f: min(abs(f - s) for s in strap_x))
        pins.append((nets["g"], x, centre(gates[0])[1], "met1"))
    else:
        inside = [x for x in finger_x if gates[0][0] < x < gates[0][2]]
        pins.append((nets["g"], inside[0], centre(gates[0])[1], "met1"))
    return pins


def resistor_pins(device, nets):
    ends = sorted(geometry.shapes_on(device, "li"), key=lambda s: s[0])
    assert len(ends) == 2 and all(centre(e)[1] < 0 for e in ends), device.name
    return [(net, centre(e)[0], e[1] + 0.3, "li") for e, net in zip(ends, nets["ends"])]


def capacitor_pins(device, cell, nets):
    plates = sorted(geometry.shapes_on(device, "met4"), key=lambda s: s[2] - s[0])
    strip, top = plates[0], plates[-1]
    bottom_y = device.dbbox().bottom - CAP_DROP
    pins = []
    for net, x, plate in ((nets["top"], top[2] - 2.0, top), (nets["bottom"], centre(strip)[0], strip)):
        geometry.wire(cell, "met4", [(x, plate[1] + 0.5), (x, bottom_y)], 0.5)
        pins.append((net, x, bottom_y, "met4"))
    return pins


def device_pins(device, cell, nets):
    """Draws the local straps of a device into cell, which holds it, and returns its pins."""
    if "ends" in nets:
        return resistor_pins(device, nets)
    if "top" in nets:
        return capacitor_pins(device, cell, nets)
    return mos_pins(device, cell, nets, top_joins=device.name.endswith("pout"))


# PLACEMENT

class Placed:
    def __init__(self, name, cell, pins, flip):
        self.name, self.cell, self.pins, self.flip = name, cell, pins, flip
        self.x = self.y = 0.0

    def scale(self):
        return (-1 if self.flip == "mirror_x" else 1), (-1 if self.flip == "mirror_y" else 1)

    def outline(self):
        """Outline in the cell's own coordinates after the flip."""
        box = self.cell.dbbox()
        fx, fy = self.scale()
        xs = sorted((box.left * fx, box.right * fx))
        ys = sorted((box.bottom * fy, box.top * fy))
        return xs[0], ys[0], xs[1], ys[1]

    def point(self, x, y):
        fx, fy = self.scale()
        return self.x + fx * x, self.y + fy * y


def draw(layout, devices_root, labels=True):
    devices = geometry.load_devices(layout, os.path.join(devices_root, "opamp1"))
    top = layout.create_cell("opamp1")

    # Wrapper cells carry each device's own local straps, one per net pattern.
    wrapped = {}

    def wrapper(cell_name, nets):
        key = (cell_name, repr(sorted(nets.items())))
        if key not in wrapped:
            child = devices[cell_name]
            if nets.get("top") or cell_name.endswith("pout"):
                cell = layout.create_cell(f"{cell_name}_{nets.get('top') or nets.get('g')}")
                geometry.place(cell, child, 0, 0)
            else:
                cell = child
            wrapped[key] = (cell, device_pins(child, cell, nets))
        return wrapped[key]

    rows = []
    for row_name, entries, side, well in ROWS:
        placed = []
        for entry in entries:
            name, cell_name, nets = entry[:3]
            flip = entry[3] if len(entry) > 3 else None
            placed.append(Placed(name, *wrapper(cell_name, nets), flip))
        rows.append((row_name, placed, side, well))

    # ROWS ACROSS
    for _, placed, _, _ in rows:
        width = sum(p.outline()[2] - p.outline()[0] for p in placed) + GAP * (len(placed) - 1)
        cursor = -width / 2
        for p in placed:
            x1, _, x2, _ = p.outline()
            p.x = cursor - x1
            cursor += x2 - x1 + GAP

    # ROWS DOWN
    # Each channel holds one met3 track for every net whose pins face it.
    y = 0.0
    channels = []
    for row_name, placed, side, well in rows:
        # The virtual grounds take the tracks nearest the bottom edge.
        nets = sorted({pin[0] for p in placed for pin in p.pins},
                      key=lambda n: (n in BOTTOM_PORTS, -BOTTOM_PORTS.get(n, 0), n))
        height = max(p.outline()[3] - p.outline()[1] for p in placed)
        margin = MARGIN + (CAP_DROP + 1.5 if row_name == "passive" else 0)
        span = MARGIN + margin + TRACK_PITCH * (len(nets) - 1)
        if side == "below":
            row_bottom = y - height
            for p in placed:
                p.y = row_bottom - p.outline()[1]
            first = row_bottom - margin
            tracks = {net: first - TRACK_PITCH * index for index, net in enumerate(nets)}
            y = row_bottom - span
        else:
            first = y - MARGIN
            tracks = {net: first - TRACK_PITCH * (len(nets) - 1 - index) for index, net in enumerate(nets)}
            row_top = y - span
            for p in placed:
                p.y = row_top - p.outline()[3]
            y = row_top - height - ROW_GAP
        channels.append((row_name, placed, tracks))
        for p in placed:
            geometry.place(top, p.cell, p.x, p.y, rotation=180 if p.flip == "mirror_x" else 0,
                           mirror=p.flip is not None)

    # WELLS
    wells = {}
    for row_name, placed, side, well in rows:
        if not well:
            continue
        for p in placed:
            x1, y1, x2, y2 = p.outline()
            box = (p.x + x1, p.y + y1, p.x + x2, p.y + y2)
            old = wells.get(well, box)
            wells[well] = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3]))
    for box in wells.values():
        geometry.rect(top, "nwell", *box)

    # STRAPS
    spans = {}
    for row_name, placed, tracks in channels:
        straps = []
        for p in placed:
            for net, px, py, first_layer in p.pins:
                x, y0 = p.point(px, py)
                y1 = tracks[net]
                if first_layer == "met4":
                    geometry.via(top, x, y0, "met2", "met4")
                else:
                    geometry.via(top, x, y0, first_layer, "met2")
                geometry.wire(top, "met2", [(x, y0), (x, y1)], STRAP)
                geometry.via(top, x, y1, "met2", "met3")
                straps.append((net, x, min(y0, y1), max(y0, y1)))
                spans.setdefault((row_name, net), []).append(x)
        check_straps(row_name, straps)

    # SPINES
    # A net that faces several channels is joined by a met4 spine through all of them.
    by_net = {}
    for row_name, placed, tracks in channels:
        for net, y_track in tracks.items():
            by_net.setdefault(net, []).append((row_name, y_track))
    used = []
    for net in sorted(by_net, key=lambda n: -len(by_net[n])):
        if len(by_net[net]) < 2:
            continue
        xs = sorted(x for (row_name, n), values in spans.items() if n == net for x in values)
        want = xs[len(xs) // 2]
        x = free_slot(want, used)
        used.append(x)
        ys = [y_track for _, y_track in by_net[net]]
        geometry.wire(top, "met4", [(x, min(ys)), (x, max(ys))], SPINE)
        for row_name, y_track in by_net[net]:
            geometry.via(top, x, y_track, "met3", "met4")
            spans[(row_name, net)].append(x)

    # PORTS
    # The virtual grounds drop on met2 to the bottom edge, just outside the
    # pair, so they stay short and alike. The other ports leave on met3 at the
    # left and right edges.
    everything = top.dbbox()
    left, right = everything.left - 2.0, everything.right + 2.0
    pair = channels[-1]
    pair_x = max(abs(x) for p in pair[1] for x in (p.x + p.outline()[0], p.x + p.outline()[2]))
    bottom = min(pair[2].values()) - 1.5
    pins = {}
    for net, side in BOTTOM_PORTS.items():
        x, y_track = side * (pair_x + 1.0), pair[2][net]
        geometry.via(top, x, y_track, "met2", "met3")
        geometry.wire(top, "met2", [(x, y_track), (x, bottom + STRAP / 2)], STRAP)
        geometry.rect(top, "met2", x - 0.2, bottom, x + 0.2, bottom + 0.4)
        spans[(pair[0], net)].append(x)
        pins[net] = ("met2", x, bottom + 0.2)
    for net in PORTS:
        if net in BOTTOM_PORTS:
            continue
        row_name = by_net[net][0][0]
        edge = left + TRACK / 2 if net in LEFT_PORTS else right - TRACK / 2
        spans[(row_name, net)].append(edge)
        pins[net] = ("met3", edge, by_net[net][0][1])
    for row_name, placed, tracks in channels:
        for net, y_track in tracks.items():
            xs = spans[(row_name, net)]
            geometry.wire(top, "met3", [(min(xs), y_track), (max(xs), y_track)], TRACK)

    if labels:
        for net, (metal, x, y) in pins.items():
            geometry.label(top, metal, net, x, y)
    return top, pins


def free_slot(want, used):
    """Nearest x on the spine grid with no spine closer than the pitch."""
    base = round(want / SPINE_PITCH) * SPINE_PITCH + SPINE_PITCH / 2
    for step in range(400):
        for x in (base + step * SPINE_PITCH, base - step * SPINE_PITCH):
            if all(abs(x - u) >= SPINE_PITCH - 1e-6 for u in used):
                return x
    raise RuntimeError("no room for a spine")


def check_straps(row_name, straps):
    """Refuses straps of two nets that would touch on met2."""
    straps.sort(key=lambda s: s[1])
    for index, (net, x, y0, y1) in enumerate(straps):
        for other, ox, oy0, oy1 in straps[index + 1:]:
            if ox - x >= STRAP_PITCH:
                break
            if other != net and oy0 < y1 + 0.5 and y0 < oy1 + 0.5:
                raise RuntimeError(f"{row_name}: straps of {net} and {other} at x {x:.3f} and {ox:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    layout = geometry.new_layout()
    cell, pins = draw(layout, args.devices)
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    cell.write(args.output)
    for net in PORTS:
        metal, x, y = pins[net]
        print(f"{net:6s} {metal} {x:9.3f} {y:9.3f}")
    box = cell.dbbox()
    print(f"size {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
