#!/usr/bin/env python3
# ============================================================================
# dc_mean.py    Bitstream mean error at half-scale DC inputs
# ============================================================================
import argparse

import numpy as np

import bitstream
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
    }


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
