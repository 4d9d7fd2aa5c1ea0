# ============================================================================
# test_psrr.py    Tests of the closed-loop PSRR script
# ============================================================================
import numpy as np
import pytest

from conftest import (PERIOD, assert_refused, cut_last_line, drop_last_lines,
                      figures, garble_middle_line, wrdata_text)

SCRIPT      = "psrr.py"
NAMES       = ["time", "v(dout)", "v(inp)", "v(inn)", "v(vrefp)", "v(vrefn)",
               "v(vdda)", "v(clk)", "ph2d", "chop", "y1", "y2"]
A1, A2, G   = 0.25, 0.5, 0.0064
FULL_SCALE  = 0.5
START_CLOCK = 80
START       = START_CLOCK * PERIOD
CLOCKS      = START_CLOCK + 66
GAIN        = A1 / (2.0 * np.sin(np.pi / 64))

# Chopped offset steps of 7.2 mV on both OTAs, k = 1.05, and the lock term
# of the extracted core
OFFSET = 7.2e-3 / FULL_SCALE
K      = 1.05
LOCK   = 2.26e-3


# ----------------------------------------------------------------------------
# Synthetic record
# ----------------------------------------------------------------------------
def knots(changes, levels, ramp=20e-9):
    """Times and values of a signal that moves to levels[k] at changes[k]."""
    times, values = [0.0], [levels[0]]
    for change, level in zip(changes[1:], levels[1:]):
        times += [change, change + ramp]
        values += [values[-1], level]
    return np.array(times), np.array(values)


def clock_tone(amplitude, clocks, phase):
    """A 250 Hz tone on the given clocks, zero elsewhere."""
    tone = np.zeros(CLOCKS)
    m = np.asarray(clocks)
    tone[m] = amplitude * np.sin(2 * np.pi * 250 * m * PERIOD + phase)
    return tone


def loop(error1, error2, chop, unsettled, dither, alternate, swap=(0, 0, 0)):
    """The chopped loop clocked by hand.

    Each OTA's raw offset steps its output by 2 k Vos at every swap, a lock
    term follows chop times the bit, and the share of each DAC step left
    unsettled lands in the next clock. At each swap both integrators also
    step by a share of their sampled state, and the first by a charge that
    follows the held bit, different in the two directions."""
    swap_bit, swap_turn, swap_share = swap
    x1, x2 = np.zeros(CLOCKS + 1), np.zeros(CLOCKS + 1)
    out1, out2 = np.zeros(CLOCKS), np.zeros(CLOCKS)
    v = np.zeros(CLOCKS)
    last = 1.0
    for m in range(CLOCKS):
        jump1 = jump2 = 0.0
        if m > 0 and chop[m] != chop[m - 1]:
            turn = 0.5 * (chop[m] - chop[m - 1])
            jump1 = ((swap_bit + swap_turn * turn) * last
                     - swap_share * (x1[m] + K * OFFSET * chop[m - 1]))
            jump2 = -swap_share * (x2[m] + K * OFFSET * chop[m - 1])
        out1[m] = x1[m] + jump1 + K * OFFSET * chop[m]
        out2[m] = x2[m] + jump2 + K * OFFSET * chop[m]
        if alternate:
            v[m] = 1.0 if m % 2 == 0 else -1.0
        else:
            decision = 8 * out1[m] + 7.97 * out2[m] + dither[m]
            v[m] = 1.0 if decision >= 0.0 else -1.0
        x1[m + 1] = (x1[m] + jump1 - A1 * (1 - unsettled) * v[m]
                     - A1 * unsettled * last - G * out2[m]
                     + A1 * error1[m] + LOCK * chop[m] * v[m])
        x2[m + 1] = x2[m] + jump2 + A2 * (out1[m] + error2[m])
        last = v[m]
    end1 = x1[1:] + K * OFFSET * chop
    end2 = x2[1:] + K * OFFSET * chop
    return out1, out2, end1, end2, v


