import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import keisrmod_model as model  # noqa: E402
import tester_trim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "trim"
LSB = 0.4e-3


@pytest.fixture(scope="module")
def loop():
    return model.ideal_loop()


# KNOWN ANSWERS ON BOTH SIDES OF A STEP
@pytest.mark.parametrize("steps, code", [(2.3, -2), (2.7, -3), (-2.3, 2), (-2.7, 3), (0.0, 0), (-30.6, 31)])
def test_code_nearest_zero(loop, steps, code):
    chosen, readings = tester_trim.search(loop, steps * LSB, LSB)
    assert chosen == code
    assert abs(readings[chosen]) <= LSB / 2 + 1e-5


def test_reading_follows_offset(loop):
    reading = tester_trim.measured_offset(loop, 1.1e-3, LSB, -1)
    assert reading == pytest.approx(0.7e-3, abs=2e-5)


# FAULTS THAT MUST FAIL
def test_reversed_trim_sign_fails(loop):
    with pytest.raises(RuntimeError):
        tester_trim.search(loop, 2.3 * LSB, -LSB)


def test_offset_beyond_range_fails(loop):
    with pytest.raises(RuntimeError):
        tester_trim.search(loop, 40 * LSB, LSB)


# RECORDS
def test_record_read_in_volts():
    offset, lsb, c1 = tester_trim.read_record(CASES / "record_low.txt")
    assert offset == pytest.approx(-0.92e-3)
    assert lsb == pytest.approx(0.4e-3)
    assert c1 == pytest.approx(0.185)


@pytest.mark.parametrize("name", ["record_garbled.txt", "record_short.txt", "record_missing.txt",
                                  "record_two.txt", "record_c1_negative.txt"])
def test_bad_record_fails(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        tester_trim.read_record(CASES / name)


# SAMPLE LOOP
@pytest.mark.parametrize("c1", [0.15, 0.26])
def test_sample_loop_takes_c1(c1):
    assert tester_trim.sample_loop(c1).c1 == pytest.approx(c1, rel=1e-9)


def test_search_on_low_c1():
    chosen, readings = tester_trim.search(tester_trim.sample_loop(0.15), 2.3 * LSB, LSB)
    assert chosen == -2
    assert abs(readings[chosen]) <= LSB / 2 + 1e-5


# CODE BITS
def test_code_bits():
    assert tester_trim.code_bits(-17) == [1, 1, 0, 0, 0, 1]
    assert tester_trim.code_bits(6) == [0, 0, 0, 1, 1, 0]
    with pytest.raises(ValueError):
        tester_trim.code_bits(32)


def test_rawfile_round_trip(tmp_path):
    path = tmp_path / "code.raw"
    tester_trim.write_raw(path, {"code": -3, "bit5": 1})
    text = path.read_text().splitlines()
    assert "No. Variables: 2" in text
    assert text[-2:] == [" 0\t-3", "\t1"]
