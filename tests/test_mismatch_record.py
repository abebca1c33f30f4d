import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import mismatch_record  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mismatch"
SCRIPT = ROOT / "scripts" / "mismatch_record.py"


def record(out, tmp_path, samples=2):
    return subprocess.run([sys.executable, SCRIPT, out, "--command", "signoff sim test", "--samples", str(samples),
                           "--record", tmp_path / "record.md", "--csv", tmp_path / "offsets.csv"],
                          capture_output=True, text=True, cwd=ROOT)


# KNOWN STATISTICS
def test_statistics_of_known_values():
    values = mismatch_record.read_values(CASES / "three" / "spec")
    stats = {(row, point): rest for row, point, *rest in mismatch_record.statistics_of(values)}
    count, mean, sigma, least, most = stats[("trim_range", "tt")]
    assert (count, least, most) == (2, -1.5, 2.5)
    assert mean == pytest.approx(0.5)
    assert sigma == pytest.approx(2 * 2 ** 0.5)
    assert stats[("opamp1_dc_gain", "ss temp=-20")][1] == pytest.approx(107.0)
    assert stats[("opamp1_dc_gain", "ss temp=85")][0] == 1


def test_offsets_paired_by_sample_in_either_order():
    values = mismatch_record.read_values(CASES / "three" / "spec")
    assert mismatch_record.offsets(values) == [(1, -1.5, 0.1), (2, 2.5, 0.3)]
    assert mismatch_record.offsets(list(reversed(values))) == [(1, -1.5, 0.1), (2, 2.5, 0.3)]


def test_missing_samples_listed():
    values = mismatch_record.read_values(CASES / "three" / "spec")
    assert mismatch_record.missing_samples(values, 2) == {}
    assert mismatch_record.missing_samples(values, 3) == {row: [3] for row in
                                                         ("offset_after_trim", "trim_range", "opamp1_dc_gain")}


# WHOLE RECORD
def test_record_quotes_the_table(tmp_path):
    done = record(CASES / "three", tmp_path)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "record.md").read_text()
    assert (CASES / "three" / "spec" / "table.md").read_text().splitlines()[2] in text
    with (tmp_path / "offsets.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert [row["offset_mv"] for row in rows] == ["0.1", "0.3"]


# BAD INPUT
@pytest.mark.parametrize("case", ["garbled", "no_table", "absent"])
def test_bad_folder_fails(case, tmp_path):
    done = record(CASES / case, tmp_path)
    assert done.returncode == 1
    assert "mismatch_record:" in done.stderr
    assert not (tmp_path / "record.md").exists()
