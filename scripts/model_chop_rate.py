#!/usr/bin/env python3
# ============================================================================
# model_chop_rate.py    Model SNDR and swing at fs/2 and fs/8 chopping
# ============================================================================
"""Run the model's -4 dBFS tone record at both chop rates.

It reads the parameter files that the model testbench wrote (tone.params in
each corner's run folder, with that corner's block parameters and the worst
mismatch sample's offsets), through ``make chop_rate``.
"""
import argparse
import os

import numpy as np

import bitstream
import ideal_loop
import model_bench
import sndr
from bitstream import RecordError
from model_bench import FULL_SCALE, BenchError, read_parameters

RATES = {"fs2": 1, "fs8": 4}


def main():
    parser = argparse.ArgumentParser(description="Model at both chop rates")
    parser.add_argument("parameters", nargs="+",
                        help="tone.params of model runs, one a corner")
    parser.add_argument("--work", default="build/chop_rate/model")
    options = parser.parse_args()

    stimulus = ideal_loop.tone(model_bench.TONE_SETTLE + model_bench.TONE_CLOCKS)
    for path in options.parameters:
        corner = os.path.basename(os.path.dirname(path))
        parameters = read_parameters(path)
        for rate, clocks in RATES.items():
            bits, y1, y2 = model_bench.run_model(
                dict(parameters, chop_clocks=clocks), stimulus, options.work,
                f"{corner}_{rate}")
            figures = sndr.spectrum_figures(bits[model_bench.TONE_SETTLE:])
            print(f"{corner}_{rate}_sndr_db = {figures['sndr_db']:.2f}")
            print(f"{corner}_{rate}_peak_y1_mv = "
                  f"{1e3 * FULL_SCALE * np.max(np.abs(y1)):.1f}")
            print(f"{corner}_{rate}_peak_y2_mv = "
                  f"{1e3 * FULL_SCALE * np.max(np.abs(y2)):.1f}")


if __name__ == "__main__":
    bitstream.run_main(main, (BenchError, RecordError, OSError))
