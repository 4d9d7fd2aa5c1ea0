# ============================================================================
# conftest.py    Shared helpers for the measurement script tests
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT    = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
CASES   = Path(__file__).resolve().parent / "cases"
PERIOD  = 62.5e-6

sys.path.insert(0, str(SCRIPTS))


# ----------------------------------------------------------------------------
# ngspice wrdata layout
# ----------------------------------------------------------------------------
def wrdata_text(names, columns):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def transient(bits, start, vdd=1.0, pins=(0.625, 0.375, 0.75, 0.25),
              period=PERIOD, settle=2e-6, decision=0.4e-6, chop_clocks=1,
              skip=()):
    """Columns of a DOUT, pin and clock record with irregular steps."""
    levels = np.where(np.asarray(bits) > 0, vdd, 0.0)
    times, dout = [0.0], [0.0]

    # Bit k changes DOUT just after the falling edge half a clock before its
    # sample, so every sample sees a settled level. The falling CLK edge
    # leads the DOUT edge by a tenth of the settle time, and ph2d rises once
    # DOUT has settled.
    for k, level in enumerate(levels):
        edge = start + (k - 0.5) * period
        for offset, value in ((0.0, dout[-1]), (settle, level),
                              (0.21 * period, level), (0.73 * period, level)):
            if edge + offset > times[-1]:
                times.append(edge + offset)
                dout.append(value)

    times.append(start + (len(levels) - 0.5) * period)
    dout.append(dout[-1])
    times = np.array(times)

    # Clocks as breakpoints of their own, merged into the time grid
    falls = start + (np.arange(-1, len(levels)) - 0.5) * period - 0.1 * settle
    rises = falls + 0.5 * period
    clock = [(0.0, 0.0)]
    ph2d = [(0.0, 0.0)]
    for fall, rise in zip(falls, rises):
        if fall - 10e-9 > 0.0:
            clock += [(fall - 10e-9, vdd), (fall + 10e-9, 0.0),
                      (rise - 10e-9, 0.0), (rise + 10e-9, vdd)]
            ph2d += [(fall + settle + decision, 0.0),
                     (fall + settle + decision + 20e-9, vdd),
                     (rise + 100e-9, vdd), (rise + 120e-9, 0.0)]
    # Chop toggles 0.2 us after every chop_clocks-th rising CLK edge, except
    # at the toggles listed in skip.
    chop = [(0.0, 0.0)]
    level = 0.0
    for index, rise in enumerate(rises[::chop_clocks]):
        if rise > 0.0 and index not in skip:
            chop += [(rise + 0.2e-6, level), (rise + 0.22e-6, vdd - level)]
            level = vdd - level
    clock_time, clock_level = np.array(clock).T
    ph2d_time, ph2d_level = np.array(ph2d).T
    chop_time, chop_level = np.array(chop).T
    grid = np.union1d(times, np.concatenate((clock_time, ph2d_time,
                                             chop_time)))
    grid = grid[grid <= times[-1]]

    columns = [grid, np.interp(grid, times, np.array(dout))]
    columns += [np.full(grid.size, value) for value in pins]
    columns += [np.interp(grid, clock_time, clock_level),
                np.interp(grid, chop_time, chop_level),
                np.interp(grid, ph2d_time, ph2d_level)]
    return columns


TRANSIENT_NAMES = ["time", "v(dout)", "v(inp)", "v(inn)", "v(vrefp)",
                   "v(vrefn)", "v(clk)", "chop", "ph2d"]


@pytest.fixture
def write_transient(tmp_path):
    def write(name, bits, start, **options):
        path = tmp_path / name
        path.write_text(wrdata_text(TRANSIENT_NAMES,
                                    transient(bits, start, **options)))
        return path
    return write


# ----------------------------------------------------------------------------
# Post script runs
# ----------------------------------------------------------------------------
@pytest.fixture
def run_script(tmp_path):
    def run(script, *arguments, vdd="1.0"):
        environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                           SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
        environment.pop("SIGNOFF_VDD", None)
        if vdd is not None:
            environment["SIGNOFF_VDD"] = vdd
        return subprocess.run([sys.executable, str(SCRIPTS / script),
                               *map(str, arguments)],
                              cwd=ROOT, env=environment, capture_output=True,
                              text=True, timeout=60)
    return run


def figures(stdout):
    """Parse the name = number lines of a post script."""
    values = {}
    for line in stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


def drop_last_lines(path, count):
    """Truncate a written record by its last lines."""
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-count]) + "\n")


def cut_last_line(path):
    """Cut a written record's last line short, as an interrupted write does."""
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1][:40]
    path.write_text("\n".join(lines) + "\n")


def garble_middle_line(path):
    """Put a non-numeric field in the middle line of a written record."""
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")


def assert_refused(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    for word in words:
        assert word in message, message