def make_record(error1=3.37e-4, error2=5e-4, floor1=3e-6, floor2=1e-5,
                ripple=0.03, ripple_clock=START_CLOCK, chop_clocks=1,
                unsettled=0.0, alternate=False, swap=(0, 0, 0), seed=7):
    rng = np.random.default_rng(seed)
    m = np.arange(CLOCKS)
    quiet = m[(m >= START_CLOCK - 64) & (m < START_CLOCK)]
    rippled = m[m >= START_CLOCK]
    e1 = (clock_tone(floor1, quiet, 0.3) + clock_tone(error1, rippled, 1.1))
    e2 = (clock_tone(floor2, quiet, -0.7) + clock_tone(error2, rippled, 2.0))
    chop = np.where((m // chop_clocks) % 2 == 0, 1.0, -1.0)
    out1, out2, end1, end2, v = loop(e1, e2, chop, unsettled,
                                     rng.normal(0.0, 0.3, CLOCKS), alternate,
                                     swap)

    # y1 and y2 take their ph1 levels after the swap, 0.3 us into the clock,
    # and their end levels 2 us into ph2. DOUT changes 100 ns after the
    # falling CLK edge, and ph2d rises 200 ns later.
    begin = m * PERIOD
    middle = begin + 0.5 * PERIOD
    level_times = np.ravel(np.column_stack((begin + 0.3e-6, middle + 2e-6)))
    signals = {
        "y1":   knots(level_times, np.ravel(np.column_stack((out1, end1)))),
        "y2":   knots(level_times, np.ravel(np.column_stack((out2, end2)))),
        "dout": knots(middle + 100e-9, np.where(v > 0, 1.0, 0.0)),
        "chop": knots(begin + 0.3e-6, np.where(chop > 0, 1.0, 0.0)),
        "clk":  knots(np.ravel(np.column_stack((begin, middle))),
                      np.resize([1.0, 0.0], 2 * CLOCKS)),
        "ph2d": knots(np.ravel(np.column_stack((middle + 300e-9,
                                                begin + PERIOD + 100e-9))),
                      np.resize([1.0, 0.0], 2 * CLOCKS)),
    }

    end = CLOCKS * PERIOD
    samples = (m + 1) * PERIOD - 1e-6
    steps = np.arange(0.0, end, 1e-6)
    time = np.unique(np.concatenate([signal[0] for signal in signals.values()]
                                    + [samples, steps, [end]]))
    time = time[time <= end]
    value = {name: np.interp(time, *signal) for name, signal in signals.items()}
    onset = ripple_clock * PERIOD
    vdda = 1.0 + np.where(time >= onset,
                          ripple * np.sin(2 * np.pi * 250 * (time - onset)),
                          0.0)
    flat = np.ones(time.size)
    return [time, value["dout"], 0.5 * flat, 0.5 * flat, 0.75 * flat,
            0.25 * flat, vdda, value["clk"], value["ph2d"], value["chop"],
            FULL_SCALE * value["y1"], FULL_SCALE * value["y2"]]


@pytest.fixture
def write_record(tmp_path):
    def write(name="psrr_tran.txt", names=NAMES, **options):
        path = tmp_path / name
        path.write_text(wrdata_text(names, make_record(**options)))
        return path
    return write


def expected_db(ripple, error):
    return 20 * np.log10(ripple / FULL_SCALE / error)


def run(run_script):
    return run_script(SCRIPT, "psrr_tran.txt", "--start", START)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("chop_clocks", [1, 4])
def test_known_errors(write_record, run_script, chop_clocks):
    write_record(chop_clocks=chop_clocks)
    result = run(run_script)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    assert values["psrr_db"] == pytest.approx(45.0, abs=0.5)
    assert values["psrr_db"] == pytest.approx(expected_db(0.03, 3.37e-4),
                                              abs=0.5)
    assert values["psrr_channel_db"] == pytest.approx(
        expected_db(0.03, 3.37e-4 + 5e-4 / GAIN), abs=0.5)
    assert values["floor_db"] == pytest.approx(expected_db(0.03, 3e-6),
                                               abs=0.5)
    assert values["channel_floor_db"] == pytest.approx(
        expected_db(0.03, 3e-6 + 1e-5 / GAIN), abs=0.5)
    assert values["ripple_mv"] == pytest.approx(30, rel=1e-3)
    assert values["dout_glitches"] == 0
    assert values["chop_slips"] == 0


@pytest.mark.parametrize("chop_clocks", [1, 4])
def test_lock_term_alone_reads_no_ripple(write_record, run_script,
                                         chop_clocks):
    write_record(error1=0.0, error2=0.0, floor1=0.0, floor2=0.0,
                 chop_clocks=chop_clocks)
    result = run(run_script)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["psrr_db"] > 100.0
    assert values["floor_db"] > 100.0


@pytest.mark.parametrize("error1, error2", [(1e-3, 2e-5), (2e-5, 1e-3)])
def test_channel_combines_both_integrators(write_record, run_script,
                                           error1, error2):
    write_record(error1=error1, error2=error2)
    result = run(run_script)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["psrr_db"] == pytest.approx(expected_db(0.03, error1),
                                              abs=0.5)
    assert values["psrr_channel_db"] == pytest.approx(
        expected_db(0.03, error1 + error2 / GAIN), abs=0.5)


def test_unsettled_share_is_read(write_record, run_script):
    write_record(unsettled=0.05)
    result = run(run_script)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["unsettled_pct"] == pytest.approx(5.0, abs=0.2)
    assert values["psrr_db"] == pytest.approx(45.0, abs=0.5)


def test_swap_terms_are_fitted(write_record, run_script):
    # Sizes of the fitted swap terms of the extracted core at ss_cold
    write_record(chop_clocks=4, unsettled=0.005, swap=(-0.0124, -0.0024, 0.01))
    result = run(run_script)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["unsettled_pct"] == pytest.approx(0.5, abs=0.2)
    assert values["swap_bit_pct"] == pytest.approx(-100 * 0.0124 / A1,
                                                   abs=0.2)
    assert values["psrr_db"] == pytest.approx(45.0, abs=0.5)
    assert values["psrr_channel_db"] == pytest.approx(
        expected_db(0.03, 3.37e-4 + 5e-4 / GAIN), abs=0.5)
    assert values["floor_db"] == pytest.approx(expected_db(0.03, 3e-6),
                                               abs=0.5)


@pytest.mark.parametrize("ripple", [0.02, 0.05])
def test_ripple_is_read_from_the_record(write_record, run_script, ripple):
    write_record(ripple=ripple)
    result = run(run_script)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ripple_mv"] == pytest.approx(ripple * 1e3, rel=1e-3)
    assert values["psrr_db"] == pytest.approx(expected_db(ripple, 3.37e-4),
                                              abs=0.5)


def test_input_gain_is_near_2_55():
    assert GAIN == pytest.approx(2.55, abs=0.01)


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------
def test_pure_alternation_is_refused(write_record, run_script):
    write_record(alternate=True)
    assert_refused(run(run_script), "ill-conditioned")


def test_record_without_ripple_fails(write_record, run_script):
    write_record(ripple=0.0)
    assert_refused(run(run_script), "supply ripple")


def test_missing_record_fails(run_script):
    assert_refused(run(run_script), "cannot read")


def test_truncated_record_fails(write_record, run_script):
    path = write_record()
    drop_last_lines(path, 400)
    assert_refused(run(run_script), "truncated")


def test_cut_line_fails(write_record, run_script):
    path = write_record()
    cut_last_line(path)
    assert_refused(run(run_script), "truncated or garbled")


def test_garbled_record_fails(write_record, run_script):
    path = write_record()
    garble_middle_line(path)
    assert_refused(run(run_script), "not numeric")


def test_missing_chop_fails(run_script, tmp_path):
    columns = make_record()
    names = [name for name in NAMES if name != "chop"]
    kept = [column for name, column in zip(NAMES, columns) if name != "chop"]
    (tmp_path / "psrr_tran.txt").write_text(wrdata_text(names, kept))
    assert_refused(run(run_script), "missing column chop")


def test_too_few_quiet_clocks_fail(write_record, run_script):
    write_record()
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", 40 * PERIOD)
    assert_refused(result, "fewer than 65 clocks")


def test_ripple_before_start_fails(write_record, run_script):
    write_record(ripple_clock=START_CLOCK - 16)
    assert_refused(run(run_script), "already ripples")


def test_missing_supply_fails(write_record, run_script):
    write_record()
    result = run_script(SCRIPT, "psrr_tran.txt", "--start", START, vdd=None)
    assert_refused(result, "SIGNOFF_VDD")


# ----------------------------------------------------------------------------
# Swap columns
# ----------------------------------------------------------------------------
def test_swap_column_that_repeats_the_chop_step_is_dropped():
    import psrr
    rng = np.random.default_rng(3)
    swap = (np.arange(64) % 4 == 0).astype(float)
    step = swap * np.where(np.arange(64) % 8 == 0, 1.0, -1.0)
    columns = {"chop_step": step, "constant": np.ones(64),
               "y1": rng.normal(size=64),
               "swap_turn": -step, "swap_y1": swap * rng.normal(size=64)}
    assert psrr.repeats(columns, "swap_turn")
    assert not psrr.repeats(columns, "swap_y1")
