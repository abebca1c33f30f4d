import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"
sys.path.insert(0, str(ROOT / "scripts"))
import loop_margin  # noqa: E402
import noise_total  # noqa: E402

PERIOD = 9.765625e-6
PARALLEL = 2
NOISE_BAND = (0.5, 200.0)

# REQUIRED FIGURES
# Offsets and hysteresis may take either sign
REQUIRED = {
    "rin_ohm": "positive",
    "rdac_ohm": "positive",
    "rdac1_ohm": "positive",
    "rdac0_ohm": "positive",
    "vos1_v": "any",
    "cint_f": "positive",
    "opamp1_dc_gain_db": "positive",
    "x1_swing_v": "positive",
    "vlin_v": "positive",
    "ugf_hz": "positive",
    "ugf_phi1_hz": "positive",
    "ugf_phi2_hz": "positive",
    "phase_margin_deg": "positive",
    "noise_white_v2_hz": "positive",
    "noise_corner_hz": "positive",
    "noise_uvrms": "positive",
    "period_s": "positive",
    "phi1_width_s": "positive",
    "phi2_width_s": "positive",
    "dac1_width_s": "positive",
    "dac0_width_s": "positive",
    "dead_rise_s": "positive",
    "dead_fall_s": "positive",
    "r2_ohm": "positive",
    "c2_f": "positive",
    "opamp2_dc_gain_db": "positive",
    "x2_swing_v": "positive",
    "ra_ohm": "positive",
    "rb_ohm": "positive",
    "k1_over_k2": "positive",
    "cmp_offset_v": "any",
    "cmp_hysteresis_v": "any",
    "inject_rise_b1_v": "any",
    "inject_rise_b0_v": "any",
    "inject_fall_b1_v": "any",
    "inject_fall_b0_v": "any",
    "c1": "positive",
    "c2": "positive",
}


class BlockRunError(Exception):
    pass


# FIGURE FILE

def check(values, where="blocks"):
    """The figures as floats, or ValueError naming the first key that is missing or wrong."""
    if not isinstance(values, dict):
        raise ValueError(f"{where}: not a table of figures")
    for key, sign in REQUIRED.items():
        if key not in values:
            raise ValueError(f"{where}: {key} is missing")
    figures = {}
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{where}: {key} is not a finite number: {value!r}")
        if REQUIRED.get(key) == "positive" and value <= 0:
            raise ValueError(f"{where}: {key} must be positive, not {value!r}")
        figures[key] = float(value)
    return figures


def load(path):
    path = Path(path)
    try:
        values = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ValueError(f"{path}: not a readable figure file: {error}") from None
    return check(values, str(path))


# NGSPICE OUTPUT

PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

FATAL = re.compile(r"\berror\b|aborted|timestep too small|singular matrix|no such vector|cannot|can't|"
                   r"not found|fatal", re.IGNORECASE)
# A transient op is no DC point
TRANSIENT_OP = re.compile(r"transient op started", re.IGNORECASE)


def read_printed(path):
    """Every "name = number" line of an ngspice log, as lists in the order printed."""
    printed = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockRunError(f"{path}: not a number: {line.strip()!r}") from None
        printed.setdefault(match.group(1), []).append(value)
    return printed


def printed_value(printed, name, where, count=1):
    values = printed.get(name, [])
    if len(values) != count:
        raise BlockRunError(f"{where}: {name} printed {len(values)} times, expected {count}")
    if not all(math.isfinite(value) for value in values):
        raise BlockRunError(f"{where}: {name} is not finite: {values}")
    return values[0] if count == 1 else values


