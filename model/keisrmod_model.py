import math
from dataclasses import dataclass, replace

import numpy as np
from numba import njit
from scipy.signal.windows import blackmanharris

PERIOD = 1 / 102.4e3
BAND = 200.0
FULL_SCALE = 1.2                  # differential sine amplitude of 0 dBFS
SOURCE_OHM = 10e3                 # sensor source, a side
STEPS = 512                       # time steps a clock period
SIGNAL_BIN = 37                   # coherent sine bin of 65,536 periods, 57.8 Hz


# LOOP PARAMETERS
# Differential quantities throughout. Resistors and capacitors are a side.
@dataclass(frozen=True)
class Loop:
    rin_ohm: float                # input resistor with its switch, source excluded
    rdac1_ohm: float              # DAC branch while DOUT is 1
    rdac0_ohm: float              # DAC branch while DOUT is 0
    cint_f: float
    opamp1_gain: float            # DC gain, V/V
    opamp1_ugf_hz: float          # unity-gain frequency in the integrator loop
    vlin_v: float                 # input pair's compression voltage
    vos1_v: float                 # opamp1 offset at its input
    x1_swing_v: float
    r2_ohm: float
    c2_f: float
    opamp2_gain: float
    x2_swing_v: float
    ra_ohm: float
    rb_ohm: float
    cmp_offset_v: float
    cmp_hysteresis_v: float
    phi1_start_s: float
    phi1_width_s: float
    dac_start_s: float
    dac1_width_s: float
    dac0_width_s: float
    vref_v: float = 1.2
    noise_white_v2_hz: float = 0.0
    noise_corner_hz: float = 0.0
    swap_phases: bool = False

    @property
    def c1(self):
        return PERIOD / (2 * 0.5 * (self.rdac1_ohm + self.rdac0_ohm) * self.cint_f)

    @property
    def c2(self):
        return PERIOD / (self.r2_ohm * self.c2_f)

    @property
    def k1_over_k2(self):
        return self.rb_ohm / self.ra_ohm


def ideal_loop(c1=0.2, c2=0.15, k1=3.62, k2=7.63):
    """The loop of the plan with ideal op-amps, switches and phases."""
    rdac = 1e6
    return Loop(
        rin_ohm=rdac - SOURCE_OHM, rdac1_ohm=rdac, rdac0_ohm=rdac,
        cint_f=PERIOD / (2 * rdac * c1),
        opamp1_gain=1e9, opamp1_ugf_hz=1e12, vlin_v=1e3, vos1_v=0.0, x1_swing_v=1e3,
        r2_ohm=6.66e6, c2_f=PERIOD / (6.66e6 * c2), opamp2_gain=1e9, x2_swing_v=1e3,
        ra_ohm=1e6 * k2 / k1, rb_ohm=1e6,
        cmp_offset_v=0.0, cmp_hysteresis_v=0.0,
        phi1_start_s=0.0, phi1_width_s=PERIOD / 2,
        dac_start_s=PERIOD / 2, dac1_width_s=PERIOD / 2, dac0_width_s=PERIOD / 2)


def from_blocks(blocks):
    """A Loop from the block runs' measured values (model/blocks.py keys)."""
    period = blocks["period_s"]
    dead_rise = blocks["dead_rise_s"]
    dead_fall = blocks["dead_fall_s"]
    return Loop(
        rin_ohm=blocks["rin_ohm"],
        rdac1_ohm=blocks["rdac1_ohm"], rdac0_ohm=blocks["rdac0_ohm"],
        cint_f=blocks["cint_f"],
        opamp1_gain=10 ** (blocks["opamp1_dc_gain_db"] / 20),
        opamp1_ugf_hz=blocks["ugf_hz"],
        vlin_v=blocks["vlin_v"], vos1_v=blocks["vos1_v"],
        x1_swing_v=blocks["x1_swing_v"],
        r2_ohm=blocks["r2_ohm"], c2_f=blocks["c2_f"],
        opamp2_gain=10 ** (blocks["opamp2_dc_gain_db"] / 20),
        x2_swing_v=blocks["x2_swing_v"],
        ra_ohm=blocks["ra_ohm"], rb_ohm=blocks["rb_ohm"],
        cmp_offset_v=blocks["cmp_offset_v"],
        cmp_hysteresis_v=blocks["cmp_hysteresis_v"],
        phi1_start_s=dead_rise, phi1_width_s=blocks["phi1_width_s"],
        dac_start_s=period / 2 + dead_fall,
        dac1_width_s=blocks["dac1_width_s"], dac0_width_s=blocks["dac0_width_s"],
        vref_v=blocks["vrefp_v"] - blocks["vrefn_v"],
        noise_white_v2_hz=blocks["noise_white_v2_hz"],
        noise_corner_hz=blocks["noise_corner_hz"])


