#!/usr/bin/env python3
# ============================================================================
# sndr.py    SNDR of a modulator bitstream
# ============================================================================
import argparse

import numpy as np

import bitstream
from bitstream import RecordError

TONE_HZ   = 78.125
BAND_HZ   = 250.0
DC_BINS   = 3
HALF_LOBE = 2


def blackman(count):
    # Periodic form, so a DC level leaks into bins 0..2 only and a tone on a
    # bin into exactly five bins.
    n = np.arange(count)
    phase = 2.0 * np.pi * n / count
    return 0.42 - 0.5 * np.cos(phase) + 0.08 * np.cos(2.0 * phase)


def in_band_bins(count, period, tone_hz, band_hz):
    """Tone bin, signal bins and noise bins of a record of count samples."""
    resolution = 1.0 / (count * period)
    tone_bin = int(round(tone_hz / resolution))
    band_bin = int(np.floor(band_hz / resolution + 1e-9))

    # Bins taken, 1024 clocks at 16 kHz with the default tone and band:
    #   DC      0..2    dropped, where the window spreads any offset
    #   signal  3..7    tone bin 5 +/-2, inside the main lobe (nulls at +/-3)
    #   noise   8..16   every other bin up to the band edge
    signal = np.arange(tone_bin - HALF_LOBE, tone_bin + HALF_LOBE + 1)
    if signal[0] < DC_BINS or signal[-1] > band_bin:
        raise RecordError(f"tone at {tone_hz:g} Hz (bin {tone_bin}) leaves no "
                          f"room for its main lobe between DC and the band "
                          f"edge (bin {band_bin})")
    noise = np.array([k for k in range(DC_BINS, band_bin + 1)
                      if k not in signal])
    return tone_bin, signal, noise


def spectrum_figures(bits, period=bitstream.PERIOD, tone_hz=TONE_HZ,
                     band_hz=BAND_HZ):
    """SNDR and tone level of a record in full-scale units (+/-1)."""
    bits = np.asarray(bits, dtype=float)
    count = bits.size
    window = blackman(count)

    # One-sided power per bin, scaled so a bin sum reads as signal power
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    power *= 2.0 / (count * np.sum(window ** 2))

    _, signal, noise = in_band_bins(count, period, tone_hz, band_hz)
    signal_power = power[signal].sum()
    noise_power = power[noise].sum()
    if not noise_power > 0.0:
        raise RecordError("no in-band noise, record cannot be a bitstream")

    # Full-scale sine has amplitude 1, so power 1/2
    return {
        "sndr_db":     10.0 * np.log10(signal_power / noise_power),
        "signal_dbfs": 10.0 * np.log10(signal_power / 0.5),
        "bits":        count,
    }


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="SNDR of a modulator record")
    parser.add_argument("file")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--count", type=int, default=1024)
    parser.add_argument("--period", type=float, default=bitstream.PERIOD)
    parser.add_argument("--band", type=float, default=BAND_HZ)
    parser.add_argument("--tone-hz", type=float, default=TONE_HZ)
    parser.add_argument("--vdd", type=float)
    options = parser.parse_args()

    record = bitstream.read_record(options.file, options.start, options.count,
                                   options.vdd, options.period)
    figures = spectrum_figures(record.bits, options.period, options.tone_hz,
                               options.band)
    figures["dout_glitches"] = record.glitches
    figures["chop_slips"] = record.slips
    bitstream.report(figures)


if __name__ == "__main__":
    bitstream.run_main(main)