def read_raw(path):
    """Vectors of an ngspice ASCII raw file holding one real plot, by name."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path}: no such file")
    head, separator, body = path.read_text().partition("Values:\n")
    lines = head.splitlines()
    if not separator or any(line.startswith("Flags:") and "complex" in line for line in lines):
        raise BlockRunError(f"{path}: no real values")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        table = np.array(body.split(), dtype=float)
    except (StopIteration, ValueError, IndexError) as error:
        raise BlockRunError(f"{path}: unreadable raw file: {error}") from None
    if len(names) != count or table.size != points * (count + 1) or points < 1:
        raise BlockRunError(f"{path}: {table.size} numbers for {points} points of {count} vectors")
    table = table.reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise BlockRunError(f"{path}: values that are not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def nodeset_lines(vectors):
    """.nodeset lines holding every circuit node at its last value."""
    lines = []
    for name, values in vectors.items():
        if name.startswith("v(") and "#" not in name:
            lines.append(f".nodeset {name}={values[-1]:.9g}")
    if not lines:
        raise BlockRunError("no node voltages to make .nodeset hints from")
    return lines


# WAVEFORM REDUCTION

def crossings(time, value, level, rising):
    """Times at which value crosses level upwards (rising) or downwards, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        found = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        found = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    place = value[found] / (value[found] - value[found + 1])
    return time[found] + place * (time[found + 1] - time[found])


def following(starts, ends):
    """For each start, the time to the first end after it; starts with no later end are dropped."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    spans = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            spans.append(later[0] - start)
    return np.array(spans)


def capacitance(time, current, voltage, start, stop):
    """Charge over voltage, the slope of the line through (integral of current, voltage) in [start, stop]."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 5:
        raise BlockRunError(f"fewer than five points between {start:g} and {stop:g} s")
    slope = np.polyfit(charge[window], voltage[window], 1)[0]
    if slope == 0:
        raise BlockRunError("the voltage does not move with the charge")
    return 1.0 / slope


def plateau(time, value, start, stop, tolerance):
    """Mean of value over [start, stop], which must stay within tolerance."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise BlockRunError(f"fewer than three points between {start:g} and {stop:g} s")
    spread = np.ptp(value[window])
    if spread > tolerance:
        raise BlockRunError(f"no plateau between {start:g} and {stop:g} s: it moves by {spread:.4g}")
    return float(np.mean(value[window]))


def clipped_swing(time, value, positive, negative, where):
    """Smaller of the two clipping plateaus, each over its (start, stop) window."""
    high = plateau(time, value, *positive, 0.01)
    low = plateau(time, value, *negative, 0.01)
    if high <= 0 or low >= 0:
        raise BlockRunError(f"{where}: clipped at {high:.4g} and {low:.4g} V")
    return min(high, -low)


def trip_points(inputs, decisions):
    """Inputs at which a ramp up and then down flips the decisions, each midway between two samples.

    The ramp turns at its largest input; each half must flip exactly once.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    turn = int(np.argmax(inputs))
    if np.any(np.diff(inputs[:turn + 1]) <= 0) or np.any(np.diff(inputs[turn:]) >= 0):
        raise BlockRunError("the input does not rise and then fall")
    trips = []
    for half, wanted in ((slice(0, turn + 1), True), (slice(turn, None), False)):
        values, states = inputs[half], decisions[half]
        flips = np.nonzero(states[1:] != states[:-1])[0]
        if len(flips) != 1 or states[flips[0] + 1] != wanted:
            raise BlockRunError(f"the decisions flip {len(flips)} times on the {'rising' if wanted else 'falling'} ramp")
        trips.append(0.5 * (values[flips[0]] + values[flips[0] + 1]))
    return trips[0], trips[1]


