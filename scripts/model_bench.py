#!/usr/bin/env python3
# ============================================================================
# model_bench.py    Block benches, real-number model and transistor DC runs
# ============================================================================
import argparse
import math
import os
import re
import subprocess

import numpy as np

import bitstream
import dc_mean
import ideal_loop
import sndr
from bitstream import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ngspice settings of the sign-off tool's own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

FULL_SCALE    = 0.5          # VREFP - VREFN of the pin table
SAMPLES       = 30
SETTLE_TIME   = 31.0e-6      # ph2 less the non-overlap and the delayed edge
TONE_CLOCKS   = 65536
TONE_SETTLE   = 512
DC_SETTLE     = 32
DC_COUNT      = 256
DC_START      = 2.0615e-3    # first counted sample of mod_dc.sp
MODEL_SEED    = 1
CHOP_CLOCKS   = 4            # clkgen divides by eight: chop swaps every fourth clock


class BenchError(Exception):
    """A block bench or model run that gave no figure."""


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
def compose(deck, header, netlist):
    """Title line, corner header, cells, then the deck's own body."""
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    return "\n".join([lines[0], header, f".include {netlist}"] + lines[1:]) + "\n"


def sample_header(header, seed):
    """The corner header with mismatch on and the sample's own seed."""
    text, count = re.subn(r"MC_MM_SWITCH=0", "MC_MM_SWITCH=1", header)
    text, seeds = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1 or seeds != 1:
        raise BenchError("corner header has no single mismatch switch and seed")
    return text


