# ============================================================================
# test_sndr.py    Tests of the SNDR post script
# ============================================================================
import numpy as np
import pytest

import ideal_loop
import sndr
from bitstream import RecordError
from conftest import PERIOD, assert_refused, figures

START = 0.01


def sine(count, amplitude_dbfs, tone_hz=78.125):
    n = np.arange(count)
    amplitude = 10.0 ** (amplitude_dbfs / 20.0)
    return amplitude * np.sin(2.0 * np.pi * tone_hz * n * PERIOD + 0.3)


# ----------------------------------------------------------------------------
# Bin selection
# ----------------------------------------------------------------------------
def test_bins_of_default_record():
    tone_bin, signal, noise = sndr.in_band_bins(1024, PERIOD, 78.125, 250.0)
    assert tone_bin == 5
    assert signal.tolist() == [3, 4, 5, 6, 7]
    assert noise.tolist() == list(range(8, 17))


def test_tone_too_close_to_dc():
    with pytest.raises(RecordError, match="main lobe"):
        sndr.spectrum_figures(sine(1024, -4.0, 31.25), tone_hz=31.25)


# ----------------------------------------------------------------------------
# Synthetic tones
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("level", [-4.0, -10.0, 0.0])
def test_tone_level(level):
    noise = 1e-4 * np.random.default_rng(1).standard_normal(1024)
    record = sine(1024, level) + noise
    result = sndr.spectrum_figures(record)
    assert result["signal_dbfs"] == pytest.approx(level, abs=0.2)
    assert result["bits"] == 1024


def test_tone_level_is_sign_blind():
    plain = sndr.spectrum_figures(sine(1024, -4.0) + 0.01)
    negated = sndr.spectrum_figures(-sine(1024, -4.0) - 0.01)
    assert negated["signal_dbfs"] == pytest.approx(plain["signal_dbfs"])
    assert negated["sndr_db"] == pytest.approx(plain["sndr_db"])


def test_known_sndr_long_record():
    # 65536 clocks: tone on bin 320, band edge on bin 1024, so the noise is
    # taken from bins 3..1024 less 318..322, which is 1017 bins.
    count = 65536
    sigma = 0.05
    amplitude = 10.0 ** (-4.0 / 20.0)
    noise = sigma * np.random.default_rng(11).standard_normal(count)
    result = sndr.spectrum_figures(sine(count, -4.0) + noise)

    noise_power = sigma ** 2 * 2.0 * 1017 / count
    expected = 10.0 * np.log10(amplitude ** 2 / 2.0 / noise_power)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert result["signal_dbfs"] == pytest.approx(-4.0, abs=0.2)


def test_known_sndr_short_records():
    # Nine noise bins per 1024-clock record scatter a lot, so the noise
    # power is averaged over 200 seeds before it is compared.
    sigma = 0.02
    amplitude = 10.0 ** (-4.0 / 20.0)
    rng = np.random.default_rng(5)
    ratios = []
    for _ in range(200):
        result = sndr.spectrum_figures(sine(1024, -4.0)
                                       + sigma * rng.standard_normal(1024))
        ratios.append(10.0 ** (-result["sndr_db"] / 10.0))

    noise_power = sigma ** 2 * 2.0 * 9 / 1024
    expected = 10.0 * np.log10(amplitude ** 2 / 2.0 / noise_power)
    assert -10.0 * np.log10(np.mean(ratios)) == pytest.approx(expected, abs=0.3)


def test_dc_offset_ignored():
    record = sine(1024, -4.0) + 0.001 * np.cos(np.arange(1024))
    plain = sndr.spectrum_figures(record)
    shifted = sndr.spectrum_figures(record + 0.2)
    assert shifted["sndr_db"] == pytest.approx(plain["sndr_db"], abs=1e-6)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------
def ideal_bits(count=1024):
    bits, _, _ = ideal_loop.run(ideal_loop.tone(count + 512))
    return bits[512:]


def test_script_matches_api(write_transient, run_script):
    bits = ideal_bits()
    write_transient("tone.txt", bits, START)
    result = run_script("sndr.py", "tone.txt", "--start", START,
                        "--count", 1024)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["sndr_db", "signal_dbfs", "bits", "dout_glitches",
                            "chop_slips"]
    assert values["dout_glitches"] == 0

    expected = sndr.spectrum_figures(bits)
    assert values["sndr_db"] == pytest.approx(expected["sndr_db"], abs=1e-3)
    assert values["signal_dbfs"] == pytest.approx(-4.0, abs=0.2)
    assert values["bits"] == 1024
    assert "bits = 1024" in result.stdout.splitlines()


def test_script_vdd_option(write_transient, run_script):
    write_transient("tone.txt", ideal_bits(), START, vdd=1.1)
    result = run_script("sndr.py", "tone.txt", "--start", START, "--vdd", 1.1,
                        vdd=None)
    assert result.returncode == 0, result.stderr


def test_script_truncated(write_transient, run_script):
    write_transient("tone.txt", ideal_bits()[:1000], START)
    result = run_script("sndr.py", "tone.txt", "--start", START,
                        "--count", 1024)
    assert_refused(result, "truncated", "tone.txt")


def test_script_garbled(write_transient, run_script):
    # Written for a 0.9 V supply and read at 1.1 V, every high bit is low.
    write_transient("tone.txt", ideal_bits(), START, vdd=0.9)
    result = run_script("sndr.py", "tone.txt", "--start", START,
                        "--count", 1024, vdd="1.1")
    assert_refused(result, "garbled")


def test_script_missing_file(run_script):
    result = run_script("sndr.py", "absent.txt", "--start", START)
    assert_refused(result, "absent.txt")


def test_script_without_supply(write_transient, run_script):
    write_transient("tone.txt", ideal_bits(), START)
    result = run_script("sndr.py", "tone.txt", "--start", START, vdd=None)
    assert_refused(result, "SIGNOFF_VDD")
