#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py    Loop-gain and PSRR-record plots of the datasheet
# ============================================================================
"""Draw the datasheet's simulation plots from fresh signoff runs.

This script generated doc/images/ota_loop_gain.png and
doc/images/psrr_record.png. Run it through ``make plots``, which makes the
runs it reads.
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bitstream import PERIOD  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}

# Sampling instant of y1 and y2, 1 us before each rising CLK edge
LEAD = 1e-6
RIPPLE_START = 112 * PERIOD
FIRST_CLOCK = 48


class PlotError(Exception):
    """A run folder that cannot give its plot."""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_table(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file; run make plots")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise PlotError(f"{path}: {data.shape[0]} rows of {data.shape[1]} "
                        f"columns under {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def unwrap_degrees(phase):
    return np.degrees(np.unwrap(np.radians(phase)))


# ----------------------------------------------------------------------------
# OTA loop gain
# ----------------------------------------------------------------------------
def plot_loop(runs, out):
    figure, (gain_axis, phase_axis) = plt.subplots(
        2, 1, sharex=True, figsize=(6.0, 4.6), dpi=110)

    for corner in CORNERS:
        table = read_table(os.path.join(runs, corner, "ota_loop.txt"))
        frequency = table["frequency"]
        for index, style in ((1, "-"), (2, "--")):
            magnitude = table[f"tmag{index}"]
            phase = unwrap_degrees(table[f"tph{index}"])
            label = f"{corner}, integrator {index}"
            gain_axis.semilogx(frequency, 20 * np.log10(magnitude), style,
                               color=COLOURS[corner], label=label)
            phase_axis.semilogx(frequency, phase, style,
                                color=COLOURS[corner])

    gain_axis.axhline(0.0, color="grey", linewidth=0.6)
    gain_axis.set_ylabel("Loop gain (dB)")
    gain_axis.set_ylim(-60, 80)
    gain_axis.grid(True, which="both", linewidth=0.3)
    gain_axis.legend(fontsize=7, ncol=2)
    phase_axis.set_ylabel("Loop phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle("Integrator loop gain in ph2, ota_ac, extracted OTA and "
                    "CMFB", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ----------------------------------------------------------------------------
# PSRR record
# ----------------------------------------------------------------------------
def plot_psrr(path, out):
    table = read_table(path)
    time = table["time"]
    clocks = np.arange(FIRST_CLOCK, int(time[-1] / PERIOD) + 1)
    instants = clocks * PERIOD - LEAD
    if instants[-1] > time[-1]:
        clocks, instants = clocks[:-1], instants[:-1]

    def sampled(name):
        return np.interp(instants, time, table[name])

    y1 = 1e3 * sampled("y1")
    y2 = 1e3 * sampled("y2")

    figure, (state_axis, supply_axis) = plt.subplots(
        2, 1, sharex=True, figsize=(6.0, 4.6), dpi=110,
        gridspec_kw={"height_ratios": [2, 1]})
    state_axis.plot(1e3 * instants, y1, ".-", markersize=3, linewidth=0.5,
                    label="y1")
    state_axis.plot(1e3 * instants, y2, ".-", markersize=3, linewidth=0.5,
                    label="y2")
    state_axis.axvline(1e3 * RIPPLE_START, color="grey", linewidth=0.6)
    state_axis.set_ylabel("End of ph2 (mV, differential)")
    state_axis.grid(True, linewidth=0.3)
    state_axis.legend(fontsize=7)

    supply_axis.plot(1e3 * time, table["v(vdda)"], color="black",
                     linewidth=0.8)
    supply_axis.axvline(1e3 * RIPPLE_START, color="grey", linewidth=0.6)
    supply_axis.set_ylabel("VDDA (V)")
    supply_axis.set_xlabel("Time (ms)")
    supply_axis.set_xlim(1e3 * FIRST_CLOCK * PERIOD, 1e3 * time[-1])
    supply_axis.grid(True, linewidth=0.3)
    figure.suptitle("psrr at tt without mismatch, extracted core, closed "
                    "loop at u = 0, 30 mV of 250 Hz ripple", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", required=True,
                        help="ota_ac run folder holding one folder a corner")
    parser.add_argument("--psrr", required=True,
                        help="psrr_tran.txt of one psrr run")
    parser.add_argument("--out", default="doc/images")
    args = parser.parse_args()

    os.makedirs(args.out, exist_ok=True)
    try:
        plot_loop(args.loop, os.path.join(args.out, "ota_loop_gain.png"))
        plot_psrr(args.psrr, os.path.join(args.out, "psrr_record.png"))
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
