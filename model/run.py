import csv
import json
import math
import os
import sys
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

    rows = []
    for dbfs in AMPLITUDES_DBFS:
        amplitude = model.FULL_SCALE * 10 ** (dbfs / 20)
        rows.append((dbfs, f"{model.sndr_db(loop, amplitude):.2f}"))
    write_csv(folder / "sndr_curve.csv", ["input_dbfs", "sndr_db"], rows)

    rows = [(vin, f"{model.ones_density(loop, vin, periods=4096):.5f}") for vin in DC_INPUTS]
    write_csv(folder / "density_curve.csv", ["vin_v", "ones_density"], rows)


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
    sine_bits = model.sine_run(loop, model.FULL_SCALE / 2)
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
        "sndr_db": model.spectrum_sndr(sine_bits, model.SIGNAL_BIN)[0],
        "dr_db": model.dynamic_range_db(loop),
        "stable_input_nominal_rc_v": stable,
        "stable_input_low_rc_v": stable_low_rc,
        "stable_input_v": min(stable, stable_low_rc),
    }
    curves(loop, folder, sine_bits)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"model: {name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
