#!/usr/bin/env python3
"""Phase margin and unity-gain frequency from ngspice wrdata files of a complex loop gain."""

import argparse
import cmath
import math
import sys
from pathlib import Path


class LoopDataError(Exception):
    pass


def read_loop(path):
    """Rows of (frequency, complex loop gain) from a wrdata file of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise LoopDataError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise LoopDataError(f"{path}:{number}: expected frequency, real and imaginary parts, got {len(words)} columns")
        try:
            frequency, real, imaginary = (float(word) for word in words)
        except ValueError:
            raise LoopDataError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
            raise LoopDataError(f"{path}:{number}: not finite: {line.strip()!r}")
        if real == 0 and imaginary == 0:
            raise LoopDataError(f"{path}:{number}: zero loop gain")
        rows.append((frequency, complex(real, imaginary)))
    if len(rows) < 2:
        raise LoopDataError(f"{path}: fewer than two points")
    if any(b[0] <= a[0] or a[0] <= 0 for a, b in zip(rows, rows[1:])):
        raise LoopDataError(f"{path}: frequencies are not positive and rising")
    return rows


def crossings(rows):
    """(unity-gain frequency, phase margin) at every fall of the loop gain through 0 dB.

    The margin is 180 degrees plus the phase taken as a lag in (-360, 0], so a
    loop whose lag passes 180 degrees, or whose sign is inverted, gets a
    negative margin.
    """
    gains = [20 * math.log10(abs(value)) for _, value in rows]
    found = []
    for k in range(len(rows) - 1):
        if gains[k] >= 0 > gains[k + 1]:
            place = gains[k] / (gains[k] - gains[k + 1])
            (f0, t0), (f1, t1) = rows[k], rows[k + 1]
            frequency = math.exp(math.log(f0) + place * math.log(f1 / f0))
            phase = math.degrees(cmath.phase(t0) + place * cmath.phase(t1 / t0))
            lag = phase % 360 - 360 if phase % 360 > 0 else 0.0
            found.append((frequency, 180 + lag))
    return found


def worst_margin(paths):
    """The smallest margin over every falling crossing of every file, with its frequency and file."""
    worst = None
    for path in paths:
        found = crossings(read_loop(path))
        if not found:
            raise LoopDataError(f"{path}: the loop gain never falls through 0 dB")
        for frequency, margin in found:
            if worst is None or margin < worst[1]:
                worst = (frequency, margin, str(path))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--loop", action="append", required=True, metavar="NAME=FILE[,FILE...]",
                        help="a figure ending in phase_margin_deg and the files whose worst margin it takes")
    args = parser.parse_args(argv)
    status = 0
    for spec in args.loop:
        name, _, files = spec.partition("=")
        if not name.endswith("phase_margin_deg") or not files:
            parser.error(f"--loop {spec!r}: expected NAME=FILE[,FILE...] with NAME ending in phase_margin_deg")
        try:
            frequency, margin, path = worst_margin(Path(args.folder) / file for file in files.split(","))
        except LoopDataError as error:
            print(f"loop_margin: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {margin:.3f}")
        print(f"{name.replace('phase_margin_deg', 'unity_gain_hz')} = {frequency:.6g}")
        print(f"loop_margin: {name} from {Path(path).name}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
