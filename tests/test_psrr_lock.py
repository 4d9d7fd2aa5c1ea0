# ============================================================================
# test_psrr_lock.py    Tests of the forced-bit PSRR script
# ============================================================================
import numpy as np
import pytest

from conftest import (PERIOD, assert_refused, cut_last_line, drop_last_lines,
                      figures, garble_middle_line, wrdata_text)

SCRIPT      = "psrr_lock.py"
NAMES       = ["time", "v(y1p)", "v(y1n)", "v(y2p)", "v(y2n)", "v(dout)",
               "v(inp)", "v(inn)", "v(vrefp)", "v(vrefn)", "v(vdda)"]
A1, A2      = 0.25, 0.5
FULL_SCALE  = 0.5
START_CLOCK = 70
START       = START_CLOCK * PERIOD
CLOCKS      = START_CLOCK + 64
GAIN        = A1 / (2.0 * np.sin(np.pi / 64))


# ----------------------------------------------------------------------------
# Synthetic record
# ----------------------------------------------------------------------------
def held(levels, changes, ramp):
    """Knots of a signal that starts at levels[0] and moves to levels[k + 1]
    at changes[k], each move taking ramp."""
    times, values = [0.0], [levels[0]]
    for level, change in zip(levels[1:], changes):
        times += [change, change + ramp]
        values += [values[-1], level]
    return np.array(times), np.array(values)


def clock_tone(amplitude, phase, first, count):
    """A one-cycle-per-64-clocks tone on clocks first .. first + count - 1."""
    tone = np.zeros(CLOCKS)
    n = np.arange(count)
    tone[first:first + count] = amplitude * np.cos(2 * np.pi * n / 64 + phase)
    return tone


def chain(e1, e2, u, dither):
    """Ideal integrator chain, y[n] at the end of ph2 of clock n - 1.

    The bits close the loop as in the modulator, with dither, so they are
    irregular and y1 and y2 stay bounded."""
    y1, y2 = np.zeros(CLOCKS + 1), np.zeros(CLOCKS + 1)
    bits = np.zeros(CLOCKS)
    for n in range(CLOCKS):
        bits[n] = 1 if u[n] + 8 * y1[n] + 7.97 * y2[n] + dither[n] > 0 else -1
        y1[n + 1] = y1[n] + A1 * (u[n] - bits[n] + e1[n])
        y2[n + 1] = y2[n] + A2 * (y1[n] + e2[n])
    return y1, y2, bits


def make_record(error1=1e-4, error2=1e-3, floor1=2e-6, floor2=1e-5,
                ripple=0.03, ripple_clock=START_CLOCK, seed=7):
    """Columns of a psrr record with known 250 Hz errors in each integrator.

    Irregular bits, a 250 Hz input, two-clock patterns and a different ph1
    level on y1 and y2 make a wrong sign, bit edge or sampling edge visible."""
    rng = np.random.default_rng(seed)
    n = np.arange(CLOCKS)
    u = 0.002 * np.cos(2 * np.pi * n / 64 + 0.4) + 0.001
    pattern = np.where(n % 2 == 0, 1.0, -1.0)
    e1 = (0.064 * pattern + 3e-5
          + clock_tone(floor1, 0.3, START_CLOCK - 64, 64)
          + clock_tone(error1, 1.1, START_CLOCK, 64))
    e2 = (0.023 * pattern - 4e-4
          + clock_tone(floor2, -0.7, START_CLOCK - 64, 64)
          + clock_tone(error2, 2.0, START_CLOCK, 64))
    y1, y2, bits = chain(e1, e2, u, rng.uniform(-2, 2, CLOCKS))

    # Output levels: y[n] + a chopper step through ph1 of clock n, then y[n + 1]
    # from 2 us into ph2.
    junk1 = 0.05 * pattern + 0.003 * np.cos(2 * np.pi * n / 64)
    junk2 = 0.02 * pattern - 0.002 * np.sin(2 * np.pi * n / 64)
    changes = np.ravel(np.column_stack((n * PERIOD, (n + 0.5) * PERIOD)))
    level1 = np.ravel(np.column_stack((y1[:-1] + junk1, y1[1:])))
    level2 = np.ravel(np.column_stack((y2[:-1] + junk2, y2[1:])))
    knots = {
        "y1": held(np.concatenate(([0.0], level1)), changes, 2e-6),
        "y2": held(np.concatenate(([0.0], level2)), changes, 2e-6),
        "dout": held(np.concatenate(([0.0], np.where(bits > 0, 1.0, 0.0))),
                     (n + 0.5) * PERIOD + 100e-9, 20e-9),
        "u": held(np.concatenate(([u[0]], u[1:])),
                  (n[1:] - 0.5) * PERIOD + 1e-6, 20e-9),
    }

    end = CLOCKS * PERIOD
    samples = np.arange(CLOCKS + 1) * PERIOD - 1e-6
    time = np.unique(np.concatenate([k[0] for k in knots.values()]
                                    + [samples[1:], [end]]))
    time = time[time <= end]
    value = {name: np.interp(time, *k) for name, k in knots.items()}

    t0 = ripple_clock * PERIOD
    vdda = 1.0 + np.where(time >= t0,
                          ripple * np.sin(2 * np.pi * 250 * (time - t0)), 0.0)
    half = FULL_SCALE / 2
    return [time,
            0.5 + half * value["y1"], 0.5 - half * value["y1"],
            0.5 + half * value["y2"], 0.5 - half * value["y2"],
            value["dout"],
            0.5 + half * value["u"], 0.5 - half * value["u"],
            np.full(time.size, 0.75), np.full(time.size, 0.25), vdda]


