# Real-number model, fit arithmetic and agreement counts
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

import bench
import coefficients as loop
import fit
import simulate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# The full scale and settling error of the tt step log
FULL_SCALE_CASE = 0.998893
SETTLING_CASE = abs(0.262775 - 0.262772) / abs(0.262772 - 0.489559)
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def synthetic_run(terms, steps=48, seed=21, input_fs=0.1, start=0.0, chop_first=1, pattern=None):
    """Return levels, decisions and chop readings of the fitted step law from known terms (FS).

    terms holds gain, gain_difference (relative), leak, leak_difference, offset, chop_offset,
    previous, chop_previous, before_previous (input-referred, per unit of that decision), drift and
    optionally square and cube (x1 step per x1 squared and cubed); chop is read at each level, and a
    step takes the chop read at its end.
    """
    decisions = fit.decision_pattern(steps, seed, input_fs) if pattern is None else np.asarray(pattern, float)
    chops = np.array([(chop_first + k + 1) % 2 for k in range(len(decisions) + 1)], dtype=float)
    levels, previous, before = [start], 0.0, 0.0
    for k, v in enumerate(decisions):
        s = 2 * chops[k + 1] - 1
        half_difference = terms["gain"] * terms["gain_difference"] / 2
        gain = terms["gain"] + s * half_difference
        leak = terms["leak"] + s * terms["leak_difference"] / 2
        drive = (input_fs + terms["offset"] + s * terms["chop_offset"] - v
                 + (terms["previous"] + s * terms["chop_previous"]) * previous + terms["before_previous"] * before)
        # Leave out the product of the gain difference with the decision before the previous, as the fit does
        step = gain * drive - s * half_difference * terms["before_previous"] * before
        bend = terms.get("square", 0.0) * levels[-1] ** 2 + terms.get("cube", 0.0) * levels[-1] ** 3
        levels.append((1 - leak) * levels[-1] + step + bend + terms["drift"] * k)
        previous, before = v, previous
    return np.array(levels), decisions, chops, input_fs


TT_TERMS = {"gain": 0.24904, "gain_difference": 2.85e-3, "leak": 1.5e-3, "leak_difference": -8e-4,
            "offset": -8e-4, "chop_offset": -1.2e-5, "previous": 3e-5, "chop_previous": -3.6e-4,
            "before_previous": -2.7e-4, "drift": 2e-7}


# Fit the first integrator's steps

@pytest.mark.parametrize("gain_difference", [2.85e-3, -1.5e-4, 0.0])
@pytest.mark.parametrize("leak, leak_difference", [(1.5e-3, -8e-4), (-1.2e-2, 3e-4)])
@pytest.mark.parametrize("drift", [0.0, -5e-6])
@pytest.mark.parametrize("square, cube", [(0.0, 0.0), (-4e-4, -2.4e-3)])
def test_step_fit_recovers_both_chop_states(gain_difference, leak, leak_difference, drift, square, cube):
    terms = dict(TT_TERMS, gain_difference=gain_difference, leak=leak, leak_difference=leak_difference, drift=drift,
                 square=square, cube=cube)
    found = fit.fit_steps(*synthetic_run(terms), fitted=fit.STEP_TERMS)
    gain = terms["gain"]
    assert found["gain"] == pytest.approx(gain, rel=1e-9)
    assert found["gain_difference"] == pytest.approx(gain_difference, abs=1e-9)
    assert found["gain_chop_high"] - found["gain_chop_low"] == pytest.approx(gain * gain_difference, abs=1e-9)
    assert found["leak"] == pytest.approx(leak, abs=1e-9)
    assert found["leak_difference"] == pytest.approx(leak_difference, abs=1e-9)
    assert found["leak_chop_high"] == pytest.approx(leak + leak_difference / 2, abs=1e-9)
    assert found["offset_fs"] == pytest.approx(terms["offset"], abs=1e-9)
    assert found["chop_offset_fs"] == pytest.approx(terms["chop_offset"], abs=1e-9)
    assert found["previous_decision_fs"] == pytest.approx(terms["previous"], abs=1e-9)
    assert found["chop_previous_decision_fs"] == pytest.approx(terms["chop_previous"], abs=1e-9)
    assert found["decision_before_previous_fs"] == pytest.approx(terms["before_previous"], abs=1e-9)
    assert found["drift_fs"] == pytest.approx(drift, abs=1e-11)
    assert found["x1_squared"] == pytest.approx(square, abs=1e-9)
    assert found["x1_cubed"] == pytest.approx(cube, abs=1e-9)
    assert found["residual_fs"] < 1e-9


