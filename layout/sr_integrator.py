import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import geometry as g  # noqa: E402
import klayout.db as db  # noqa: E402

PORTS = ("inp inn vrefp vrefn x1p x1n odp odn p1 p1b p2 p2b p2b1 p2b1b p2b0 p2b0b rst "
         "trim5 trim4 trim3 trim2 trim1 trim0 ibop1 ibtrim vdd vss").split()

# BUS
# Horizontal met2 tracks, bottom to top. Every vertical stub is met3. The
# virtual grounds and the outputs sit at the top, away from the phase lines,
# each virtual ground between two ground tracks. A ground track parts the DAC
# nodes from the outputs, where db beside x1p coupled 13 fF against almost none
# from da to x1n.
TRACKS = ("vss vdd ibop1 ibtrim trim0 trim1 trim2 trim3 trim4 trim5 trimp trimn vti odp odn "
          "vrefp vrefn inp inn vss p1 p1b p2 p2b p2b1 p2b1b p2b0 p2b0b rst rstb vss "
          "ip in da db vss x1p x1n vss vgp vss vgn vss").split()
PAIRS = [("vgp", "vgn"), ("x1p", "x1n"), ("ip", "in"), ("da", "db")]  # tracks of equal length
PITCH = 0.8
BUS_Y = 3.0
STUB_SPACE = 0.8

# CINT ARRAY
CAP_PITCH_X = 43.0
CAP_PITCH_Y = 42.0
CAP_GRID = 6
CAP_HALF_X = 20.38
CAP_HALF_Y = 19.65
CAP_X = 12.0

# Each output comes down on met3 in the gap right of column 1 (A) or column 3 (B).
COLLECTOR_GAPS = {"x1n": (1, -0.4, "met3"), "x1p": (3, -0.4, "met3")}

# The virtual grounds run on met4 in the gaps between rows, clear of the
# bottom-plate strips. An A unit reaches the track just above its plate and a
# B unit the track just below, so each side has one track a row and the two
# sides mirror each other. The A tracks leave the array on the left and the B
# tracks on the right, where each side comes down on met4 outside the ring.
VG_TRACK = 20.14     # from a row's centre line
VG_WIDTH = 0.5
VG_OUTSIDE = 1.5     # collector from the array's edge
TAB_WIDTH = 1.0
PLATE_HALF_Y = 19.255
SHIELD_MARGIN = 3.0

# SWITCH BANK
SWITCH_PITCH = 4.8
SWITCH_COLUMN = 1.6
SWITCH_Y = -7.0
SWITCH_CLEAR = 2.4  # from a device's outer stubs to a stub passing the bank
OPAMP_TOP = -16.0

PHASES = ("p1", "p1b", "p2", "p2b", "p2b1", "p2b1b", "p2b0", "p2b0b", "rst", "rstb")

# Device, left terminal, gate, right terminal. Every virtual-ground terminal is on the right,
# except where the reset shorts the two.
SWITCHES = [
    ("nswitch", "ip", "p1", "vgp"),      # msipn
    ("pswitch", "ip", "p1b", "vgp"),     # msipp
    ("nswitch", "in", "p1", "vgn"),      # msinn
    ("pswitch", "in", "p1b", "vgn"),     # msinp
    ("nswitch", "ip", "p2", "in"),       # mdmin
    ("pswitch", "ip", "p2b", "in"),      # mdmip
    ("nswitch", "da", "p2b1", "vgn"),    # mdap1n
    ("pswitch", "da", "p2b1b", "vgn"),   # mdap1p
    ("nswitch", "db", "p2b1", "vgp"),    # mdbp1n
    ("pswitch", "db", "p2b1b", "vgp"),   # mdbp1p
    ("nswitch", "da", "p2b0", "vgp"),    # mdap0n
    ("pswitch", "da", "p2b0b", "vgp"),   # mdap0p
    ("nswitch", "db", "p2b0", "vgn"),    # mdbp0n
    ("pswitch", "db", "p2b0b", "vgn"),   # mdbp0p
    ("nswitch", "da", "p1", "db"),       # mdmdn
    ("pswitch", "da", "p1b", "db"),      # mdmdp
    ("nreset", "vgn", "rst", "vgp"),     # mrgn
    ("preset", "vgn", "rstb", "vgp"),    # mrgp
    ("nreset", "x1p", "rst", "x1n"),     # mron
    ("preset", "x1p", "rstb", "x1n"),    # mrop
    ("ninvert", "vss", "rst", "rstb"),   # mrbn
    ("pinvert", "vdd", "rst", "rstb"),   # mrbp
]

