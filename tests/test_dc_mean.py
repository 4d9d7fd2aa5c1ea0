# ============================================================================
# test_dc_mean.py    Tests of the DC bitstream mean post script
# ============================================================================
import numpy as np
import pytest

import dc_mean
from bitstream import Record, RecordError
from conftest import assert_refused, figures

START = 0.004
COUNT = 256


def bits_with_mean(ones, count=COUNT):
    """Bits holding a given number of +1 among count clocks, spread evenly."""
    bits = -np.ones(count, dtype=np.int8)
    bits[np.linspace(0, count - 1, ones).round().astype(int)] = 1
    return bits


def record(ones, inp, inn, vrefp=0.75, vrefn=0.25, glitches=0):
    return Record(bits=bits_with_mean(ones), inp=inp, inn=inn, vrefp=vrefp,
                  vrefn=vrefn, glitches=glitches, slips=0)


# ----------------------------------------------------------------------------
# Worst of both records
# ----------------------------------------------------------------------------
def test_positive_worse():
    # Means 132/256 and -126/256 against +0.5 and -0.5
    result = dc_mean.mean_figures(record(194, 0.625, 0.375),
                                  record(65, 0.375, 0.625))
    assert result["mean_pos"] == pytest.approx(0.515625)
    assert result["mean_neg"] == pytest.approx(-0.4921875)
    assert result["expected_pos"] == pytest.approx(0.5)
    assert result["expected_neg"] == pytest.approx(-0.5)
    assert result["mean_error_pct"] == pytest.approx(1.5625)


def test_negative_worse():
    # Means 126/256 and -134/256 against +0.5 and -0.5
    result = dc_mean.mean_figures(record(191, 0.625, 0.375),
                                  record(61, 0.375, 0.625))
    assert result["mean_pos"] == pytest.approx(0.4921875)
    assert result["mean_neg"] == pytest.approx(-0.5234375)
    assert result["mean_error_pct"] == pytest.approx(2.34375)


def test_expected_from_pins():
    # 0.24 V input over a 0.48 V reference, against a bit mean of 0.5
    result = dc_mean.mean_figures(record(192, 0.62, 0.38, 0.74, 0.26),
                                  record(64, 0.38, 0.62, 0.74, 0.26))
    assert result["expected_pos"] == pytest.approx(0.5)
    assert result["mean_error_pct"] == pytest.approx(0.0, abs=1e-9)

    result = dc_mean.mean_figures(record(192, 0.62, 0.38, 0.76, 0.26),
                                  record(64, 0.38, 0.62, 0.76, 0.26))
    assert result["expected_pos"] == pytest.approx(0.48)
    assert result["expected_neg"] == pytest.approx(-0.48)
    assert result["mean_error_pct"] == pytest.approx(2.0)


def test_swapped_records():
    with pytest.raises(RecordError, match="swapped"):
        dc_mean.mean_figures(record(64, 0.375, 0.625),
                             record(192, 0.625, 0.375))


def test_reference_not_positive():
    with pytest.raises(RecordError, match="VREFP - VREFN"):
        dc_mean.mean_figures(record(192, 0.625, 0.375, 0.5, 0.5),
                             record(64, 0.375, 0.625))


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------
def test_script(write_transient, run_script):
    write_transient("pos.txt", bits_with_mean(194), START,
                    pins=(0.625, 0.375, 0.75, 0.25))
    write_transient("neg.txt", bits_with_mean(61), START,
                    pins=(0.375, 0.625, 0.75, 0.25))
    result = run_script("dc_mean.py", "pos.txt", "neg.txt", "--start", START,
                        "--count", COUNT)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["mean_pos", "expected_pos", "mean_neg",
                            "expected_neg", "mean_error_pct", "dout_glitches",
                            "chop_slips"]
    assert values["dout_glitches"] == 0
    assert values["mean_pos"] == pytest.approx(0.515625)
    assert values["expected_pos"] == pytest.approx(0.5)
    assert values["mean_neg"] == pytest.approx(-0.5234375)
    assert values["expected_neg"] == pytest.approx(-0.5)
    assert values["mean_error_pct"] == pytest.approx(2.34375, abs=1e-4)


def test_script_truncated(write_transient, run_script):
    write_transient("pos.txt", bits_with_mean(192), START)
    write_transient("neg.txt", bits_with_mean(64)[:200], START,
                    pins=(0.375, 0.625, 0.75, 0.25))
    result = run_script("dc_mean.py", "pos.txt", "neg.txt", "--start", START,
                        "--count", COUNT)
    assert_refused(result, "truncated", "neg.txt")


def test_script_garbled(write_transient, run_script, tmp_path):
    write_transient("pos.txt", bits_with_mean(192), START)
    write_transient("neg.txt", bits_with_mean(64), START,
                    pins=(0.375, 0.625, 0.75, 0.25))
    path = tmp_path / "pos.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300][:20] + "garbage"
    path.write_text("\n".join(lines) + "\n")
    result = run_script("dc_mean.py", "pos.txt", "neg.txt", "--start", START)
    assert_refused(result, "pos.txt", "line 301")


def test_script_missing_file(write_transient, run_script):
    write_transient("pos.txt", bits_with_mean(192), START)
    result = run_script("dc_mean.py", "pos.txt", "neg.txt", "--start", START)
    assert_refused(result, "neg.txt")


def test_glitches_of_both_records_added():
    result = dc_mean.mean_figures(record(192, 0.625, 0.375, glitches=2),
                                  record(64, 0.375, 0.625, glitches=3))
    assert result["dout_glitches"] == 5
