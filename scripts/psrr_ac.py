#!/usr/bin/env python3
# ============================================================================
# psrr_ac.py    Unchopped first-integrator PSRR from AC sweeps
# ============================================================================
import argparse

import numpy as np

import bitstream
from bitstream import RecordError

FREQUENCY_HZ = 250.0


def read_sweep(name):
    """Frequency and complex response of a wrdata file of one complex vector."""
    path = bitstream.run_path(name)
    header, table = bitstream.read_table(path)

    # A complex vector is written as two columns, real then imaginary, both
    # under the vector name.
    if table.shape[1] != 3:
        raise RecordError(f"{path}: {table.shape[1]} columns, expected "
                          f"frequency, real and imaginary")
    if header is not None and header[0].lower() != "frequency":
        raise RecordError(f"{path}: first column is {header[0]}, not frequency")

    frequency = table[:, 0]
    if np.any(frequency <= 0.0) or np.any(np.diff(frequency) <= 0.0):
        raise RecordError(f"{path}: frequencies are not positive and rising")
    return frequency, table[:, 1] + 1j * table[:, 2], path


def gain_db(name, frequency_hz):
    """Magnitude in dB at one frequency, linear in log frequency between points."""
    frequency, response, path = read_sweep(name)
    if not frequency[0] <= frequency_hz <= frequency[-1]:
        raise RecordError(f"{path}: {frequency_hz:g} Hz is outside the sweep "
                          f"{frequency[0]:g}..{frequency[-1]:g} Hz")

    magnitude = np.abs(response)
    if np.any(magnitude == 0.0):
        raise RecordError(f"{path}: response is exactly zero at some point")
    return float(np.interp(np.log10(frequency_hz), np.log10(frequency),
                           20.0 * np.log10(magnitude)))


def psrr_figures(file_ref, file_vdd, frequency_hz=FREQUENCY_HZ):
    href_db = gain_db(file_ref, frequency_hz)
    hvdd_db = gain_db(file_vdd, frequency_hz)
    return {
        "psrr_db": href_db - hvdd_db,
        "href_db": href_db,
        "hvdd_db": hvdd_db,
    }


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="First-integrator PSRR")
    parser.add_argument("file_ref")
    parser.add_argument("file_vdd")
    parser.add_argument("--freq", type=float, default=FREQUENCY_HZ)
    options = parser.parse_args()
    bitstream.report(psrr_figures(options.file_ref, options.file_vdd,
                                  options.freq))


if __name__ == "__main__":
    bitstream.run_main(main)