def fit_flicker(frequency, density):
    """(white, corner) of density = white*(1 + corner/f), least squares in relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0) or np.any(frequency <= 0):
        raise BlockRunError("the density and its frequencies must be positive")
    basis = np.column_stack((np.ones_like(frequency), 1.0 / frequency)) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(density), rcond=None)
    if white <= 0 or flicker <= 0:
        raise BlockRunError(f"the density is no white floor with a 1/f part: {white:.4g} + {flicker:.4g}/f")
    return float(white), float(flicker / white)


def dac_string(dump, held):
    """(resistance, other current) of one DAC resistor string from two operating points.

    Each point gives the reference voltage, the string's node at its switches
    and the current of the reference source, part of which feeds the trim DAC
    and not the string. The strings are joined in dump (phi1) and reach a
    virtual ground in held (phi2). The other current is the same in both, so
    the difference gives the string, and then the other current.
    """
    drop_dump = dump["reference"] - dump["node"]
    drop_held = held["reference"] - held["node"]
    resistance = (drop_held - drop_dump) / (held["current"] - dump["current"])
    return resistance, dump["current"] - drop_dump / resistance


# DECKS

def render(template, workdir, fields, name=None):
    """Writes deck TEMPLATE of model/decks into workdir, as NAME, with its @FIELD@ marks filled in."""
    name = name or template
    text = (DECKS / f"{template}.sp").read_text()
    for field, value in fields.items():
        text = text.replace(f"@{field}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BlockRunError(f"{name}: unfilled fields {sorted(set(left))}")
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(text)
    return deck


class Runner:
    """Runs ngspice decks in the run folder, at most PARALLEL at once."""

    def __init__(self, workdir, header, netlist):
        self.workdir = Path(workdir)
        self.fields = {"HEADER": Path(header).resolve(), "NETLIST": Path(netlist).resolve(), "ROOT": ROOT}
        self.pool = ThreadPoolExecutor(max_workers=PARALLEL)
        self.seconds = {}

    def submit(self, template, fields=None, name=None, transient_op=False):
        """Queues a deck; transient_op lets its .op fall back on a transient."""
        deck = render(template, self.workdir, {**self.fields, **(fields or {})}, name)
        return self.pool.submit(self.run, deck, transient_op)

    def run(self, deck, transient_op):
        log = deck.with_suffix(".log")
        began = time.monotonic()
        try:
            done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=self.workdir,
                                  stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
        except OSError as error:
            raise BlockRunError(f"{deck.name}: ngspice did not start: {error}") from None
        self.seconds[deck.stem] = time.monotonic() - began
        if done.returncode != 0:
            raise BlockRunError(f"{deck.name}: ngspice exited with {done.returncode}: {done.stderr.strip()[-300:]}")
        if not log.is_file():
            raise BlockRunError(f"{deck.name}: no log")
        for line in log.read_text(errors="replace").splitlines():
            if FATAL.search(line) or (not transient_op and TRANSIENT_OP.search(line)):
                raise BlockRunError(f"{log.name}: {line.strip()}")
        return read_printed(log)

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


# FIRST INTEGRATOR

def start_hints(workdir, name, nodes):
    """.nodeset file from the end of a start-up run, which must have settled on nodes."""
    vectors = read_raw(Path(workdir) / f"start_{name}.raw")
    for node in nodes:
        drift = abs(vectors[node][-1] - vectors[node][0])
        if drift > 0.5e-3:
            raise BlockRunError(f"start-up {name}: {node} still moves {drift * 1e3:.3g} mV in the last microsecond")
    hints = Path(workdir) / f"nodeset_{name}.spice"
    hints.write_text("\n".join(nodeset_lines(vectors)) + "\n")
    return hints, vectors


def integrator1_hints(workdir, state):
    """.nodeset file from the end of one held state's start-up, and the mean virtual-ground level there."""
    hints, vectors = start_hints(workdir, state, ("v(x1p)", "v(x1n)", "v(xint1.vgp)", "v(xint1.vgn)"))
    return hints, 0.5 * (vectors["v(xint1.vgp)"][-1] + vectors["v(xint1.vgn)"][-1])


