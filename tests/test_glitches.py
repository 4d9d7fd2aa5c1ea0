# ============================================================================
# test_glitches.py    Tests of the DOUT decision-window count
# ============================================================================
import numpy as np
import pytest

import bitstream
from bitstream import RecordError
from conftest import CASES, TRANSIENT_NAMES, transient, wrdata_text

START = 0.002
BITS  = np.array([1, -1, -1, 1, 1, 1, -1, 1] * 8)


def waveform(columns):
    return dict(zip(["time", "dout", "inp", "inn", "vrefp", "vrefn", "clk",
                     "chop", "ph2d"], columns))


def pulse(columns, at, width, level):
    """Hold DOUT at a level for a while, with 20 ns edges."""
    time = columns[0]
    inside = (time > at) & (time < at + width)
    columns[1] = np.where(inside, level, columns[1])
    extra = np.array([at - 10e-9, at + 10e-9, at + width - 10e-9,
                      at + width + 10e-9])
    grid = np.union1d(time, extra)
    out = [grid]
    for index, values in enumerate(columns[1:], start=1):
        out.append(np.interp(grid, time, values))
    out[1][np.isin(grid, extra[1:3])] = level
    return out


# ----------------------------------------------------------------------------
# Known counts
# ----------------------------------------------------------------------------
def test_clean_record_has_none():
    columns = transient(BITS, START)
    assert bitstream.count_glitches(waveform(columns), 1.0) == 0


def test_ngspice_record_has_none():
    record = bitstream.read_record(str(CASES / "wrdata_tran.txt"), 62.5e-6,
                                   16, vdd=1.0)
    assert record.glitches == 0


def test_flip_after_rising_edge_counts_twice():
    # BITS[9] is low, so a pulse high 220 ns after the rising CLK edge
    # near its sample is one change away and one back, both outside the
    # window.
    columns = transient(BITS, START)
    rising = START + 9 * 62.5e-6 - 0.2e-6 + 220e-9
    columns = pulse(columns, rising, 1e-6, 1.0)
    assert bitstream.count_glitches(waveform(columns), 1.0) == 2


def test_change_after_ph2d_counts():
    # Every decision crosses mid-rail 2 us after its edge, 0.2 us after
    # ph2d has risen.
    early = transient(BITS, START, decision=0.0)
    late = transient(BITS, START, settle=4e-6)
    grid = np.union1d(early[0], late[0])
    columns = [np.interp(grid, early[0], values) for values in early]
    columns[1] = np.interp(grid, late[0], late[1])
    count = bitstream.count_glitches(waveform(columns), 1.0)
    changes = np.count_nonzero(np.diff(BITS) != 0)
    assert count == changes + (BITS[0] > 0)


def test_supply_sets_threshold():
    # At 1.8 V the 0.5 V pulse stays below mid-rail and is no change.
    columns = transient(BITS, START, vdd=1.8)
    rising = START + 9 * 62.5e-6 + 1e-6
    columns = pulse(columns, rising, 1e-6, 0.5)
    assert bitstream.count_glitches(waveform(columns), 1.8) == 0
    assert bitstream.count_glitches(waveform(columns), 0.9) == 2


# ----------------------------------------------------------------------------
# Records that cannot give a count
# ----------------------------------------------------------------------------
def test_missing_ph2d(tmp_path):
    columns = transient(BITS, START)
    path = tmp_path / "noph2d.txt"
    names = TRANSIENT_NAMES[:-1] + ["ph1d"]
    path.write_text(wrdata_text(names, columns))
    with pytest.raises(RecordError, match="missing column ph2d"):
        bitstream.read_record(str(path), START, 32, vdd=1.0)


def test_clock_never_falls():
    columns = transient(BITS, START)
    columns[6] = np.ones_like(columns[6])
    with pytest.raises(RecordError, match="no falling CLK edge"):
        bitstream.count_glitches(waveform(columns), 1.0)


# ----------------------------------------------------------------------------
# Chop slips
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("chop_clocks", [1, 4])
def test_regular_chop_has_no_slip(chop_clocks):
    columns = transient(BITS, START, chop_clocks=chop_clocks)
    assert bitstream.count_chop_slips(waveform(columns), 1.0) == 0


@pytest.mark.parametrize("chop_clocks, skip, slips", [
    (1, (9,), 1), (1, (9, 10), 2), (1, (9, 30), 2), (4, (5,), 1)])
def test_missed_toggles_count(chop_clocks, skip, slips):
    columns = transient(BITS, START, chop_clocks=chop_clocks, skip=skip)
    assert bitstream.count_chop_slips(waveform(columns), 1.0) == slips


def test_extra_toggle_counts():
    columns = transient(BITS, START)
    at = START + 20.5 * 62.5e-6
    columns = pulse_column(columns, 7, at, 1e-6)
    assert bitstream.count_chop_slips(waveform(columns), 1.0) == 2


def test_toggles_in_the_first_clock_are_left_out():
    columns = transient(BITS, START)
    rises = bitstream.crossing_times(columns[0], columns[6], 0.5, True)
    columns = pulse_column(columns, 7, rises[0] + 1e-6, 1e-6)
    assert bitstream.count_chop_slips(waveform(columns), 1.0) == 0


def test_stuck_chop_fails():
    columns = transient(BITS, START)
    columns[7] = np.zeros_like(columns[7])
    with pytest.raises(RecordError, match="chop toggles only 0 times"):
        bitstream.count_chop_slips(waveform(columns), 1.0)


def test_ngspice_record_has_no_slip():
    record = bitstream.read_record(str(CASES / "wrdata_tran.txt"), 62.5e-6,
                                   16, vdd=1.0)
    assert record.slips == 0


def pulse_column(columns, index, at, width):
    """Invert one column for a while, with 20 ns edges."""
    time = columns[0]
    grid = np.union1d(time, [at - 10e-9, at + 10e-9, at + width - 10e-9,
                             at + width + 10e-9])
    out = [np.interp(grid, time, values) for values in columns]
    inside = (grid >= at + 10e-9) & (grid <= at + width - 10e-9)
    out[index] = np.where(inside, 1.0 - out[index], out[index])
    return [grid] + out[1:]
