# ============================================================================
# test_merge_parallel.py    Tests of the extracted-netlist merge
# ============================================================================
import subprocess
import sys

import pytest

import merge_parallel
from conftest import CASES, SCRIPTS


def merged_lines():
    lines = (CASES / "extracted_units.spice").read_text().splitlines(True)
    merged, devices_in, devices_out = merge_parallel.merge(lines)
    return merged, devices_in, devices_out


def device(merged, name):
    return next(line.split() for line in merged if line.startswith(name + " "))


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------
def test_parallel_units_become_one_instance():
    merged, devices_in, devices_out = merged_lines()
    assert (devices_in, devices_out) == (5, 3)
    fields = device(merged, "X0")
    assert fields[1:5] == ["a", "g", "b", "vss"]
    assert "m=3" in fields and "mult=3" in fields


def test_swapped_units_keep_their_junction_totals():
    merged, _, _ = merged_lines()
    params = dict(field.split("=") for field in device(merged, "X0")[6:])
    # Drain a of X0, X1 (swapped) and X2: 0.725 + 0.725 + 0.3625 over three.
    assert float(params["ad"]) * 3 == pytest.approx(0.725 + 0.725 + 0.3625)
    assert float(params["as"]) * 3 == pytest.approx(0.3625 * 3)
    assert float(params["pd"]) * 3 == pytest.approx(5.58 + 5.58 + 2.79)


def test_other_sizes_and_lines_pass_through():
    merged, _, _ = merged_lines()
    longer = device(merged, "X3")
    assert "l=8" in longer and not any(field.startswith("m=") for field in longer)
    assert any(line.startswith("X5 a b sky130_fd_pr__cap_mim_m3_1") for line in merged)
    assert any(line.startswith("C0 a b") for line in merged)
    assert merged[-1].strip() == ".ends"


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("bad", [
    "X9 a g b vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 junk\n",
    "X9 a g b vss sky130_fd_pr__nfet_01v8 w=2.5\n",
    "X9 a g b vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 m=2\n",
    "+ w=2.5\n",
])
def test_garbled_device_lines_fail(bad):
    lines = (CASES / "extracted_units.spice").read_text().splitlines(True)
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(lines[:2] + [bad] + lines[2:])


def test_command_fails_without_a_subcircuit(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing here\n")
    result = subprocess.run([sys.executable, str(SCRIPTS / "merge_parallel.py"),
                             str(netlist), "-o", str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no .subckt" in result.stderr


def test_scale_suffixes_are_read():
    assert merge_parallel.spice_number("1.62544k") == pytest.approx(1625.44)
    assert merge_parallel.spice_number("2.5u") == pytest.approx(2.5e-6)
    assert merge_parallel.spice_number("3meg") == pytest.approx(3e6)
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.spice_number("1.2x")