def integrator1_dc(dc, dac, corner):
    """Figures of the reset-asserted points: dc in phi1, dac[bit] in phi2 with DOUT at bit."""
    points = {"integrator1_dc": dc, **{f"integrator1_dac_b{bit}": printed for bit, printed in dac.items()}}

    def get(where, name):
        return printed_value(points[where], name, where)

    # Rail checks
    vdd = corner["vdd"]
    for where, name in [("integrator1_dc", f"offset_{node}") for node in ("x1p", "x1n", "vgp", "vgn")] + \
            [("integrator1_dc", f"dump_{node}") for node in ("vgp", "vgn")] + \
            [(where, f"held_{node}") for where in points if where != "integrator1_dc" for node in ("vgp", "vgn")]:
        if not 0.2 < get(where, name) < vdd - 0.2:
            raise BlockRunError(f"{where}: {name} = {get(where, name):.4g} V is at a rail")

    # Input strings and their dump switch
    strings = [get("integrator1_dc", f"rin_{side}_drop") / get("integrator1_dc", f"rin_{side}_current") for side in "pn"]
    shunts = []
    for bit in dac:
        where = f"integrator1_dac_b{bit}"
        if abs(get(where, "shunt_current") / get(where, "shunt_return") - 1) > 1e-3:
            raise BlockRunError(f"{where}: the phi2 input current does not return through the dump switch")
        shunts.append(get(where, "shunt_drop") / get(where, "shunt_current"))
    figures = {"rin_ohm": float(np.mean(strings) + np.mean(shunts))}

    # DAC strings and their dump switch
    def point(where, state, side):
        # The VREFN string carries current towards its reference, so its voltages are negated
        sign, node = (1, "da") if side == "p" else (-1, "db")
        return {"reference": sign * get(where, f"{state}_vref{side}"), "node": sign * get(where, f"{state}_{node}"),
                "current": get(where, f"{state}_i{side}")}

    for bit in dac:
        where = f"integrator1_dac_b{bit}"
        top, top_other = dac_string(point("integrator1_dc", "dump", "p"), point(where, "held", "p"))
        bottom, bottom_other = dac_string(point("integrator1_dc", "dump", "n"), point(where, "held", "n"))
        joined = get("integrator1_dc", "dump_ip") - top_other
        if abs((get("integrator1_dc", "dump_in") - bottom_other) / joined - 1) > 1e-3:
            raise BlockRunError(f"{where}: the phi1 DAC current differs at the two references")
        switch = (get("integrator1_dc", "dump_da") - get("integrator1_dc", "dump_db")) / joined
        figures[f"rdac{bit}_ohm"] = 0.5 * (top + bottom) + switch
    figures["rdac_ohm"] = 0.5 * (figures["rdac1_ohm"] + figures["rdac0_ohm"])

    figures["vos1_v"] = opamp1_offset(dc)
    return figures


def opamp1_offset(printed):
    """In unity feedback the output difference is the offset that adds to v(vgp) - v(vgn)."""
    where = "integrator1_dc"
    return printed_value(printed, "offset_x1p", where) - printed_value(printed, "offset_x1n", where)


def integrator1_tran(workdir, corner):
    vectors = read_raw(Path(workdir) / "integrator1_tran.raw")
    time, x1, current = vectors["time"], vectors["x1"], vectors["current"]
    # The window starts 9 us after the release, because the differential reset
    # leaves a kick on x1 that still decayed at 3 us at tt and ss
    figures = {"cint_f": capacitance(time, current, x1, 10e-6, 24e-6)}
    figures["x1_swing_v"] = clipped_swing(time, x1, (140e-6, 150e-6), (290e-6, 300e-6), "integrator1_tran: x1")
    return figures


def opamp1_pair(printed, corner):
    where = "opamp1_pair"

    def get(name):
        return printed_value(printed, name, where)

    for node in ("vgp", "vgn"):
        if abs(get(f"pair_{node}") - corner["vcm"]) > 0.05:
            raise BlockRunError(f"{where}: {node} at {get(f'pair_{node}')} V is not at common mode")
    for node in ("outp", "outn"):
        if not 0.2 < get(f"pair_{node}") < corner["vdd"] - 0.2:
            raise BlockRunError(f"{where}: {node} at {get(f'pair_{node}')} V is at a rail")
    ratios = [2 * get(f"pair_id{k}") / get(f"pair_gm{k}") for k in (1, 2)]
    return {"vlin_v": float(np.mean(ratios))}