def run_deck(deck, header, netlist, folder):
    """Run one deck in its own folder and return its printed figures."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    name = os.path.splitext(os.path.basename(deck))[0]
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(compose(deck, header, netlist))

    result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}")
    return parse_figures(result.stdout, deck)


def parse_figures(text, deck):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return figures


def need(figures, names, deck):
    values = []
    for name in names:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise BenchError(f"{deck}: no figure {name}")
        values.append(value)
    return values


# ----------------------------------------------------------------------------
# Capacitor counts of the schematic cells
# ----------------------------------------------------------------------------
def mim_units(netlist, cell):
    """Count the MIM units of a subcircuit by their two plates."""
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"{netlist}: no subcircuit {cell}")
    units = {}
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            plates = (fields[1].lower(), fields[2].lower())
            units[plates] = units.get(plates, 0) + 1
    return units


def count(units, plates, cell):
    value = units.get(plates, 0)
    if value == 0:
        raise BenchError(f"{cell}: no capacitor between {plates[0]} and {plates[1]}")
    return value


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def block_parameters(header, netlist, folder, temp_c):
    ota = run_deck("benches/ota_ac.sp", header, netlist, os.path.join(folder, "ota_ac"))
    large = run_deck("benches/model_ota.sp", header, netlist, os.path.join(folder, "model_ota"))
    caps = run_deck("benches/model_caps.sp", header, netlist, os.path.join(folder, "model_caps"))
    comparator = run_deck("benches/model_comparator.sp", header, netlist,
                          os.path.join(folder, "model_comparator"))
    slew = run_deck("benches/model_slew.sp", header, netlist,
                    os.path.join(folder, "model_slew"))

    gain1_db, gain2_db, ugf1, ugf2, vos1_mv, vos2_mv = need(
        ota, ["gain_int1_db", "gain_int2_db", "loop_ugf_int1_hz",
              "loop_ugf_int2_hz", "offset_int1_mv", "offset_int2_mv"], "ota_ac")
    cin1, cin2, white1, white2, flicker1, flicker2, swing1, swing2 = need(
        large, ["cin1_f", "cin2_f", "white1_vrthz", "white2_vrthz", "flicker1_v2",
                "flicker2_v2", "swing1_v", "swing2_v"], "model_ota")
    imax, cw = need(slew, ["imax_a", "cw_f"], "model_slew")
    cs1, ci1, cg, cvg = need(caps, ["cs1_f", "ci1_f", "cg_f", "cvg_f"], "model_caps")
    cmp_offset, cmp_hyst = need(comparator, ["cmp_offset_v", "cmp_hyst_v"],
                                "model_comparator")

    # Second integrator and summer, from their unit counts. Their units are
    # of one size within each cell, and the first array's 16 Ci1 units give
    # the unit value at the corner.
    int2 = mim_units(netlist, "int2")
    cs2_units = count(int2, ("top_a", "bot_a"), "int2")
    ci2_units = count(int2, ("vg_a", "out_a"), "int2")
    unit = ci1 / 16.0
    adder = mim_units(netlist, "adder")
    input_units = count(adder, ("sum_p", "bu_p"), "adder")
    y1_units = count(adder, ("sum_p", "b1_p"), "adder")
    y2_units = count(adder, ("sum_p", "b2_p"), "adder")
    summer_units = input_units + y1_units + y2_units
    summer_unit = 2.0e-15 * 3.39 * 3.39
    ci2 = ci2_units * unit
    cs2 = cs2_units * unit

    return {
        "a1":          cs1 / ci1,
        "g":           cg / ci1,
        "a2":          cs2_units / ci2_units,
        "c1":          y1_units / input_units,
        "c2":          y2_units / input_units,
        "gain1":       10.0 ** (gain1_db / 20.0),
        "gain2":       10.0 ** (gain2_db / 20.0),
        "cp1":         (cvg + cin1) / ci1,
        "cp2":         cin2 / ci2,
        "tau1":        1.0 / (2.0 * math.pi * ugf1),
        "tau2":        1.0 / (2.0 * math.pi * ugf2),
        "slew1":       imax / ph2_load(ci1, cs1 + cin1 + cvg, cw),
        "slew2":       imax / ph2_load(ci2, cs2 + cin2, cw),
        "swing1":      swing1,
        "swing2":      swing2,
        "vos1":        1e-3 * vos1_mv,
        "vos2":        1e-3 * vos2_mv,
        "white1":      white1,
        "white2":      white2,
        "flicker1":    flicker1,
        "flicker2":    flicker2,
        "temp_k":      temp_c + 273.15,
        "cs1":         cs1,
        "cg":          cg,
        "cs2":         cs2,
        "csum":        summer_units * summer_unit,
        "summer_gain": input_units / summer_units,
        "cmp_offset":  cmp_offset,
        "cmp_hyst":    max(cmp_hyst, 0.0),
        "settle_time": SETTLE_TIME,
        "seed":        MODEL_SEED,
        "chop_clocks": CHOP_CLOCKS,
    }


def ph2_load(ci, cvg, cw):
    """Load on each OTA output in ph2: the wire estimate, and Ci in series
    with everything on the virtual ground (Cs, the OTA input and strays)."""
    return cw + ci * cvg / (ci + cvg)


def worst_sample(samples):
    """The (seed, offset1, offset2) whose larger offset magnitude is largest."""
    if not samples:
        raise BenchError("no mismatch sample")
    return max(samples, key=lambda sample: max(abs(sample[1]), abs(sample[2])))


def sample_offsets(header, netlist, folder, samples=SAMPLES):
    """Both OTAs' raw offsets in mV for each fixed-seed sample."""
    offsets = []
    for seed in range(1, samples + 1):
        figures = run_deck("benches/ota_offset.sp", sample_header(header, seed),
                           netlist, os.path.join(folder, f"offset_{seed}"))
        off1, off2 = need(figures, ["offset_int1_mv", "offset_int2_mv"], "ota_offset")
        offsets.append((seed, off1, off2))
    return offsets


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def write_parameters(parameters, path):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.17g}\n")


def read_parameters(path):
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 2:
                raise BenchError(f"{path}: line {number} is not a name and a value")
            parameters[fields[0]] = float(fields[1])
    if not parameters:
        raise BenchError(f"{path}: no parameters")
    return parameters