# ANTENNA DIODES
# The trim lines reach the small steering gates of the trim DAC over long met3,
# 625 to 1224 times the gate area against the limit of 400, so each line has a
# diode at the bus. The diodes also cover the chip's own wiring to these pins.
DIODE_NETS = ["trim0", "trim1", "trim2", "trim3", "trim4", "trim5"]
DIODE_ROWS = [(0.3, 0.0), (-3.0, 1.0)]  # centre height, and shift so the lower row's stubs pass the upper
DIODE_X = 3.0
DIODE_PITCH = 3.0
DIODE_GROUND = 1.6

# RESISTOR ARRAYS
# Ten units a side, interleaved A B B A, one dummy at each end
RESISTOR_UNITS = 20

# BLOCKS
LANE = 1.0

# FILL BLOCKS
# The kit's fill-exclusion layers (waffle drop). Magic reads each block as an
# obstruction type that is no net yet still shields, so a block beside a wire
# takes away that wire's side and fringe capacitance. A block over the whole
# core cut da from 68 to 6 fF, and the diffusion and poly blocks replaced the
# poly beneath and left LVS with no devices. Every block is therefore drawn
# clear of its own layer's shapes by a halo.
FILL_BLOCKS = {"met5": (117, 4)}
FRONT_BLOCKS = {"diff": (22, 24), "poly": (33, 24)}
FRONT_HALO = 0.5

# Block layer, halo, minimum area, and the clearance and smallest square of
# the kit's finest fill on that layer. A halo narrower than twice the
# clearance plus a square takes no fill. A met3 or met4 block at 0.5 um still
# took 3 to 5 % of da and db and a quarter of the coupling between the
# virtual grounds, hence 1 um there. Magic checks a block's pieces against
# the metal's minimum area, so smaller pieces are left out. Spots that the
# halos leave open but that could still take a square are blocked as well,
# except on met4, where the gaps between the Cint units' plates are such
# spots and a block in them moved vgn alone by 1.1 %.
METAL_BLOCKS = {
    "met1": ((62, 24), 0.5, 0.083, 0.3, 0.3),
    "met2": ((105, 52), 0.5, 0.0676, 0.3, 0.3),
    "met3": ((107, 24), 1.0, 0.24, 0.4, 0.5),
    "met4": ((112, 4), 1.0, 0.24, 0.4, 0.5),
}
OPEN_GAPS = {"met4"}


