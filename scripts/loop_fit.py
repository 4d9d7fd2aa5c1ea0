#!/usr/bin/env python3
# ============================================================================
# loop_fit.py    Integrator states against the difference equations
# ============================================================================
import argparse

import numpy as np

import bitstream
from bitstream import RecordError


def least_squares(target, regressors):
    """Coefficients and rms residual of target against the regressors."""
    matrix = np.column_stack(regressors)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise RecordError("states do not move enough to fit every "
                          "coefficient")
    residual = target - matrix @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def fit_states(waveform, start, count, vdd, period=bitstream.PERIOD,
               path="record"):
    """Fit one clock of each integrator, states read at the end of ph2.

    Sample n is taken at start + n period, just before a rising CLK edge.
    y1 and y2 are differential voltages over VREFP - VREFN, v is the bit that
    the DAC used in the ph2 ending there, and u is the input at the falling
    CLK edge before it, where the input is sampled.
    """
    if count < 16:
        raise RecordError(f"fit needs at least 16 clocks, got {count}")
    time = waveform["time"]
    times = bitstream.sample_times(start, count + 1, period)
    bitstream.check_cover(time, times[0] - period, times[-1], path)

    bits = bitstream.sample_bits(waveform, start, count + 1, vdd, period,
                                 path).astype(float)
    names = ("inp", "inn", "vrefp", "vrefn", "y1", "y2")
    values = {name: bitstream.column(waveform, name, path) for name in names}
    reference = np.interp(times, time, values["vrefp"] - values["vrefn"])
    if not np.all(reference > 0.0):
        raise RecordError(f"{path}: VREFP - VREFN is not positive")
    y1 = np.interp(times, time, values["y1"]) / reference
    y2 = np.interp(times, time, values["y2"]) / reference

    edges = bitstream.falling_clock_edges(waveform, vdd, path)
    index = np.searchsorted(edges, times) - 1
    if index[1] < 0:
        raise RecordError(f"{path}: no falling CLK edge before the second "
                          f"sample")
    index = np.maximum(index, 0)
    taken = edges[index]
    u = (np.interp(taken, time, values["inp"] - values["inn"])
         / np.interp(taken, time, values["vrefp"] - values["vrefn"]))

    # Each integrator's own state is a column, because the OTA's finite gain
    # leaks a share of it every clock, and so is the input of the clock
    # before, because the step left unsettled at the end of ph2 is finished
    # in the next one. The alternating column takes the chopped offset steps,
    # and the constant any leak of charge.
    n = np.arange(2, count + 1)
    alternating = (-1.0) ** n
    ones = np.ones(n.size)
    step1 = y1[2:] - y1[1:-1]
    step2 = y2[2:] - y2[1:-1]
    coefficients1, residual1 = least_squares(
        step1, [u[2:], bits[2:], y2[1:-1], y1[1:-1], bits[1:-1], ones,
                alternating])
    coefficients2, residual2 = least_squares(
        step2, [y1[1:-1], y2[1:-1], y1[:-2], ones, alternating])

    return {
        "residual_fs":    max(residual1, residual2),
        "residual_y1_fs": residual1,
        "residual_y2_fs": residual2,
        "fit_a1_input":   float(coefficients1[0]),
        "fit_a1_dac":     float(-coefficients1[1]),
        "fit_g":          float(-coefficients1[2]),
        "fit_a2":         float(coefficients2[0]),
        "leak_y1":        float(-coefficients1[3]),
        "leak_y2":        float(-coefficients2[1]),
        "unsettled_y1":   float(coefficients1[4]
                                / (coefficients1[1] + coefficients1[4])),
        "unsettled_y2":   float(coefficients2[2]
                                / (coefficients2[0] + coefficients2[2])),
        "step_y1_fs":     float(abs(coefficients1[6])),
        "step_y2_fs":     float(abs(coefficients2[4])),
        "dout_glitches":  bitstream.count_glitches(waveform, vdd, path),
        "chop_slips":     bitstream.count_chop_slips(waveform, vdd, period,
                                                     path),
    }


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Loop state fit")
    parser.add_argument("file")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--count", type=int, default=256)
    parser.add_argument("--period", type=float, default=bitstream.PERIOD)
    parser.add_argument("--vdd", type=float)
    options = parser.parse_args()

    path = bitstream.run_path(options.file)
    vdd = bitstream.supply(options.vdd)
    waveform = bitstream.read_waveform(path)
    bitstream.report(fit_states(waveform, options.start, options.count, vdd,
                                options.period, path))


if __name__ == "__main__":
    bitstream.run_main(main)
