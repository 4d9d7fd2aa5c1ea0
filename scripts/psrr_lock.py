#!/usr/bin/env python3
# ============================================================================
# psrr_lock.py    PSRR of the chained integrators, forced bits
# ============================================================================
import argparse

import numpy as np

import bitstream
import psrr
from bitstream import PERIOD, RecordError
from ideal_loop import A1, A2

WINDOW = 64
NODES  = ("y1p", "y1n", "y2p", "y2n", "vrefp", "vrefn", "inp", "inn", "vdda")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def tone(values):
    """Peak amplitude of the one-cycle component over exactly WINDOW clocks."""
    phase = np.exp(-2j * np.pi * np.arange(WINDOW) / WINDOW)
    return 2.0 * abs(values @ phase) / WINDOW


def remove_pattern(error):
    """Subtract the mean two-clock pattern of the floor window."""
    pattern = np.array([error[0:WINDOW:2].mean(), error[1:WINDOW:2].mean()])
    return error - np.resize(pattern, error.size)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def measure(name, start, vdd=None):
    path = bitstream.run_path(name)
    vdd = bitstream.supply(vdd)
    first = start - WINDOW * PERIOD - psrr.LEAD
    if first < 0.0:
        raise RecordError(f"ripple start {start:.6g} s leaves fewer than "
                          f"{WINDOW} clocks without ripple before it")

    times = first + PERIOD * np.arange(2 * WINDOW + 1)
    waveform, node, full_scale = psrr.sample_nodes(path, times, NODES)
    y1 = (node["y1p"] - node["y1n"]) / full_scale
    y2 = (node["y2p"] - node["y2n"]) / full_scale
    u = (node["inp"] - node["inn"]) / full_scale

    # The bit of clock n is held through its ph2, so it is read at the
    # sample that closes clock n, together with y1[n + 1].
    v = bitstream.sample_bits(waveform, times[1], 2 * WINDOW, vdd, PERIOD,
                              path)

    e1 = remove_pattern(np.diff(y1) / A1 - (u[:-1] - v))
    e2 = remove_pattern(np.diff(y2) / A2 - y1[:-1])

    # The ripple is read from the record, at the same instants as y1 and y2,
    # so the deck's amplitude is stated in one place only.
    supply = node["vdda"][:-1]
    ripple_v = tone(supply[WINDOW:])
    psrr.check_ripple(ripple_v, tone(supply[:WINDOW]), start, WINDOW, path)
    ripple = ripple_v / full_scale

    gain = psrr.input_gain(1.0 / (WINDOW * PERIOD))
    error1, floor1 = tone(e1[WINDOW:]), tone(e1[:WINDOW])
    error2, floor2 = tone(e2[WINDOW:]), tone(e2[:WINDOW])

    return psrr.rejections(ripple, (error1, error2), (floor1, floor2), gain,
                           full_scale, ripple_v, path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(
        description="First-integrator and channel PSRR at 250 Hz from a "
                    "chained-integrator transient with supply ripple.")
    parser.add_argument("record", help="wrdata file of the psrr testbench")
    parser.add_argument("--start", type=float, required=True,
                        help="rising CLK edge at which the ripple starts, s")
    parser.add_argument("--vdd", type=float,
                        help="nominal supply, V (default: SIGNOFF_VDD)")
    arguments = parser.parse_args()
    bitstream.report(measure(arguments.record, arguments.start, arguments.vdd))


if __name__ == "__main__":
    bitstream.run_main(main)