@pytest.fixture
def write_record(tmp_path):
    def write(name="psrr_tran.txt", names=NAMES, **options):
        path = tmp_path / name
        path.write_text(wrdata_text(names, make_record(**options)))
        return path
    return write


def expected_db(ripple, error):
    return 20 * np.log10(ripple / FULL_SCALE / error)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_known_errors(write_record, run_script):
    write_record()
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", START)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    assert values["psrr_db"] == pytest.approx(expected_db(0.03, 1e-4), abs=0.02)
    assert values["psrr_channel_db"] == pytest.approx(
        expected_db(0.03, 1e-4 + 1e-3 / GAIN), abs=0.02)
    assert values["floor_db"] == pytest.approx(expected_db(0.03, 2e-6), abs=0.05)
    assert values["channel_floor_db"] == pytest.approx(
        expected_db(0.03, 2e-6 + 1e-5 / GAIN), abs=0.05)
    assert values["ripple_mv"] == pytest.approx(30, rel=1e-4)
    assert values["e1_250_uv"] == pytest.approx(50, rel=2e-3)
    assert values["e2_250_uv"] == pytest.approx(500, rel=2e-3)
    assert values["floor_250_uv"] == pytest.approx(1, rel=2e-2)


def test_input_gain_is_near_2_55():
    assert GAIN == pytest.approx(2.55, abs=0.01)


@pytest.mark.parametrize("error1, error2", [(3e-4, 2e-5), (2e-5, 3e-4)])
def test_channel_combines_both_integrators(write_record, run_script,
                                           error1, error2):
    write_record(error1=error1, error2=error2, floor1=4e-6, floor2=3e-7)
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", START)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    assert values["psrr_db"] == pytest.approx(expected_db(0.03, error1),
                                              abs=0.02)
    assert values["psrr_channel_db"] == pytest.approx(
        expected_db(0.03, error1 + error2 / GAIN), abs=0.02)
    assert values["channel_floor_db"] == pytest.approx(
        expected_db(0.03, 4e-6 + 3e-7 / GAIN), abs=0.05)


@pytest.mark.parametrize("floor1, floor2", [(5e-6, 1e-7), (1e-7, 5e-6)])
def test_floor_reads_the_quiet_clocks(write_record, run_script, floor1, floor2):
    write_record(floor1=floor1, floor2=floor2)
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", START)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    assert values["floor_db"] == pytest.approx(expected_db(0.03, floor1),
                                               abs=0.05)
    assert values["channel_floor_db"] == pytest.approx(
        expected_db(0.03, floor1 + floor2 / GAIN), abs=0.05)
    assert values["psrr_db"] == pytest.approx(expected_db(0.03, 1e-4), abs=0.02)


@pytest.mark.parametrize("ripple", [0.02, 0.05])
def test_ripple_is_read_from_the_record(write_record, run_script, ripple):
    write_record(ripple=ripple)
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", START)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    assert values["ripple_mv"] == pytest.approx(ripple * 1e3, rel=1e-4)
    assert values["psrr_db"] == pytest.approx(expected_db(ripple, 1e-4),
                                              abs=0.02)


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------
def test_missing_record_fails(run_script):
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", START)
    assert_refused(result, "cannot read")


def test_truncated_record_fails(write_record, run_script):
    path = write_record()
    drop_last_lines(path, 400)
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", START)
    assert_refused(result, "truncated")


def test_cut_line_fails(write_record, run_script):
    path = write_record()
    cut_last_line(path)
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", START)
    assert_refused(result, "truncated or garbled")


def test_garbled_record_fails(write_record, run_script):
    path = write_record()
    garble_middle_line(path)
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", START)
    assert_refused(result, "not numeric")


def test_missing_column_fails(write_record, run_script, tmp_path):
    columns = make_record()
    names = [name for name in NAMES if name != "v(y2n)"]
    kept = [column for name, column in zip(NAMES, columns) if name != "v(y2n)"]
    (tmp_path / "psrr_tran.txt").write_text(wrdata_text(names, kept))
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", START)
    assert_refused(result, "missing column y2n")


def test_too_few_quiet_clocks_fail(write_record, run_script):
    write_record()
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", 40 * PERIOD)
    assert_refused(result, "fewer than 64 clocks")


def test_record_ending_inside_the_ripple_fails(write_record, run_script):
    write_record()
    result = run_script(SCRIPT, "psrr_tran.txt", "--start",
                        (START_CLOCK + 8) * PERIOD)
    assert_refused(result, "truncated")


def test_record_without_ripple_fails(write_record, run_script):
    write_record(ripple=0.0)
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", START)
    assert_refused(result, "supply ripple")


def test_ripple_before_start_fails(write_record, run_script):
    write_record(ripple_clock=START_CLOCK - 32)
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", START)
    assert_refused(result, "already ripples")


def test_missing_supply_fails(write_record, run_script):
    write_record()
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", START, vdd=None)
    assert_refused(result, "SIGNOFF_VDD")
