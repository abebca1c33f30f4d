#!/usr/bin/env python3
import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

TRIM_BENCH = "trim"
GAIN_BENCH = "opamp1_gain"
TRIM_SINGLE = ("offset_code0_mv", "lsb_mv", "trim_code", "offset_mv")
TRIM_ENDS = "offset_end_mv"
GAIN_FIGURE = "dc_gain_db"
CODE_LIMIT = 31

# Supply and temperature of the confirmation points after the first, in the deck's order
END_POINTS = ((-20.0, 1.62), (85.0, 1.62), (-20.0, 1.98), (85.0, 1.98))

FOLDER = re.compile(r"(?P<corner>[A-Za-z0-9]+)(?:_temp_(?P<temp>-?\d+(?:\.\d+)?))?_sample_(?P<sample>\d+)")
FIGURE = re.compile(r"^\s*(?:\w+\.)?([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_A_NUMBER = re.compile(r"[-+]?(?:nan|inf|infinity)|failed", re.I)
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)")
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.I | re.M)
TEMP = re.compile(r"^\.temp\s+(\S+)", re.I | re.M)
VDD = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)", re.I | re.M)
CELL = re.compile(r"^\* (\w+)(, extracted.*)?$")

# The lines that void a run, as signoff reads them, and the deck's own notes on a withheld figure
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|^Undefined parameter|Unable to open input file")
REMARK = re.compile(r"error|failed|withheld|timed? ?out|killed", re.I)
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+\S+|\.?meas(?:ure)?\s+\w+\s+\S+.*failed!)", re.I)


class RecordError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    sample: int
    seed: int
    corner: str
    temp: float
    vdd: float
    figures: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    last_line: str = ""
    failure: str = ""


# LOG READING
def read_number(path, number, line, text):
    if NUMBER.fullmatch(text):
        value = float(text)
        if math.isfinite(value):
            return value
    if NOT_A_NUMBER.fullmatch(text):
        return math.nan
    raise RecordError(f"{path}:{number}: cannot read {line.strip()!r}")


def read_run(folder, names):
    match = FOLDER.fullmatch(folder.name)
    if not match:
        raise RecordError(f"{folder}: not a sample folder (CORNER[_temp_T]_sample_K)")
    deck_path, log_path = folder / "run.sp", folder / "run.log"
    for path in (deck_path, log_path):
        if not path.is_file():
            raise RecordError(f"{path}: no such file")

    deck = deck_path.read_text(errors="replace")
    header = {}
    for key, pattern in (("seed", SEED), ("temp", TEMP), ("vdd", VDD)):
        found = pattern.search(deck)
        if not found:
            raise RecordError(f"{deck_path}: no {key} line")
        header[key] = float(found[1])
    if match["temp"] is not None and float(match["temp"]) != header["temp"]:
        raise RecordError(f"{deck_path}: .temp {header['temp']:g} in a folder named for {match['temp']} C")

    run = Run(folder, int(match["sample"]), int(header["seed"]), match["corner"], header["temp"], header["vdd"])
    run.figures = {name: [] for name in names}
    analysis = None
    for number, line in enumerate(log_path.read_text(errors="replace").splitlines(), 1):
        if line.strip():
            run.last_line = line.strip()
        found = ANALYSIS.match(line)
        if found:
            analysis = float(found[1])
            continue
        # A failed measure alone does not void a run, only the errors of the lines that use it
        if ERROR.search(line) and not FAILED_MEASURE.match(line):
            run.errors.append(line.strip())
        if ERROR.search(line) or REMARK.search(line):
            run.notes.append(line.strip())
        found = FIGURE.match(line)
        if found and found[1].lower() in names:
            value = read_number(log_path, number, line, found[2])
            run.figures[found[1].lower()].append((value, analysis))
    return run


