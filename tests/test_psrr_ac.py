# ============================================================================
# test_psrr_ac.py    Tests of the AC PSRR post script
# ============================================================================
import numpy as np
import pytest

import psrr_ac
from bitstream import RecordError
from conftest import CASES, assert_refused, figures, wrdata_text

FREQUENCIES = 10.0 ** np.arange(1.0, 4.01, 0.2)


def write_sweep(path, gain, slope, phase_deg=-30.0, name="v(dif)"):
    """Response of gain * (f / 250 Hz) ** slope, straight on a log-log plot."""
    response = gain * (FREQUENCIES / 250.0) ** slope
    response = response * np.exp(1j * np.radians(phase_deg))
    path.write_text(wrdata_text(["frequency", name, name],
                                [FREQUENCIES, response.real, response.imag]))
    return path


@pytest.fixture
def sweeps(tmp_path):
    write_sweep(tmp_path / "ref.txt", 2.0, -1.0)
    write_sweep(tmp_path / "vdd.txt", 2e-3, 0.5, phase_deg=120.0)
    return tmp_path


# ----------------------------------------------------------------------------
# Known ratios
# ----------------------------------------------------------------------------
def test_ratio_between_points(sweeps):
    # 250 Hz falls between 158 Hz and 251 Hz of the sweep.
    assert not np.any(np.isclose(FREQUENCIES, 250.0))
    result = psrr_ac.psrr_figures(str(sweeps / "ref.txt"),
                               str(sweeps / "vdd.txt"))
    assert result["psrr_db"] == pytest.approx(60.0, abs=1e-6)
    assert result["href_db"] == pytest.approx(20.0 * np.log10(2.0), abs=1e-6)
    assert result["hvdd_db"] == pytest.approx(20.0 * np.log10(2e-3), abs=1e-6)


def test_ratio_on_a_point(sweeps):
    result = psrr_ac.psrr_figures(str(sweeps / "ref.txt"),
                               str(sweeps / "vdd.txt"), 100.0)
    assert result["psrr_db"] == pytest.approx(60.0 - 30.0 * np.log10(0.4),
                                              abs=1e-6)


def test_swapped_files(sweeps):
    result = psrr_ac.psrr_figures(str(sweeps / "vdd.txt"),
                               str(sweeps / "ref.txt"))
    assert result["psrr_db"] == pytest.approx(-60.0, abs=1e-6)


def test_ngspice_sweeps():
    # RC low-pass at 159.15 Hz on both paths, second source 1 mV
    result = psrr_ac.psrr_figures(str(CASES / "wrdata_ac_ref.txt"),
                               str(CASES / "wrdata_ac_vdd.txt"))
    pole = 1.0 / (2.0 * np.pi * 1e-3)
    href = -10.0 * np.log10(1.0 + (250.0 / pole) ** 2)
    assert result["psrr_db"] == pytest.approx(60.0, abs=1e-3)
    assert result["href_db"] == pytest.approx(href, abs=0.01)


def test_sweep_without_header(tmp_path):
    path = write_sweep(tmp_path / "ref.txt", 2.0, -1.0)
    path.write_text(path.read_text().split("\n", 1)[1])
    assert psrr_ac.gain_db(str(path), 250.0) == pytest.approx(6.0206, abs=1e-3)


# ----------------------------------------------------------------------------
# Faulty sweeps
# ----------------------------------------------------------------------------
def test_frequency_outside_sweep(sweeps):
    with pytest.raises(RecordError, match="outside the sweep"):
        psrr_ac.psrr_figures(str(sweeps / "ref.txt"), str(sweeps / "vdd.txt"),
                          20e3)


def test_real_vector_refused(tmp_path):
    path = tmp_path / "real.txt"
    path.write_text(wrdata_text(["frequency", "v(dif)"],
                                [FREQUENCIES, np.ones(FREQUENCIES.size)]))
    with pytest.raises(RecordError, match="expected frequency, real"):
        psrr_ac.gain_db(str(path), 250.0)


def test_garbled_value(sweeps):
    path = sweeps / "ref.txt"
    path.write_text(path.read_text().replace("e-01", "e-O1", 1))
    with pytest.raises(RecordError, match="not numeric"):
        psrr_ac.gain_db(str(path), 250.0)


def test_script(sweeps, run_script):
    result = run_script("psrr_ac.py", "ref.txt", "vdd.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["psrr_db", "href_db", "hvdd_db"]
    assert values["psrr_db"] == pytest.approx(60.0, abs=1e-4)


def test_script_swapped(sweeps, run_script):
    result = run_script("psrr_ac.py", "vdd.txt", "ref.txt", "--freq", 250)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["psrr_db"] == pytest.approx(-60.0, abs=1e-4)


def test_script_missing_file(sweeps, run_script):
    result = run_script("psrr_ac.py", "ref.txt", "absent.txt")
    assert_refused(result, "absent.txt")


def test_script_truncated(sweeps, run_script):
    path = sweeps / "vdd.txt"
    path.write_text(path.read_text()[:-25])
    result = run_script("psrr_ac.py", "ref.txt", "vdd.txt")
    assert_refused(result, "vdd.txt", "truncated")