def edge_steps(vectors, vdd, skip, lag, settle=2e-6, margin=0.2e-6, misfit=0.5e-3):
    """Step across each clock edge, by DAC bit, in the voltage of Cint's charge.

    At the falling edge phi1 ends and the DAC pulse begins; at the rising edge
    the DAC pulse ends and phi1 begins. Each phase's line of x1 is fitted from
    settle after its start to margin before its end, once opamp1 has settled
    from the edge, and is carried to the phase's own edges, so that the dead
    time between phases adds no step. Pulses that begin before skip are left out.

    While Cint's voltage ramps, x1 trails it by lag, one over opamp1's
    unity-gain frequency in radians, as it does in the model, so a change of
    slope s at an edge moves the lines apart by -s * lag with no charge at all.
    That part is put back, and what is left is the charge of the switches.
    """
    time, x1 = vectors["time"], vectors["x1"]
    half = 0.5 * vdd
    p1_rise = crossings(time, vectors["v(p1)"], half, True)
    p1_fall = crossings(time, vectors["v(p1)"], half, False)

    steps = {(edge, bit): [] for edge in ("rise", "fall") for bit in (1, 0)}
    worst = 0.0
    for bit in (1, 0):
        pulse = vectors[f"v(p2b{bit})"]
        falls = crossings(time, pulse, half, False)
        for start in crossings(time, pulse, half, True):
            if start < skip or not np.any(falls > start):
                continue
            stop = falls[falls > start][0]
            before = p1_rise[p1_rise < start]
            after = p1_rise[p1_rise > stop]
            if not before.size or not after.size or not np.any(p1_fall > after[0]):
                continue
            phases = [(before[-1], p1_fall[p1_fall > before[-1]][0]), (start, stop),
                      (after[0], p1_fall[p1_fall > after[0]][0])]
            lines = []
            for first, last in phases:
                window = (time >= first + settle) & (time <= last - margin)
                if np.count_nonzero(window) < 5:
                    raise BlockRunError(f"integrator1_edges: fewer than five points in the phase from {first:g} s")
                slope, offset = np.polyfit(time[window], x1[window], 1)
                worst = max(worst, float(np.max(np.abs(x1[window] - slope * time[window] - offset))))
                lines.append((slope, np.poly1d((slope, offset))))
            (_, phi1_end), _, (next_start, _) = phases
            (slope_a, line_a), (slope_b, line_b), (slope_c, line_c) = lines
            steps["fall", bit].append(line_b(start) - line_a(phi1_end) + (slope_b - slope_a) * lag)
            steps["rise", bit].append(line_c(next_start) - line_b(stop) + (slope_c - slope_b) * lag)
    if worst > misfit:
        raise BlockRunError(f"integrator1_edges: x1 is {worst * 1e3:.3g} mV off a straight line inside a phase")
    figures = {}
    for (edge, bit), values in steps.items():
        if len(values) < 3:
            raise BlockRunError(f"integrator1_edges: {len(values)} {edge} edges with DAC bit {bit}, fewer than three")
        figures[f"inject_{edge}_b{bit}_v"] = float(np.mean(values))
    return figures


def integrator1_edges(workdir, corner, ugf_hz):
    vectors = read_raw(Path(workdir) / "integrator1_edges.raw")
    # The reset opens at 3 us and the op-amp's outputs settle within a period
    return edge_steps(vectors, corner["vdd"], skip=3e-6 + 2 * PERIOD, lag=1 / (2 * math.pi * ugf_hz))


# PHASE GENERATOR

def phase_generator(workdir, corner):
    vectors = read_raw(Path(workdir) / "phasegen.raw")
    time = vectors["time"]
    half = 0.5 * corner["vdd"]
    edges = {}
    for name in ("p1", "p2", "p2b1", "p2b0"):
        edges[name] = (crossings(time, vectors[f"v({name})"], half, True), crossings(time, vectors[f"v({name})"], half, False))
    if len(edges["p1"][0]) < 3 or len(edges["p2b1"][0]) < 1 or len(edges["p2b0"][0]) < 1:
        raise BlockRunError("phasegen: too few phase pulses")
    periods = np.diff(edges["p1"][0])
    figures = {
        "period_s": float(np.mean(periods)),
        "phi1_width_s": float(np.mean(following(*edges["p1"]))),
        "phi2_width_s": float(np.mean(following(*edges["p2"]))),
        "dac1_width_s": float(np.mean(following(*edges["p2b1"]))),
        "dac0_width_s": float(np.mean(following(*edges["p2b0"]))),
        "dead_rise_s": float(np.mean(following(edges["p2"][1], edges["p1"][0]))),
        "dead_fall_s": float(np.mean(following(edges["p1"][1], edges["p2"][0]))),
    }
    if np.ptp(periods) > 2e-9 or abs(figures["period_s"] - PERIOD) > 1e-9:
        raise BlockRunError(f"phasegen: phi1 repeats every {figures['period_s']:.6g} s, not the clock period")
    return figures


# SECOND INTEGRATOR

