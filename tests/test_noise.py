import math
import shutil
import subprocess
from pathlib import Path

import pytest

from visnel.noise import SpectrumError, band_rms, integrate, read_wrdata

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def run_rc_case(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the kT/C case cannot run")
    deck = tmp_path / "rc_ktc.sp"
    shutil.copy(CASES / "rc_ktc.sp", deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    spectrum = tmp_path / "rc_spectrum.txt"
    assert spectrum.is_file(), result.stdout
    return spectrum


def rc_band_variance(f_low, f_high, resistance=10e3, capacitance=1e-12, kelvin=300.15):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    share = (math.atan(f_high / corner) - math.atan(f_low / corner)) * 2 / math.pi
    return BOLTZMANN * kelvin / capacitance * share


# RC NETWORK
def test_rc_network_integrates_to_kt_over_c(tmp_path):
    spectrum = run_rc_case(tmp_path)
    rms = band_rms(spectrum, 1, 1e11)
    expected = math.sqrt(rc_band_variance(1, 1e11))
    assert expected == pytest.approx(math.sqrt(BOLTZMANN * 300.15 / 1e-12), rel=1e-3)
    assert rms == pytest.approx(expected, rel=0.01)


def test_rc_network_part_band_and_either_order(tmp_path):
    spectrum = run_rc_case(tmp_path)
    expected = math.sqrt(rc_band_variance(1e6, 1e8))
    assert band_rms(spectrum, 1e6, 1e8) == pytest.approx(expected, rel=0.01)
    assert band_rms(spectrum, 1e8, 1e6) == pytest.approx(expected, rel=0.01)


# ANALYTIC SPECTRA
def test_flicker_spectrum_integrates_to_log_ratio():
    frequencies = [10 ** (k / 10) for k in range(0, 61)]
    densities = [math.sqrt(1e-12 / f) for f in frequencies]
    rms = integrate(frequencies, densities, 100, 1e5)
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(1e3)), rel=1e-6)


def test_white_spectrum_band_between_samples():
    frequencies = [1, 10, 1000, 1e6]
    densities = [2e-9] * 4
    rms = integrate(frequencies, densities, 100, 1e5)
    assert rms == pytest.approx(2e-9 * math.sqrt(1e5 - 100), rel=1e-9)


def test_band_order_does_not_matter():
    frequencies = [10 ** (k / 20) for k in range(0, 121)]
    densities = [1e-9 * (1 + f / 1e4) for f in frequencies]
    assert integrate(frequencies, densities, 1e5, 100) == integrate(frequencies, densities, 100, 1e5)


# BAD INPUT
def test_missing_file(tmp_path):
    with pytest.raises(SpectrumError, match="no such spectrum file"):
        band_rms(tmp_path / "absent.txt", 100, 1e5)


def test_empty_file(tmp_path):
    spectrum = tmp_path / "empty.txt"
    spectrum.write_text("")
    with pytest.raises(SpectrumError, match="0 points"):
        band_rms(spectrum, 100, 1e5)


def test_non_numeric_line(tmp_path):
    spectrum = tmp_path / "garbled.txt"
    spectrum.write_text("1.0e2 1e-9\n1.0e3 Error: singular\n1.0e4 1e-9\n")
    with pytest.raises(SpectrumError, match=":2: not a number"):
        band_rms(spectrum, 100, 1e4)


def test_non_monotonic_frequency(tmp_path):
    spectrum = tmp_path / "shuffled.txt"
    spectrum.write_text("1e2 1e-9\n1e4 1e-9\n1e3 1e-9\n1e5 1e-9\n")
    with pytest.raises(SpectrumError, match="does not rise"):
        band_rms(spectrum, 100, 1e5)


def test_band_not_covered(tmp_path):
    spectrum = tmp_path / "short.txt"
    spectrum.write_text("1e3 1e-9\n1e4 1e-9\n1e5 1e-9\n")
    with pytest.raises(SpectrumError, match="not covered"):
        band_rms(spectrum, 100, 1e5)


def test_band_not_covered_at_top(tmp_path):
    spectrum = tmp_path / "low.txt"
    spectrum.write_text("1e1 1e-9\n1e3 1e-9\n1e4 1e-9\n")
    with pytest.raises(SpectrumError, match="not covered"):
        band_rms(spectrum, 100, 1e5)


def test_missing_column(tmp_path):
    spectrum = tmp_path / "one_column.txt"
    spectrum.write_text("1e2\n1e3\n")
    with pytest.raises(SpectrumError, match="columns"):
        band_rms(spectrum, 100, 1e3)


def test_non_monotonic_arrays():
    with pytest.raises(SpectrumError, match="not rising"):
        integrate([1, 3, 2], [1, 1, 1], 1, 2)


def test_read_returns_columns(tmp_path):
    spectrum = tmp_path / "two.txt"
    spectrum.write_text(" 1.000000e+02  3.0e-09\n 1.000000e+03  4.0e-09\n")
    assert read_wrdata(spectrum) == ([100.0, 1000.0], [3e-9, 4e-9])
