# Bitstream spectrum
import math
from pathlib import Path

import numpy as np
import pytest

import spectrum

CASES = Path(__file__).resolve().parent / "cases"
LENGTH = 1 << 17
TONE_BIN = 37


def tone_with_noise(amplitude, in_band_snr_db, seed=11):
    """Return a coherent tone plus white noise whose in-band SNR is in_band_snr_db."""
    samples = np.arange(LENGTH)
    tone = amplitude * np.sin(2 * np.pi * TONE_BIN * samples / LENGTH + 0.3)
    # White noise spreads over fs/2, so the band holds 1/OSR of it.
    in_band_power = amplitude**2 / 2 / 10 ** (in_band_snr_db / 10)
    sigma = math.sqrt(in_band_power * spectrum.OSR)
    return tone + np.random.default_rng(seed).normal(0.0, sigma, LENGTH)


@pytest.mark.parametrize("snr_db", [60.0, 80.0, 95.0])
def test_known_snr_reads_within_half_db(snr_db):
    measured = spectrum.sndr_db(tone_with_noise(0.5, snr_db))
    assert measured == pytest.approx(snr_db, abs=0.5)


def test_half_amplitude_reads_6_db_lower():
    full = tone_with_noise(0.5, 80.0)
    noise = full - tone_with_noise(0.5, 200.0)
    half = tone_with_noise(0.25, 200.0) + noise
    full_figures = spectrum.in_band(full)
    half_figures = spectrum.in_band(half)
    assert full_figures["signal_dbfs"] - half_figures["signal_dbfs"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert full_figures["sndr_db"] - half_figures["sndr_db"] == pytest.approx(6.0, abs=0.1)


def test_full_scale_sine_reads_0_dbfs():
    samples = np.arange(LENGTH)
    sine = np.sin(2 * np.pi * TONE_BIN * samples / LENGTH)
    assert spectrum.in_band(sine, TONE_BIN)["signal_dbfs"] == pytest.approx(0.0, abs=0.01)


def test_tone_is_found_without_its_bin():
    assert spectrum.in_band(tone_with_noise(0.5, 80.0))["tone_bin"] == TONE_BIN


def test_short_sequence_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.ones(256), tone_bin=3)


def test_good_record_reads():
    header, bits, steps = spectrum.read_record(CASES / "record_good.txt")
    assert header["cycles"] == 8192 and len(bits) == 8492
    assert spectrum.stuck_phases(header, steps) == 2
    assert spectrum.sndr_db(bits[300:], 3) > 60.0


def test_missing_record_fails():
    with pytest.raises(spectrum.RecordError, match="no such record"):
        spectrum.read_record(CASES / "record_absent.txt")


@pytest.mark.parametrize(
    "name, message",
    [
        ("record_garbled_bit.txt", "out of order or range"),
        ("record_truncated.txt", "rows against"),
        ("record_no_header.txt", "header lacks"),
        ("record_garbled_value.txt", "not a number"),
    ],
)
def test_garbled_record_fails(name, message):
    with pytest.raises(spectrum.RecordError, match=message):
        spectrum.read_record(CASES / name)


@pytest.mark.parametrize(
    "values, expected",
    [
        ({"tt": 92.0, "ss": 88.5, "ff": 90.1}, ("ss", 88.5)),
        ({"ff": 90.1, "ss": 88.5, "tt": 92.0}, ("ss", 88.5)),
        ({"tt": 88.5, "ss": 92.0}, ("tt", 88.5)),
        ({"ss": 92.0, "tt": 88.5}, ("tt", 88.5)),
    ],
)
def test_worst_corner_is_lowest(values, expected):
    assert spectrum.worst_corner(values) == expected


@pytest.mark.parametrize(
    "values, expected",
    [({"tt": 0.01, "ff": 0.03}, ("ff", 0.03)), ({"ff": 0.03, "tt": 0.01}, ("ff", 0.03))],
)
def test_worst_corner_is_highest_for_errors(values, expected):
    assert spectrum.worst_corner(values, lower_is_worse=False) == expected


def test_no_corners_fails():
    with pytest.raises(ValueError):
        spectrum.worst_corner({})
