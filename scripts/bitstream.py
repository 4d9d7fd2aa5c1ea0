# ============================================================================
# bitstream.py    Reader for modulator waveform records
# ============================================================================
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

PERIOD     = 62.5e-6
PINS       = ("inp", "inn", "vrefp", "vrefn")
RAIL_SHARE = 0.1

NUMBER       = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER_FIELD = re.compile(NUMBER)
VECTOR_NAME  = re.compile(r"^v\((.+)\)$")


class RecordError(Exception):
    """A waveform record that cannot give a figure."""


@dataclass
class Record:
    bits:     np.ndarray
    inp:      float
    inn:      float
    vrefp:    float
    vrefn:    float
    glitches: int
    slips:    int

    @property
    def expected_mean(self):
        reference = self.vrefp - self.vrefn
        if not reference > 0.0:
            raise RecordError(f"reference difference VREFP - VREFN is "
                              f"{reference:.6g} V, not positive")
        return (self.inp - self.inn) / reference


# ----------------------------------------------------------------------------
# Paths and supply
# ----------------------------------------------------------------------------
def run_path(name):
    """Resolve a file name against the run folder of the sign-off tool."""
    if os.path.isabs(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def supply(vdd=None):
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise RecordError("no supply voltage: give --vdd or set SIGNOFF_VDD")
        try:
            vdd = float(text)
        except ValueError:
            raise RecordError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not np.isfinite(vdd) or vdd <= 0.0:
        raise RecordError(f"supply voltage must be positive, got {vdd}")
    return vdd


# ----------------------------------------------------------------------------
# Table reading
# ----------------------------------------------------------------------------
def vector_key(name):
    """Name a column the way a deck refers to it: lower case, no v( )."""
    name = name.lower()
    match = VECTOR_NAME.match(name)
    return match.group(1) if match else name


def numeric_rows(path, lines, width, first_line):
    row = re.compile(rf"\s*{NUMBER}(?:\s+{NUMBER}){{{width - 1}}}\s*")
    data = []
    for number, line in enumerate(lines, start=first_line):
        if row.fullmatch(line):
            data.append(line)
            continue

        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise RecordError(f"{path}: line {number} has {len(fields)} "
                              f"fields, expected {width} "
                              f"(truncated or garbled)")
        raise RecordError(f"{path}: line {number} is not numeric: "
                          f"{line.strip()[:60]!r}")

    if not data:
        raise RecordError(f"{path}: no data rows")
    table = np.array(" ".join(data).split(), dtype=float).reshape(-1, width)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: value out of range")
    return table


def read_table(path):
    """Read a wrdata file; return its header names (or None) and its rows."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text file") from None

    start = next((i for i, line in enumerate(lines) if line.strip()), None)
    if start is None:
        raise RecordError(f"{path}: empty file")

    header = lines[start].split()
    if all(NUMBER_FIELD.fullmatch(field) for field in header):
        return None, numeric_rows(path, lines[start:], len(header), start + 1)
    return header, numeric_rows(path, lines[start + 1:], len(header), start + 2)


def read_waveform(path):
    """Read a transient wrdata file into a dict of columns keyed by vector."""
    header, table = read_table(path)
    if header is None:
        raise RecordError(f"{path}: no header line of vector names "
                          f"(the deck must set wr_vecnames)")

    # Without wr_singlescale every vector carries its own time column, and
    # all of them repeat the first one, so the first of each name is kept.
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(vector_key(name), table[:, index])

    if "time" not in columns:
        raise RecordError(f"{path}: no time column in header")
    if np.any(np.diff(columns["time"]) < 0.0):
        raise RecordError(f"{path}: time is not monotonic")
    return columns


def column(waveform, name, path):
    if name not in waveform:
        names = ", ".join(key for key in waveform if key != "time")
        raise RecordError(f"{path}: missing column {name} (found {names})")
    return waveform[name]


# ----------------------------------------------------------------------------
# Sampling
# ----------------------------------------------------------------------------
def sample_times(start, count, period=PERIOD):
    if count < 1:
        raise RecordError(f"clock count must be at least 1, got {count}")
    return start + period * np.arange(count)


def check_cover(time, first, last, path):
    # Times are printed to nine digits, so a deck that stops exactly at the
    # last sample can end a hair short of it.
    slack = 1e-3 * PERIOD
    if time[-1] < last - slack:
        raise RecordError(f"{path}: truncated, record ends at {time[-1]:.6g} s "
                          f"before last sample at {last:.6g} s")
    if time[0] > first + slack:
        raise RecordError(f"{path}: record starts at {time[0]:.6g} s, after "
                          f"{first:.6g} s")


def logic_levels(waveform, name, times, vdd, path="record"):
    """A logic vector at the given times, True where high; a level within
    neither rail's share of VDD garbles the record."""
    level = np.interp(times, waveform["time"], column(waveform, name, path))
    high = level >= (1.0 - RAIL_SHARE) * vdd
    low = level <= RAIL_SHARE * vdd
    bad = np.flatnonzero(~(high | low))
    if bad.size:
        k = bad[0]
        raise RecordError(f"{path}: garbled, {name.upper()} = "
                          f"{level[k]:.4g} V at {times[k]:.6g} s (clock {k}) "
                          f"is not within {RAIL_SHARE:.0%} of a rail, "
                          f"VDD = {vdd:g} V ({bad.size} such samples)")
    return high


def sample_bits(waveform, start, count, vdd, period=PERIOD, path="record"):
    """Sample DOUT at start + k*period into +1 (high) and -1 (low)."""
    times = sample_times(start, count, period)
    check_cover(waveform["time"], times[0], times[-1], path)
    high = logic_levels(waveform, "dout", times, vdd, path)
    return np.where(high, 1, -1).astype(np.int8)


def window_mean(waveform, name, start, count, period=PERIOD, path="record"):
    """Time average of one vector over the clock periods ending at each sample."""
    time = waveform["time"]
    values = column(waveform, name, path)
    first = start - period
    last = start + (count - 1) * period
    check_cover(time, first, last, path)

    inside = (time > first) & (time < last)
    t = np.concatenate(([first], time[inside], [last]))
    v = np.concatenate(([np.interp(first, time, values)], values[inside],
                        [np.interp(last, time, values)]))
    area = np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t))
    return area / (last - first)


