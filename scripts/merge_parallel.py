#!/usr/bin/env python3
# ============================================================================
# merge_parallel.py    Merge parallel MOSFETs of an extracted netlist
# ============================================================================
"""Merge the parallel copies of each kit MOSFET in a flat extracted netlist.

Magic extracts every unit of an m= array as its own device, which makes a
whole-modulator transient several times slower. Units that share all four
nets and their size are written back as one instance with m=N mult=N, so
the kit still draws their mismatch as N devices, and their junction areas
and perimeters are averaged. Sources and drains are matched either way
round. Capacitors and every other line pass through unchanged.
"""

import argparse
import re
import sys

PARAM = re.compile(r"^([A-Za-z_]+)=(\S+)$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTION = ("as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (1.6k, 2.5u)."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unparsed number '{text}'")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_mosfet(line):
    """Return (name, d, g, s, b, model, params) or None for other lines."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx":
        return None
    model = fields[5]
    if "fet" not in model:
        return None
    params = {}
    for field in fields[6:]:
        match = PARAM.match(field)
        if not match:
            raise NetlistError(f"unparsed device field '{field}' in: {line.strip()}")
        params[match.group(1).lower()] = match.group(2)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"device without {key}: {line.strip()}")
    if "m" in params or "mult" in params:
        raise NetlistError(f"device already multiplied: {line.strip()}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], model, params


def merge(lines):
    """Return the merged lines and (devices in, devices out)."""
    groups = {}
    out = []
    devices_in = 0
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        device = parse_mosfet(line)
        if device is None:
            out.append(line)
            continue
        devices_in += 1
        name, drain, gate, source, bulk, model, params = device
        if drain > source:
            drain, source = source, drain
            params["as"], params["ad"] = params.get("ad", "0"), params.get("as", "0")
            params["ps"], params["pd"] = params.get("pd", "0"), params.get("ps", "0")
        size = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
        key = (model, drain, gate, source, bulk, size)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(JUNCTION, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for k in JUNCTION:
            group["sums"][k] += spice_number(params.get(k, "0"))

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, drain, gate, source, bulk, size = item
        group = groups[item]
        count = group["count"]
        fields = [group["name"], drain, gate, source, bulk, model]
        fields += [f"{k}={v}" for k, v in size]
        fields += [f"{k}={group['sums'][k] / count:.6g}" for k in JUNCTION]
        if count > 1:
            fields += [f"m={count}", f"mult={count}"]
        merged.append(" ".join(fields) + "\n")
    return merged, devices_in, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat netlist extracted by Magic")
    parser.add_argument("-o", "--output", required=True, help="merged netlist")
    args = parser.parse_args()

    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError("no .subckt line")
        merged, devices_in, devices_out = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {args.netlist}: {error}", file=sys.stderr)
        return 1

    merged.insert(1, f"* {devices_in} MOSFETs merged into {devices_out} by scripts/merge_parallel.py\n")
    with open(args.output, "w") as handle:
        handle.writelines(merged)
    print(f"merge_parallel: {args.netlist}: {devices_in} MOSFETs into {devices_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
