# ============================================================================
# test_noise_budget.py    Tests of the in-band noise budget
# ============================================================================
import math

import pytest

import noise_budget
from model_bench import BenchError

PARAMETERS = {"temp_k": 300.0, "a1": 0.25, "g": 0.0064, "cs1": 1e-12,
              "cg": 25.6e-15, "cs2": 0.25e-12, "white1": 1e-6, "tau1": 8e-6,
              "white2": 2e-6, "tau2": 7e-6}


def test_ktc_of_one_picofarad():
    rows, _, _ = noise_budget.budget(PARAMETERS, clocks=4096)
    clock = dict((name, sigma) for name, sigma, _ in rows)
    expected = 1e6 * math.sqrt(2.0 * 1.380649e-23 * 300.0 / 1e-12)
    assert clock["kT/C of Cs1"] == pytest.approx(expected, rel=1e-9)


def test_first_integrator_sources_keep_a_thirty_second():
    rows, _, _ = noise_budget.budget(PARAMETERS, clocks=4096)
    for name, sigma, band in rows:
        if name in ("kT/C of Cs1", "OTA1 thermal (.noise estimate)"):
            assert band == pytest.approx(sigma / math.sqrt(32.0))


def test_second_integrator_sources_are_shaped():
    rows, _, _ = noise_budget.budget(PARAMETERS, clocks=4096)
    for name, sigma, band in rows:
        if name == "kT/C of Cs2":
            assert band < 0.3 * sigma / math.sqrt(32.0)


def test_missing_parameter_fails():
    parameters = dict(PARAMETERS)
    del parameters["white1"]
    with pytest.raises(KeyError):
        noise_budget.budget(parameters, clocks=4096)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.params"
    path.write_text("a1 0.25\ncs1\n")
    with pytest.raises(BenchError):
        noise_budget.read_parameters(path)
