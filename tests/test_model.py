# Real-number model, fit arithmetic and agreement counts
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import bench
import coefficients as loop
import fit
import simulate

CASES = Path(__file__).resolve().parent / "cases"
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def synthetic_run(leak, gain, offset, input_fs, drift=0.0, steps=9, start=0.0):
    """Return one step run of the fitted step law, from a known leak, gain, offset and drift."""
    dac = fit.step_pattern(steps)
    levels = [start]
    for k, v in enumerate(dac):
        levels.append((1 - leak) * levels[-1] + gain * (input_fs + offset - v) + drift * k)
    return np.array(levels), dac, input_fs


# Fit the first integrator's steps

@pytest.mark.parametrize("leak", [2e-3, -1.2e-2])
@pytest.mark.parametrize("offset", [1e-3, -4e-3])
@pytest.mark.parametrize("drift", [0.0, 3e-4, -5e-4])
def test_step_fit_recovers_leak_gain_offset_and_drift(leak, offset, drift):
    runs = [synthetic_run(leak, 0.2475, offset, u, drift) for u in (0.15, -0.15)]
    found_leak, found_gain, found_offset, found_drift = fit.fit_steps(runs)
    assert found_leak == pytest.approx(leak, abs=1e-9)
    assert found_gain == pytest.approx(0.2475, rel=1e-9)
    assert found_offset == pytest.approx(offset, abs=1e-9)
    assert found_drift == pytest.approx(drift, abs=1e-12)


def test_step_fit_needs_x1_climbing_and_falling():
    # In one run x1 climbs with time, so a drift in time and a leak on x1 look alike.
    with pytest.raises(fit.FitError, match="separate"):
        fit.fit_steps([synthetic_run(0.0, 0.25, 0.0, 0.15)])


def test_step_fit_rejects_reversed_dac():
    runs = [synthetic_run(0.0, 0.25, 0.0, u) for u in (0.15, -0.15)]
    with pytest.raises(fit.FitError, match="not positive"):
        fit.fit_steps([(levels, -dac, u) for levels, dac, u in runs])


def test_step_fit_needs_one_more_level_than_steps():
    levels, dac, u = synthetic_run(0.0, 0.25, 0.0, 0.15)
    with pytest.raises(fit.FitError, match="one more level"):
        fit.fit_steps([(levels[:-1], dac, u), synthetic_run(0.0, 0.25, 0.0, -0.15)])


def test_settling_error_against_held_value():
    assert fit.settling_error(0.4, 0.2001, 0.2) == pytest.approx(0.0005)
    assert fit.settling_error(0.2, 0.3999, 0.4) == pytest.approx(0.0005)
    with pytest.raises(fit.FitError):
        fit.settling_error(0.2, 0.2, 0.2)


def test_step_logs_are_read():
    # Two tt runs at +0.2 and -0.2 FS, whose steps grow with x1 (a pole above 1)
    outputs = [(CASES / name).read_text() for name in ("model_step_log_climbing.txt", "model_step_log_falling.txt")]
    figures = fit.fit_integrator(outputs)
    assert figures["full_scale_v"] == pytest.approx(0.996676)
    assert figures["gain"] == pytest.approx(0.25, abs=0.005)
    assert -0.0123 < figures["leak"] < -0.0093
    climbing = abs(0.20295 - 0.202949) / abs(0.202949 - 0.402114)
    falling = abs(-0.723716 - -0.723729) / abs(-0.723729 - -0.424735)
    assert figures["settling_error"] == pytest.approx(max(climbing, falling))


@pytest.mark.parametrize("name, message", [("model_step_log_missing.txt", "level_4"),
                                           ("model_step_log_garbled.txt", "not a number")])
def test_missing_or_garbled_step_log_fails(name, message):
    good = (CASES / "model_step_log_falling.txt").read_text()
    with pytest.raises(fit.FitError, match=message):
        fit.fit_integrator([(CASES / name).read_text(), good])


# Integrate the noise

def test_white_noise_integrates_to_density_times_band():
    frequency = np.logspace(0, 11, 221)
    density = np.full_like(frequency, 4e-16)
    assert fit.integrate(frequency, density, 100.0, 1e4) == pytest.approx(4e-16 * 9900, rel=1e-9)


