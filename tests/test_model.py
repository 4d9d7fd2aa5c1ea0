# ============================================================================
# test_model.py    Tests of the real-number model and its testbench
# ============================================================================
import numpy as np
import pytest

import dc_mean
import ideal_loop
import model_bench
from bitstream import RecordError
from conftest import CASES, wrdata_text
from model_bench import BenchError


# ----------------------------------------------------------------------------
# Ideal model against the difference equations
# ----------------------------------------------------------------------------
def test_ideal_model_matches_equations(tmp_path):
    stimulus = np.concatenate((ideal_loop.tone(4096), np.full(512, 0.37),
                               np.full(512, -0.61)))
    bits, y1, y2 = model_bench.run_model(None, stimulus, tmp_path, "ideal")
    expected_bits, expected_y1, expected_y2 = ideal_loop.run(stimulus)

    assert np.array_equal(bits, expected_bits)
    assert np.array_equal(y1, expected_y1)
    assert np.array_equal(y2, expected_y2)


def test_noise_repeats_with_its_seed(tmp_path):
    parameters = {"cs1": 0.1e-12, "white1": 1e-6, "tau1": 5e-6, "seed": 3}
    stimulus = ideal_loop.tone(2048)
    first = model_bench.run_model(parameters, stimulus, tmp_path, "first")
    second = model_bench.run_model(parameters, stimulus, tmp_path, "second")
    other = model_bench.run_model(dict(parameters, seed=4), stimulus, tmp_path,
                                  "other")

    assert np.array_equal(first[1], second[1])
    assert not np.array_equal(first[1], other[1])


def chopped_loop(u, vos1, vos2, cp1, cp2, full_scale=0.5):
    """The difference equations with both chopped offsets, written out."""
    a1, a2, g, c1, c2 = (ideal_loop.A1, ideal_loop.A2, ideal_loop.G,
                         ideal_loop.C1, ideal_loop.C2)
    x1 = x2 = y1 = y2 = 0.0
    chop = 1.0
    bits, seen1 = [], []
    for un in u:
        seen1.append(y1)
        v = 1 if un + c1 * y1 + c2 * y2 >= 0.0 else -1
        bits.append(v)
        e1 = chop * (vos1 / full_scale)
        e2 = chop * (vos2 / full_scale)
        x1, x2 = x1 + a1 * (un - v - e1) - g * y2, x2 + a2 * (y1 - e2)
        chop = -chop
        y1 = x1 + (1.0 + cp1) * chop * vos1 / full_scale
        y2 = x2 + (1.0 + cp2) * chop * vos2 / full_scale
    return np.array(bits), np.array(seen1)


def test_chopped_offsets_follow_the_equations(tmp_path):
    # 7.2 mV and 4 mV of raw offset step y1 and y2 by 2 (1 + cp) Vos at each
    # swap and enter each charge transfer with the chop's sign.
    parameters = {"vos1": 7.2e-3, "vos2": -4e-3, "cp1": 0.3, "cp2": 0.1}
    stimulus = ideal_loop.tone(2048)
    bits, y1, _ = model_bench.run_model(parameters, stimulus, tmp_path, "offset")
    expected_bits, expected_y1 = chopped_loop(stimulus, 7.2e-3, -4e-3, 0.3, 0.1)
    plain_bits, _, _ = ideal_loop.run(stimulus)

    assert np.array_equal(bits, expected_bits)
    assert y1 == pytest.approx(expected_y1, abs=1e-12)
    assert not np.array_equal(bits, plain_bits)


def test_unknown_parameter_refused(tmp_path):
    with pytest.raises(BenchError):
        model_bench.run_model({"gian1": 300.0}, np.zeros(16), tmp_path, "typo")


# ----------------------------------------------------------------------------
# End-state correction of the DC mean
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("level", [0.5, -0.5, 0.3, -0.217, 0.0123])
def test_corrected_mean_recovers_input(level):
    bits, y1, y2 = ideal_loop.run(np.full(64 + 256 + 1, level))
    window = slice(64, 320)
    corrected = dc_mean.corrected_mean(bits[window], y1[64:321], y2[window])
    assert corrected == pytest.approx(level, abs=1e-12)


def test_plain_mean_carries_the_end_state():
    bits, y1, y2 = ideal_loop.run(np.full(64 + 256 + 1, 0.3))
    window = slice(64, 320)
    plain = float(np.mean(bits[window]))
    corrected = dc_mean.corrected_mean(bits[window], y1[64:321], y2[window])
    assert abs(plain - 0.3) > 1e-3
    assert abs(corrected - 0.3) < 1e-9

    # A doubled end-state term, or one of the wrong sign, misses the input
    doubled = dc_mean.corrected_mean(bits[window], 2 * y1[64:321], 2 * y2[window])
    swapped = dc_mean.corrected_mean(bits[window], y1[64:321][::-1], y2[window])
    assert abs(doubled - 0.3) > 1e-3
    assert abs(swapped - 0.3) > 1e-3


def test_corrected_mean_refuses_wrong_lengths():
    with pytest.raises(RecordError):
        dc_mean.corrected_mean(np.ones(8), np.zeros(8), np.zeros(8))
    with pytest.raises(RecordError):
        dc_mean.corrected_mean(np.ones(8), np.zeros(9), np.zeros(9))
    with pytest.raises(RecordError):
        dc_mean.corrected_mean(np.ones(0), np.zeros(1), np.zeros(0))