class Bus:
    def __init__(self, cell):
        self.cell = cell
        self.stubs = []
        self.rows = {}
        for index, net in enumerate(TRACKS):
            if net != "vss" and net not in self.rows:
                self.rows[net] = BUS_Y + index * PITCH
        self.ground_rows = [BUS_Y + index * PITCH for index, net in enumerate(TRACKS) if net == "vss"]
        self.rows["vss"] = self.ground_rows[0]
        self.top = BUS_Y + (len(TRACKS) - 1) * PITCH

    def ground_above(self, nets):
        """The lowest ground track above the tracks of nets."""
        highest = max(self.rows[net] for net in nets)
        return min(row for row in self.ground_rows if row > highest)

    def add(self, net, x, y, layer="met3", row=None):
        """A vertical stub from (x, y) to the net's track; the caller brings the net to layer at (x, y)."""
        self.stubs.append((net, x, y, layer, self.rows[net] if row is None else row))

    def check(self):
        spans = [(x, min(y, row), max(y, row), layer, net) for net, x, y, layer, row in self.stubs]
        for index, (x, low, high, layer, net) in enumerate(spans):
            for other_x, other_low, other_high, other_layer, other_net in spans[index + 1:]:
                if other_net == net or other_layer != layer:
                    continue
                if abs(other_x - x) < STUB_SPACE - 1e-6 and low < other_high + 0.6 and other_low < high + 0.6:
                    raise RuntimeError(f"stubs of {net} and {other_net} meet near x = {x:.2f}")

    def draw(self, labels):
        self.check()
        extent = {}
        for net, x, y, layer, row in self.stubs:
            if abs(y - row) > 0.001:
                g.wire(self.cell, layer, [(x, y), (x, row)])
            g.via(self.cell, x, row, "met2", layer)
            low, high = extent.get(row, (x, x))
            extent[row] = (min(low, x), max(high, x))
        for first, second in PAIRS:
            rows = (self.rows[first], self.rows[second])
            if all(row in extent for row in rows):
                low = min(extent[row][0] for row in rows)
                high = max(extent[row][1] for row in rows)
                for row in rows:
                    extent[row] = (low, high)
        # Ports reach the left edge, where the level above joins them
        for net in PORTS:
            row = self.rows.get(net)
            if row in extent:
                extent[row] = (0.0, extent[row][1])

        # Ground tracks run the whole length, so each shields its neighbours everywhere
        whole = (0.0, max(high for _, high in extent.values()))
        for row in self.ground_rows:
            extent[row] = whole
        for row, (low, high) in extent.items():
            if high - low < 2.0:
                high = low + 2.0
            g.wire(self.cell, "met2", [(low, row), (high, row)], 0.3)
        if labels:
            for net in PORTS:
                row = self.rows.get(net)
                if row is not None and row in extent:
                    g.label(self.cell, "met2", net, extent[row][0] + 0.2, row)
        return extent


def pads(cell):
    """Met1 pads of a Magic device, sorted by centre."""
    return sorted(((left + right) / 2, (bottom + top) / 2, left, bottom, right, top)
                  for left, bottom, right, top in g.shapes_on(cell, "met1"))


def tap_ring(cell):
    boxes = g.shapes_on(cell, "tap")
    return min(b[1] for b in boxes), max(b[3] for b in boxes)


# CINT ARRAY
def cint_collectors(x0):
    """Where each side comes down from the array, by net: x and layer."""
    collectors = {net: (x0 + CAP_HALF_X + (column + 0.5) * CAP_PITCH_X + shift, layer)
                  for net, (column, shift, layer) in COLLECTOR_GAPS.items()}
    right = x0 + (CAP_GRID - 1) * CAP_PITCH_X + 2 * CAP_HALF_X
    collectors["vgp"] = (x0 - VG_OUTSIDE, "met4")
    collectors["vgn"] = (right + VG_OUTSIDE, "met4")
    return collectors