def reason(run, gap):
    # A failed step makes the deck's later lines fail too, so the first line names the cause
    lines = run.notes
    if not lines:
        return f"{gap}, and the log ends with {run.last_line!r}"
    if len(lines) > 3:
        return f"{lines[0]} / ({len(lines) - 3} more) / {lines[-2]} / {lines[-1]}"
    return " / ".join(lines)


def first(run, name):
    return run.figures[name][0][0] if run.figures[name] else None


def check_count(run, name, most):
    if len(run.figures[name]) > most:
        raise RecordError(f"{run.folder / 'run.log'}: {name} printed {len(run.figures[name])} times, at most {most} expected")


def judge(run, names):
    gaps = [f"no {name} in run.log" for name in names if not run.figures[name]]
    gaps += [f"{name} printed without a value" for name in names
             if any(math.isnan(value) for value, _ in run.figures[name])]
    if run.errors or gaps:
        run.failure = reason(run, gaps[0] if gaps else "")


# BENCH FOLDERS
def sample_folders(out, bench):
    folder = out / "spec" / bench
    folders = sorted(path for path in folder.glob("*_sample_*") if path.is_dir()) if folder.is_dir() else []
    if not folders:
        raise RecordError(f"{folder}: no sample of bench {bench}")
    return folders


def one_corner(runs, bench):
    corners = {run.corner for run in runs}
    if len(corners) != 1:
        raise RecordError(f"bench {bench} ran at {', '.join(sorted(corners))}; the record takes one corner a bench")
    return corners.pop()


def check_samples(numbers, expected, bench):
    if expected is not None and sorted(numbers) != list(range(1, expected + 1)):
        absent = sorted(set(range(1, expected + 1)) - set(numbers))
        extra = sorted(set(numbers) - set(range(1, expected + 1)))
        raise RecordError(f"bench {bench}: expected samples 1 to {expected}, absent {absent[:10]}, extra {extra[:10]}")


def read_trim(out, expected=None):
    runs = [read_run(folder, (*TRIM_SINGLE, TRIM_ENDS)) for folder in sample_folders(out, TRIM_BENCH)]
    corner = one_corner(runs, TRIM_BENCH)
    check_samples([run.sample for run in runs], expected, TRIM_BENCH)
    for run in runs:
        for name in TRIM_SINGLE:
            check_count(run, name, 1)
        check_count(run, TRIM_ENDS, 1 + len(END_POINTS))

        # The run's own temperature comes first, then the deck's four ends
        temps = [run.temp] + [temp for temp, _ in END_POINTS]
        for (value, analysis), temp in zip(run.figures[TRIM_ENDS], temps):
            if analysis != temp:
                raise RecordError(f"{run.folder / 'run.log'}: offset_end_mv {value:g} after an analysis at {analysis} C, "
                                  f"where the point order puts {temp:g} C")

        code = first(run, "trim_code")
        if code is not None and not math.isnan(code) and (code != round(code) or abs(code) > CODE_LIMIT):
            raise RecordError(f"{run.folder / 'run.log'}: trim_code {code:g} is not a code from -{CODE_LIMIT} to {CODE_LIMIT}")

        judge(run, (*TRIM_SINGLE, TRIM_ENDS))
        if not run.failure and len(run.figures[TRIM_ENDS]) != 1 + len(END_POINTS):
            run.failure = reason(run, f"{len(run.figures[TRIM_ENDS])} of {1 + len(END_POINTS)} offset_end_mv lines")
    return corner, sorted(runs, key=lambda run: run.sample)


