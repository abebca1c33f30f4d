import csv
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import keisrmod_model as model  # noqa: E402

AMPLITUDES_DBFS = [-100, -80, -60, -40, -20, -10, -6, -3, -2.5]
DC_INPUTS = np.round(np.arange(-0.9, 0.91, 0.1), 2)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def curves(loop, folder, bits):
    """Spectrum of the -6 dBFS bits, SNDR against amplitude and density
    against DC input."""
    power, full_scale = model.windowed_power(bits)
    freq = np.fft.rfftfreq(len(bits), model.PERIOD)
    keep = freq <= 2 * model.BAND
    rows = [(f"{f:.4f}", f"{10 * math.log10(p / full_scale + 1e-30):.2f}")
            for f, p in zip(freq[keep], power[keep])]
    write_csv(folder / "spectrum.csv", ["freq_hz", "dbfs"], rows)

    with ThreadPoolExecutor(max_workers=model.THREADS) as pool:
        sndr = pool.map(lambda dbfs: model.sndr_db(loop, model.FULL_SCALE * 10 ** (dbfs / 20)), AMPLITUDES_DBFS)
        rows = [(dbfs, f"{value:.2f}") for dbfs, value in zip(AMPLITUDES_DBFS, sndr)]
    write_csv(folder / "sndr_curve.csv", ["input_dbfs", "sndr_db"], rows)

    rows = [(vin, f"{model.ones_density(loop, vin, periods=4096):.5f}") for vin in DC_INPUTS]
    write_csv(folder / "density_curve.csv", ["vin_v", "ones_density"], rows)


def worst(first, second):
    """The smaller of two figures where a larger one is better."""
    return min(first, second)


def sine_table(folder, full, small, small_amplitude=model.FULL_SCALE * 1e-3):
    """SNDR and DR of each fixed sine run, for the datasheet."""
    rows = []
    for (signal_bin, phase, seed), powers, small_powers in zip(model.SINE_RUNS, full, small):
        rows.append((signal_bin, f"{signal_bin / (65536 * model.PERIOD):.3f}", f"{phase:.2f}", seed,
                     f"{model.referred_db(*powers, 1, 1):.2f}",
                     f"{model.referred_db(*small_powers, small_amplitude, model.FULL_SCALE):.2f}"))
    write_csv(folder / "sine_runs.csv", ["bin", "freq_hz", "phase_rad", "seed", "sndr_db", "dr_db"], rows)


def comparison(loop):
    """The figures that the modulator and range benches also print, at their
    inputs and windows. Densities and peaks are those of the first spread
    run; each rms figure is the mean of the spread runs, with their spread."""
    runs = {}
    for seed, start in model.SPREAD_RUNS:
        found = model.dc_figures(loop, 0.3, seed, start)
        named = {"x1_rms_v": found["x1_rms_v"], "x2_rms_v": found["x2_rms_v"]}
        for end, values in model.range_figures(loop, seed, start).items():
            named[f"density_{end}"] = values["density"]
            for state in ("x1", "x2"):
                named[f"{state}_peak_{end}_v"] = values[f"{state}_peak_v"]
                named[f"{state}_rms_{end}_v"] = values[f"{state}_rms_v"]
        for name, value in named.items():
            runs.setdefault(name, []).append(value)
    figures = {}
    for name, values in runs.items():
        if "_rms_" in name:
            figures[name] = float(np.mean(values))
            figures[name.removesuffix("_v") + "_spread"] = model.spread(values)
        else:
            figures[name] = values[0]
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = {key: float(os.environ[f"SIGNOFF_{key.upper()}"])
              for key in ("vdd", "temp", "vcm", "vrefp", "vrefn")}

    # BLOCK RUNS AT THIS CORNER
    measured = blocks.measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner)
    measured["vrefp_v"] = corner["vrefp"]
    measured["vrefn_v"] = corner["vrefn"]
    loop = model.from_blocks(measured)
    (folder / "loop.json").write_text(json.dumps(asdict(loop), indent=1))

    # FIGURES
    x1_peak, x2_peak = model.dc_peaks(loop, 0.3)
    sndr, sndr_worst, full = model.averaged_sndr_db(loop)
    dr, dr_worst, small = model.averaged_dr_db(loop)
    stable = model.stable_input_v(loop)
    stable_low_rc = model.stable_input_v(model.low_rc(loop))
    figures = {
        "c1": loop.c1,
        "c2": loop.c2,
        "k1_over_k2": loop.k1_over_k2,
        "opamp1_dc_gain_db": 20 * math.log10(loop.opamp1_gain),
        "opamp1_ugf_mhz": loop.opamp1_ugf_hz / 1e6,
        "ones_density": model.ones_density(loop, 0.3),
        "x1_peak_v": x1_peak,
        "x2_peak_v": x2_peak,
        "x1_swing_v": loop.x1_swing_v,
        "x2_swing_v": loop.x2_swing_v,
        "inject_rise_b1_mv": loop.inject_rise_b1_v * 1e3,
        "inject_rise_b0_mv": loop.inject_rise_b0_v * 1e3,
        "inject_fall_b1_mv": loop.inject_fall_b1_v * 1e3,
        "inject_fall_b0_mv": loop.inject_fall_b0_v * 1e3,
        **comparison(loop),
        "sndr_db": sndr,
        "sndr_worst_db": sndr_worst,
        "dr_db": dr,
        "dr_worst_db": dr_worst,
        "stable_input_nominal_rc_v": stable,
        "stable_input_low_rc_v": stable_low_rc,
        "stable_input_v": worst(stable, stable_low_rc),
    }
    sine_table(folder, full, small)
    curves(loop, folder, model.sine_run(loop, model.FULL_SCALE / 2))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"model: {name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
