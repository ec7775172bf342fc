import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cadtrilevel import spectrum
from cadtrilevel.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "model"
PYTHON_DIR = Path(__file__).resolve().parents[1] / "python"
CLOCK = spectrum.CLOCK_HZ
POINTS = spectrum.POINTS


def tone(amplitude, k, points=POINTS, phase=0.3):
    return amplitude * np.sin(2 * np.pi * k * np.arange(points) / points + phase)


def white(sigma, points=POINTS, seed=5):
    return np.random.default_rng(seed).normal(0.0, sigma, points)


# KNOWN ANSWER
def test_sine_in_white_noise():
    # With a wide band the noise estimate is tight: 4096 bins at OSR 8.
    amplitude, sigma, osr, k = 0.5, 1e-3, 8, 1001
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 / osr))
    record = tone(amplitude, k) + white(sigma)
    result = spectrum.sndr(record, k * CLOCK / POINTS, osr=osr)
    assert result.sndr_db == pytest.approx(expected, abs=0.3)
    assert result.signal_bin == k
    assert result.band_bin == POINTS // (2 * osr)


def test_sine_in_white_noise_at_the_band_edge():
    amplitude, sigma = 0.5, 1e-3
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 / spectrum.OSR))
    result = spectrum.sndr(tone(amplitude, 256) + white(sigma), 1000.0)
    assert result.sndr_db == pytest.approx(expected, abs=0.5)
    assert result.noise_bins == 256 - spectrum.DC_BINS - 1
    assert result.restored_bins == 2


def shaped(sigma, points, seed):
    """White noise through (1 - z^-1)^2."""
    values = np.random.default_rng(seed).normal(0.0, sigma, points + 2)
    return values[2:] - 2 * values[1:-1] + values[:-2]


def noise_against_the_bins(noise_records, k, band, points, osr):
    """Measured noise and the old figure with nothing put back, both in dB against the noise
    records' own bins 2 to band, each averaged over the records as powers."""
    measured, old, true = [], [], []
    for noise in noise_records:
        result = spectrum.sndr(tone(0.5, k, points) + noise, k * CLOCK / points, osr=osr)
        power = spectrum.power_spectrum(noise)
        kept = [index for index in range(spectrum.DC_BINS, band + 1) if abs(index - k) > 1]
        measured.append(result.noise_power)
        old.append(power[kept].sum())
        true.append(power[spectrum.DC_BINS:band + 1].sum())
    return 10 * np.log10(np.mean(measured) / np.mean(true)), 10 * np.log10(np.mean(old) / np.mean(true))


def test_shaped_noise_under_the_band_edge_tone():
    # One record scatters by about 0.15 dB, so 100 fixed seeds are averaged.
    records = [shaped(1e-3, POINTS, seed) for seed in range(1, 101)]
    error, old_error = noise_against_the_bins(records, 256, 256, POINTS, spectrum.OSR)
    assert abs(error) < 0.05
    assert old_error < -0.1


def test_white_noise_under_a_tone_on_bin_5_of_2048():
    # band edge at bin 8, so bins 4 to 6 are three of the seven counted bins
    records = [white(1e-3, 2048, seed) for seed in range(1, 2001)]
    error, old_error = noise_against_the_bins(records, 5, 8, 2048, spectrum.OSR)
    assert abs(error) < 0.1
    assert old_error == pytest.approx(10 * np.log10(4 / 7), abs=0.1)


def test_tone_without_noise_bins_below_it_is_refused():
    with pytest.raises(MeasureError, match="noise-only"):
        spectrum.sndr(tone(0.5, 4, 2048) + white(1e-3, 2048), 4 * CLOCK / 2048)


def test_amplitude_factor_of_two():
    noise = white(1e-3)
    low = spectrum.sndr(tone(0.25, 256) + noise, 1000.0).sndr_db
    high = spectrum.sndr(tone(0.5, 256) + noise, 1000.0).sndr_db
    assert high - low == pytest.approx(20 * np.log10(2), abs=0.05)


def test_dc_is_left_out():
    noise = white(1e-3)
    plain = spectrum.sndr(tone(0.5, 256) + noise, 1000.0).sndr_db
    offset = spectrum.sndr(tone(0.5, 256) + noise + 0.2, 1000.0).sndr_db
    assert offset == pytest.approx(plain, abs=0.01)


# WORST SPUR
@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_worst_spur_in_both_orders(first, second):
    record = tone(0.5, 200) + tone(first, 40, phase=0.0) + tone(second, 120, phase=0.0) + white(1e-6)
    result = spectrum.sndr(record, 200 * CLOCK / POINTS)
    assert result.worst_spur_bin == (40 if first > second else 120)
    assert result.worst_spur_dbc == pytest.approx(20 * np.log10(3e-3 / 0.5), abs=0.1)


# TONE OFF ITS BIN
def test_stated_tone_off_its_bin_is_refused():
    with pytest.raises(MeasureError, match="not on a bin"):
        spectrum.sndr(tone(0.5, 84.48), 330.0)


def test_record_tone_off_the_stated_bin_is_refused():
    record = tone(0.5, 330.0 * POINTS / CLOCK) + white(1e-6)
    with pytest.raises(MeasureError):
        spectrum.sndr(record, 85 * CLOCK / POINTS)


def test_small_tone_on_its_bin_is_measured():
    # Its noise bins stand near -47 dBc, which the -60 dBc guard alone would take for leakage.
    amplitude, sigma = 5e-5, 2.5e-5
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 / 128))
    record = tone(amplitude, 85) + white(sigma)
    assert spectrum.sndr(record, 85 * CLOCK / POINTS).sndr_db == pytest.approx(expected, abs=0.5)


def test_small_tone_off_its_bin_is_still_refused():
    record = tone(5e-4, 330.0 * POINTS / CLOCK) + white(1e-7)
    with pytest.raises(MeasureError):
        spectrum.sndr(record, 85 * CLOCK / POINTS)


def test_tone_outside_the_band_is_refused():
    with pytest.raises(MeasureError, match="above the band edge"):
        spectrum.sndr(tone(0.5, 300) + white(1e-3), 300 * CLOCK / POINTS)


# CODES FILE
def test_codes_file_is_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1\n0\n-1\n0\n")
    assert list(spectrum.read_codes(path, 4)) == [1, 0, -1, 0]


@pytest.mark.parametrize("name", ["codes_garbled.txt", "codes_truncated.txt"])
def test_bad_codes_file_is_refused(name):
    with pytest.raises(MeasureError):
        spectrum.read_codes(CASES / name)


def test_short_codes_file_is_refused(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("1\n0\n" * 100)
    with pytest.raises(MeasureError, match="expected 65536"):
        spectrum.read_codes(path, POINTS)


@pytest.mark.parametrize("name", ["codes_garbled.txt", "codes_truncated.txt", "missing.txt"])
def test_command_fails_on_a_bad_file(name):
    result = subprocess.run([sys.executable, "-m", "cadtrilevel.spectrum", str(CASES / name),
                             "--frequency", "1000"], capture_output=True, text=True, cwd=PYTHON_DIR)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
