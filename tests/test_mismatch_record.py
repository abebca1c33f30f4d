import csv
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import mismatch_record  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mismatch"
SCRIPT = ROOT / "scripts" / "mismatch_record.py"
LIMITS = {"offset": 1.0, "offset_stretch": 0.5, "gain": 70.0}


def record(out, tmp_path, *extra):
    done = subprocess.run([sys.executable, SCRIPT, out, "--command", "signoff sim test", "--record", tmp_path / "record.md",
                           "--csv", tmp_path / "offsets.csv", *extra], capture_output=True, text=True, cwd=ROOT)
    return done


def summary_of(out):
    _, trim_runs = mismatch_record.read_trim(out)
    _, _, gain_samples = mismatch_record.read_gain(out)
    return mismatch_record.summarise(trim_runs, gain_samples, LIMITS)


def swapped(tmp_path, bench, first, second):
    """A copy of the three-sample case with two sample folders of a bench traded."""
    out = tmp_path / "swapped"
    shutil.copytree(CASES / "three", out)
    folder = out / "spec" / bench
    for path in sorted(folder.glob(f"*_sample_{first}")):
        path.rename(folder / path.name.replace(f"_sample_{first}", "_sample_x"))
    for path in sorted(folder.glob(f"*_sample_{second}")):
        path.rename(folder / path.name.replace(f"_sample_{second}", f"_sample_{first}"))
    for path in sorted(folder.glob("*_sample_x")):
        path.rename(folder / path.name.replace("_sample_x", f"_sample_{second}"))
    return out


# LIMITS FROM THE CONFIGURATION
def test_limits_of_the_locked_rows():
    rows = mismatch_record.read_config(ROOT / "signoff" / "keisrmod.toml")
    assert mismatch_record.limit(rows, "offset_after_trim", "trim.offset_mv", "max") == 1.0
    assert mismatch_record.limit(rows, "offset_after_trim_stretch", "trim.offset_mv", "max") == 0.5
    assert mismatch_record.limit(rows, "opamp1_dc_gain", "opamp1_gain.dc_gain_db", "min") == 70.0


# KNOWN ANSWERS
def test_trim_summary():
    summary = summary_of(CASES / "three")
    assert summary["trim_samples"] == 3
    assert summary["trim_complete"] == 2
    assert summary["trim_failed"] == 1
    assert summary["offset_code0_mean"] == pytest.approx(0.4)
    assert summary["offset_code0_sigma"] == pytest.approx(3.2 / math.sqrt(2))
    assert summary["offset_code0_min"] == pytest.approx(-1.2)
    assert summary["offset_code0_max"] == pytest.approx(2.0)
    assert summary["offset_worst"] == (pytest.approx(0.62), 1)
    assert summary["offset_meet"] == 2
    assert summary["offset_meet_stretch"] == 1


def test_gain_summary():
    summary = summary_of(CASES / "three")
    assert summary["gain_samples"] == 3
    assert summary["gain_failed"] == 1
    assert summary["gain_worst"] == (pytest.approx(69.5), (2, 85.0))
    assert summary["gain_meet"] == 1


def test_trim_sample_figures():
    corner, runs = mismatch_record.read_trim(CASES / "three")
    assert corner == "tt"
    assert [run.sample for run in runs] == [1, 2, 3]
    assert mismatch_record.first(runs[1], "trim_code") == -5
    assert [value for value, _ in runs[0].figures["offset_end_mv"]] == pytest.approx([0.02, 0.35, 0.62, 0.11, 0.48])
    assert [temp for _, temp in runs[0].figures["offset_end_mv"]] == [27, -20, 85, -20, 85]


@pytest.mark.parametrize("pairs, highest, expected", [
    ([(0.3, 1), (0.7, 2)], True, (0.7, 2)),
    ([(0.7, 1), (0.3, 2)], True, (0.7, 1)),
    ([(71.0, 1), (75.0, 2)], False, (71.0, 1)),
    ([(75.0, 1), (71.0, 2)], False, (71.0, 2)),
    ([], True, None),
])
def test_worst_in_either_order(pairs, highest, expected):
    assert mismatch_record.worst(pairs, highest) == expected


def test_worst_offset_follows_its_sample(tmp_path):
    summary = summary_of(swapped(tmp_path, "trim", 1, 2))
    assert summary["offset_worst"] == (pytest.approx(0.62), 2)
    assert summary["offset_code0_mean"] == pytest.approx(0.4)