def draw_cint(top, unit, bus, x0, y0):
    """Sixteen units in a checkerboard inside a ring of shorted dummies; returns the right edge."""
    active = range(1, CAP_GRID - 1)
    centres = {}
    for column in range(CAP_GRID):
        for row in range(CAP_GRID):
            x = x0 + CAP_HALF_X + column * CAP_PITCH_X
            y = y0 + CAP_HALF_Y + row * CAP_PITCH_Y
            centres[column, row] = (x, y)
            g.place(top, unit, x, y)

    collectors = cint_collectors(x0)
    offsets = {"x1n": 9.0, "x1p": -9.0, "vgp": VG_TRACK, "vgn": -VG_TRACK}

    # Units
    first, last = centres[active[0], 0][0], centres[active[-1], 0][0]
    far = {"vgp": last + TAB_WIDTH / 2, "vgn": first - TAB_WIDTH / 2}
    for row in active:
        y = centres[0, row][1]
        for net in ("x1n", "x1p"):
            g.wire(top, "met2", [(first + 19.3, y + offsets[net]), (last + 19.3, y + offsets[net])], 0.4)
            g.via(top, collectors[net][0], y + offsets[net], "met2", "met3")
        for net in ("vgp", "vgn"):
            g.wire(top, "met4", [(collectors[net][0], y + offsets[net]), (far[net], y + offsets[net])], VG_WIDTH)
        for column in active:
            x, _ = centres[column, row]
            side_a = (column + row) % 2 == 0
            bottom, plate = ("x1n", "vgp") if side_a else ("x1p", "vgn")
            g.via(top, x + 19.3, y + offsets[bottom], "met2", "met3")
            sign = 1 if side_a else -1
            g.rect(top, "met4", x - TAB_WIDTH / 2, y + sign * (PLATE_HALF_Y - 0.5),
                   x + TAB_WIDTH / 2, y + offsets[plate])

    # Collectors down to the bus
    # Both virtual grounds start level with the top track, so the two stay equal in length.
    highest = centres[0, active[-1]][1] + VG_TRACK
    for net, (x, layer) in collectors.items():
        start = highest if net in ("vgp", "vgn") else centres[0, active[-1]][1] + offsets[net]
        g.wire(top, layer, [(x, start), (x, y0 - 2.0)], VG_WIDTH if layer == "met4" else 0.4)
        bus.add(net, x, y0 - 2.0, layer)

    # Dummies
    # Each dummy's plates are shorted by a met4 bridge onto its bottom-plate strip.
    # The ring is joined on met3 except where the collectors pass, and each of
    # its two pieces is grounded.
    ring = [(c, r) for (c, r) in centres if c in (0, CAP_GRID - 1) or r in (0, CAP_GRID - 1)]
    passes = {column for column, _, _ in COLLECTOR_GAPS.values()}
    for column, row in ring:
        x, y = centres[column, row]
        g.rect(top, "met4", x + 18.3, y - 3.0, x + 20.1, y + 3.0)
        if (column + 1, row) in ring and row in (0, CAP_GRID - 1) and not (row == 0 and column in passes):
            g.rect(top, "met3", x + CAP_HALF_X - 0.1, y - 3.0, x + CAP_PITCH_X - CAP_HALF_X + 0.1, y + 3.0)
        if (column, row + 1) in ring and column in (0, CAP_GRID - 1):
            g.rect(top, "met3", x - 3.0, y + CAP_HALF_Y - 0.1, x + 3.0, y + CAP_PITCH_Y - CAP_HALF_Y + 0.1)
    for column in (0, 2):
        x, y = centres[column, 0]
        g.wire(top, "met3", [(x, y - CAP_HALF_Y + 1.0), (x, y0 - 2.0)], 0.4)
        bus.add("vss", x, y0 - 2.0, row=bus.ground_rows[-1])

    # Shield
    # A met5 plate over the whole array and both virtual-ground collectors,
    # grounded through every dummy's bridge, keeps the chip's wiring above off
    # the virtual grounds.
    right = centres[CAP_GRID - 1, 0][0] + CAP_HALF_X
    upper = centres[0, CAP_GRID - 1][1] + CAP_HALF_Y
    g.rect(top, "met5", x0 - SHIELD_MARGIN, y0, right + SHIELD_MARGIN, upper)
    for column, row in ring:
        x, y = centres[column, row]
        g.via(top, x + 19.2, y, "met4", "met5")
    return x0 + CAP_GRID * CAP_PITCH_X - (CAP_PITCH_X - 2 * CAP_HALF_X)


# RESISTOR ARRAYS
def chains():
    """Positions of the A and B units in the A B B A order, each in series order."""
    side_a = [m for m in range(RESISTOR_UNITS) if m % 4 in (0, 3)]
    side_b = [m for m in range(RESISTOR_UNITS) if m % 4 in (1, 2)]
    return side_a, side_b