def test_step_fit_refuses_steps_in_step_with_chop():
    # At u = 0 every step is 0.25 FS, and x1 cubed is a fixed mix of x1 and chop x x1
    terms = dict(TT_TERMS, cube=-2.4e-3)
    with pytest.raises(fit.FitError, match="does not separate"):
        fit.fit_steps(*synthetic_run(terms, steps=150, input_fs=0.0), fitted=fit.STEP_TERMS)
    found = fit.fit_steps(*synthetic_run(terms, steps=150, input_fs=0.0))
    # The cube then reads as chop x x1 with the sign of the chop phase
    assert abs(found["leak_difference"] - TT_TERMS["leak_difference"]) > 1e-4


def test_step_fit_gives_standard_errors_of_a_noisy_run():
    # 20 uV of step noise over 46 steps leaves about 3 uV on the chop x decision term.
    levels, decisions, chops, input_fs = synthetic_run(TT_TERMS)
    noise = np.random.default_rng(3).normal(0.0, 20e-6, len(levels) - 1)
    levels = levels + np.concatenate([[0.0], np.cumsum(noise)])
    found = fit.fit_steps(levels, decisions, chops, input_fs, fitted=fit.STEP_TERMS)
    error = found["errors_fs"]["chop_decision"]
    assert 1e-6 < error < 6e-6
    assert abs(found["coefficients_fs"]["chop_decision"] + TT_TERMS["gain"] * TT_TERMS["gain_difference"] / 2) < 4 * error
    assert found["gain_difference_error"] == pytest.approx(2 * error / found["gain"])


@pytest.mark.parametrize("pattern", [[1, -1] * 24, [1, 1, -1, -1] * 12, [1, -1, -1, 1] * 12])
def test_step_fit_refuses_a_short_period(pattern):
    # Alternating decisions make chop x decision a constant, and a period of four makes it the
    # previous decision (or its negative) and the decision before the previous its negative.
    with pytest.raises(fit.FitError, match="does not separate"):
        fit.fit_steps(*synthetic_run(TT_TERMS, pattern=pattern), fitted=fit.STEP_TERMS)


def test_step_fit_needs_enough_steps():
    with pytest.raises(fit.FitError, match="need at least 24"):
        fit.fit_steps(*synthetic_run(TT_TERMS, steps=12), fitted=fit.STEP_TERMS)


def test_step_fit_rejects_reversed_dac():
    levels, decisions, chops, input_fs = synthetic_run(TT_TERMS)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.fit_steps(levels, -decisions, chops, input_fs)


def test_step_fit_needs_one_more_level_than_steps():
    levels, decisions, chops, input_fs = synthetic_run(TT_TERMS)
    with pytest.raises(fit.FitError, match="one more"):
        fit.fit_steps(levels[:-1], decisions, chops[:-1], input_fs)
    with pytest.raises(fit.FitError, match="one more"):
        fit.fit_steps(levels, decisions, chops[:-1], input_fs)


def test_step_fit_refuses_a_step_without_one_decision():
    levels, decisions, chops, input_fs = synthetic_run(TT_TERMS)
    decisions = decisions.copy()
    decisions[17] = 0.0
    with pytest.raises(fit.FitError, match="no decision or both"):
        fit.fit_steps(levels, decisions, chops, input_fs)


def test_step_fit_leaves_out_chop_terms_when_chop_holds():
    terms = dict(TT_TERMS, gain_difference=0.0, leak_difference=0.0, chop_offset=0.0, chop_previous=0.0)
    levels, decisions, _, input_fs = synthetic_run(terms)
    held = np.zeros(len(levels))
    with pytest.raises(fit.FitError, match="does not separate"):
        fit.fit_steps(levels, decisions, held, input_fs)
    found = fit.fit_steps(levels, decisions, held, input_fs, chopped=False)
    assert found["gain_difference"] == 0.0 and found["leak_difference"] == 0.0
    assert found["leak"] == pytest.approx(terms["leak"], abs=1e-9)
    assert found["offset_fs"] == pytest.approx(terms["offset"], abs=1e-9)