# ----------------------------------------------------------------------------
# Decision window
# ----------------------------------------------------------------------------
def crossing_times(time, values, level, rising):
    """Times at which a vector crosses a level upwards or downwards."""
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def falling_clock_edges(waveform, vdd, path="record"):
    """Times at which CLK falls through mid-rail."""
    clock = column(waveform, "clk", path)
    edges = crossing_times(waveform["time"], clock, 0.5 * vdd, False)
    if edges.size == 0:
        raise RecordError(f"{path}: no falling CLK edge in the record")
    return edges


def count_glitches(waveform, vdd, path="record"):
    """DOUT changes outside the windows from each falling CLK edge to ph2d.

    The DAC uses the bit from the rise of ph2d until the next falling CLK
    edge, so DOUT may change only between a falling edge and the next ph2d
    rise. Changes before the first falling edge are not counted.
    """
    time = waveform["time"]
    middle = 0.5 * vdd
    dout = column(waveform, "dout", path)
    opens = falling_clock_edges(waveform, vdd, path)
    closes = crossing_times(time, column(waveform, "ph2d", path), middle, True)
    if closes.size == 0:
        raise RecordError(f"{path}: no rising ph2d edge, decision windows "
                          f"unknown")

    changes = np.concatenate((crossing_times(time, dout, middle, True),
                              crossing_times(time, dout, middle, False)))
    changes = changes[changes >= opens[0]]

    # Each change belongs to the window of the last falling edge before it,
    # which stays open until the first ph2d rise after that edge.
    last_open = opens[np.searchsorted(opens, changes, side="right") - 1]
    next_close = np.searchsorted(closes, last_open, side="left")
    close = np.where(next_close < closes.size,
                     closes[np.minimum(next_close, closes.size - 1)], np.inf)
    return int(np.count_nonzero(changes > close))


# ----------------------------------------------------------------------------
# Chop sequence
# ----------------------------------------------------------------------------
def chop_toggles(waveform, vdd, path="record"):
    """Times at which chop crosses mid-rail, either way, in order."""
    time = waveform["time"]
    chop = column(waveform, "chop", path)
    middle = 0.5 * vdd
    return np.sort(np.concatenate((crossing_times(time, chop, middle, True),
                                   crossing_times(time, chop, middle, False))))


def count_chop_slips(waveform, vdd, period=PERIOD, path="record"):
    """Clocks on which chop fails to toggle, or toggles out of turn.

    Toggles are counted in each clock, from one rising CLK edge to the next,
    from the clock of the first toggle to the last whole clock. The rate is
    the median spacing of the toggles (one clock at fs/2, four at fs/8), and
    every clock whose count differs from one toggle at that rate, in the
    phase that fits best, adds the difference. The first clock of the record
    is left out, because the divider leaves its operating-point state there.
    """
    toggles = chop_toggles(waveform, vdd, path)
    clock = column(waveform, "clk", path)
    rises = crossing_times(waveform["time"], clock, 0.5 * vdd, True)
    if rises.size > 1:
        toggles = toggles[toggles >= rises[1]]
    if toggles.size < 3:
        raise RecordError(f"{path}: chop toggles only {toggles.size} times, "
                          f"so its rate is unknown")
    rate = max(1, int(round(float(np.median(np.diff(toggles)) / period))))
    rises = rises[max(int(np.searchsorted(rises, toggles[0])) - 1, 0):]
    if rises.size < 2 * rate + 1:
        raise RecordError(f"{path}: too few CLK edges after the first chop "
                          f"toggle to count slips")
    counts, _ = np.histogram(toggles, bins=rises)
    clocks = np.arange(counts.size)
    return int(min(np.sum(np.abs(counts - (clocks % rate == phase)))
                   for phase in range(rate)))


def sample_chop(waveform, times, vdd, path="record"):
    """Chop state at the given times, +1 with chop high and -1 with it low."""
    return np.where(logic_levels(waveform, "chop", times, vdd, path), 1.0, -1.0)


def read_record(name, start, count, vdd=None, period=PERIOD):
    """Bits and mean pin voltages of one counted window of a wrdata file."""
    path = run_path(name)
    vdd = supply(vdd)
    if not period > 0.0:
        raise RecordError(f"clock period must be positive, got {period}")

    waveform = read_waveform(path)
    bits = sample_bits(waveform, start, count, vdd, period, path)
    means = {pin: window_mean(waveform, pin, start, count, period, path)
             for pin in PINS}
    glitches = count_glitches(waveform, vdd, path)
    slips = count_chop_slips(waveform, vdd, period, path)
    return Record(bits=bits, glitches=glitches, slips=slips, **means)


# ----------------------------------------------------------------------------
# Command-line support
# ----------------------------------------------------------------------------
def report(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def run_main(main, errors=(RecordError,)):
    """Run a script; any of the given faults ends it with one line on stderr."""
    script = os.path.basename(sys.argv[0])
    try:
        main()
    except errors as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        sys.exit(1)