def test_flicker_noise_integrates_to_a_log_ratio():
    frequency = np.logspace(0, 11, 221)
    density = 1e-12 / frequency
    assert fit.integrate(frequency, density, 78.125, 1e4) == pytest.approx(1e-12 * math.log(1e4 / 78.125), rel=1e-3)


def test_sampled_noise_folds_one_osr_into_band():
    frequency = np.logspace(0, 11, 221)
    density = np.full_like(frequency, 1e-16)
    inside = 1e-16 * (fit.BAND_HZ - fit.BAND_LOW_HZ)
    above = 1e-16 * (1e11 - fit.BAND_HZ)
    assert fit.in_band_of_sampled(frequency, density) == pytest.approx(inside + above / fit.OSR, rel=1e-6)


def test_per_cycle_rms_gives_back_the_in_band_power():
    assert fit.per_cycle_rms(1e-10) ** 2 / fit.OSR == pytest.approx(1e-10)
    assert fit.per_cycle_rms(4e-10) == pytest.approx(2 * fit.per_cycle_rms(1e-10))


def test_integration_outside_the_spectrum_fails():
    frequency = np.logspace(0, 4, 41)
    with pytest.raises(fit.FitError):
        fit.integrate(frequency, np.ones_like(frequency), 10.0, 1e6)


@pytest.mark.parametrize("name", ["model_spectrum_garbled.txt", "no_such_spectrum.txt"])
def test_garbled_or_missing_spectrum_fails(name):
    with pytest.raises(fit.FitError):
        fit.read_spectrum(CASES / name)


def test_silent_poly_resistor_is_caught():
    text = (CASES / "model_noise_log_resistors.txt").read_text()
    with pytest.raises(fit.FitError, match="xrp1"):
        fit.check_resistor_noise(text, ["xrd1", "xrd2", "xrn1", "xrp1"])
    with pytest.raises(fit.FitError, match="xrq9"):
        fit.check_resistor_noise(text, ["xrd1", "xrq9"])
    assert fit.check_resistor_noise(text, ["xrd1", "xrd2", "xrn1"]) == 3


def test_netlist_readers():
    netlist = CASES / "model_netlist_small.spice"
    assert fit.netlist_capacitors(netlist, "dsm_int1", "xcs_p_") == [(7.07, 7.07), (7.07, 7.07)]
    assert fit.netlist_wire(netlist, "dsm_int1", "cwire_virtual_p") == pytest.approx(780e-15)
    assert fit.netlist_resistors(netlist) == ["xrd1", "xrd2", "xrn1", "xrp1"]
    with pytest.raises(fit.FitError):
        fit.netlist_capacitors(netlist, "dsm_int2", "xcs_p_")


# Count the agreement

@pytest.mark.parametrize("transistors, model, expected", [
    (122, 118, 0.05), (118, 122, 0.05), (120, 119, 0.0125), (119, 120, 0.0125), (120, 120, 0.0),
    (40, 30, 0.125), (30, 40, 0.125)])
def test_mean_delta_counts_each_differing_bit_twice(transistors, model, expected):
    assert bench.mean_delta(transistors, model) == pytest.approx(expected, abs=1e-15)


def test_two_differing_bits_print_exactly_the_limit():
    assert f"{bench.mean_delta(122, 120):.6g}" == "0.025"
    assert f"{bench.mean_delta(120, 122):.6g}" == "0.025"


@pytest.mark.parametrize("transistors, model", [(120.5, 120), (161, 120), (-1, 0), ("120", 120)])
def test_mean_delta_takes_only_counts(transistors, model):
    with pytest.raises(bench.BenchError):
        bench.mean_delta(transistors, model)


def test_ones_are_counted_and_bad_bits_fail():
    assert bench.count_ones(np.array([1, -1, 1, 1])) == 3
    with pytest.raises(bench.BenchError):
        bench.count_ones(np.array([1, 0, -1]))


def test_window_decisions_follow_the_first_decision():
    period = bench.PERIOD_S
    first = 6.02 * period
    samples = (69.5 + np.arange(160)) * period
    decisions = bench.window_decisions(samples, first)
    assert decisions[0] == 63 and decisions[-1] == 222
    with pytest.raises(bench.BenchError):
        bench.window_decisions(samples[::2], first)


