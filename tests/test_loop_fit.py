# ============================================================================
# test_loop_fit.py    Tests of the loop state fit
# ============================================================================
import numpy as np
import pytest

import ideal_loop
import loop_fit
from bitstream import RecordError
from conftest import assert_refused, figures, wrdata_text

PERIOD = 62.5e-6
START  = 0.004
COUNT  = 256
NAMES  = ["time", "dout", "clk", "inp", "inn", "vrefp", "vrefn", "y1", "y2",
          "ph2d", "chop"]


def states(noise1=0.0, noise2=0.0, step=0.0, leak=0.0, unsettled=0.0,
           seed=7):
    """Ideal loop clocked by hand, with noise on each integrator's steps.

    A share of each DAC step is left unsettled and finished a clock later.
    """
    generator = np.random.default_rng(seed)
    clocks = COUNT + 72
    u = ideal_loop.tone(clocks)
    y1 = np.zeros(clocks)
    y2 = np.zeros(clocks)
    v = np.zeros(clocks)
    for n in range(1, clocks):
        v[n] = 1.0 if u[n] + ideal_loop.C1 * y1[n - 1] \
            + ideal_loop.C2 * y2[n - 1] >= 0.0 else -1.0
        y1[n] = ((1.0 - leak) * y1[n - 1] + ideal_loop.A1 * (u[n] - v[n])
                 + ideal_loop.A1 * unsettled * (v[n] - v[n - 1])
                 - ideal_loop.G * y2[n - 1] + noise1 * generator.normal())
        y2[n] = (y2[n - 1] + ideal_loop.A2 * y1[n - 1]
                 + noise2 * generator.normal())
    seen = y1 + step * (-1.0) ** np.arange(clocks)
    return u, v, seen, y2


def record(u, v, y1, y2, vdd=1.0):
    """Columns of a record whose sample n lies at START + (n - 70 + 1) P."""
    first = START - 69 * PERIOD
    rows = []
    for n in range(u.size):
        sample = first + (n - 1) * PERIOD
        fall = sample + 1e-6 - 0.5 * PERIOD
        chop = vdd * (n % 2)
        for t, clock, bit, state, ph2d, chopped in (
                (fall - 10e-9, vdd, v[n - 1], n - 1, vdd, chop),
                (fall + 10e-9, 0.0, v[n - 1], n - 1, vdd, chop),
                (fall + 0.2e-6, 0.0, v[n], n - 1, 0.0, chop),
                (fall + 0.5e-6, 0.0, v[n], n - 1, vdd, chop),
                (fall + 2e-6, 0.0, v[n], n, vdd, chop),
                (sample, 0.0, v[n], n, vdd, chop),
                (sample + 1e-6 - 10e-9, 0.0, v[n], n, vdd, chop),
                (sample + 1e-6 + 10e-9, vdd, v[n], n, 0.0, vdd - chop)):
            if t >= 0.0:
                rows.append((t, vdd * (bit > 0), clock, 0.5 + 0.25 * u[n],
                             0.5 - 0.25 * u[n], 0.75, 0.25,
                             0.5 * y1[max(state, 0)], 0.5 * y2[max(state, 0)],
                             ph2d, chopped))
    table = np.array(rows)
    return [table[:, k] for k in range(table.shape[1])]


def waveform(columns):
    return dict(zip(NAMES, columns))


# ----------------------------------------------------------------------------
# Known coefficients and residuals
# ----------------------------------------------------------------------------
def test_ideal_loop_fits_exactly():
    result = loop_fit.fit_states(waveform(record(*states())), START, COUNT,
                                 1.0)
    assert result["residual_fs"] < 1e-9
    assert result["fit_a1_input"] == pytest.approx(ideal_loop.A1, rel=1e-6)
    assert result["fit_a1_dac"] == pytest.approx(ideal_loop.A1, rel=1e-6)
    assert result["fit_g"] == pytest.approx(ideal_loop.G, rel=1e-4)
    assert result["fit_a2"] == pytest.approx(ideal_loop.A2, rel=1e-6)
    assert abs(result["leak_y1"]) < 1e-9
    assert abs(result["leak_y2"]) < 1e-9


def test_unsettled_share():
    result = loop_fit.fit_states(waveform(record(*states(unsettled=0.03))),
                                 START, COUNT, 1.0)
    assert result["unsettled_y1"] == pytest.approx(0.03, rel=1e-4)
    assert result["residual_fs"] < 1e-9


def test_leak_of_first_integrator():
    result = loop_fit.fit_states(waveform(record(*states(leak=0.01))),
                                 START, COUNT, 1.0)
    assert result["leak_y1"] == pytest.approx(0.01, rel=1e-6)
    assert result["residual_fs"] < 1e-9


def test_noise_on_first_integrator():
    result = loop_fit.fit_states(waveform(record(*states(noise1=1e-4))),
                                 START, COUNT, 1.0)
    assert result["residual_y1_fs"] == pytest.approx(1e-4, rel=0.15)
    assert result["residual_y2_fs"] < 1e-9
    assert result["residual_fs"] == result["residual_y1_fs"]


def test_noise_on_second_integrator():
    result = loop_fit.fit_states(waveform(record(*states(noise2=3e-4))),
                                 START, COUNT, 1.0)
    assert result["residual_y2_fs"] == pytest.approx(3e-4, rel=0.15)
    assert result["residual_y1_fs"] < 1e-9
    assert result["residual_fs"] == result["residual_y2_fs"]


def test_chopped_step_is_fitted():
    result = loop_fit.fit_states(waveform(record(*states(step=2e-3))),
                                 START, COUNT, 1.0)
    assert result["step_y1_fs"] == pytest.approx(4e-3, rel=1e-6)
    assert result["residual_y1_fs"] < 1e-9


def test_swapped_states_do_not_fit():
    u, v, y1, y2 = states()
    result = loop_fit.fit_states(waveform(record(u, v, y2, y1)), START, COUNT,
                                 1.0)
    assert result["residual_fs"] > 1e-3


# ----------------------------------------------------------------------------
# Records that cannot give a fit
# ----------------------------------------------------------------------------
def test_truncated_record():
    columns = record(*states())
    keep = columns[0] < START + 200 * PERIOD
    with pytest.raises(RecordError, match="truncated"):
        loop_fit.fit_states(waveform([c[keep] for c in columns]), START,
                            COUNT, 1.0)


def test_missing_state_column():
    columns = waveform(record(*states()))
    del columns["y2"]
    with pytest.raises(RecordError, match="missing column y2"):
        loop_fit.fit_states(columns, START, COUNT, 1.0)


def test_script(tmp_path, run_script):
    path = tmp_path / "states.txt"
    path.write_text(wrdata_text(["time", "v(dout)", "v(clk)", "v(inp)",
                                 "v(inn)", "v(vrefp)", "v(vrefn)", "y1", "y2",
                                 "ph2d", "chop"],
                                record(*states(noise1=1e-4))))
    result = run_script("loop_fit.py", "states.txt", "--start", START,
                        "--count", COUNT)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["residual_fs"] == pytest.approx(1e-4, rel=0.15)
    assert values["dout_glitches"] == 0


def test_script_garbled(tmp_path, run_script):
    path = tmp_path / "states.txt"
    text = wrdata_text(NAMES, record(*states()))
    lines = text.splitlines()
    lines[300] = lines[300][:30]
    path.write_text("\n".join(lines) + "\n")
    result = run_script("loop_fit.py", "states.txt", "--start", START)
    assert_refused(result, "states.txt", "garbled")
