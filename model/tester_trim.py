import argparse
import functools
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import keisrmod_model as model  # noqa: E402

LSB_DESIGN_V = 0.4e-3             # TRIM[4:0] step at the input
CODES = 31
WINDOW = 8192                     # each boxcar of the sinc2 window, periods
SETTLE = 256


@functools.lru_cache(maxsize=None)
def sinc2_weights(length):
    """Triangular weights of two cascaded boxcars of the given length."""
    box = np.ones(length)
    weights = np.convolve(box, box)
    return weights / weights.sum()


def code_bits(code):
    """TRIM[5:0] of a signed code: TRIM[5] set makes the correction negative."""
    if not -CODES <= code <= CODES or code != int(code):
        raise ValueError(f"trim code {code} outside -{CODES}..{CODES}")
    magnitude = abs(int(code))
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in range(4, -1, -1)]


def measured_offset(loop, offset0_v, lsb_v, code, seed=1):
    """Offset that a tester reads from the bit stream at one code, inputs shorted.

    The sample's input offset at the code is offset0 + code * lsb, as the DC
    bench defines it: the test voltage at which x1 stops drifting. With the
    inputs at common mode the loop therefore sees minus that voltage.
    """
    weights = sinc2_weights(WINDOW)
    periods = SETTLE + len(weights)
    offset = offset0_v + code * lsb_v
    bits, _, _ = model.simulate(loop, np.full(periods, -offset), seed)
    density = float(np.dot(weights, bits[SETTLE:]))
    return (0.5 - density) * 2 * model.FULL_SCALE


def search(loop, offset0_v, lsb_v, seed=1):
    """Sign from code 0, then five bits from the top, then the better of the
    last code and its neighbour. Returns the code and the readings."""
    readings = {0: measured_offset(loop, offset0_v, lsb_v, 0, seed)}
    sign = -1 if readings[0] > 0 else 1
    magnitude = 0
    for bit in range(4, -1, -1):
        trial = magnitude | (1 << bit)
        reading = measured_offset(loop, offset0_v, lsb_v, sign * trial, seed)
        readings[sign * trial] = reading
        if (reading > 0) == (readings[0] > 0):
            magnitude = trial
    last = sign * magnitude
    neighbour = sign * min(magnitude + 1, CODES)
    for code in (last, neighbour):
        if code not in readings:
            readings[code] = measured_offset(loop, offset0_v, lsb_v, code, seed)
    chosen = min((last, neighbour), key=lambda code: abs(readings[code]))

    # A step of the wrong sign or size walks the search to an end code far
    # from zero, so the residual must lie within one design step.
    if abs(readings[chosen]) > LSB_DESIGN_V:
        raise RuntimeError(
            f"trim search ended at code {chosen} with {readings[chosen] * 1e3:.3f} mV left")
    return chosen, readings


def read_record(path):
    """Offset at code 0 and step, in mV, and c1 from the slope check, from
    the DC bench's one-line record."""
    text = Path(path).read_text().split()
    if len(text) != 3:
        raise ValueError(f"{path}: expected 'offset_mv lsb_mv c1', got {' '.join(text)!r}")
    offset_mv, lsb_mv, c1 = (float(word) for word in text)
    if not all(math.isfinite(value) for value in (offset_mv, lsb_mv, c1)) or lsb_mv == 0 or c1 <= 0:
        raise ValueError(f"{path}: unusable record {offset_mv} {lsb_mv} {c1}")
    return offset_mv * 1e-3, lsb_mv * 1e-3, c1


def sample_loop(c1):
    """The loop that the search runs on: the plan's loop with the sample's own
    c1. Block runs are not repeated for each sample, so the other
    coefficients keep their design values."""
    return model.ideal_loop(c1=c1)


def write_raw(path, values):
    """An ASCII rawfile that ngspice's load reads, one real point a vector."""
    lines = ["Title: tester trim search", "Date: none", "Plotname: trim",
             "Flags: real", f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(values)]
    lines.append("Values:")
    lines += [(" 0" if index == 0 else "") + f"\t{value:.9g}"
              for index, value in enumerate(values.values())]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="offset at code 0 and step in mV, and c1, from the DC bench")
    parser.add_argument("output", help="rawfile with the chosen code and its bits")
    args = parser.parse_args()

    offset0, lsb, c1 = read_record(args.record)
    code, readings = search(sample_loop(c1), offset0, lsb)
    for trial, reading in sorted(readings.items()):
        print(f"code {trial:+3d}: {reading * 1e3:+.4f} mV")
    values = {"code": code, "residual_mv": readings[code] * 1e3}
    values.update({f"bit{5 - index}": bit for index, bit in enumerate(code_bits(code))})
    write_raw(args.output, values)


if __name__ == "__main__":
    main()