# ----------------------------------------------------------------------------
# States from a waveform record
# ----------------------------------------------------------------------------
STATE_NAMES = ["time", "v(vrefp)", "v(vrefn)", "y1", "y2"]


def state_record(path, end, reference=0.5):
    time = np.linspace(0.0, end, 4001)
    columns = [time, np.full(time.size, 0.5 + reference / 2),
               np.full(time.size, 0.5 - reference / 2),
               1e3 * time, -2e3 * time]
    path.write_text(wrdata_text(STATE_NAMES, columns))
    return path


def test_states_sampled_from_one_clock_before(tmp_path):
    path = state_record(tmp_path / "states.txt", 2e-3, reference=0.4)
    y1, y2 = dc_mean.read_states(str(path), 1e-3, 4, period=1e-4)
    times = 1e-3 + 1e-4 * np.arange(-1, 4)
    assert y1 == pytest.approx(1e3 * times / 0.4)
    assert y2 == pytest.approx(-2e3 * times / 0.4)


def test_states_refuse_truncated_record(tmp_path):
    path = state_record(tmp_path / "short.txt", 1.2e-3)
    with pytest.raises(RecordError, match="truncated"):
        dc_mean.read_states(str(path), 1e-3, 4, period=1e-4)


def test_states_refuse_missing_column(tmp_path):
    path = tmp_path / "bare.txt"
    time = np.linspace(0.0, 2e-3, 101)
    path.write_text(wrdata_text(["time", "v(vrefp)", "v(vrefn)", "y1"],
                                [time, time + 0.75, time + 0.25, time]))
    with pytest.raises(RecordError, match="y2"):
        dc_mean.read_states(str(path), 1e-3, 4, period=1e-4)


# ----------------------------------------------------------------------------
# Testbench helpers
# ----------------------------------------------------------------------------
def test_worst_sample_in_both_orders():
    samples = [(1, 2.0, -1.0), (2, 0.5, -7.5), (3, 6.0, 1.0)]
    assert model_bench.worst_sample(samples)[0] == 2
    assert model_bench.worst_sample(samples[::-1])[0] == 2
    with pytest.raises(BenchError):
        model_bench.worst_sample([])


def test_agreement_in_both_orders():
    pairs = [(0.501, 0.499), (-0.490, -0.512)]
    assert model_bench.agreement_pct(pairs) == pytest.approx(2.2)
    assert model_bench.agreement_pct(pairs[::-1]) == pytest.approx(2.2)
    with pytest.raises(BenchError):
        model_bench.agreement_pct([])


def test_capacitor_units_counted():
    netlist = str(CASES / "model_cells.spice")
    int2 = model_bench.mim_units(netlist, "int2")
    adder = model_bench.mim_units(netlist, "adder")
    assert model_bench.count(int2, ("top_a", "bot_a"), "int2") == 2
    assert model_bench.count(int2, ("vg_a", "out_a"), "int2") == 3
    assert model_bench.count(adder, ("sum_p", "b1_p"), "adder") == 5
    assert model_bench.count(adder, ("sum_p", "b2_p"), "adder") == 3
    with pytest.raises(BenchError):
        model_bench.count(int2, ("vg_b", "out_b"), "int2")
    with pytest.raises(BenchError):
        model_bench.mim_units(netlist, "comparator")


def test_figures_parsed_and_required():
    text = "Circuit: x\ngain_int1_db = 58.8\nslew1 = 4.1e4 at= 1e-6\nbad = nan\n"
    figures = model_bench.parse_figures(text, "deck")
    assert model_bench.need(figures, ["gain_int1_db"], "deck") == [58.8]
    with pytest.raises(BenchError, match="slew1"):
        model_bench.need(figures, ["slew1"], "deck")
    with pytest.raises(BenchError, match="bad"):
        model_bench.need(figures, ["bad"], "deck")
    with pytest.raises(BenchError, match="missing"):
        model_bench.need(figures, ["missing"], "deck")


def test_sample_header_sets_mismatch_and_seed():
    header = ".param MC_MM_SWITCH=0\n.option seed=1 method=gear\n"
    text = model_bench.sample_header(header, 17)
    assert "MC_MM_SWITCH=1" in text and "seed=17" in text
    with pytest.raises(BenchError):
        model_bench.sample_header(".option seed=1\n", 17)


# ----------------------------------------------------------------------------
# Level sweep
# ----------------------------------------------------------------------------
def test_dynamic_range_from_low_levels():
    import model_sweep
    levels = [-60, -50, -40, -30, -20, -4]
    figures = [level + 71.0 for level in levels[:4]] + [50.0, 58.0]
    assert model_sweep.dynamic_range(levels, figures) == pytest.approx(71.0)
    with pytest.raises(BenchError):
        model_sweep.dynamic_range([-20, -4], [50.0, 58.0])


def test_parameter_file_read_and_refused(tmp_path):
    import model_sweep
    good = tmp_path / "good.params"
    good.write_text("a1 0.25\ngain1 870.5\n")
    assert model_sweep.read_parameters(str(good)) == {"a1": 0.25, "gain1": 870.5}
    bad = tmp_path / "bad.params"
    bad.write_text("a1 0.25\ngain1\n")
    with pytest.raises(BenchError, match="line 2"):
        model_sweep.read_parameters(str(bad))
    empty = tmp_path / "empty.params"
    empty.write_text("")
    with pytest.raises(BenchError):
        model_sweep.read_parameters(str(empty))