def integrator2(workdir, printed, corner):
    where = "integrator2"

    def get(name):
        return printed_value(printed, name, where)

    for node in ("x2p", "x2n", "vgp", "vgn"):
        if not 0.2 < get(f"reset_{node}") < corner["vdd"] - 0.2:
            raise BlockRunError(f"{where}: reset_{node} = {get(f'reset_{node}')} is at a rail")
    reset_level = 0.5 * (get("reset_x2p") + get("reset_x2n"))
    open_level = 0.5 * (get("open_x2p") + get("open_x2n"))
    if abs(open_level - reset_level) > 0.05 or abs(get("open_x2p") - get("open_x2n")) > 0.01:
        raise BlockRunError(f"{where}: the open-reset point ({get('open_x2p')}, {get('open_x2n')}) is not the reset one")
    r2 = [get(f"r2_{side}_drop") / get(f"r2_{side}_current") for side in "pn"]
    figures = {"r2_ohm": float(np.mean(r2)), "opamp2_dc_gain_db": 20 * math.log10(get("opamp2_gain"))}

    vectors = read_raw(Path(workdir) / "integrator2.raw")
    time, x2, current = vectors["time"], vectors["x2"], vectors["current"]
    figures["c2_f"] = capacitance(time, current, x2, 3e-6, 28e-6)
    figures["x2_swing_v"] = clipped_swing(time, x2, (420e-6, 430e-6), (920e-6, 930e-6), f"{where}: x2")
    return figures


# SUMMER AND COMPARATOR

def summer(printed, corner):
    where = "summer"

    def get(name):
        return printed_value(printed, name, where)

    ra = [get(f"ra_{side}_drop") / get(f"ra_{side}_current") for side in "pn"]
    rb = [get(f"rb_{side}_drop") / get(f"rb_{side}_current") for side in "pn"]
    figures = {"ra_ohm": float(np.mean(ra)), "rb_ohm": float(np.mean(rb))}
    figures["k1_over_k2"] = figures["rb_ohm"] / figures["ra_ohm"]
    return figures


def comparator_trips(raw, corner):
    vectors = read_raw(raw)
    time = vectors["time"]
    vdd = corner["vdd"]
    # Sampled as the clock source starts to rise, before any kickback reaches the summing node
    edges = crossings(time, vectors["v(clksrc)"], 0.1 * vdd, True)
    edges = edges[edges + PERIOD / 4 < time[-1]]
    inputs = np.interp(edges, time, vectors["sum"])
    decisions = np.interp(edges + PERIOD / 4, time, vectors["v(q)"]) > 0.5 * vdd
    # The first two decisions, far below the ramp, clear q
    return trip_points(inputs[2:], decisions[2:])


def comparator(raw, corner):
    """Offset and hysteresis from the trip points of a ramp up and down."""
    trip_up, trip_down = comparator_trips(raw, corner)
    return {"cmp_offset_v": 0.5 * (trip_up + trip_down), "cmp_hysteresis_v": trip_up - trip_down}


# HELD PHASES

def loop_gain_slope(rows, low, high):
    """|T(high)| / |T(low)| of a list of (frequency, complex loop gain), at the grid points nearest to low and high."""
    frequency = np.array([row[0] for row in rows])
    gain = np.abs(np.array([row[1] for row in rows]))
    return gain[np.argmin(np.abs(np.log(frequency / high)))] / gain[np.argmin(np.abs(np.log(frequency / low)))]