def read_gain(out, expected=None):
    runs = [read_run(folder, (GAIN_FIGURE,)) for folder in sample_folders(out, GAIN_BENCH)]
    corner = one_corner(runs, GAIN_BENCH)
    temps = sorted({run.temp for run in runs})
    samples = {}
    for run in runs:
        check_count(run, GAIN_FIGURE, 1)
        judge(run, (GAIN_FIGURE,))
        if run.temp in samples.setdefault(run.sample, {}):
            raise RecordError(f"bench {GAIN_BENCH}: two runs of sample {run.sample} at {run.temp:g} C")
        samples[run.sample][run.temp] = run
    check_samples(list(samples), expected, GAIN_BENCH)
    for sample, by_temp in samples.items():
        if set(by_temp) != set(temps):
            absent = ", ".join(f"{temp:g} C" for temp in temps if temp not in by_temp)
            raise RecordError(f"bench {GAIN_BENCH}: sample {sample} has no run at {absent}")
    return corner, temps, dict(sorted(samples.items()))


# LIMITS
def read_config(path):
    settings = tomllib.loads(path.read_text())
    rows = list(settings.get("spec", []))
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += read_config(ROOT / name)
    return rows


def limit(rows, name, figure, bound):
    for row in rows:
        if row.get("name") == name:
            if row.get("figure") != figure or bound not in row:
                raise RecordError(f"row {name} is not a {bound} on {figure}")
            return float(row[bound])
    raise RecordError(f"no row {name} in the configuration")


# SUMMARY
def worst(pairs, highest):
    pairs = list(pairs)
    if not pairs:
        return None
    return max(pairs, key=lambda pair: pair[0]) if highest else min(pairs, key=lambda pair: pair[0])


def summarise(trim_runs, gain_samples, limits):
    complete = [run for run in trim_runs if not run.failure]
    offsets = [first(run, "offset_code0_mv") for run in complete]
    summary = {
        "trim_samples": len(trim_runs),
        "trim_complete": len(complete),
        "trim_failed": len(trim_runs) - len(complete),
        "offset_code0_mean": statistics.fmean(offsets) if offsets else None,
        "offset_code0_sigma": statistics.stdev(offsets) if len(offsets) > 1 else None,
        "offset_code0_min": min(offsets) if offsets else None,
        "offset_code0_max": max(offsets) if offsets else None,
        "offset_worst": worst(((first(run, "offset_mv"), run.sample) for run in complete), highest=True),
        "offset_meet": sum(first(run, "offset_mv") <= limits["offset"] for run in complete),
        "offset_meet_stretch": sum(first(run, "offset_mv") <= limits["offset_stretch"] for run in complete),
    }

    good = [(first(run, GAIN_FIGURE), (sample, temp)) for sample, by_temp in gain_samples.items()
            for temp, run in by_temp.items() if not run.failure]
    whole = [by_temp for by_temp in gain_samples.values() if not any(run.failure for run in by_temp.values())]
    summary.update({
        "gain_samples": len(gain_samples),
        "gain_failed": len(gain_samples) - len(whole),
        "gain_worst": worst(good, highest=False),
        "gain_meet": sum(all(first(run, GAIN_FIGURE) >= limits["gain"] for run in by_temp.values()) for by_temp in whole),
    })
    return summary


# RECORD
def number(value, digits):
    return f"{value:.{digits}f}"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]
    return lines


def ranges(numbers):
    numbers = sorted(set(numbers))
    spans = []
    for value in numbers:
        if spans and value == spans[-1][1] + 1:
            spans[-1][1] = value
        else:
            spans.append([value, value])
    return ", ".join(f"{low}" if low == high else f"{low} to {high}" for low, high in spans)


def netlists(folder):
    path = folder / "cells.spice"
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    extracted, schematic = [], []
    for line in path.read_text(errors="replace").splitlines()[1:]:
        found = CELL.match(line)
        if found:
            (extracted if found[2] else schematic).append(found[1])
    words = []
    if extracted:
        words.append(f"{', '.join(extracted)} extracted")
    if schematic:
        words.append(f"{', '.join(schematic)} on the schematic")
    return " and ".join(words) or "no cells"


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout


