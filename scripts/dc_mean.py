#!/usr/bin/env python3
# ============================================================================
# dc_mean.py    Bitstream mean error at half-scale DC inputs
# ============================================================================
import argparse

import numpy as np

import bitstream
import ideal_loop
from bitstream import RecordError


def mean_figures(positive, negative):
    """Compare bit means with the pin voltages of both half-scale records."""
    mean_pos = float(np.mean(positive.bits))
    mean_neg = float(np.mean(negative.bits))
    expected_pos = positive.expected_mean
    expected_neg = negative.expected_mean

    # Swapped files would still give the right worst error, but under the
    # wrong names, so they are refused.
    if not (expected_pos > 0.0 > expected_neg):
        raise RecordError(f"positive record expects {expected_pos:.4g} and "
                          f"negative record {expected_neg:.4g}, files swapped "
                          f"or inputs not applied")

    error = max(abs(mean_pos - expected_pos), abs(mean_neg - expected_neg))
    return {
        "mean_pos":       mean_pos,
        "expected_pos":   expected_pos,
        "mean_neg":       mean_neg,
        "expected_neg":   expected_neg,
        "mean_error_pct": 100.0 * error,
        "dout_glitches":  positive.glitches + negative.glitches,
        "chop_slips":     positive.slips + negative.slips,
    }


def corrected_mean(bits, y1, y2, a1=ideal_loop.A1, g=ideal_loop.G):
    """Input estimate of a DC record, free of the first integrator's end state.

    Summing y1[n+1] = y1[n] + a1 (u - v[n]) - g y2[n] over the N bits gives
    mean(u - v) = (y1[N] - y1[0] + g sum(y2)) / (a1 N). y1 holds the N + 1
    states around the bits, y2 the N states that each step used, in full-scale
    units.
    """
    bits = np.asarray(bits, dtype=float)
    y1 = np.asarray(y1, dtype=float)
    y2 = np.asarray(y2, dtype=float)
    count = bits.size
    if count == 0 or y1.size != count + 1 or y2.size != count:
        raise RecordError(f"corrected mean needs N bits, N + 1 states of y1 "
                          f"and N of y2, got {count}, {y1.size} and {y2.size}")
    return float(np.mean(bits) + (y1[-1] - y1[0] + g * np.sum(y2)) / (a1 * count))


def read_states(name, start, count, period=bitstream.PERIOD):
    """y1 and y2 at the end of each ph2, from one clock before the window.

    Sample k is taken where bit k is read, 1 us before a rising CLK edge, so
    the state one period earlier is the one that bit's step started from.
    Both come in full-scale units, over VREFP - VREFN at the same instant.
    """
    path = bitstream.run_path(name)
    waveform = bitstream.read_waveform(path)
    times = start + period * np.arange(-1, count)
    bitstream.check_cover(waveform["time"], times[0], times[-1], path)
    time = waveform["time"]
    reference = np.interp(times, time,
                          bitstream.column(waveform, "vrefp", path)
                          - bitstream.column(waveform, "vrefn", path))
    if not np.all(reference > 0.0):
        raise RecordError(f"{path}: VREFP - VREFN is not positive")
    y1 = np.interp(times, time, bitstream.column(waveform, "y1", path)) / reference
    y2 = np.interp(times, time, bitstream.column(waveform, "y2", path)) / reference
    return y1, y2


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Bitstream mean error")
    parser.add_argument("file_pos")
    parser.add_argument("file_neg")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--count", type=int, default=256)
    parser.add_argument("--period", type=float, default=bitstream.PERIOD)
    parser.add_argument("--vdd", type=float)
    options = parser.parse_args()

    records = [bitstream.read_record(name, options.start, options.count,
                                     options.vdd, options.period)
               for name in (options.file_pos, options.file_neg)]
    bitstream.report(mean_figures(*records))


if __name__ == "__main__":
    bitstream.run_main(main)