def run_model(parameters, stimulus, folder, name):
    """Run the model over one input record; return bits, y1 and y2."""
    os.makedirs(folder, exist_ok=True)
    params = os.path.join(folder, name + ".params")
    inputs = os.path.join(folder, name + ".u")
    record = os.path.join(folder, name + ".bits")
    binary = os.path.join(folder, name + ".vvp")
    if parameters is None:
        params = ""
    else:
        write_parameters(parameters, params)
    np.savetxt(inputs, stimulus, fmt="%.17g")

    compile_command = [
        "iverilog", "-g2012", "-o", binary,
        f"-Pponsig_run.PARAMS=\"{params}\"",
        f"-Pponsig_run.STIMULUS=\"{inputs}\"",
        f"-Pponsig_run.RECORD=\"{record}\"",
        os.path.join(ROOT, "model", "ponsig_model.sv"),
        os.path.join(ROOT, "model", "ponsig_run.sv")]
    for command in (compile_command, ["vvp", "-n", binary]):
        result = subprocess.run(command, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0 or "error" in result.stdout.lower():
            raise BenchError(f"model run {name}: {result.stdout.strip()[-300:]}")

    table = np.loadtxt(record, ndmin=2)
    if table.shape != (len(stimulus), 3):
        raise BenchError(f"model run {name}: {table.shape[0]} clocks recorded, "
                         f"{len(stimulus)} driven")
    return table[:, 0], table[:, 1], table[:, 2]


def model_dc(parameters, u, folder, name):
    """Plain and end-state corrected means of a model DC record."""
    bits, y1, y2 = run_model(parameters, np.full(DC_SETTLE + DC_COUNT + 1, u),
                             folder, name)
    window = slice(DC_SETTLE, DC_SETTLE + DC_COUNT)
    plain = float(np.mean(bits[window]))
    corrected = dc_mean.corrected_mean(bits[window], y1[DC_SETTLE:DC_SETTLE + DC_COUNT + 1],
                                       y2[window])
    return plain, corrected


def agreement_pct(pairs):
    """Largest model against transistor difference, in percent of full scale."""
    if not pairs:
        raise BenchError("no DC record to compare")
    return 100.0 * max(abs(model - transistor) for model, transistor in pairs)


# ----------------------------------------------------------------------------
# Transistor DC records
# ----------------------------------------------------------------------------
def transistor_dc(header, netlist, folder, vdd):
    run_deck("benches/mod_dc.sp", header, netlist, folder)
    means, counts = {}, {"dout_glitches": 0, "chop_slips": 0}
    for side, name in (("pos", "dc_pos.txt"), ("neg", "dc_neg.txt")):
        path = os.path.join(folder, name)
        record = bitstream.read_record(path, DC_START, DC_COUNT, vdd)
        y1, y2 = dc_mean.read_states(path, DC_START, DC_COUNT)
        means[side] = (record.expected_mean, float(np.mean(record.bits)),
                       dc_mean.corrected_mean(record.bits, y1, y2[:-1]))
        counts["dout_glitches"] += record.glitches
        counts["chop_slips"] += record.slips
    return means, counts


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    parser = argparse.ArgumentParser(description="Model testbench")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    options = parser.parse_args()

    folder = environment("SIGNOFF_DIR")
    netlist = environment("SIGNOFF_NETLIST")
    with open(environment("SIGNOFF_HEADER")) as handle:
        header = handle.read()
    temp_c = float(environment("SIGNOFF_TEMP"))
    vdd = bitstream.supply()
    report = {}

    # Block parameters at this corner
    nominal = block_parameters(header, netlist, folder, temp_c)
    seed, off1, off2 = worst_sample(sample_offsets(header, netlist, folder,
                                                   options.samples))
    worst = dict(nominal, vos1=1e-3 * off1, vos2=1e-3 * off2)
    for name in ("a1", "g", "a2", "c1", "c2", "gain1", "gain2", "cp1", "cp2",
                 "tau1", "tau2", "slew1", "slew2", "swing1", "swing2", "white1",
                 "white2", "flicker1", "flicker2", "cmp_offset", "cmp_hyst"):
        report[f"param_{name}"] = nominal[name]
    report["offset_sample"] = seed
    report["offset_int1_mv"] = off1
    report["offset_int2_mv"] = off2

    # Tone, with the worst sample's offsets
    tone = ideal_loop.tone(TONE_SETTLE + TONE_CLOCKS)
    bits, y1, y2 = run_model(worst, tone, folder, "tone")
    figures = sndr.spectrum_figures(bits[TONE_SETTLE:])
    report["sndr_db"] = figures["sndr_db"]
    report["signal_dbfs"] = figures["signal_dbfs"]
    report["peak_y1_v"] = float(np.max(np.abs(y1))) * FULL_SCALE
    report["peak_y2_v"] = float(np.max(np.abs(y2))) * FULL_SCALE

    # Transistor DC records at this corner, then the model at their inputs
    transistor, counts = transistor_dc(header, netlist,
                                       os.path.join(folder, "mod_dc"), vdd)
    report.update(counts)
    pairs = []
    for side, (expected, plain, corrected) in transistor.items():
        model_plain, model_corrected = model_dc(nominal, expected, folder, "dc_" + side)
        report[f"mean_{side}_transistor"] = plain
        report[f"mean_{side}_model"] = model_plain
        report[f"corrected_{side}_transistor"] = corrected
        report[f"corrected_{side}_model"] = model_corrected
        report[f"expected_{side}"] = expected
        pairs.append((model_corrected, corrected))
    report["agreement_pct"] = agreement_pct(pairs)

    bitstream.report(report)


if __name__ == "__main__":
    bitstream.run_main(main, (BenchError, RecordError, OSError))
