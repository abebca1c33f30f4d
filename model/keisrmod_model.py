import math
from concurrent.futures import ThreadPoolExecutor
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
    inject_rise_b1_v: float = 0.0  # x1 step as the DAC pulse ends and phi1 begins
    inject_rise_b0_v: float = 0.0
    inject_fall_b1_v: float = 0.0  # x1 step as phi1 ends and the DAC pulse begins
    inject_fall_b0_v: float = 0.0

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
        noise_corner_hz=blocks["noise_corner_hz"],
        inject_rise_b1_v=blocks["inject_rise_b1_v"], inject_rise_b0_v=blocks["inject_rise_b0_v"],
        inject_fall_b1_v=blocks["inject_fall_b1_v"], inject_fall_b0_v=blocks["inject_fall_b0_v"])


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
    return (_overlap(loop.phi1_start_s, loop.phi1_width_s),
            _overlap(loop.dac_start_s, loop.dac1_width_s),
            _overlap(loop.dac_start_s, loop.dac0_width_s))


def edge_steps(loop):
    """Time steps of the two injections and their x1 steps, rising edge then
    falling edge, each indexed by the DAC bit."""
    dt = PERIOD / STEPS
    rise = int(loop.phi1_start_s % PERIOD // dt)
    fall = int(loop.dac_start_s % PERIOD // dt)
    return (rise, fall, np.array([loop.inject_rise_b0_v, loop.inject_rise_b1_v]),
            np.array([loop.inject_fall_b0_v, loop.inject_fall_b1_v]))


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
@njit(cache=False, nogil=True)
def _opamp1_step(x1, u, error, dt, wt, vlin, vos1, a1, x1max):
    """opamp1 over one time step: one pole with the pair's tanh compression,
    backward Euler in x1 about the compressed slope, clipped at the swing."""
    compressed = math.tanh((error - vos1) / vlin)
    slope = 1.0 - compressed ** 2
    g0 = vlin * compressed
    x1 = (x1 + dt * wt * (g0 + slope * (u - error))) / (1.0 + dt * wt * (slope + 1.0 / a1))
    return min(max(x1, -x1max), x1max)


@njit(cache=False, nogil=True)
def _run(vin, noise, phi1, dac1, dac0, rin, rdac1, rdac0, cint, a1, wt, vlin, vos1, x1max,
         r2, c2, a2, x2max, w1, w2, cmp_off, cmp_hyst, vref, rise, fall, inject_rise, inject_fall,
         x1_start, x2_start):
    steps = phi1.shape[0]
    periods = vin.shape[0]
    dt = PERIOD / steps
    bits = np.zeros(periods, np.int8)
    x1_top = np.zeros(periods)    # largest |x1| of each period
    x2_top = np.zeros(periods)
    x1_square = np.zeros(periods)  # mean x1^2 of each period
    x2_square = np.zeros(periods)
    u = x1_start                  # voltage across Cint
    x1 = x1_start
    x2 = x2_start
    dout = 0
    b = 0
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
        top1 = 0.0
        top2 = 0.0
        square1 = 0.0
        square2 = 0.0
        for n in range(steps):
            if n == half:
                dout = b          # retimed on the falling edge
            if n == rise:
                u += inject_rise[dout]
            if n == fall:
                u += inject_fall[dout]
            error = u - x1
            current = phi1[n] * (source - error) / rin
            if dout == 1:
                current += dac1[n] * (-vref - error) / rdac1
            else:
                current += dac0[n] * (vref - error) / rdac0
            u += dt * current / cint

            x1 = _opamp1_step(x1, u, error, dt, wt, vlin, vos1, a1, x1max)

            # integrator 2, active RC with finite gain
            x2 += dt * (x1 - x2 / a2) / (r2 * c2)
            if x2 > x2max:
                x2 = x2max
            elif x2 < -x2max:
                x2 = -x2max

            if abs(x1) > top1:
                top1 = abs(x1)
            if abs(x2) > top2:
                top2 = abs(x2)
            square1 += x1 * x1
            square2 += x2 * x2
        x1_top[k] = top1
        x2_top[k] = top2
        x1_square[k] = square1 / steps
        x2_square[k] = square2 / steps
    return bits, x1_top, x2_top, x1_square, x2_square


def trace(loop, vin, seed=1, start=(0.0, 0.0)):
    """Bits of one period each for the input sequence vin (volts a period),
    with each period's largest |x1| and |x2| and mean x1^2 and x2^2. The
    integrators start at the x1 and x2 of start."""
    vin = np.asarray(vin, float)
    phi1, dac1, dac0 = phase_shares(loop)
    noise = input_noise(loop, len(vin), seed)
    ra, rb = loop.ra_ohm, loop.rb_ohm
    wt = 2 * math.pi * loop.opamp1_ugf_hz
    rise, fall, inject_rise, inject_fall = edge_steps(loop)
    return _run(vin, noise, phi1, dac1, dac0,
                loop.rin_ohm + SOURCE_OHM, loop.rdac1_ohm, loop.rdac0_ohm, loop.cint_f,
                loop.opamp1_gain, wt, loop.vlin_v, loop.vos1_v, loop.x1_swing_v,
                loop.r2_ohm, loop.c2_f, loop.opamp2_gain, loop.x2_swing_v,
                rb / (ra + rb), ra / (ra + rb), loop.cmp_offset_v, loop.cmp_hysteresis_v,
                loop.vref_v, rise, fall, inject_rise, inject_fall, *start)


def simulate(loop, vin, seed=1, settle=64, window=256):
    """Bits for the input sequence vin, and the peak |x1| and |x2| over
    periods settle to settle + window, the modulator bench's window."""
    bits, x1_top, x2_top, _, _ = trace(loop, vin, seed)
    span = slice(settle, settle + window)
    return bits, float(x1_top[span].max(initial=0.0)), float(x2_top[span].max(initial=0.0))


def window_figures(traced, start, length):
    """Density, peaks and rms of x1 and x2 over periods start to start + length."""
    bits, x1_top, x2_top, x1_square, x2_square = traced
    span = slice(start, start + length)
    if start < 0 or start + length > len(bits):
        raise ValueError(f"window {start} to {start + length} outside {len(bits)} periods")
    return {"density": float(bits[span].mean()),
            "x1_peak_v": float(x1_top[span].max()), "x2_peak_v": float(x2_top[span].max()),
            "x1_rms_v": math.sqrt(x1_square[span].mean()), "x2_rms_v": math.sqrt(x2_square[span].mean())}


# FIGURES
MODULATOR_WINDOW = (64, 256)      # first period and length of the modulator bench's window
RANGE_ENDS = (0.9, -0.9)
RANGE_STEP = 192                  # period at which the range bench's input steps
RANGE_WINDOWS = ((64, 128), (240, 128))
# Spread runs: noise seed and the integrators' start, x1 and x2 in volts
SPREAD_RUNS = ((1, (0.0, 0.0)), (2, (0.05, -0.02)), (3, (-0.08, 0.03)),
               (4, (0.12, 0.05)), (5, (-0.03, -0.06)), (6, (0.1, -0.04)))

# Fixed sine runs of the SNDR and DR figures: coherent bin, start phase, noise seed
SINE_RUNS = ((37, 0.0, 1), (23, 0.8, 2), (53, 1.6, 3), (67, 2.4, 4),
             (79, 3.2, 5), (97, 4.0, 6), (109, 4.8, 7), (29, 5.6, 8))


def ones_density(loop, vin, periods=16384, settle=256, seed=1):
    bits, _, _ = simulate(loop, np.full(settle + periods, vin), seed)
    return float(bits[settle:].mean())


def dc_peaks(loop, vin, seed=1):
    """Peak |x1| and |x2| at a DC input over the modulator bench's window."""
    _, x1_peak, x2_peak = simulate(loop, np.full(sum(MODULATOR_WINDOW), vin), seed, *MODULATOR_WINDOW)
    return x1_peak, x2_peak


def dc_figures(loop, vin, seed=1, start=(0.0, 0.0)):
    """Window figures at a DC input over the modulator bench's window."""
    first, length = MODULATOR_WINDOW
    traced = trace(loop, np.full(first + length, vin), seed, start)
    return window_figures(traced, first, length)


def range_figures(loop, seed=1, start=(0.0, 0.0)):
    """Window figures at each end of the range bench's input step, keyed p09 and m09."""
    (first, length), (second, _) = RANGE_WINDOWS
    vin = np.full(second + length, RANGE_ENDS[1])
    vin[:RANGE_STEP] = RANGE_ENDS[0]
    traced = trace(loop, vin, seed, start)
    return {"p09": window_figures(traced, first, length), "m09": window_figures(traced, second, length)}


def spread(values):
    """Half the range of a set of runs over their mean."""
    values = np.asarray(values, float)
    return float(np.ptp(values) / 2 / np.mean(values))


def windowed_power(bits):
    """Power spectrum of a bit stream as +-1, Blackman-Harris window, and the
    power that a 0 dBFS sine puts in its peak bin."""
    stream = 2.0 * bits - 1.0
    window = blackmanharris(len(stream), sym=False)
    return np.abs(np.fft.rfft(stream * window)) ** 2, (window.sum() / 2) ** 2


def band_powers(bits, signal_bin, lobe=4):
    """Signal power of the lobe around signal_bin and the rest of the in-band power."""
    power, _ = windowed_power(bits)
    band = int(BAND * PERIOD * len(bits))
    if not 2 * lobe <= signal_bin <= band - lobe:
        raise ValueError(f"signal bin {signal_bin} is not inside the band's bins {2 * lobe} to {band - lobe}")
    signal = power[signal_bin - lobe:signal_bin + lobe + 1].sum()
    noise = power[lobe:band + 1].sum() - signal
    return float(signal), float(noise)


def spectrum_sndr(bits, signal_bin):
    """SNDR and in-band noise power of a bit stream, Blackman-Harris window."""
    signal, noise = band_powers(bits, signal_bin)
    return 10 * math.log10(signal / noise), noise


def sine_run(loop, amplitude, periods=65536, signal_bin=SIGNAL_BIN, settle=1024, seed=1, phase=0.0):
    """Bits for a sine of the given differential amplitude, coherent on signal_bin."""
    k = np.arange(settle + periods)
    vin = amplitude * np.sin(2 * math.pi * signal_bin * k / periods + phase)
    bits, _, _ = simulate(loop, vin, seed)
    return bits[settle:]


def sndr_db(loop, amplitude=FULL_SCALE / 2, periods=65536, signal_bin=SIGNAL_BIN, seed=1):
    bits = sine_run(loop, amplitude, periods, signal_bin, seed=seed)
    return spectrum_sndr(bits, signal_bin)[0]


def referred_db(signal, noise, amplitude, reference):
    """Power ratio of a sine of the reference amplitude to the noise, from the
    signal power of a sine of the given amplitude."""
    return 10 * math.log10(signal / noise) + 20 * math.log10(reference / amplitude)


def dynamic_range_db(loop, periods=65536, signal_bin=SIGNAL_BIN, seed=1, small=FULL_SCALE * 1e-3):
    """Full-scale sine power over the in-band noise of a small-signal run."""
    bits = sine_run(loop, small, periods, signal_bin, seed=seed)
    return referred_db(*band_powers(bits, signal_bin), small, FULL_SCALE)


def averaged_db(powers, amplitude, reference):
    """Ratio over the runs' mean signal and mean noise powers, and that of the worst run."""
    signals, noises = np.array(powers, float).T
    mean = referred_db(signals.mean(), noises.mean(), amplitude, reference)
    worst = min(referred_db(signal, noise, amplitude, reference) for signal, noise in powers)
    return mean, worst


THREADS = 2                       # sine runs at once; the time loop releases the GIL


def sine_runs(loop, amplitude, runs=SINE_RUNS, periods=65536):
    """Signal and noise powers of each fixed sine run, in the order of runs."""
    def one(run):
        signal_bin, phase, seed = run
        return band_powers(sine_run(loop, amplitude, periods, signal_bin, seed=seed, phase=phase), signal_bin)

    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        return list(pool.map(one, runs))


def averaged_sndr_db(loop, runs=SINE_RUNS, amplitude=FULL_SCALE / 2):
    """SNDR over the mean noise of the fixed runs, the worst run's SNDR, and each run's powers."""
    powers = sine_runs(loop, amplitude, runs)
    return (*averaged_db(powers, amplitude, amplitude), powers)


def averaged_dr_db(loop, runs=SINE_RUNS, small=FULL_SCALE * 1e-3):
    """Full-scale sine power over the mean in-band noise of the fixed small-signal
    runs, the worst run's DR, and each run's powers."""
    powers = sine_runs(loop, small, runs)
    return (*averaged_db(powers, small, FULL_SCALE), powers)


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
