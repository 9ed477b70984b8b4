"""Tests of the chopped noise estimate and its readers."""

from pathlib import Path

import numpy as np
import pytest

import fit

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(0, 11, 221)


def test_white_noise_is_the_same_chopped_or_not():
    white = np.full_like(FREQUENCY, 1e-16)
    plain = fit.in_band_of_sampled(FREQUENCY, white)
    chopped = fit.chopped_in_band_power(FREQUENCY, white)
    print(f"white: {plain:.4g} plain, {chopped:.4g} chopped")
    assert chopped == pytest.approx(plain, rel=0.01)


def test_flicker_noise_leaves_the_band():
    # A 1/f density with 1e-12 V^2/Hz at 1 Hz over a white floor of 1e-18 V^2/Hz, both up to 10 MHz
    inside = FREQUENCY < 1e7
    flicker = np.where(inside, 1e-12 / FREQUENCY + 1e-18, 1e-30)
    white = np.where(inside, 1e-18, 1e-30)
    plain = fit.in_band_of_sampled(FREQUENCY, flicker)
    chopped = fit.chopped_in_band_power(FREQUENCY, flicker)
    floor = fit.in_band_of_sampled(FREQUENCY, white)
    print(f"flicker: {plain:.4g} plain, {chopped:.4g} chopped, floor {floor:.4g}")
    assert plain > 50 * floor
    # What stays is the floor, the flicker that folds from above the band and the flicker near clock/2
    half, band = 2.56e6, fit.BAND_HZ
    expected = (floor + 1e-12 * np.log(1e7 / band) / fit.OSR
                + 1e-12 * np.log((half + band) / (half - band)) * (1 - 1 / fit.OSR))
    assert chopped == pytest.approx(expected, rel=0.05)
    assert chopped < plain / 20


def test_tone_at_half_the_clock_enters_the_band():
    # A narrow bump at clock/2 only, 1e-12 V^2 in all
    bump = np.where(np.abs(FREQUENCY - 2.56e6) < 3e5, 1e-12 / 6e5, 1e-30)
    chopped = fit.chopped_in_band_power(FREQUENCY, bump)
    plain = fit.in_band_of_sampled(FREQUENCY, bump)
    print(f"bump at clock/2: {plain:.4g} plain, {chopped:.4g} chopped")
    assert chopped > 5 * plain


def test_raw_file_reads_every_vector():
    vectors = fit.read_raw(CASES / "noise_raw_good.raw")
    assert sorted(vectors) == ["frequency", "onoise.m.xint1.x4.msky130_fd_pr__nfet_01v8", "onoise_spectrum"]
    assert vectors["frequency"].tolist() == [1e3, 1e4]
    assert vectors["onoise.m.xint1.x4.msky130_fd_pr__nfet_01v8"].tolist() == [2e-8, 5e-9]


def test_garbled_raw_file_fails():
    with pytest.raises(fit.FitError):
        fit.read_raw(CASES / "noise_raw_garbled.raw")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_raw(tmp_path / "noise_state.raw")


def test_amplifier_devices_are_found_by_their_nets():
    devices = fit.amplifier_devices(CASES / "amplifier_netlist.spice")
    assert devices["x4"] == devices["x5"] == "mn_p"
    assert devices["x0"] == "header_p" and devices["x12"] == "footer_n"
    assert devices["x2"] == "mpc_p" and devices["x10"] == "mnc_n"
    assert "x13" not in devices


def test_missing_amplifier_device_fails(tmp_path):
    lines = (CASES / "amplifier_netlist.spice").read_text().splitlines()
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("\n".join(line for line in lines if not line.startswith("x11 ")) + "\n")
    with pytest.raises(fit.FitError, match="mn_n"):
        fit.amplifier_devices(netlist)


def test_finger_spectra_add_up():
    vectors = {"frequency": np.array([1e3]),
               "onoise_m.xint1.x4.msky130_fd_pr__nfet_01v8": np.array([3e-9]),
               "onoise_m.xint1.x5.msky130_fd_pr__nfet_01v8": np.array([4e-9])}
    spectra = fit.amplifier_spectra(vectors, {"x4": "mn_p", "x5": "mn_p"})
    assert spectra["mn_p"][0] == pytest.approx(25e-18)
    with pytest.raises(fit.FitError):
        fit.amplifier_spectra(vectors, {"x6": "footer_p"})


def step_log(toggles, steps=48):
    return f"level_0 = 0.1\nchop_toggles = {toggles}\nsteps = {steps}\n"


def test_chopper_seen_in_every_cycle():
    assert fit.chopping(step_log(48)) is True


def test_chopper_held_in_every_cycle():
    assert fit.chopping(step_log(0)) is False


def test_chopper_that_stops_fails():
    with pytest.raises(fit.FitError, match="only 17 of 48"):
        fit.chopping(step_log(17))


def test_chopper_count_missing_fails():
    with pytest.raises(fit.FitError, match="chop_toggles"):
        fit.chopping("level_0 = 0.1\nsteps = 48\n")