def draw_resistors(top, array, bus, x0, y_edge, nets_a, nets_b, above=False):
    """Places one array with its ring's edge at y_edge, on the bus side, and links the units of each
    side in series so that both ends of each chain face the bus."""
    ring_bottom, ring_top = tap_ring(array)
    cy = y_edge - (ring_bottom if above else ring_top)
    g.place(top, array, x0, cy)
    units = [p for p in pads(array) if p[5] - p[3] > 1.0]
    upper = sorted((p for p in units if p[1] > 0), key=lambda p: p[0])
    lower = sorted((p for p in units if p[1] < 0), key=lambda p: p[0])
    pad_top, pad_bottom = upper[0][5], lower[0][3]
    near, far = (pad_bottom, pad_top) if above else (pad_top, pad_bottom)
    inward = 1 if above else -1

    def ux(m):
        return x0 + upper[m + 1][0]

    for nets, chain in zip((nets_a, nets_b), chains()):
        for index, (first, second) in enumerate(zip(chain, chain[1:])):
            edge, step = (near, inward) if index % 2 else (far, -inward)
            if second - first == 1:
                y = cy + edge + step * 0.35
                g.wire(top, "met1", [(ux(first), y), (ux(second), y)], 0.3)
            else:
                y = cy + edge + step * 1.6
                g.via(top, ux(first), y, "met1", "met2")
                g.via(top, ux(second), y, "met1", "met2")
                g.wire(top, "met2", [(ux(first), y), (ux(second), y)], 0.2)
        for m, net in ((chain[0], nets[0]), (chain[-1], nets[1])):
            y = cy + near + inward * 0.85
            g.via(top, ux(m), y, "met1", "met3")
            bus.add(net, ux(m), y)

    # Dummies tied to the ring on li, ring grounded
    for m in (-1, RESISTOR_UNITS):
        x = ux(m)
        g.rect(top, "li", x - 0.175, cy + pad_top - 0.2, x + 0.175, cy + ring_top - 0.05)
        g.rect(top, "li", x - 0.175, cy + ring_bottom + 0.05, x + 0.175, cy + pad_bottom + 0.2)
    x = ux(-1) - 0.5
    y = y_edge + (0.085 if above else -0.085)
    g.via(top, x, y, "li", "met3")
    bus.add("vss", x, y)


# SWITCH BANK
def switch_places(middle, keepout, avoid):
    """Centres of the switches in a row about middle, clear of the stubs at the keep-out x, which
    pass the bank with a shield on each side, and of those at the avoided x, which pass it bare."""
    clear = SWITCH_COLUMN + SWITCH_CLEAR
    x = middle - (len(SWITCHES) + 2 * len(keepout)) * SWITCH_PITCH / 2
    places = []
    for _ in SWITCHES:
        while (any(abs(x - k) < clear for k in keepout)
               or any(abs(x - k) < clear - SWITCH_COLUMN for k in avoid)):
            x += 0.4
        places.append(x)
        x += SWITCH_PITCH
    return places


def draw_switches(top, devices, bus, middle, keepout=(), avoid=()):
    """The switch bank, centred on middle; the stubs at the keep-out x get a grounded met3 on each side."""
    n_rail, p_rail = SWITCH_Y - 5.0, SWITCH_Y - 6.0
    places = switch_places(middle, keepout, avoid)
    x0 = places[0]
    for k in keepout:
        for side in (-1, 1):
            bus.add("vss", k + side * SWITCH_COLUMN, SWITCH_Y - 0.5, row=bus.ground_above(PHASES))
    for x, (kind, left, gate, right) in zip(places, SWITCHES):
        device = devices["sr_integrator_" + kind]
        g.place(top, device, x, SWITCH_Y)
        terminals = pads(device)
        gate_pad = max(terminals, key=lambda p: p[1])
        sides = sorted((p for p in terminals if p[5] - p[3] > 0.5), key=lambda p: p[0])

        # Source, drain and gate up to the bus
        for pad, net, column in ((sides[0], left, x - SWITCH_COLUMN), (sides[-1], right, x + SWITCH_COLUMN)):
            g.wire(top, "met1", [(x + pad[0], SWITCH_Y), (column, SWITCH_Y)], 0.23)
            g.via(top, column, SWITCH_Y, "met1", "met3")
            bus.add(net, column, SWITCH_Y)
        gate_y = SWITCH_Y + 4.3
        g.wire(top, "met1", [(x, SWITCH_Y + gate_pad[1]), (x, gate_y)], 0.23)
        g.via(top, x, gate_y, "met1", "met3")
        bus.add(gate, x, gate_y)

        # Grounded met3 between the phase line and the virtual ground, up past the phase tracks
        for side, net in ((-1, left), (1, right)):
            if net in ("vgp", "vgn"):
                bus.add("vss", x + side * SWITCH_COLUMN / 2, SWITCH_Y - 0.5, row=bus.ground_above(PHASES))

        # The unused lower gate pad of a narrow device is under the met1 minimum area
        low_pad = min(terminals, key=lambda p: p[1])
        if (low_pad[4] - low_pad[2]) * (low_pad[5] - low_pad[3]) < 0.083:
            g.rect(top, "met1", x - 0.3, SWITCH_Y + low_pad[3], x + 0.3, SWITCH_Y + low_pad[5])

        # Guard ring to its supply
        ring_bottom, _ = tap_ring(device)
        ring_y = SWITCH_Y + ring_bottom + 0.085
        g.via(top, x, ring_y, "li", "met1")
        if kind.startswith("n"):
            g.wire(top, "met1", [(x, ring_y), (x, n_rail)], 0.3)
        else:
            g.wire(top, "met1", [(x, ring_y), (x, n_rail + 0.75)], 0.3)
            g.via(top, x, n_rail + 0.75, "met1", "met2")
            g.wire(top, "met2", [(x, n_rail + 0.75), (x, p_rail)], 0.3)
    last = places[-1]

    # Rails
    g.wire(top, "met1", [(x0 - 3.4, n_rail), (last, n_rail)], 0.4)
    g.wire(top, "met2", [(x0 - 4.4, p_rail), (last, p_rail)], 0.4)
    g.via(top, x0 - 3.4, n_rail, "met1", "met3")
    bus.add("vss", x0 - 3.4, n_rail)
    g.via(top, x0 - 4.4, p_rail, "met2", "met3")
    bus.add("vdd", x0 - 4.4, p_rail)
    return last + SWITCH_COLUMN


