#!/usr/bin/env python3
# ============================================================================
# model_sweep.py    Model SNDR against input level
# ============================================================================
"""Sweep the model's tone level from -60 to 0 dBFS at one corner.

This script generated doc/images/model_sndr_level.png and
doc/images/model_spectrum.png. It reads the parameter file that the model
testbench wrote at that corner (tone.params in its run folder), through
``make sweep``.
"""
import argparse
import os

import numpy as np

import bitstream
import ideal_loop
import model_bench
import sndr
from bitstream import RecordError
from model_bench import BenchError, read_parameters

LEVELS = [-60, -50, -40, -30, -20, -15, -10, -6, -4, -3, -2, -1, 0]


def dynamic_range(levels, figures):
    """Input level below full scale at which the SNDR line reaches 0 dB.

    The SNDR of the lowest levels rises one for one with the level, so the
    line through them, at unit slope, gives the range.
    """
    low = [(level, value) for level, value in zip(levels, figures) if level <= -30]
    if len(low) < 2:
        raise BenchError("dynamic range needs two levels at or below -30 dBFS")
    return float(np.mean([value - level for level, value in low]))


def spectrum(bits, period=ideal_loop.SAMPLE_RATE ** -1):
    window = sndr.blackman(bits.size)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    power *= 2.0 / (bits.size * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(bits.size, period)
    return frequency, 10.0 * np.log10(np.maximum(power, 1e-30))


def plot(levels, figures, frequency, power, corner, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    axes.plot(levels, figures, "o-", color="#1f4e79")
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR in 250 Hz (dB)")
    axes.set_title(f"Model at {corner}, 78.125 Hz tone, 65536 clocks", fontsize=9)
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_sndr_level.png"))
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    axes.semilogx(frequency[1:], power[1:], linewidth=0.5, color="#1f4e79")
    axes.axvline(ideal_loop.BAND_HZ, color="#c00000", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS per bin)")
    axes.set_title(f"Model at {corner}, -4 dBFS tone, Blackman window", fontsize=9)
    axes.set_ylim(-160, 5)
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_spectrum.png"))
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Model SNDR against level")
    parser.add_argument("parameters", help="tone.params of a model run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", help="folder for the two plots")
    parser.add_argument("--work", default="build/sweep/model")
    options = parser.parse_args()

    parameters = read_parameters(options.parameters)
    figures = []
    tone_bits = None
    for level in LEVELS:
        stimulus = ideal_loop.tone(model_bench.TONE_SETTLE + model_bench.TONE_CLOCKS,
                                   amplitude_dbfs=level)
        bits, _, _ = model_bench.run_model(parameters, stimulus, options.work,
                                           f"level_{-level}")
        bits = bits[model_bench.TONE_SETTLE:]
        figures.append(sndr.spectrum_figures(bits)["sndr_db"])
        print(f"sndr_{-level}dbfs_db = {figures[-1]:.2f}")
        if level == -4:
            tone_bits = bits

    print(f"peak_sndr_db = {max(figures):.2f}")
    print(f"peak_level_dbfs = {LEVELS[int(np.argmax(figures))]}")
    print(f"dynamic_range_db = {dynamic_range(LEVELS, figures):.2f}")
    if options.out:
        frequency, power = spectrum(tone_bits)
        plot(LEVELS, figures, frequency, power, options.corner, options.out)


if __name__ == "__main__":
    bitstream.run_main(main, (BenchError, RecordError, OSError))
