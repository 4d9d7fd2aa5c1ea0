#!/usr/bin/env python3
# ============================================================================
# psrr.py    Closed-loop PSRR from the loop's own bits
# ============================================================================
import argparse

import numpy as np

import bitstream
from bitstream import PERIOD, RecordError
from ideal_loop import A1

RIPPLE_HZ = 250.0
QUIET     = 64
LEAD      = 1e-6
NODES     = ("y1", "y2", "vrefp", "vrefn", "inp", "inn", "vdda")

# A ripple under this is taken as a deck that never applied one
RIPPLE_MIN = 1e-3
# Supply tone allowed in the quiet clocks, as a share of the ripple
QUIET_SHARE = 0.01
# Largest condition number of the scaled regression that gives a figure
CONDITION_MAX = 1e3


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def input_gain(frequency):
    """|a1 / (1 - z^-1)|, the gain from u to y1 at the ripple frequency."""
    return A1 / abs(1.0 - np.exp(-2j * np.pi * frequency * PERIOD))


def ratio_db(ripple, error, what, path):
    if not error > 0.0:
        raise RecordError(f"{path}: {what} has no 250 Hz component at all, "
                          f"which no simulation gives")
    return 20.0 * np.log10(ripple / error)


def rejections(ripple, errors, floors, gain, full_scale, ripple_v, path):
    """The PSRR figures from each integrator's 250 Hz error and floor."""
    (error1, error2), (floor1, floor2) = errors, floors
    return {
        "psrr_db":          ratio_db(ripple, error1, "e1", path),
        "psrr_channel_db":  ratio_db(ripple, error1 + error2 / gain,
                                     "e1 + e2", path),
        "floor_db":         ratio_db(ripple, floor1, "the e1 floor", path),
        "channel_floor_db": ratio_db(ripple, floor1 + floor2 / gain,
                                     "the e1 + e2 floor", path),
        "ripple_mv":        ripple_v * 1e3,
        "e1_250_uv":        error1 * full_scale * 1e6,
        "e2_250_uv":        error2 * full_scale * 1e6,
        "floor_250_uv":     floor1 * full_scale * 1e6,
    }


def sample_nodes(path, times, names):
    """The record, its named vectors at the given times, and its full scale."""
    waveform = bitstream.read_waveform(path)
    time = waveform["time"]
    bitstream.check_cover(time, times[0], times[-1], path)
    node = {key: np.interp(times, time, bitstream.column(waveform, key, path))
            for key in names}
    full_scale = np.mean(node["vrefp"] - node["vrefn"])
    if not full_scale > 0.0:
        raise RecordError(f"{path}: reference difference VREFP - VREFN is "
                          f"{full_scale:.6g} V, not positive")
    return waveform, node, full_scale


def check_ripple(ripple_v, quiet_v, start, clocks, path):
    """Refuse a record whose supply does not ripple after the start, or
    already ripples in the clocks before it."""
    if ripple_v < RIPPLE_MIN:
        raise RecordError(f"{path}: supply ripple is {ripple_v * 1e3:.3g} mV "
                          f"after {start:.6g} s, expected a 250 Hz ripple")
    if quiet_v > QUIET_SHARE * ripple_v:
        raise RecordError(f"{path}: supply already ripples in the {clocks} "
                          f"clocks before {start:.6g} s")


def tone_fit(values, phase):
    """Peak amplitude of the 250 Hz component, with a constant beside it."""
    matrix = np.column_stack((np.sin(phase), np.cos(phase),
                              np.ones(phase.size)))
    coefficients = np.linalg.lstsq(matrix, values, rcond=None)[0]
    return float(np.hypot(coefficients[0], coefficients[1]))


def repeats(columns, name):
    """True when a column lies in the span of the other columns.

    Zero columns are left out of the span, so that the regression can still
    refuse them by name."""
    column = columns[name]
    norm = np.linalg.norm(column)
    if norm == 0.0:
        return True
    others = [values / np.linalg.norm(values)
              for other, values in columns.items()
              if other != name and np.linalg.norm(values) > 0.0]
    others = np.column_stack(others)
    fit = np.linalg.lstsq(others, column / norm, rcond=None)[0]
    return np.linalg.norm(others @ fit - column / norm) < 1e-9