def test_missing_agree_samples_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_agree_samples(tmp_path / "agree_samples.txt", 1.8)
    (tmp_path / "short.txt").write_text("0 0 0 0 0 0 0 0 0 0\n" * 10)
    with pytest.raises(bench.BenchError):
        bench.read_agree_samples(tmp_path / "short.txt", 1.8)


# Run the model itself

def test_bits_file_is_checked():
    assert list(simulate.read_bits(CASES / "model_bits_good.txt", 4)) == [1, -1, 1, 1]
    with pytest.raises(simulate.ModelError):
        simulate.read_bits(CASES / "model_bits_garbled.txt", 4)
    with pytest.raises(simulate.ModelError):
        simulate.read_bits(CASES / "model_bits_truncated.txt", 4)


@needs_icarus
def test_ideal_model_reproduces_the_ideal_loop(tmp_path):
    parameters = simulate.cell_parameters()
    cycles = 4096
    tone = 0.5 * np.sin(2 * np.pi * 3 * (np.arange(cycles) + 1) / cycles)
    bits = simulate.run(parameters, tmp_path, cycles, inputs=tone)
    ideal, _ = loop.simulate(parameters.a1, parameters.a2, parameters.b0, parameters.k1, parameters.k2, tone)
    assert np.array_equal(bits, ideal)


@needs_icarus
@pytest.mark.parametrize("value", [-0.5, 0.25, 0.5])
def test_ideal_model_dc_mean_matches_the_loop(tmp_path, value):
    parameters = simulate.cell_parameters()
    bits = simulate.run(parameters, tmp_path, loop.CYCLES_SETTLE + loop.CYCLES_WINDOW, dc_fs=value)
    window = bits[loop.CYCLES_SETTLE:]
    assert abs(window.mean() - value) == pytest.approx(loop.dc_mean_error(value), abs=1e-12)


@needs_icarus
def test_leak_and_offset_move_the_model(tmp_path):
    parameters = simulate.cell_parameters()
    clean = simulate.run(parameters, tmp_path, 2048, dc_fs=0.3, name="clean")
    parameters.int1_offset_v = 0.05
    shifted = simulate.run(parameters, tmp_path, 2048, dc_fs=0.3, name="shifted")
    assert shifted[256:].mean() - clean[256:].mean() == pytest.approx(0.05, abs=0.01)


@needs_icarus
def test_noise_is_seeded(tmp_path):
    parameters = simulate.cell_parameters()
    parameters.ktc_noise_v = 1e-3
    first = simulate.run(parameters, tmp_path, 1024, amplitude_fs=0.5, tone_cycles=3, seed=7, name="first")
    again = simulate.run(parameters, tmp_path, 1024, amplitude_fs=0.5, tone_cycles=3, seed=7, name="again")
    other = simulate.run(parameters, tmp_path, 1024, amplitude_fs=0.5, tone_cycles=3, seed=8, name="other")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


@needs_icarus
def test_ideal_model_sndr_is_the_loop_sndr(tmp_path):
    # The model's 2^17-cycle -6 dBFS record, as the model bench runs it, against the ideal loop's
    parameters = simulate.cell_parameters()
    cycles, settle = 1 << 15, 256
    bits = simulate.run(parameters, tmp_path, cycles, settle_cycles=settle, amplitude_fs=0.5, tone_cycles=7)
    tone = 0.5 * np.sin(2 * np.pi * 7 * (np.arange(cycles + settle) + 1) / cycles)
    ideal, _ = loop.simulate(parameters.a1, parameters.a2, parameters.b0, parameters.k1, parameters.k2, tone)
    import spectrum
    assert spectrum.sndr_db(bits[settle:], 7) == pytest.approx(spectrum.sndr_db(ideal[settle:], 7), abs=0.5)


@needs_icarus
def test_model_starts_from_a_given_state(tmp_path):
    parameters = simulate.cell_parameters()
    bits, states = simulate.run(parameters, tmp_path, 64, dc_fs=0.3, initial=(0.1, -0.2), states=True)
    x1, x2 = 0.1, -0.2
    for n in range(64):
        x2 += parameters.a2 * x1
        v = 1.0 if parameters.b0 * 0.3 + parameters.k1 * x1 + parameters.k2 * x2 > 0 else -1.0
        x1 += parameters.a1 * (0.3 - v)
        assert bits[n] == v
        assert states[n] == pytest.approx([x1, x2], abs=1e-8)
