# ============================================================================
# test_clock_record.py    Tests of the start-up and supply record counts
# ============================================================================
import numpy as np

from conftest import (TRANSIENT_NAMES, assert_refused, figures, transient,
                      wrdata_text)
from test_glitches import BITS, pulse

START = 0.002


def write(tmp_path, columns, name="record.txt"):
    path = tmp_path / name
    path.write_text(wrdata_text(TRANSIENT_NAMES, columns))
    return path


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------
def test_clean_record(tmp_path, run_script):
    write(tmp_path, transient(BITS, START, chop_clocks=4))
    result = run_script("clock_record.py", "record.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"dout_glitches": 0, "chop_slips": 0}


def test_missed_toggle_and_glitch(tmp_path, run_script):
    columns = transient(BITS, START, chop_clocks=4, skip=(6,))
    columns = pulse(columns, START + 20 * 62.5e-6 - 0.2e-6 + 220e-9, 1e-6,
                    1.0 if BITS[20] < 0 else 0.0)
    write(tmp_path, columns)
    result = run_script("clock_record.py", "record.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["chop_slips"] > 0
    assert values["dout_glitches"] == 2


def test_faults_before_start_not_counted(tmp_path, run_script):
    columns = transient(BITS, START, chop_clocks=4, skip=(2,))
    columns = pulse(columns, START + 5 * 62.5e-6 - 0.2e-6 + 220e-9, 1e-6,
                    1.0 if BITS[5] < 0 else 0.0)
    write(tmp_path, columns)
    whole = figures(run_script("clock_record.py", "record.txt").stdout)
    assert whole["chop_slips"] > 0 and whole["dout_glitches"] == 2
    later = run_script("clock_record.py", "record.txt", "--start",
                       START + 16 * 62.5e-6)
    assert later.returncode == 0, later.stderr
    assert figures(later.stdout) == {"dout_glitches": 0, "chop_slips": 0}


# ----------------------------------------------------------------------------
# Records that give no figure
# ----------------------------------------------------------------------------
def test_start_after_record(tmp_path, run_script):
    write(tmp_path, transient(BITS, START, chop_clocks=4))
    result = run_script("clock_record.py", "record.txt", "--start", 1.0)
    assert_refused(result, "ends before")


def test_no_chop_column(tmp_path, run_script):
    columns = transient(BITS, START, chop_clocks=4)
    names = [name for name in TRANSIENT_NAMES if name != "chop"]
    del columns[TRANSIENT_NAMES.index("chop")]
    (tmp_path / "record.txt").write_text(wrdata_text(names, columns))
    result = run_script("clock_record.py", "record.txt")
    assert_refused(result, "chop")


def test_missing_file(tmp_path, run_script):
    result = run_script("clock_record.py", "absent.txt")
    assert_refused(result)


def test_no_supply(tmp_path, run_script):
    write(tmp_path, transient(BITS, START, chop_clocks=4))
    result = run_script("clock_record.py", "record.txt", vdd=None)
    assert_refused(result, "supply")