def provenance(outputs):
    commit = git("rev-parse", "HEAD").strip()
    skip = {str(path.resolve().relative_to(ROOT)) for path in outputs if path.resolve().is_relative_to(ROOT)}
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=all").splitlines() if line[3:] not in skip]
    if changed:
        commit += f", with uncommitted changes to {len(changed)} paths"
    return commit, datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def trim_labels(run):
    return [f"{run.temp:g} C, {run.vdd:g} V"] + [f"{temp:g} C, {vdd:g} V" for temp, vdd in END_POINTS]


def render(out, command, trim, gain, limits, summary, commit, date):
    trim_corner, trim_runs = trim
    gain_corner, temps, gain_samples = gain
    gain_runs = [run for by_temp in gain_samples.values() for run in by_temp.values()]
    labels = trim_labels(trim_runs[0])

    lines = [
        "# keisrmod mismatch record",
        "",
        "This file is generated by scripts/mismatch_record.py and should not be edited by hand.",
        "",
        f"The input offset after trim is measured on {len(trim_runs)} mismatch samples at {trim_corner}. "
        "Each sample's offset at code 0 and trim step are measured on transistors, the tester search of the "
        "behavioural model picks the code, and the code is confirmed on transistors at the five supply and "
        f"temperature points below. The first op-amp DC gain is measured on {len(gain_samples)} samples at "
        f"{gain_corner}, at {' and '.join(f'{temp:g} C' for temp in temps)}.",
        "",
        "## How it was made",
        "",
        f"- Command: `{command}`",
        f"- Out folder: {out}",
        f"- Seeds of {TRIM_BENCH}: {ranges(run.seed for run in trim_runs)}",
        f"- Seeds of {GAIN_BENCH}: {ranges(run.seed for run in gain_runs)}",
        f"- Netlists of {TRIM_BENCH}: {netlists(trim_runs[0].folder)}",
        f"- Netlists of {GAIN_BENCH}: {netlists(gain_runs[0].folder)}",
        f"- Date: {date}",
        f"- Commit: {commit}",
        "",
        "## Summary",
        "",
    ]

    def quantity(value, unit, digits):
        if value is None:
            return "no complete sample" if not summary["trim_complete"] else "needs two samples"
        return f"{value:.{digits}f} {unit}"

    offset_worst, gain_worst = summary["offset_worst"], summary["gain_worst"]
    rows = [
        ("Complete trim samples", f"{summary['trim_complete']} of {summary['trim_samples']}"),
        ("Offset at code 0, mean", quantity(summary["offset_code0_mean"], "mV", 3)),
        ("Offset at code 0, sigma", quantity(summary["offset_code0_sigma"], "mV", 3)),
        ("Offset at code 0, least", quantity(summary["offset_code0_min"], "mV", 3)),
        ("Offset at code 0, greatest", quantity(summary["offset_code0_max"], "mV", 3)),
        ("Worst offset after trim",
         "no complete sample" if offset_worst is None else f"{offset_worst[0]:.3f} mV (sample {offset_worst[1]})"),
        (f"Samples within {limits['offset']:g} mV (offset_after_trim)", f"{summary['offset_meet']} of {summary['trim_samples']}"),
        (f"Samples within {limits['offset_stretch']:g} mV (offset_after_trim_stretch)",
         f"{summary['offset_meet_stretch']} of {summary['trim_samples']}"),
        (f"Failed {TRIM_BENCH} samples", str(summary["trim_failed"])),
        ("Worst DC gain", "no measured run" if gain_worst is None else
         f"{gain_worst[0]:.2f} dB (sample {gain_worst[1][0]}, {gain_worst[1][1]:g} C)"),
        (f"Samples with at least {limits['gain']:g} dB at every temperature (opamp1_dc_gain)",
         f"{summary['gain_meet']} of {summary['gain_samples']}"),
        (f"Failed {GAIN_BENCH} samples", str(summary["gain_failed"])),
    ]
    lines += table(("Quantity", "Value"), rows)
    lines += ["", "A failed sample counts as missing its limit, and the offset statistics cover the complete samples.", ""]

    lines += [f"## Offset after trim, {trim_corner}", "",
              "Offsets after trim are magnitudes. A failed sample shows no figure, because its run was voided or left the "
              "offset out, and its reason is given under Failed runs.", ""]
    header = ["Sample", "Offset at code 0 (mV)", "Step (mV)", "Code"] + [f"{label} (mV)" for label in labels] + ["Worst (mV)"]
    rows = []
    for run in trim_runs:
        if run.failure:
            rows.append([run.sample] + [""] * (len(header) - 2) + ["failed"])
            continue
        ends = [number(value, 3) for value, _ in run.figures[TRIM_ENDS]]
        ends += [""] * (len(labels) - len(ends))
        code = first(run, "trim_code")
        rows.append([run.sample, number(first(run, "offset_code0_mv"), 3), number(first(run, "lsb_mv"), 4),
                     f"{int(code):+d}", *ends, number(first(run, "offset_mv"), 3)])
    lines += table(header, rows)

    lines += ["", f"## First op-amp DC gain, {gain_corner}", ""]
    header = ["Sample"] + [f"{temp:g} C (dB)" for temp in temps]
    rows = [[sample] + ["failed" if by_temp[temp].failure else number(first(by_temp[temp], GAIN_FIGURE), 2) for temp in temps]
            for sample, by_temp in gain_samples.items()]
    lines += table(header, rows)

    lines += ["", "## Failed runs", ""]
    failed = [(TRIM_BENCH, run) for run in trim_runs if run.failure]
    failed += [(GAIN_BENCH, run) for run in gain_runs if run.failure]
    if failed:
        lines += table(("Bench", "Sample", "Run", "Reason"),
                       [(bench, run.sample, run.folder.name, run.failure) for bench, run in failed])
    else:
        lines.append("No run failed.")
    return "\n".join(lines) + "\n"


