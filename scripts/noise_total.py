#!/usr/bin/env python3
"""Input noise of the switched-resistor integrator from .noise runs in each held phase."""

import argparse
import math
import sys
from pathlib import Path


class NoiseDataError(Exception):
    pass


def read_spectrum(path):
    """Rows of (frequency, value) from an ngspice wrdata file of one real vector."""
    path = Path(path)
    if not path.is_file():
        raise NoiseDataError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise NoiseDataError(f"{path}:{number}: expected two columns, got {len(words)}")
        try:
            frequency, value = float(words[0]), float(words[1])
        except ValueError:
            raise NoiseDataError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(value)):
            raise NoiseDataError(f"{path}:{number}: not finite: {line.strip()!r}")
        rows.append((frequency, value))
    if len(rows) < 2:
        raise NoiseDataError(f"{path}: fewer than two points")
    return rows


def interpolate(rows, frequency):
    """Log-log interpolation of a positive spectrum, which the .ac and .noise grids need, since they differ."""
    frequencies = [row[0] for row in rows]
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise NoiseDataError("gain frequencies do not rise")
    if not frequencies[0] * 0.999 <= frequency <= frequencies[-1] * 1.001:
        raise NoiseDataError(f"the gain covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, not {frequency:g} Hz")
    for (f0, h0), (f1, h1) in zip(rows, rows[1:]):
        if h0 <= 0 or h1 <= 0:
            raise NoiseDataError(f"gain is not positive near {f0:g} Hz")
        if frequency <= f1 * 1.001:
            place = min(max(math.log(frequency / f0) / math.log(f1 / f0), 0.0), 1.0)
            return math.exp(math.log(h0) + place * math.log(h1 / h0))
    raise NoiseDataError(f"no gain at {frequency:g} Hz")


def input_density(phi1, phi2, gain):
    """Rows of (frequency, S_in) with S_in = 2 (S_phi1 + S_phi2) / |H_phi1|^2, in V^2/Hz."""
    frequencies = [row[0] for row in phi1]
    if [row[0] for row in phi2] != frequencies:
        raise NoiseDataError("the phi2 spectrum is not on the frequency grid of phi1")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise NoiseDataError("frequencies do not rise")
    density = []
    for (frequency, s1), (_, s2) in zip(phi1, phi2):
        h = interpolate(gain, frequency)
        density.append((frequency, 2 * (s1 * s1 + s2 * s2) / (h * h)))
    return density


def input_noise(phi1, phi2, gain, low, high):
    """rms input noise over [low, high] from S_in = 2 (S_phi1 + S_phi2) / |H_phi1|^2.

    phi1 and phi2 are output noise densities in V/sqrt(Hz), gain is |H_phi1|.
    The factor 2 weights each switched resistor by its 50% duty and accounts
    for the signal reaching the integrator in phi1 alone.
    """
    density = input_density(phi1, phi2, gain)
    if density[0][0] > low * 1.001 or density[-1][0] < high * 0.999:
        raise NoiseDataError(f"the spectra cover {density[0][0]:g} to {density[-1][0]:g} Hz, not {low:g} to {high:g} Hz")
    power = 0.0
    for (f0, d0), (f1, d1) in zip(density, density[1:]):
        a, b = max(f0, low), min(f1, high)
        if b <= a:
            continue
        # Densities are close to power laws, so interpolate in log-log
        slope = math.log(d1 / d0) / math.log(f1 / f0) if d0 > 0 and d1 > 0 else 0.0
        da = d0 * (a / f0) ** slope
        if abs(slope + 1) < 1e-9:
            power += da * a * math.log(b / a)
        else:
            power += da * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return math.sqrt(power)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=".")
    parser.add_argument("--low", type=float, default=0.5)
    parser.add_argument("--high", type=float, default=200.0)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        total = input_noise(read_spectrum(folder / "noise_phi1.dat"), read_spectrum(folder / "noise_phi2.dat"),
                            read_spectrum(folder / "gain_phi1.dat"), args.low, args.high)
    except NoiseDataError as error:
        print(f"noise_total: {error}", file=sys.stderr)
        return 1
    print(f"noise_uvrms = {total * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
