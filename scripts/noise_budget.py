#!/usr/bin/env python3
# ============================================================================
# noise_budget.py    In-band noise of each source, from a model parameter file
# ============================================================================
"""Print the modulator's in-band noise budget at one corner.

Reads the parameter file that the model testbench wrote (tone.params in its
run folder) and prints, for each noise source of the model, its rms
referred to the input per clock and in the 250 Hz band, in microvolts of
the differential input. The OTA densities in that file come from ngspice
.noise runs of the OTA in its integrator (benches/model_ota.sp), so every
OTA figure here is a .noise estimate; kT/C is computed from the capacitors
that benches/model_caps.sp measured. The quantisation noise is that of the
ideal difference equations for the -4 dBFS tone over the model's record.

Sources at the first integrator's input reach the band unshaped, a 1/32
share of their power at an oversampling ratio of 32. Sources at the second
integrator's input are referred through the first integrator, which
divides them by a1 / |1 - z^-1|; the band's rms of that factor is used.
The chopped flicker noise is moved to 8 kHz and is listed as outside the
band.
"""
import argparse
import math

import numpy as np

import bitstream
import ideal_loop
import model_bench
import sndr
from model_bench import BenchError, read_parameters

BOLTZMANN = 1.380649e-23
OSR = 32


def shaping_rms(a1):
    """Band rms of |1 - z^-1| / a1, from DC to fs / (2 OSR)."""
    f = np.linspace(0.0, 0.5 / OSR, 1001)
    return float(np.sqrt(np.mean((2.0 * np.sin(np.pi * f) / a1) ** 2)))


def quantisation_uv(clocks, full_scale):
    tone = ideal_loop.tone(model_bench.TONE_SETTLE + clocks)
    bits, _, _ = ideal_loop.run(tone)
    figures = sndr.spectrum_figures(np.asarray(bits)[model_bench.TONE_SETTLE:])
    signal_rms = 10.0 ** (figures["signal_dbfs"] / 20.0) / math.sqrt(2.0)
    return 1e6 * full_scale * signal_rms / 10.0 ** (figures["sndr_db"] / 20.0)


def budget(p, clocks=model_bench.TONE_CLOCKS):
    kt = BOLTZMANN * p["temp_k"]
    full_scale = model_bench.FULL_SCALE
    shaped = shaping_rms(p["a1"])
    per_clock = {
        "kT/C of Cs1": math.sqrt(2.0 * kt / p["cs1"]),
        "kT/C of Cg": p["g"] / p["a1"] * math.sqrt(2.0 * kt / p["cg"]),
        "OTA1 thermal (.noise estimate)": p["white1"] * math.sqrt(1.0 / (4.0 * p["tau1"])),
        "kT/C of Cs2": math.sqrt(2.0 * kt / p["cs2"]),
        "OTA2 thermal (.noise estimate)": p["white2"] * math.sqrt(1.0 / (4.0 * p["tau2"])),
    }
    second = {"kT/C of Cs2", "OTA2 thermal (.noise estimate)"}
    rows = []
    for name, sigma in per_clock.items():
        band = sigma / math.sqrt(OSR) * (shaped if name in second else 1.0)
        rows.append((name, 1e6 * sigma, 1e6 * band))
    thermal = math.sqrt(sum(band ** 2 for _, _, band in rows))
    rows.append(("OTA flicker (.noise estimate), chopped to 8 kHz", float("nan"), float("nan")))
    quantisation = quantisation_uv(clocks, full_scale)
    rows.append(("quantization, ideal loop, -4 dBFS tone", float("nan"), quantisation))
    total = math.hypot(thermal, quantisation)
    return rows, thermal, total


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="tone.params from a model run")
    options = parser.parse_args()
    rows, thermal, total = budget(read_parameters(options.params))
    print(f"{'source':52s} {'per clock uV':>13s} {'in band uV':>11s}")
    for name, sigma, band in rows:
        clock = "-" if math.isnan(sigma) else f"{sigma:.1f}"
        inside = "outside" if math.isnan(band) else f"{band:.1f}"
        print(f"{name:52s} {clock:>13s} {inside:>11s}")
    print(f"{'circuit noise, root sum of squares':52s} {'':>13s} {thermal:11.1f}")
    print(f"{'all, root sum of squares':52s} {'':>13s} {total:11.1f}")


if __name__ == "__main__":
    bitstream.run_main(main, (BenchError, KeyError, OSError))