def regression(columns, targets, path):
    """Least squares of each target on the named columns.

    The columns are scaled to unit length, and a fit whose scaled matrix is
    ill-conditioned is refused, because its coefficients then trade against
    each other and the 250 Hz pair need not belong to the supply.
    """
    names = list(columns)
    matrix = np.column_stack([columns[name] for name in names])
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0.0):
        empty = [name for name, size in zip(names, scale) if size == 0.0]
        raise RecordError(f"{path}: regression column {empty[0]} is zero")
    condition = np.linalg.cond(matrix / scale)
    if not condition < CONDITION_MAX:
        raise RecordError(f"{path}: ill-conditioned fit (condition number "
                          f"{condition:.3g}), the bits and chop of the record "
                          f"do not separate the loop's terms")
    fits = []
    for target in targets:
        coefficients = np.linalg.lstsq(matrix, target, rcond=None)[0]
        fits.append(dict(zip(names, coefficients)))
    return fits, condition


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def measure(name, start, periods=1, vdd=None):
    path = bitstream.run_path(name)
    vdd = bitstream.supply(vdd)
    if periods < 1:
        raise RecordError(f"ripple periods must be at least 1, got {periods}")
    rippled = int(round(periods / (RIPPLE_HZ * PERIOD)))
    first = start - QUIET * PERIOD - LEAD
    if first - PERIOD < 0.0:
        raise RecordError(f"ripple start {start:.6g} s leaves fewer than "
                          f"{QUIET + 1} clocks without ripple before it")

    clocks = QUIET + rippled
    times = first + PERIOD * np.arange(-1, clocks + 1)
    waveform, node, full_scale = sample_nodes(path, times, NODES)
    y1 = node["y1"] / full_scale
    y2 = node["y2"] / full_scale
    u = (node["inp"] - node["inn"]) / full_scale

    # Sample k closes clock k - 1 of the fit: its bit, held through that
    # clock's ph2, and its chop state are read with y1[k] and y2[k].
    v = bitstream.sample_bits(waveform, times[0], clocks + 2, vdd, PERIOD,
                              path).astype(float)
    chop = bitstream.sample_chop(waveform, times, vdd, path)

    n = np.arange(1, clocks + 1)
    step = 0.5 * (chop[n + 1] - chop[n])
    swap = np.abs(step)
    phase = 2.0 * np.pi * RIPPLE_HZ * (times[n + 1] - start)
    ripple_on = n > QUIET
    # At each swap an integrator steps by a share of its own state, from the
    # output chopper's charge, and by a charge that follows the bit held
    # through the swap and differs between the two directions.
    columns = {
        "input":      u[n] - v[n + 1],
        "last_bit":   v[n],
        "y1":         y1[n],
        "y2":         y2[n],
        "chop":       chop[n + 1],
        "chop_bit":   chop[n + 1] * v[n + 1],
        "chop_step":  step,
        "swap_bit":   swap * v[n],
        "swap_turn":  step * v[n],
        "swap_y1":    swap * y1[n],
        "swap_y2":    swap * y2[n],
        "constant":   np.ones(clocks),
        "ripple_sin": np.where(ripple_on, np.sin(phase), 0.0),
        "ripple_cos": np.where(ripple_on, np.cos(phase), 0.0),
        "quiet_sin":  np.where(ripple_on, 0.0, np.sin(phase)),
        "quiet_cos":  np.where(ripple_on, 0.0, np.cos(phase)),
    }
    # At fs/2 every clock swaps, so the step column is chop itself and the
    # swap columns repeat the last bit, the states and chop times the last
    # bit, so the swap terms are not separable from them.
    if swap.all():
        for name in ("chop_step", "swap_bit", "swap_turn", "swap_y1",
                     "swap_y2"):
            del columns[name]

    # A loop locked to the chop holds the same bit through every swap, and
    # the swap's bit columns then repeat the chop step exactly. Such a
    # column adds nothing to the fit, so it is left out.
    for name in ("swap_bit", "swap_turn", "swap_y1", "swap_y2"):
        if name in columns and repeats(columns, name):
            del columns[name]
    (fit1, fit2), condition = regression(
        columns, [y1[n + 1] - y1[n], y2[n + 1] - y2[n]], path)

    # The ripple is read from the record, at the same instants as y1 and y2,
    # so the deck's amplitude is stated in one place only.
    supply = node["vdda"][n + 1]
    ripple_v = tone_fit(supply[ripple_on], phase[ripple_on])
    check_ripple(ripple_v, tone_fit(supply[~ripple_on], phase[~ripple_on]),
                 start, QUIET, path)
    ripple = ripple_v / full_scale

    # Errors referred to each integrator's input, then the second one to the
    # modulator's input through a1 / (1 - z^-1). The share of each DAC step
    # left unsettled at the end of ph2 lands in the next clock, so a1 is the
    # sum over both clocks.
    a1, a2 = fit1["input"] - fit1["last_bit"], fit2["y1"]
    if not (0.5 * A1 < a1 < 2.0 * A1):
        raise RecordError(f"{path}: fitted a1 = {a1:.4g}, the record is no "
                          f"working loop")
    error1 = np.hypot(fit1["ripple_sin"], fit1["ripple_cos"]) / a1
    error2 = np.hypot(fit2["ripple_sin"], fit2["ripple_cos"]) / abs(a2)
    floor1 = np.hypot(fit1["quiet_sin"], fit1["quiet_cos"]) / a1
    floor2 = np.hypot(fit2["quiet_sin"], fit2["quiet_cos"]) / abs(a2)
    gain = input_gain(RIPPLE_HZ)

    figures = rejections(ripple, (error1, error2), (floor1, floor2), gain,
                         full_scale, ripple_v, path)
    return {
        **figures,
        "lock_rho":         float(np.mean(columns["chop_bit"][ripple_on])),
        "unsettled_pct":    -100.0 * fit1["last_bit"] / a1,
        **({"swap_bit_pct": 100.0 * fit1["swap_bit"] / a1}
           if "swap_bit" in fit1 else {}),
        "fit_a1":           a1,
        "fit_condition":    condition,
        "fit_columns":      len(columns),
        "dout_glitches":    bitstream.count_glitches(waveform, vdd, path),
        "chop_slips":       bitstream.count_chop_slips(waveform, vdd, PERIOD,
                                                       path),
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(
        description="First-integrator and channel PSRR at 250 Hz from a "
                    "closed-loop transient with supply ripple.")
    parser.add_argument("record", help="wrdata file of the psrr testbench")
    parser.add_argument("--start", type=float, required=True,
                        help="rising CLK edge at which the ripple starts, s")
    parser.add_argument("--periods", type=int, default=1,
                        help="whole ripple periods fitted after the start")
    parser.add_argument("--vdd", type=float,
                        help="nominal supply, V (default: SIGNOFF_VDD)")
    arguments = parser.parse_args()
    bitstream.report(measure(arguments.record, arguments.start,
                             arguments.periods, arguments.vdd))


if __name__ == "__main__":
    bitstream.run_main(main)