# ANTENNA DIODES
def draw_diodes(top, diode, bus):
    """One diode on each trim line, left of the resistor arrays in two rows of three, rings tied to
    ground by a met1 rail a row."""
    for row, (y, shift) in enumerate(DIODE_ROWS):
        nets = DIODE_NETS[row * 3:row * 3 + 3]
        for index, net in enumerate(nets):
            x = DIODE_X + shift + index * DIODE_PITCH
            g.place(top, diode, x, y)
            g.via(top, x, y, "met1", "met3")
            bus.add(net, x, y)
            g.via(top, x, y - 0.65, "li", "met1")
        rail = y - 0.65
        g.wire(top, "met1", [(DIODE_GROUND, rail), (DIODE_X + shift + 2 * DIODE_PITCH, rail)], 0.23)
        g.via(top, DIODE_GROUND, rail, "met1", "met3")
        bus.add("vss", DIODE_GROUND, rail)


# BLOCKS
def to_layer(cell, metal, x, y, target):
    order = g.METALS
    if order.index(metal) < order.index(target):
        g.via(cell, x, y, metal, target)
    elif order.index(metal) > order.index(target):
        g.via(cell, x, y, target, metal)


def plan_block(box, pins):
    """Sorts a block's pins by the edge nearest to each; the bus is above."""
    left, bottom, right, top = box
    sides = {"top": [], "left": [], "right": [], "bottom": []}
    for port, (metal, x, y) in pins.items():
        distance = {"top": top - y, "left": x - left, "right": right - x, "bottom": y - bottom}
        sides[min(distance, key=distance.get)].append(port)
    for side in ("left", "right"):
        sides[side].sort(key=lambda port: pins[port][2], reverse=True)
    sides["bottom"].sort(key=lambda port: pins[port][1])
    middle = (left + right) / 2
    down_left = [p for p in sides["bottom"] if pins[p][1] < middle]
    down_right = [p for p in sides["bottom"] if pins[p][1] >= middle][::-1]
    return sides, down_left, down_right


def facing(box, pins, sign):
    """Box and pins seen with the bus above: sign 1 for a block below the bus, -1 for one above it."""
    left, bottom, right, top = box
    low, high = sorted((sign * bottom, sign * top))
    return (left, low, right, high), {port: (metal, x, sign * y) for port, (metal, x, y) in pins.items()}


def lanes(box, pins, sign):
    sides, down_left, down_right = plan_block(*facing(box, pins, sign))
    return len(sides["left"]) + len(down_left), len(sides["right"]) + len(down_right)


