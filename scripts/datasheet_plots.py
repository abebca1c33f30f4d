import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_total  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}


class RunDataError(Exception):
    pass


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise RunDataError(f"{path}: no such file")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise RunDataError(f"{path}: empty")
    return rows


def column(rows, name, path=""):
    try:
        return [float(row[name]) for row in rows]
    except (KeyError, ValueError) as error:
        raise RunDataError(f"{path}: column {name}: {error}") from None


def run_temperature(folder):
    match = re.search(r"^\.temp\s+(\S+)", (folder / "run.sp").read_text(), re.MULTILINE)
    if not match:
        raise RunDataError(f"{folder}/run.sp: no .temp line")
    return float(match.group(1))


def transistor_density(spec):
    """(vin, density, corner) of the ones-density rows from values.csv."""
    rows = read_csv(spec / "values.csv")
    points = []
    for row in rows:
        name = row["row"]
        if name.startswith("ones_density_"):
            vin = -0.6 if name.endswith("negative") else 0.3
            points.append((vin, float(row["value"]), row["where"].split()[0]))
    if len(points) < 4:
        raise RunDataError(f"{spec}/values.csv: {len(points)} ones-density values, expected 4")
    return points


def figure(label, title):
    fig, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    axes.set_title(title, fontsize=10)
    fig.text(0.99, 0.01, label, fontsize=6, ha="right", va="bottom", color="0.4")
    axes.grid(True, which="both", linewidth=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


# PLOTS
def plot_spectrum(spec, out, label):
    path = spec / "model" / "tt" / "spectrum.csv"
    rows = read_csv(path)
    freq, level = column(rows, "freq_hz", path), column(rows, "dbfs", path)
    fig, axes = figure(label, "Output spectrum at -6 dBFS, model, tt")
    axes.semilogx(freq[1:], level[1:], linewidth=0.7)
    axes.axvline(200, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS (Blackman-Harris, 65,536 points)")
    axes.set_ylim(-180, 5)
    save(fig, out / "datasheet_spectrum.png")


def plot_sndr(spec, out, label):
    fig, axes = figure(label, "SNDR in 200 Hz against input amplitude, model")
    for corner in CORNERS:
        path = spec / "model" / corner / "sndr_curve.csv"
        rows = read_csv(path)
        axes.plot(column(rows, "input_dbfs", path), column(rows, "sndr_db", path), "o-",
                  markersize=3, color=COLOURS[corner], label=corner)
    axes.axhline(80, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input amplitude (dBFS, 0 dBFS = 1.2 V)")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(fontsize=8)
    save(fig, out / "datasheet_sndr.png")


def plot_density(spec, out, label):
    path = spec / "model" / "tt" / "density_curve.csv"
    rows = read_csv(path)
    vin = column(rows, "vin_v", path)
    fig, axes = figure(label, "Ones density against DC input")
    axes.plot(vin, column(rows, "ones_density", path), "-", linewidth=1, label="model, tt, 4,096 periods")
    axes.plot(vin, [0.5 + v / 2.4 for v in vin], ":", color="0.3", linewidth=0.8, label="0.5 + Vin / 2.4 V")
    for point_vin, density, corner in transistor_density(spec):
        axes.plot(point_vin, density, "s", markersize=5, color=COLOURS.get(corner, "k"),
                  label=f"transistors, {corner}, {point_vin:+.1f} V")
    axes.set_xlabel("Differential input (V)")
    axes.set_ylabel("Ones density")
    axes.legend(fontsize=7)
    save(fig, out / "datasheet_density.png")


def plot_sine_runs(spec, out, label):
    """SNDR and DR of each fixed sine run at every corner, with their power means."""
    fig, axes = figure(label, "SNDR at -6 dBFS and DR of the eight fixed runs, model")
    for corner in CORNERS:
        path = spec / "model" / corner / "sine_runs.csv"
        rows = read_csv(path)
        freq = column(rows, "freq_hz", path)
        axes.plot(freq, column(rows, "dr_db", path), "o", markersize=4, color=COLOURS[corner], label=f"DR, {corner}")
        axes.plot(freq, column(rows, "sndr_db", path), "^", markersize=4, color=COLOURS[corner],
                  markerfacecolor="none", label=f"SNDR, {corner}")
    axes.axhline(80, color="0.5", linestyle="--", linewidth=0.8)
    axes.axhline(92, color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Signal frequency of the run (Hz)")
    axes.set_ylabel("dB in 200 Hz")
    axes.legend(fontsize=6, ncol=3)
    save(fig, out / "datasheet_sine_runs.png")


def plot_noise(spec, out, label):
    fig, axes = figure(label, "Input noise density, .noise estimate, extracted core")
    folders = sorted(path.parent for path in (spec / "integrator1_noise").glob("*/noise_phi1.dat"))
    if not folders:
        raise RunDataError(f"{spec}/integrator1_noise: no noise runs")
    for folder in folders:
        phi1 = noise_total.read_spectrum(folder / "noise_phi1.dat")
        phi2 = noise_total.read_spectrum(folder / "noise_phi2.dat")
        gain = noise_total.read_spectrum(folder / "gain_phi1.dat")
        rows = noise_total.input_density(phi1, phi2, gain)
        freq = [row[0] for row in rows]
        density = [math.sqrt(row[1]) * 1e9 for row in rows]
        corner = folder.name.split("_")[0]
        axes.loglog(freq, density, linewidth=0.9, color=COLOURS.get(corner, "k"),
                    linestyle="-" if run_temperature(folder) > 27 else "--",
                    label=f"{corner}, {run_temperature(folder):.0f} C")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/sqrt(Hz))")
    axes.legend(fontsize=7)
    save(fig, out / "datasheet_noise.png")


def plot_offset(offsets, out, label):
    rows = read_csv(offsets)
    before = [float(row["offset_code0_mv"]) for row in rows if row.get("offset_mv")]
    after = [float(row["offset_mv"]) for row in rows if row.get("offset_mv")]
    if not before:
        raise RunDataError(f"{offsets}: no complete sample")
    fig, axes = figure(label, f"Input offset before and after trim, {len(before)} mismatch samples, tt")
    bins = [x / 10 for x in range(-50, 51)]
    axes.hist(before, bins=bins, alpha=0.6, label="at code 0")
    axes.hist(after, bins=bins, alpha=0.8, label="after trim, worst of five points")
    axes.axvline(1.0, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Offset (mV)")
    axes.set_ylabel("Samples")
    axes.legend(fontsize=7)
    save(fig, out / "datasheet_offset.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="spec folder of a signoff run of signoff/keisrmod.toml")
    parser.add_argument("--offsets", type=Path, required=True, help="offsets.csv of the mismatch record")
    parser.add_argument("--label", required=True, help="the run that made the figures")
    parser.add_argument("--offset-label", required=True, help="the run that made the offsets")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    try:
        plot_spectrum(args.spec, args.out, args.label)
        plot_sndr(args.spec, args.out, args.label)
        plot_density(args.spec, args.out, args.label)
        plot_sine_runs(args.spec, args.out, args.label)
        plot_noise(args.spec, args.out, args.label)
        plot_offset(args.offsets, args.out, args.offset_label)
    except (RunDataError, noise_total.NoiseDataError, OSError) as error:
        raise SystemExit(f"datasheet plots: {error}")


if __name__ == "__main__":
    main()