def test_step_fit_takes_a_subset_of_the_terms():
    # The design review's eight terms: no chop x previous decision and no decision before the previous
    terms = dict(TT_TERMS, chop_previous=0.0, before_previous=0.0)
    fitted = ("decision", "offset", "drift", "chop", "chop_decision", "x1", "chop_x1", "previous_decision")
    found = fit.fit_steps(*synthetic_run(terms, steps=150, input_fs=0.0), fitted=fitted)
    assert found["gain"] == pytest.approx(terms["gain"], abs=1e-8)
    assert found["gain_difference"] == pytest.approx(terms["gain_difference"], abs=1e-7)
    assert found["leak_difference"] == pytest.approx(terms["leak_difference"], abs=1e-7)
    assert found["coefficients_fs"]["chop_previous_decision"] == 0.0
    assert found["errors_fs"]["decision_before_previous"] == 0.0
    with pytest.raises(fit.FitError, match="no step term"):
        fit.fit_steps(*synthetic_run(terms), fitted=("decision", "chop_x_decision"))


def test_decision_pattern_is_seeded_and_keeps_x1_in_the_band():
    first, again = fit.decision_pattern(48), fit.decision_pattern(48)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, fit.decision_pattern(48, seed=22))
    x1 = np.cumsum(0.25 * (fit.STEP_INPUT_FS - first))
    assert np.max(np.abs(x1)) <= fit.STEP_BAND_FS
    # Neither the alternating pattern nor one of period four
    assert np.any(first[2:] != first[:-2]) and np.any(first[4:] != first[:-4])


def test_pattern_sources_hold_each_decision_and_the_last():
    decisions = np.array([1.0, -1.0, -1.0, 1.0, 1.0])
    text = fit.pattern_sources(decisions)
    decp, decn = text.split("vdecn_pattern")
    assert decp.startswith("vdecp_pattern decp_pattern 0 PWL(")
    # decp rises at decision 0, falls at 1 and rises again at 3, where it holds; decn is its complement
    assert decp.count("+ edge} {vdd}") == 2 and decn.count("+ edge} {vdd}") == 1
    assert "{decision_start + 0*period} 0 {decision_start + 0*period + edge} {vdd}" in decp
    assert "{decision_start + 3*period} 0 {decision_start + 3*period + edge} {vdd})" in decp
    assert "{decision_start + 3*period} {vdd} {decision_start + 3*period + edge} 0)" in decn
    assert "4*period" not in text
    assert fit.pattern_sources(decisions, "force", "clk_period").startswith("vdecp_force decp_force 0 PWL(")


def test_step_deck_takes_the_chop_states_steps(tmp_path):
    # The step deck and its drive hold the macro's instance lines, with the quantizer's decisions cut
    sys.path.insert(0, str(ROOT / "benches"))
    import chop_states
    deck = tmp_path / "model_int1_with_drive.sp"
    deck.write_text(fit.STEP_DECK.read_text() + (ROOT / "benches" / "integrator_drive.spice").read_text())
    print("checking the step deck's blocks against dsm_top")
    chop_states.check_blocks(deck)
    # Both run clk at half the period and read x1 0.2 ns before each clk rise
    text = fit.STEP_DECK.read_text()
    assert re.search(r"^\.param high = \{0\.5\*period\}$", text, re.M)
    assert re.search(r"^\.param clk_low = \{clk_period/2\}$", chop_states.DECK.read_text(), re.M)
    assert "let read_time = start_time + cycle*period - 0.2e-9" in text
    assert "- 0.2e-9" in chop_states.DECK.read_text()
    assert fit.STEP_INPUT_FS != 0.0


def test_settling_error_against_held_value():
    assert fit.settling_error(0.4, 0.2001, 0.2) == pytest.approx(0.0005)
    assert fit.settling_error(0.2, 0.3999, 0.4) == pytest.approx(0.0005)
    with pytest.raises(fit.FitError):
        fit.settling_error(0.2, 0.2, 0.2)


def test_step_log_is_read():
    # The tt run of the step deck on the drawn first integrator of commit 14053a5, at u = 0.1
    figures = fit.fit_integrator((CASES / "model_step_log_random.txt").read_text(), fit.decision_pattern(150, input_fs=0.1))
    assert figures["full_scale_v"] == pytest.approx(FULL_SCALE_CASE, rel=1e-6)
    assert figures["chopping"] is True
    assert figures["gain"] == pytest.approx(0.2518, abs=0.002)
    assert abs(figures["gain_difference"]) < 1e-3
    assert figures["x1_cubed"] < 0.0
    assert figures["steps"] == 148
    assert figures["settling_error"] == pytest.approx(SETTLING_CASE, rel=1e-6)