def route_block(top, bus, box, pins, nets, sign):
    """Brings every pin of a placed block to its bus track through lanes beside it and on its far side;
    returns the x of the stubs that go straight from its bus-side edge, by net."""
    box, pins = facing(box, pins, sign)
    left, bottom, right, upper = box
    sides, down_left, down_right = plan_block(box, pins)

    def wire(layer, points):
        g.wire(top, layer, [(x, sign * y) for x, y in points], 0.3)

    def via(x, y, lower, higher):
        to_layer(top, lower, x, sign * y, higher)

    passing = {}
    for port in sides["top"]:
        metal, x, y = pins[port]
        via(x, y, metal, "met3")
        bus.add(nets[port], x, sign * y)
        passing[nets[port]] = x
    for side, step, edge in (("left", -1, left), ("right", 1, right)):
        for index, port in enumerate(sides[side]):
            metal, x, y = pins[port]
            lane = edge + step * (1.5 + index * LANE)
            via(x, y, metal, "met2")
            wire("met2", [(x, y), (lane, y)])
            via(lane, y, "met2", "met3")
            bus.add(nets[port], lane, sign * y)
    for side, group, step, edge in (("left", down_left, -1, left), ("right", down_right, 1, right)):
        start = len(sides[side])
        for index, port in enumerate(group):
            metal, x, y = pins[port]
            lane = edge + step * (1.5 + (start + index) * LANE)
            low = bottom - 1.5 - index * LANE
            via(x, y, metal, "met3")
            wire("met3", [(x, y), (x, low)])
            via(x, low, "met2", "met3")
            wire("met2", [(x, low), (lane, low)])
            via(lane, low, "met2", "met3")
            bus.add(nets[port], lane, sign * low)
    return passing


def place_block(top, cell, pins, x_left, y_edge, sign, mirror=False):
    """Places a block with its box's left edge at x_left and its bus-side edge at y_edge, mirrored
    top to bottom if asked; returns its box and pins in top coordinates."""
    bbox = cell.bbox()
    flip = -1 if mirror else 1
    low, high = sorted((flip * bbox.bottom * g.DBU, flip * bbox.top * g.DBU))
    dx = x_left - bbox.left * g.DBU
    dy = y_edge - (high if sign > 0 else low)
    g.place(top, cell, dx, dy, mirror=mirror)
    box = (x_left, low + dy, bbox.right * g.DBU + dx, high + dy)
    moved = {port: (metal, x + dx, flip * y + dy) for port, (metal, x, y) in pins.items()}
    return box, moved


OPAMP_NETS = {"inp": "vgp", "inn": "vgn", "outp": "x1p", "outn": "x1n", "odp": "odp", "odn": "odn",
              "trimp": "trimp", "trimn": "trimn", "ibop1": "ibop1", "vdd": "vdd", "vss": "vss"}
TRIM_NETS = {"trim5": "trim5", "trim4": "trim4", "trim3": "trim3", "trim2": "trim2", "trim1": "trim1",
             "trim0": "trim0", "vrefp": "vrefp", "vrefn": "vrefn", "outp": "trimp", "outn": "trimn",
             "fbin": "vti", "fbout": "vti", "ib": "ibtrim", "vdd": "vdd", "vss": "vss"}


def add_block(layout, top, bus, module, nets, devices_root, x, y_edge, sign, mirror=False):
    """Draws and places one block with its lanes from x onwards; returns its box, the x of its
    straight stubs by net, and the x after its right lanes."""
    cell, pins = module.draw(layout, devices_root, labels=False)
    bbox = cell.bbox()
    if mirror == "inputs":
        inputs = sum(pins[port][2] for port in ("inp", "inn")) / 2
        mirror = inputs - bbox.bottom * g.DBU < bbox.top * g.DBU - inputs
    flip = -1 if mirror else 1
    local = (bbox.left * g.DBU, bbox.bottom * g.DBU, bbox.right * g.DBU, bbox.top * g.DBU)
    local, local_pins = facing(local, pins, flip)
    left_lanes, right_lanes = lanes(local, local_pins, sign)
    x += 1.5 + left_lanes * LANE + 1.0
    box, moved = place_block(top, cell, pins, x, y_edge, sign, mirror)
    passing = route_block(top, bus, box, moved, nets, sign)
    return box, passing, box[2] + 1.5 + right_lanes * LANE + 1.0