def held_phases(workdir, loop, noise, figures):
    """Loop, gain and noise figures of the held phases; figures must hold rin_ohm, rdac0_ohm and cint_f."""
    workdir = Path(workdir)

    # Rail checks and accepted points
    margins = printed_value(loop, "rail_margin_v", "integrator1_loop", count=2)
    margins += [printed_value(printed, "rail_margin_v", f"integrator1_noise_phi{phase}") for phase, printed in noise.items()]
    if min(margins) < 0.2:
        raise BlockRunError(f"held-phase outputs {min(margins):.3g} V from a rail")
    for phase in (1, 2):
        for name in (f"dm_phi{phase}.dat", f"noise_phi{phase}.dat", f"input_phi{phase}.dat"):
            if not (workdir / name).is_file():
                raise BlockRunError(f"{name}: not written, so the phi{phase} operating point was rejected")

    # Each phase's vg sees its resistor and source, 10 kOhm at the inputs and 100 Ohm at the references
    resistance = {1: figures["rin_ohm"] + 10e3, 2: figures["rdac0_ohm"] + 100.0}
    capacitance_f = figures["cint_f"]
    found = {}
    try:
        # Loop gain
        worst = None
        for phase in (1, 2):
            rows = loop_margin.read_loop(workdir / f"dm_phi{phase}.dat")
            crossing = loop_margin.crossings(rows)
            if not crossing:
                raise BlockRunError(f"dm_phi{phase}.dat: the loop gain never falls through 0 dB")
            frequency, margin = min(crossing, key=lambda pair: pair[1])
            found[f"ugf_phi{phase}_hz"] = frequency
            found[f"phase_margin_phi{phase}_deg"] = margin
            worst = margin if worst is None else min(worst, margin)

            # Between the servo and the op-amp's pole the loop gain is A*2*pi*f*R*Cint
            slope = loop_gain_slope(rows, 0.01, 0.1)
            if not 8 < slope < 12:
                raise BlockRunError(f"dm_phi{phase}.dat: the loop gain rises {slope:.3g} times from 0.01 to 0.1 Hz, not 10")
            low_frequency, low_gain = rows[0][0], abs(rows[0][1])
            found[f"opamp1_gain_phi{phase}_db"] = 20 * math.log10(
                low_gain / (2 * math.pi * low_frequency * resistance[phase] * capacitance_f))
        found["ugf_hz"] = min(found["ugf_phi1_hz"], found["ugf_phi2_hz"])
        found["phase_margin_deg"] = worst
        found["opamp1_dc_gain_db"] = min(found["opamp1_gain_phi1_db"], found["opamp1_gain_phi2_db"])

        # Noise
        spectra = {}
        for phase in (1, 2):
            output = noise_total.read_spectrum(workdir / f"noise_phi{phase}.dat")
            referred = noise_total.read_spectrum(workdir / f"input_phi{phase}.dat")
            if [row[0] for row in output] != [row[0] for row in referred]:
                raise BlockRunError(f"phi{phase}: output and input noise on different frequencies")
            gain = [(f, s / r) for (f, s), (_, r) in zip(output, referred)]
            # A .noise whose own operating point lost the op-amp shows a gain far from 1/(2*pi*f*R*Cint)
            for f, g in gain:
                expected = 1.0 / (2 * math.pi * f * resistance[phase] * capacitance_f)
                if abs(g / expected - 1) > 0.25:
                    raise BlockRunError(f"phi{phase} .noise: signal gain {g:.4g} at {f:.3g} Hz, expected {expected:.4g}")
            spectra[phase] = (output, gain)
        phi1, gain = spectra[1]
        phi2 = spectra[2][0]
        found["noise_uvrms"] = noise_total.input_noise(phi1, phi2, gain, *NOISE_BAND) * 1e6
        frequency, density = np.array(noise_total.input_density(phi1, phi2, gain)).T
    except (loop_margin.LoopDataError, noise_total.NoiseDataError) as error:
        raise BlockRunError(str(error)) from None
    found["noise_white_v2_hz"], found["noise_corner_hz"] = fit_flicker(frequency, density)
    return found


# ALL BLOCKS

