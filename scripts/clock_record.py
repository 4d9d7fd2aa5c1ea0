#!/usr/bin/env python3
# ============================================================================
# clock_record.py    Chop slips and DOUT glitches of one record
# ============================================================================
import argparse

import bitstream


def main():
    parser = argparse.ArgumentParser(description="Chop slips and DOUT glitches")
    parser.add_argument("file")
    parser.add_argument("--period", type=float, default=bitstream.PERIOD)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--start", type=float, default=0.0,
                        help="time from which the record is counted")
    options = parser.parse_args()

    path = bitstream.run_path(options.file)
    vdd = bitstream.supply(options.vdd)
    waveform = bitstream.read_waveform(path)
    kept = waveform["time"] >= options.start
    if not kept.any():
        raise bitstream.RecordError(f"{path}: the record ends before "
                                    f"{options.start:.6g} s")
    waveform = {name: values[kept] for name, values in waveform.items()}
    bitstream.report({
        "dout_glitches": bitstream.count_glitches(waveform, vdd, path),
        "chop_slips":    bitstream.count_chop_slips(waveform, vdd,
                                                    options.period, path),
    })


if __name__ == "__main__":
    bitstream.run_main(main)
