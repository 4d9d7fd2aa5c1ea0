# ============================================================================
# test_bitstream.py    Tests of the waveform record reader
# ============================================================================
import numpy as np
import pytest

import bitstream
from bitstream import RecordError
from conftest import CASES, TRANSIENT_NAMES, transient, wrdata_text

START = 62.5e-6


# ----------------------------------------------------------------------------
# Records written by ngspice
# ----------------------------------------------------------------------------
def test_ngspice_record_bits_and_pins():
    record = bitstream.read_record(str(CASES / "wrdata_tran.txt"), START, 16,
                                   vdd=1.0)
    assert record.bits.tolist() == [1, 1, -1, -1] * 4
    assert record.inp == pytest.approx(0.625, abs=1e-9)
    assert record.inn == pytest.approx(0.375, abs=1e-9)
    assert record.vrefp == pytest.approx(0.75, abs=1e-9)
    assert record.vrefn == pytest.approx(0.25, abs=1e-9)
    assert record.expected_mean == pytest.approx(0.5, abs=1e-9)


def test_ngspice_record_ends_at_last_sample():
    # The deck stops exactly at the 17th sample.
    record = bitstream.read_record(str(CASES / "wrdata_tran.txt"), START, 17,
                                   vdd=1.0)
    assert record.bits.size == 17


def test_ngspice_record_one_clock_short():
    with pytest.raises(RecordError, match="truncated"):
        bitstream.read_record(str(CASES / "wrdata_tran.txt"), START, 18,
                              vdd=1.0)


def test_column_names_without_v():
    waveform = bitstream.read_waveform(str(CASES / "wrdata_tran.txt"))
    assert {"time", "dout", "inp", "inn", "vrefp", "vrefn"} <= set(waveform)


# ----------------------------------------------------------------------------
# Sampling
# ----------------------------------------------------------------------------
def test_random_bits_recovered(write_transient):
    bits = np.random.default_rng(7).choice([-1, 1], size=300)
    path = write_transient("random.txt", bits, 0.01, vdd=1.1)
    record = bitstream.read_record(str(path), 0.01, 300, vdd=1.1)
    assert np.array_equal(record.bits, bits)


def test_high_dout_is_plus_one(write_transient):
    path = write_transient("high.txt", np.ones(32), 0.002)
    record = bitstream.read_record(str(path), 0.002, 32, vdd=1.0)
    assert np.all(record.bits == 1)


def test_pin_means_over_window(write_transient):
    path = write_transient("pins.txt", np.ones(64), 0.002,
                           pins=(0.61, 0.39, 0.77, 0.27))
    record = bitstream.read_record(str(path), 0.002, 64, vdd=1.0)
    assert record.expected_mean == pytest.approx(0.22 / 0.5, abs=1e-9)


def test_supply_from_environment(write_transient, monkeypatch):
    path = write_transient("env.txt", np.ones(8), 0.001, vdd=0.9)
    monkeypatch.setenv("SIGNOFF_VDD", "0.9")
    assert bitstream.read_record(str(path), 0.001, 8).bits.size == 8


def test_supply_missing(write_transient, monkeypatch):
    path = write_transient("novdd.txt", np.ones(8), 0.001)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(RecordError, match="supply"):
        bitstream.read_record(str(path), 0.001, 8)


def test_relative_path_uses_run_folder(write_transient, monkeypatch):
    path = write_transient("run.txt", np.ones(8), 0.001)
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))
    assert bitstream.read_record("run.txt", 0.001, 8, vdd=1.0).bits.size == 8


# ----------------------------------------------------------------------------
# Faulty records
# ----------------------------------------------------------------------------
def test_truncated_record(write_transient):
    path = write_transient("short.txt", np.ones(100), 0.002)
    with pytest.raises(RecordError, match="truncated"):
        bitstream.read_record(str(path), 0.002, 101, vdd=1.0)


def test_cut_last_line(write_transient):
    path = write_transient("cut.txt", np.ones(100), 0.002)
    path.write_text(path.read_text()[:-30])
    with pytest.raises(RecordError, match="fields"):
        bitstream.read_record(str(path), 0.002, 50, vdd=1.0)


def test_garbled_level(write_transient):
    # A DOUT level at 0.85 VDD is outside the 10 % band of either rail.
    path = write_transient("garbled.txt", np.ones(100), 0.002, vdd=1.0)
    with pytest.raises(RecordError, match="garbled"):
        bitstream.read_record(str(path), 0.002, 100, vdd=1.2)


def test_mid_level_dout(tmp_path):
    columns = transient(np.ones(100), 0.002)
    clock = np.abs(columns[0] - (0.002 + 40 * 62.5e-6)) < 30e-6
    columns[1][clock] = 0.5
    path = tmp_path / "middle.txt"
    path.write_text(wrdata_text(TRANSIENT_NAMES, columns))
    with pytest.raises(RecordError, match="garbled.*clock 40"):
        bitstream.read_record(str(path), 0.002, 100, vdd=1.0)


def test_non_numeric_line(write_transient):
    path = write_transient("text.txt", np.ones(100), 0.002)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-03", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not numeric"):
        bitstream.read_record(str(path), 0.002, 50, vdd=1.0)


def test_not_a_number_value(write_transient):
    path = write_transient("nan.txt", np.ones(100), 0.002)
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[1] = "nan"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not numeric"):
        bitstream.read_record(str(path), 0.002, 50, vdd=1.0)


def test_missing_column(write_transient):
    path = write_transient("nodout.txt", np.ones(100), 0.002)
    path.write_text(path.read_text().replace("v(dout)", "v(dx)  ", 1))
    with pytest.raises(RecordError, match="missing column dout"):
        bitstream.read_record(str(path), 0.002, 50, vdd=1.0)


def test_missing_header(write_transient):
    path = write_transient("nohead.txt", np.ones(100), 0.002)
    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(RecordError, match="header"):
        bitstream.read_record(str(path), 0.002, 50, vdd=1.0)


def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        bitstream.read_record(str(tmp_path / "absent.txt"), 0.002, 50,
                              vdd=1.0)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(RecordError, match="empty"):
        bitstream.read_record(str(path), 0.002, 50, vdd=1.0)


def test_record_starting_late(write_transient):
    path = write_transient("late.txt", np.ones(100), 0.002)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[200:]) + "\n")
    with pytest.raises(RecordError, match="starts at"):
        bitstream.read_record(str(path), 0.002, 50, vdd=1.0)