# PHASES
def _overlap(start, width):
    """Share of each time step of a period that lies inside [start, start + width)."""
    dt = PERIOD / STEPS
    edges = np.arange(STEPS + 1) * dt
    share = np.zeros(STEPS)
    for shift in (-PERIOD, 0.0, PERIOD):
        lo = np.maximum(edges[:-1], start + shift)
        hi = np.minimum(edges[1:], start + shift + width)
        share += np.clip(hi - lo, 0.0, None) / dt
    return share


def phase_shares(loop):
    """Input, DAC-one and DAC-zero conduction shares of each step of a period."""
    input_start, dac_start = loop.phi1_start_s, loop.dac_start_s
    if loop.swap_phases:
        input_start, dac_start = dac_start, input_start
    return (_overlap(input_start, loop.phi1_width_s),
            _overlap(dac_start, loop.dac1_width_s),
            _overlap(dac_start, loop.dac0_width_s))


# NOISE
def input_noise(loop, periods, seed):
    """Input-referred noise a period, shaped to S(f) = white * (1 + corner / f)."""
    if loop.noise_white_v2_hz <= 0:
        return np.zeros(periods)
    rng = np.random.default_rng(seed)
    fs = 1 / PERIOD
    white = rng.standard_normal(periods) * math.sqrt(loop.noise_white_v2_hz * fs / 2)
    spectrum = np.fft.rfft(white)
    freq = np.fft.rfftfreq(periods, PERIOD)
    shape = np.ones_like(freq)
    shape[1:] = np.sqrt(1 + loop.noise_corner_hz / freq[1:])
    shape[0] = 0.0
    return np.fft.irfft(spectrum * shape, periods)


# TIME STEPPING
@njit(cache=False)
def _run(vin, noise, phi1, dac1, dac0, rin, rdac1, rdac0, cint, a1, wt, vlin, vos1, x1max,
         r2, c2, a2, x2max, w1, w2, cmp_off, cmp_hyst, vref, settle, window):
    steps = phi1.shape[0]
    periods = vin.shape[0]
    dt = PERIOD / steps
    bits = np.zeros(periods, np.int8)
    u = 0.0                       # voltage across Cint
    x1 = 0.0
    x2 = 0.0
    dout = 0
    b = 0
    x1_peak = 0.0
    x2_peak = 0.0
    half = steps // 2
    for k in range(periods):
        # decision on the rising edge
        total = w1 * x1 + w2 * x2 - cmp_off
        if b == 1:
            b = 1 if total > -cmp_hyst / 2 else 0
        else:
            b = 1 if total > cmp_hyst / 2 else 0
        bits[k] = b
        source = vin[k] + noise[k]
        for n in range(steps):
            if n == half:
                dout = b          # retimed on the falling edge
            error = u - x1
            current = phi1[n] * (source - error) / rin
            if dout == 1:
                current += dac1[n] * (-vref - error) / rdac1
            else:
                current += dac0[n] * (vref - error) / rdac0
            u += dt * current / cint

            # opamp1: one pole with the pair's tanh compression, backward Euler in x1
            compressed = math.tanh((error - vos1) / vlin)
            slope = 1.0 - compressed ** 2
            g0 = vlin * compressed
            x1 = (x1 + dt * wt * (g0 + slope * (u - error))) / (1.0 + dt * wt * (slope + 1.0 / a1))
            if x1 > x1max:
                x1 = x1max
            elif x1 < -x1max:
                x1 = -x1max

            # integrator 2, active RC with finite gain
            x2 += dt * (x1 - x2 / a2) / (r2 * c2)
            if x2 > x2max:
                x2 = x2max
            elif x2 < -x2max:
                x2 = -x2max
            if k >= settle and k < settle + window:
                if abs(x1) > x1_peak:
                    x1_peak = abs(x1)
                if abs(x2) > x2_peak:
                    x2_peak = abs(x2)
    return bits, x1_peak, x2_peak


def simulate(loop, vin, seed=1, settle=64, window=256):
    """Bits of one period each for the input sequence vin (volts a period).

    Returns the bits and the peak |x1| and |x2| over periods settle to
    settle + window, the modulator bench's window.
    """
    vin = np.asarray(vin, float)
    phi1, dac1, dac0 = phase_shares(loop)
    noise = input_noise(loop, len(vin), seed)
    ra, rb = loop.ra_ohm, loop.rb_ohm
    wt = 2 * math.pi * loop.opamp1_ugf_hz
    return _run(vin, noise, phi1, dac1, dac0,
                loop.rin_ohm + SOURCE_OHM, loop.rdac1_ohm, loop.rdac0_ohm, loop.cint_f,
                loop.opamp1_gain, wt, loop.vlin_v, loop.vos1_v, loop.x1_swing_v,
                loop.r2_ohm, loop.c2_f, loop.opamp2_gain, loop.x2_swing_v,
                rb / (ra + rb), ra / (ra + rb), loop.cmp_offset_v, loop.cmp_hysteresis_v,
                loop.vref_v, settle, window)