def test_step_log_at_zero_input_is_refused():
    # The same deck at u = 0 (tt, commit 6472ecc): the cube of x1 follows the chop phase
    text = (CASES / "model_step_log_zero_input.txt").read_text()
    with pytest.raises(fit.FitError, match="does not separate"):
        fit.fit_integrator(text, fit.decision_pattern(150, input_fs=0.0))


def test_step_log_with_other_decisions_fails():
    with pytest.raises(fit.FitError, match="differ from the pattern"):
        fit.fit_integrator((CASES / "model_step_log_random.txt").read_text(), fit.decision_pattern(150, seed=5, input_fs=0.1))


def test_step_log_beyond_the_band_fails():
    text = (CASES / "model_step_log_random.txt").read_text()
    text = re.sub(r"^level_30 = \S+$", "level_30 = -0.7", text, flags=re.M)
    with pytest.raises(fit.FitError, match="outside"):
        fit.fit_integrator(text, fit.decision_pattern(150, input_fs=0.1))


@pytest.mark.parametrize("name, message", [("model_step_log_missing.txt", "decision_17"),
                                           ("model_step_log_garbled.txt", "not a number")])
def test_missing_or_garbled_step_log_fails(name, message):
    with pytest.raises(fit.FitError, match=message):
        fit.fit_integrator((CASES / name).read_text())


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
    (tmp_path / "short.txt").write_text("0 0 0 0 0 0 0 0 0 0 0 0\n" * 10)
    with pytest.raises(bench.BenchError):
        bench.read_agree_samples(tmp_path / "short.txt", 1.8)


def agree_table(rows, chop_every_cycle=True):
    """Return an agree deck's 12 columns on the T/8 grid with chop changing at each clk rise plus 50 ns."""
    times = np.arange(rows) * bench.PERIOD_S / bench.GRID_PER_CYCLE
    cycle = (np.arange(rows) - 4 - 2) // bench.GRID_PER_CYCLE
    chop = 1.8 * (cycle % 2) if chop_every_cycle else np.zeros(rows)
    table = np.zeros((rows, 12))
    table[:, 0::2] = times[:, None]
    table[:, 1], table[:, 3], table[:, 11] = 1.8, 0.1, chop
    return table


def test_agree_samples_give_chop_before_the_first_counted_bit(tmp_path):
    rows = bench.FIRST_SAMPLE + bench.GRID_PER_CYCLE * loop.CYCLES_WINDOW
    table = agree_table(rows)
    np.savetxt(tmp_path / "agree_samples.txt", table)
    _, _, _, _, chops = bench.read_agree_samples(tmp_path / "agree_samples.txt", 1.8)
    expected = (table[bench.FIRST_SAMPLE - 1, 11] > 0.9) * 1
    assert chops[0] == expected and np.all(np.diff(chops) != 0)
    np.savetxt(tmp_path / "held.txt", agree_table(rows, chop_every_cycle=False))
    _, _, _, _, chops = bench.read_agree_samples(tmp_path / "held.txt", 1.8)
    assert not np.any(chops)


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
def test_chop_terms_follow_their_equations(tmp_path):
    parameters = simulate.cell_parameters()
    parameters.int1_leak = 1e-3
    parameters.int1_chop_leak_difference = -8e-4
    parameters.int1_chop_gain_difference = 3e-3
    parameters.int1_chop_offset_v = 2e-3
    parameters.int1_previous_decision_v = 1e-3
    parameters.int1_chop_previous_decision_v = -2e-3
    parameters.int1_decision_before_previous_v = 3e-3
    parameters.int1_x1_squared = -4e-4
    parameters.int1_x1_cubed = -2.4e-3
    bits, states = simulate.run(parameters, tmp_path, 64, dc_fs=0.3, initial=(0.1, -0.2), states=True, chop_initial=1)
    x1, x2, previous, before = 0.1, -0.2, 0.0, 0.0
    for n in range(64):
        s = 1.0 if n % 2 == 0 else -1.0
        x2 += parameters.a2 * x1
        v = 1.0 if parameters.b0 * 0.3 + parameters.k1 * x1 + parameters.k2 * x2 > 0 else -1.0
        gain = parameters.a1 * (1 + s * 1.5e-3)
        x1 = ((1 - 1e-3 + s * 4e-4) * x1 - 4e-4 * x1**2 - 2.4e-3 * x1**3
              + gain * (0.3 + s * 2e-3 + (1e-3 - s * 2e-3) * previous + 3e-3 * before - v))
        previous, before = v, previous
        assert bits[n] == v
        assert states[n] == pytest.approx([x1, x2], abs=1e-8)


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