def write_offsets(path, trim_runs):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("sample", "offset_code0_mv", "trim_code", "offset_mv"))
        for run in trim_runs:
            if run.failure:
                writer.writerow([run.sample, "", "", ""])
            else:
                writer.writerow([run.sample, f"{first(run, 'offset_code0_mv'):.6g}", int(first(run, "trim_code")),
                                 f"{first(run, 'offset_mv'):.6g}"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=Path, help="signoff sim --out folder holding both benches")
    parser.add_argument("--command", required=True, help="the signoff sim command that filled the folder")
    parser.add_argument("--samples", type=int, help="require samples 1 to this number in both benches")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/keisrmod.toml")
    parser.add_argument("--record", type=Path, default=ROOT / "mismatch/record.md")
    parser.add_argument("--csv", type=Path, default=ROOT / "mismatch/offsets.csv")
    args = parser.parse_args()

    try:
        rows = read_config(args.config)
        limits = {
            "offset": limit(rows, "offset_after_trim", f"{TRIM_BENCH}.offset_mv", "max"),
            "offset_stretch": limit(rows, "offset_after_trim_stretch", f"{TRIM_BENCH}.offset_mv", "max"),
            "gain": limit(rows, "opamp1_dc_gain", f"{GAIN_BENCH}.{GAIN_FIGURE}", "min"),
        }
        trim = read_trim(args.out, args.samples)
        gain = read_gain(args.out, args.samples)
        summary = summarise(trim[1], gain[2], limits)
        commit, date = provenance((args.record, args.csv))
        text = render(args.out, args.command, trim, gain, limits, summary, commit, date)
    except (RecordError, OSError, ValueError) as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        return 1

    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.csv.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text(text)
    write_offsets(args.csv, trim[1])
    failed = summary["trim_failed"] + summary["gain_failed"]
    print(f"{args.record}: {summary['trim_samples']} {TRIM_BENCH} and {summary['gain_samples']} {GAIN_BENCH} samples, "
          f"{failed} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