# FIGURES
def ones_density(loop, vin, periods=16384, settle=256, seed=1):
    bits, _, _ = simulate(loop, np.full(settle + periods, vin), seed)
    return float(bits[settle:].mean())


def dc_peaks(loop, vin, seed=1):
    """Peak |x1| and |x2| at a DC input over the modulator bench's window."""
    _, x1_peak, x2_peak = simulate(loop, np.full(64 + 256, vin), seed, settle=64, window=256)
    return x1_peak, x2_peak


def windowed_power(bits):
    """Power spectrum of a bit stream as +-1, Blackman-Harris window, and the
    power that a 0 dBFS sine puts in its peak bin."""
    stream = 2.0 * bits - 1.0
    window = blackmanharris(len(stream), sym=False)
    return np.abs(np.fft.rfft(stream * window)) ** 2, (window.sum() / 2) ** 2


def spectrum_sndr(bits, signal_bin):
    """SNDR and in-band noise power of a bit stream, Blackman-Harris window."""
    power, _ = windowed_power(bits)
    band = int(BAND * PERIOD * len(bits))
    lobe = 4
    signal = power[signal_bin - lobe:signal_bin + lobe + 1].sum()
    noise = power[lobe:band + 1].sum() - signal
    return 10 * math.log10(signal / noise), noise


def sine_run(loop, amplitude, periods=65536, signal_bin=SIGNAL_BIN, settle=1024, seed=1):
    """Bits for a sine of the given differential amplitude, coherent on signal_bin."""
    k = np.arange(settle + periods)
    vin = amplitude * np.sin(2 * math.pi * signal_bin * k / periods)
    bits, _, _ = simulate(loop, vin, seed)
    return bits[settle:]


def sndr_db(loop, amplitude=FULL_SCALE / 2, periods=65536, signal_bin=SIGNAL_BIN, seed=1):
    bits = sine_run(loop, amplitude, periods, signal_bin, seed=seed)
    return spectrum_sndr(bits, signal_bin)[0]


def dynamic_range_db(loop, periods=65536, signal_bin=SIGNAL_BIN, seed=1, small=FULL_SCALE * 1e-3):
    """Full-scale sine power over the in-band noise of a small-signal run."""
    bits = sine_run(loop, small, periods, signal_bin, seed=seed)
    sndr_small, _ = spectrum_sndr(bits, signal_bin)
    return sndr_small + 20 * math.log10(FULL_SCALE / small)


def stable_input_v(loop, step=0.05, top=1.2, periods=4096, settle=256, seed=1):
    """Largest DC input up to which every point keeps both states inside their
    swing and the density within 0.005 of 0.5 + vin / 2.4."""
    reached = 0.0
    for vin in np.arange(step, top + step / 2, step):
        for sign in (1, -1):
            value = sign * vin
            bits, x1_peak, x2_peak = simulate(loop, np.full(settle + periods, value), seed,
                                              settle=0, window=settle + periods)
            density = bits[settle:].mean()
            inside = x1_peak < 0.999 * loop.x1_swing_v and x2_peak < 0.999 * loop.x2_swing_v
            if not inside or abs(density - (0.5 + value / (2 * FULL_SCALE))) > 0.005:
                return reached
        reached = float(vin)
    return reached


def low_rc(loop, share=0.8):
    """The same loop with every RC product low by the given share."""
    return replace(loop, cint_f=loop.cint_f * share, c2_f=loop.c2_f * share)


# KNOWN ANSWERS OF THE IDEAL LOOP
IDEAL = {"density_03": 0.625, "density_m06": 0.25, "sqnr_db": 95.0,
         "x1_peak_v": 0.24, "x2_peak_v": 0.075}


def known_answer_misses(loop):
    """Where a loop departs from the ideal loop's known answers."""
    misses = []
    for key, vin in (("density_03", 0.3), ("density_m06", -0.6)):
        bits, _, _ = simulate(loop, np.full(256, vin))
        if abs(bits.mean() - IDEAL[key]) > 1e-9:
            misses.append(f"{key}: {bits.mean():.5f}")
    sqnr = sndr_db(loop)
    if abs(sqnr - IDEAL["sqnr_db"]) > 2:
        misses.append(f"sqnr_db: {sqnr:.1f}")
    x1_peak, x2_peak = dc_peaks(loop, 0.3)
    for key, value in (("x1_peak_v", x1_peak), ("x2_peak_v", x2_peak)):
        if abs(value / IDEAL[key] - 1) > 0.15:
            misses.append(f"{key}: {value:.3f}")
    return misses