def measure(workdir, header, netlist, corner):
    """Every block figure at one corner; corner holds vdd, temp, vcm, vrefp and vrefn."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    runner = Runner(workdir, header, netlist)
    try:
        # Independent decks
        vdd = corner["vdd"]
        states = {"phi1": (vdd, vdd), "b1": (0, vdd), "b0": (0, 0)}
        # A start-up begins from EN low, where a transient op is as good a starting state as any
        starts = {state: runner.submit("integrator1_start", {"CLOCK": clock, "BIT": bit, "RAW": f"start_{state}.raw"},
                                       name=f"integrator1_start_{state}", transient_op=True)
                  for state, (clock, bit) in states.items()}
        coarse = runner.submit("comparator", {"LOW": -3e-3, "HIGH": 3e-3, "COUNT": 120, "RAW": "comparator_coarse.raw"},
                               name="comparator_coarse")
        # The held-phase decks retry their .op and reject transient ops themselves
        loop = runner.submit("integrator1_loop", transient_op=True)
        noise = {phase: runner.submit("integrator1_noise", {"PHASE": phase}, name=f"integrator1_noise_phi{phase}", transient_op=True)
                 for phase in (1, 2)}
        second_start = runner.submit("integrator2_start", transient_op=True)
        pair = runner.submit("opamp1_pair")
        weights = runner.submit("summer")

        # Decks that start from a settled state
        starts["phi1"].result()
        hints, level = integrator1_hints(workdir, "phi1")
        fields = {"NODESET": hints, "VG_CM": f"{level:.6f}"}
        tran = runner.submit("integrator1_tran", fields)
        dc = runner.submit("integrator1_dc", fields)
        dac = {}
        for bit in (1, 0):
            starts[f"b{bit}"].result()
            hints, _ = integrator1_hints(workdir, f"b{bit}")
            dac[bit] = runner.submit("integrator1_dac", {"NODESET": hints, "BIT": vdd * bit}, name=f"integrator1_dac_b{bit}")
        clocks = runner.submit("phasegen", {"NODESET": hints})
        edges = runner.submit("integrator1_edges", {"NODESET": hints})
        second_start.result()
        hints, _ = start_hints(workdir, "int2", ("v(x2p)", "v(x2n)", "v(xint.vgp)", "v(xint.vgn)"))
        second = runner.submit("integrator2", {"NODESET": hints})

        # A second ramp, 40 times finer, spans the two trip points found on the first
        coarse.result()
        trips = comparator_trips(workdir / "comparator_coarse.raw", corner)
        span = {"LOW": min(trips) - 1e-4, "HIGH": max(trips) + 1e-4, "COUNT": 80, "RAW": "comparator_fine.raw"}
        fine = runner.submit("comparator", span, name="comparator_fine")

        # Reduction
        figures = {}
        figures.update(integrator1_dc(dc.result(), {bit: job.result() for bit, job in dac.items()}, corner))
        tran.result()
        figures.update(integrator1_tran(workdir, corner))
        figures.update(opamp1_pair(pair.result(), corner))
        clocks.result()
        figures.update(phase_generator(workdir, corner))
        figures.update(integrator2(workdir, second.result(), corner))
        figures.update(summer(weights.result(), corner))
        fine.result()
        figures.update(comparator(workdir / "comparator_fine.raw", corner))
        figures.update(held_phases(workdir, loop.result(), {phase: job.result() for phase, job in noise.items()}, figures))
        edges.result()
        figures.update(integrator1_edges(workdir, corner, figures["ugf_hz"]))
    finally:
        runner.close()
        # Run times, for the budget
        lines = [f"{name} {seconds:.1f} s" for name, seconds in sorted(runner.seconds.items(), key=lambda item: -item[1])]
        (workdir / "blocks_times.txt").write_text("\n".join(lines) + "\n")

    figures.update(coefficients(figures))
    return check(figures)


def coefficients(figures):
    """Loop coefficients c1 = T/(2 Rdac Cint) and c2 = T/(R2 C2)."""
    return {"c1": PERIOD / (2 * figures["rdac_ohm"] * figures["cint_f"]),
            "c2": PERIOD / (figures["r2_ohm"] * figures["c2_f"])}


def corner_from_environment():
    corner = {}
    for key in ("vdd", "temp", "vcm", "vrefp", "vrefn"):
        text = os.environ.get(f"SIGNOFF_{key.upper()}", "")
        try:
            corner[key] = float(text)
        except ValueError:
            raise BlockRunError(f"SIGNOFF_{key.upper()} is not a number: {text!r}") from None
    return corner


def main():
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise BlockRunError(f"{name} is not set")
        workdir = Path(os.environ["SIGNOFF_DIR"])
        figures = measure(workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner_from_environment())
        (workdir / "blocks.json").write_text(json.dumps(figures, indent=2, allow_nan=False) + "\n")
    except (BlockRunError, ValueError, OSError, KeyError, IndexError, ArithmeticError) as error:
        print(f"blocks: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