def draw(layout, devices_root, labels=True, blocks=True):
    devices = g.load_devices(layout, os.path.join(devices_root, "sr_integrator"))
    top = layout.create_cell("sr_integrator")
    bus = Bus(top)
    above = bus.top + 6.0

    # Below the bus: the resistor arrays, then the op-amp, mirrored if that brings its inputs nearer the bus
    x = 12.0
    for name, nets_a, nets_b in (("rdac", ("vrefp", "da"), ("vrefn", "db")),
                                 ("rin", ("inp", "ip"), ("inn", "in"))):
        array = devices["sr_integrator_" + name]
        half = array.bbox().width() * g.DBU / 2
        draw_resistors(top, array, bus, x + half, -3.0, nets_a, nets_b)
        x += 2 * half + 4.0
    middle, keepout = x + 70.0, []
    if blocks:
        import opamp1
        box, passing, _ = add_block(layout, top, bus, opamp1, OPAMP_NETS, devices_root, x, OPAMP_TOP, 1,
                                    mirror="inputs")
        keepout = [passing[net] for net in ("vgp", "vgn") if net in passing]
        middle = sum(keepout) / len(keepout) if keepout else (box[0] + box[2]) / 2

    draw_diodes(top, devices["sr_integrator_diode"], bus)

    # Switches between the op-amp and the bus, about its inputs
    avoid = [x for x, _ in cint_collectors(CAP_X).values()]
    draw_switches(top, devices, bus, middle, keepout, avoid)

    # Above the bus: Cint, then the trim DAC
    x = draw_cint(top, devices["sr_integrator_cint"], bus, CAP_X, above) + 6.0
    if blocks:
        import trim_dac
        add_block(layout, top, bus, trim_dac, TRIM_NETS, devices_root, x, above, -1)

    # Ground tracks joined at the left
    for row in bus.ground_rows:
        bus.add("vss", 0.5, bus.ground_rows[0], row=row)
    bus.draw(labels)

    # Fill blocks over the whole core, so the chip's fill leaves the matched devices alone
    outline = db.Region(top.bbox())
    for name, layer in FILL_BLOCKS.items():
        top.shapes(layout.layer(*layer)).insert(outline)
    front = db.Region()
    for name in ("diff", "tap", "poly"):
        front += db.Region(top.begin_shapes_rec(g.layer(layout, name)))
    keep_clear = outline - front.sized(round(FRONT_HALO / g.DBU))
    for layer in FRONT_BLOCKS.values():
        top.shapes(layout.layer(*layer)).insert(keep_clear)
    for name, (layer, halo, area, clearance, square) in METAL_BLOCKS.items():
        own = db.Region(top.begin_shapes_rec(g.layer(layout, name))).merged()
        block = metal_block(outline, own, halo, area, clearance, square, name not in OPEN_GAPS)
        top.shapes(layout.layer(*layer)).insert(block)
    return top


def metal_block(outline, own, halo, area, clearance, square, close_gaps):
    """The outline less the layer's own shapes grown by the halo, in pieces of at least the area;
    with close_gaps, also every spot where a fill square would still fit."""
    def um(value):
        return round(value / g.DBU)

    block = (outline - own.sized(um(halo))).merged().with_area(um(area) * um(1.0), None, False)
    if close_gaps:
        free = outline - own.sized(um(clearance)) - block.sized(um(clearance))
        # One unit short of half a square, so that a spot exactly one square wide survives
        half = um(square / 2) - 1
        block += free.sized(-half).sized(half)
    return block.merged()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    layout = g.new_layout()
    top = draw(layout, args.devices)
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    # The blocks are large polygons with many holes. Split them below 4096
    # points, because a longer GDS record overflows a signed length in readers.
    options = db.SaveLayoutOptions()
    options.gds2_max_vertex_count = 4000
    layout.write(args.output, options)
    print(f"sr_integrator: {top.bbox().width() * g.DBU:.1f} x {top.bbox().height() * g.DBU:.1f} um")


if __name__ == "__main__":
    main()