def test_worst_gain_follows_its_sample(tmp_path):
    summary = summary_of(swapped(tmp_path, "opamp1_gain", 1, 2))
    assert summary["gain_worst"] == (pytest.approx(69.5), (1, 85.0))


# FAILED SAMPLES ARE LISTED AND COUNTED
def test_failed_samples_in_record(tmp_path):
    done = record(CASES / "three", tmp_path, "--samples", "3")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "record.md").read_text()
    assert "| 3 |  |  |  |  |  |  |  |  | failed |" in text
    assert "| 3 | 90.00 | failed |" in text
    assert "RuntimeError: trim search ended at code +31" in text
    assert "no dc_gain_db in run.log" in text
    assert "| Failed trim samples | 1 |" in text
    assert "| Samples within 1 mV (offset_after_trim) | 2 of 3 |" in text
    assert "| Samples with at least 70 dB at every temperature (opamp1_dc_gain) | 1 of 3 |" in text
    assert "| 1 | -1.200 | 0.4000 | +3 | 0.020 | 0.350 | 0.620 | 0.110 | 0.480 | 0.620 |" in text


def test_offsets_csv(tmp_path):
    assert record(CASES / "three", tmp_path).returncode == 0
    with (tmp_path / "offsets.csv").open() as handle:
        rows = list(csv.reader(handle))
    assert rows == [["sample", "offset_code0_mv", "trim_code", "offset_mv"],
                    ["1", "-1.2", "3", "0.62"], ["2", "2", "-5", "0.38"], ["3", "", "", ""]]


def test_provenance_from_git(tmp_path):
    assert record(CASES / "three", tmp_path).returncode == 0
    text = (tmp_path / "record.md").read_text()
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    assert f"- Commit: {head}" in text
    assert "- Command: `signoff sim test`" in text
    assert "- Seeds of trim: 1 to 3" in text
    assert "generated by scripts/mismatch_record.py" in text


def test_failed_measure_alone_keeps_the_run():
    _, runs = mismatch_record.read_trim(CASES / "three")
    assert not runs[0].failure
    assert runs[2].failure.startswith("RuntimeError: trim search ended")


def test_ngspice_error_voids_the_run(tmp_path):
    out = tmp_path / "voided"
    shutil.copytree(CASES / "three", out)
    log = out / "spec" / "opamp1_gain" / "ss_temp_85_sample_1" / "run.log"
    log.write_text(log.read_text().replace("No. of Data Rows : 6", "No. of Data Rows : 6\nError: no such vector railcount"))
    summary = summary_of(out)
    assert summary["gain_failed"] == 2
    assert summary["gain_meet"] == 0


# FOLDERS THAT MUST FAIL
def test_garbled_line_fails(tmp_path):
    done = record(CASES / "garbled", tmp_path)
    assert done.returncode != 0
    assert "lsb_mv = 4.0.1e-01" in done.stderr
    assert not (tmp_path / "record.md").exists()


def test_empty_folder_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    done = record(tmp_path / "empty", tmp_path)
    assert done.returncode != 0
    assert "no sample" in done.stderr


def test_bench_without_samples_fails(tmp_path):
    out = tmp_path / "no_trim"
    shutil.copytree(CASES / "three" / "spec" / "opamp1_gain", out / "spec" / "opamp1_gain")
    (out / "spec" / "trim").mkdir()
    assert record(out, tmp_path).returncode != 0


def test_missing_log_fails(tmp_path):
    out = tmp_path / "no_log"
    shutil.copytree(CASES / "three", out)
    (out / "spec" / "trim" / "tt_sample_2" / "run.log").unlink()
    done = record(out, tmp_path)
    assert done.returncode != 0
    assert "run.log: no such file" in done.stderr


def test_sample_count_checked(tmp_path):
    done = record(CASES / "three", tmp_path, "--samples", "4")
    assert done.returncode != 0
    assert "absent [4]" in done.stderr


def test_point_order_checked(tmp_path):
    out = tmp_path / "reordered"
    shutil.copytree(CASES / "three", out)
    log = out / "spec" / "trim" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("TEMP = 85.000000", "TEMP = 125.000000", 1))
    done = record(out, tmp_path)
    assert done.returncode != 0
    assert "point order" in done.stderr
