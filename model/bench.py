#!/usr/bin/env python3
"""Model, agreement and spectrum benches of the real-number model."""

import argparse
import fcntl
import hashlib
import math
import os
import pickle
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "loop"))
sys.path.insert(0, str(ROOT / "model"))

import coefficients as loop  # noqa: E402
import fit  # noqa: E402
import simulate  # noqa: E402
import spectrum  # noqa: E402

# Records of the model bench: 2^17 cycles with a coherent tone near 1 kHz (bin 26, 1015.6 Hz)
RECORD_CYCLES = 1 << 17
RECORD_SETTLE = 1024
TONE_BIN = 26
DR_LEVEL_DBFS = -60.0
SNDR_LEVEL_DBFS = -6.0

# The dc bench's window: bs at the clk rises 64 to 223 cycles after release, on a grid of T/8
PERIOD_S = 195.3125e-9
GRID_PER_CYCLE = 8
FIRST_SAMPLE = 44 + GRID_PER_CYCLE * loop.CYCLES_SETTLE
AGREE_INPUTS = (-0.5, 0.5)
DC_DECK = ROOT / "benches" / "dc.sp"
DC_FINISHED = "dc: agree samples written"

# Fits shared between the benches of one corner, named by a digest of all that goes into a fit
FIT_STORE = ROOT / "build" / "model_fits"
FIT_SOURCES = ("model/fit.py", "loop/coefficients.py", "benches/*.sp", "benches/*.spice", "cells/*.spice", "trim/codes.spice")

# The transistor record that make record leaves, read by the spectrum bench
RECORD_FILE = ROOT / "build" / "signoff" / "dsm.sim.record" / "spec" / "record" / "tt" / "record.txt"


class BenchError(RuntimeError):
    """A figure that a bench cannot make."""


def seed():
    """Return the noise seed: signoff's sample seed, else 1."""
    value = os.environ.get("SIGNOFF_SEED")
    return int(float(value)) if value else 1


def amplitude(level_dbfs):
    """Return the amplitude in FS of a tone at a level in dBFS (0 dBFS is a full-scale sine)."""
    return 10 ** (level_dbfs / 20.0)


def tone_figures(parameters, directory, level_dbfs, name, noise_seed=1):
    """Run a 2^17-cycle tone record on the model and return its in-band figures."""
    bits = simulate.run(parameters, directory, RECORD_CYCLES, settle_cycles=RECORD_SETTLE,
                        amplitude_fs=amplitude(level_dbfs), tone_cycles=TONE_BIN, seed=noise_seed, name=name)
    return spectrum.in_band(bits[RECORD_SETTLE:], TONE_BIN)


# Fit shared by the benches

def spice_lines(path):
    """Return a SPICE file's lines that take part in a simulation, without its comments."""
    return [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]


def fit_digest(header, netlist):
    """Return a digest of the header, the netlist and every source that a fit reads.

    The header's and the netlist's comments name the bench, so only their other lines count.
    """
    digest = hashlib.sha256()
    for path in (header, netlist):
        digest.update("\n".join(spice_lines(path)).encode())
    for pattern in FIT_SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            digest.update(str(path.relative_to(ROOT)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def shared_fit(directory, header, netlist, temperature):
    """Fit once for every bench of one corner and netlist, and return the parameters and figures.

    The model, agree and spectrum benches of one corner read the same decks, so the first of them
    to start fits, with noise, and the others wait on its lock and read its result. A bench that finds
    no result, because the fit failed, fits again in its own folder and fails the same way.
    """
    key = fit_digest(header, netlist)
    FIT_STORE.mkdir(parents=True, exist_ok=True)
    result = FIT_STORE / f"{key}.pickle"
    with open(FIT_STORE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.is_file():
            with open(result, "rb") as stream:
                stored = pickle.load(stream)
            print(f"progress: reusing fit {key}, made in {stored['directory']}", flush=True)
            return stored["parameters"], stored["figures"]
        print(f"progress: fitting as {key}", flush=True)
        parameters, figures = fit.fit(directory, header, netlist, temperature)

        # Store the result whole, then name it, so that no bench reads half of it
        partial = result.with_suffix(".partial")
        with open(partial, "wb") as stream:
            pickle.dump({"directory": str(directory), "parameters": parameters, "figures": figures}, stream)
        partial.replace(result)
    return parameters, figures


# Model bench

def model_bench():
    """Fit at signoff's corner and print the dynamic range, the peak SNDR and every parameter."""
    directory, header, netlist, temperature = fit.environment()
    print(f"model bench at corner {os.environ.get('SIGNOFF_CORNER')}, {temperature:g} C", flush=True)
    started = time.time()
    parameters, figures = shared_fit(directory, header, netlist, temperature)
    fit.report(parameters, figures)
    print(f"progress: fitted in {time.time() - started:.0f} s, running the records", flush=True)

    # Measure the dynamic range and the peak SNDR
    records = Path(directory) / "records"
    small = tone_figures(parameters, records, DR_LEVEL_DBFS, "dr", seed())
    large = tone_figures(parameters, records, SNDR_LEVEL_DBFS, "sndr", seed())
    print(f"dr_db = {-small['noise_dbfs']:.3f}")
    print(f"dr_floor_dbfs_per_bin = {small['floor_dbfs_per_bin']:.3f}")
    print(f"sndr_db = {large['sndr_db']:.3f}")

    # Show what the noise costs
    quiet = tone_figures(parameters.quiet(), records, DR_LEVEL_DBFS, "dr_quiet")
    print(f"noiseless_dr_db = {-quiet['noise_dbfs']:.3f}")
    estimate = math.sqrt(figures["amplifier_in_band_v"] ** 2 + figures["sampled_in_band_v"] ** 2)
    print(f"noise_in_band_uv = {estimate * 1e6:.4g}")
    print(f"noise_dr_db = {10 * math.log10(0.5 * parameters.full_scale_v**2 / estimate**2):.3f}")
    print(f"progress: done in {time.time() - started:.0f} s")


# Agreement bench

def read_agree_samples(path, supply_v):
    """Return bs as +-1, x1 in volts and the sample times at the counted clk rises of the agree deck,
    x1 and x2 in volts at the clk rise before the first of them, and chop (0 or 1) in the phase 2
    before each counted rise."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no samples written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: garbled samples ({error})") from None
    rises = FIRST_SAMPLE + GRID_PER_CYCLE * (loop.CYCLES_WINDOW - 1)
    if table.shape[1] != 12 or table.shape[0] <= rises:
        raise BenchError(f"{path}: {table.shape} samples, expected 12 columns and more than {rises} rows")
    indices = FIRST_SAMPLE + GRID_PER_CYCLE * np.arange(loop.CYCLES_WINDOW)
    bits = np.where(table[indices, 1] > supply_v / 2, 1, -1)
    x1 = table[indices, 3] - table[indices, 5]
    before = FIRST_SAMPLE - GRID_PER_CYCLE
    start = (table[before, 3] - table[before, 5], table[before, 7] - table[before, 9])

    # Read chop a grid step before each counted rise, at the end of the phase 2 that made the bit
    chops = np.where(table[indices - 1, 11] > supply_v / 2, 1, 0)
    return bits, x1, table[indices, 0], start, chops


def window_decisions(sample_times, first_decision_s, period_s=PERIOD_S):
    """Return the decision index of each sample: the latest decision before it, counted from 0."""
    index = np.floor((np.asarray(sample_times) - first_decision_s) / period_s + 1e-6).astype(int)
    if np.any(index < 0) or np.any(np.diff(index) != 1):
        raise BenchError("the counted samples do not follow one decision each")
    return index


def count_ones(bits):
    """Return the number of +1 bits."""
    values = np.asarray(bits)
    if not np.all(np.isin(values, (-1, 1))):
        raise BenchError("a bit is not +1 or -1")
    return int(np.sum(values == 1))


def mean_delta(ones_transistors, ones_model, window=loop.CYCLES_WINDOW):
    """Return abs(2 (ones on transistors - ones in the model))/window from integer counts.

    Bits count as +-1, so one differing bit moves the mean by 2/window.
    """
    for value in (ones_transistors, ones_model):
        if not isinstance(value, (int, np.integer)) or not 0 <= value <= window:
            raise BenchError(f"a count of ones must be an integer from 0 to {window}, got {value!r}")
    return abs(2 * (int(ones_transistors) - int(ones_model))) / window


def input_name(value):
    """Return a figure suffix for a DC input: minus_half, plus_half."""
    names = {-0.5: "minus_half", 0.5: "plus_half"}
    if value not in names:
        raise BenchError(f"no figure name for an input of {value}")
    return names[value]


def finished_dc_run(value, header, netlist):
    """Return the folder of the dc bench's finished run at this corner and input, else None.

    signoff runs every bench of a configuration under one spec folder, so the dc run of the same
    corner and input lies beside this run's folder. It counts only where its netlist is this one and
    every line of this header stands in its deck, comments aside, and where its log shows the samples
    written.
    """
    corner = os.environ.get("SIGNOFF_CORNER")
    here = os.environ.get("SIGNOFF_DIR")
    if not corner or not here:
        return None
    folder = Path(here).resolve().parent.parent / "dc" / f"{corner}_vin_{value:g}"
    log, deck, cells = folder / "run.log", folder / "run.sp", folder / "cells.spice"
    if not (log.is_file() and deck.is_file() and cells.is_file() and (folder / "agree_samples.txt").is_file()):
        return None
    if DC_FINISHED not in log.read_text(errors="replace"):
        return None
    if spice_lines(cells) != spice_lines(netlist):
        return None
    lines = set(deck.read_text().splitlines())
    if not all(line in lines for line in spice_lines(header)):
        return None
    return folder


def transistor_run(value, folder, header, netlist):
    """Return the log and the samples file of a whole-modulator run at one DC input.

    The dc bench runs the same deck at the same corner and input for the dc rows, so a finished
    run of it is read in place of a second simulation.
    """
    found = finished_dc_run(value, header, netlist)
    if found:
        print(f"agree: reading the transistors from the dc run in {found}", flush=True)
        return (found / "run.log").read_text(errors="replace"), found / "agree_samples.txt"
    print(f"agree: no finished dc run at {value:+g} FS beside this one; running the transistors", flush=True)
    text = fit.prepare_deck(DC_DECK, header, netlist, {".param vin": f".param vin = {value}"})
    output = fit.run_deck(text, folder, "dc")
    return output, folder / "agree_samples.txt"


def agree_bench():
    """Run the transistors and the fitted model at -0.5 and +0.5 FS and print mean_delta.

    The model has no wake-up, so it starts where the transistors start the window: from their x1
    and x2 at the clk rise before the first counted bit, and with their chop state in the phase 2
    that makes that bit. A model run from reset, with chop low in its first cycle, is printed beside
    it as a diagnostic.
    """
    directory, header, netlist, temperature = fit.environment()
    print(f"agree bench at corner {os.environ.get('SIGNOFF_CORNER')}, {temperature:g} C", flush=True)
    parameters, figures = shared_fit(directory, header, netlist, temperature)
    fit.report(parameters, figures)

    # The transistors are noiseless in transient, so the model runs without noise as well.
    parameters = parameters.quiet()
    deltas = []
    for value in AGREE_INPUTS:
        name = input_name(value)
        folder = Path(directory) / name
        folder.mkdir(parents=True, exist_ok=True)

        # Take the transistors from the dc bench's run, or run them
        output, samples = transistor_run(value, folder, header, netlist)
        setup = fit.parse_figures(output, ["supply_v", "vin_fs", "power_uw", "first_latch_s"], name)
        bits, x1, times, start, chops = read_agree_samples(samples, setup["supply_v"])
        decisions = window_decisions(times, setup["first_latch_s"])

        # Run the model over the window from the transistors' state
        # Both then enter the window in the same phase of the bit pattern, so their counts differ
        # only by the end state of x1 and by the model's own errors.
        initial = (start[0] / parameters.full_scale_v, start[1] / parameters.full_scale_v)
        model_bits, states = simulate.run(parameters, folder, loop.CYCLES_WINDOW, dc_fs=setup["vin_fs"],
                                          name="aligned", states=True, initial=initial, chop_initial=int(chops[0]))
        model_bits = model_bits.astype(int)
        model_x1 = states[:, 0] * parameters.full_scale_v

        # Run the model from reset over the same decisions, as a diagnostic
        reset_bits = simulate.run(parameters, folder, int(decisions[-1]) + 1, dc_fs=setup["vin_fs"], name="model")
        reset_window = reset_bits[decisions].astype(int)

        # Compare counts and an analog figure beside them
        ones_transistors, ones_model = count_ones(bits), count_ones(model_bits)
        delta = mean_delta(ones_transistors, ones_model)
        deltas.append(delta)
        ones_reset = count_ones(reset_window)
        print(f"first_decision_{name} = {int(decisions[0])}")
        print(f"chop_first_{name} = {int(chops[0])}")
        # Count the transistors' chop changes, which the model makes at all 159 cycle boundaries
        print(f"chop_changes_{name} = {int(np.sum(np.diff(chops) != 0))}")
        print(f"ones_transistors_{name} = {ones_transistors}")
        print(f"ones_model_{name} = {ones_model}")
        print(f"bits_differing_{name} = {int(np.sum(bits != model_bits))}")
        print(f"ones_model_from_reset_{name} = {ones_reset}")
        print(f"bits_differing_from_reset_{name} = {int(np.sum(bits != reset_window))}")
        print(f"mean_delta_from_reset_{name} = {mean_delta(ones_transistors, ones_reset):.6g}")
        print(f"mean_delta_{name} = {delta:.6g}")
        print(f"x1_mean_transistors_{name}_mv = {1e3 * float(np.mean(x1)):.4g}")
        print(f"x1_mean_model_{name}_mv = {1e3 * float(np.mean(model_x1)):.4g}")
        print(f"x1_rms_transistors_{name}_mv = {1e3 * float(np.sqrt(np.mean(x1**2))):.4g}")
        print(f"x1_rms_model_{name}_mv = {1e3 * float(np.sqrt(np.mean(model_x1**2))):.4g}")
        print(f"power_{name}_uw = {setup['power_uw']:.4g}", flush=True)
    print(f"mean_delta = {max(deltas):.6g}")


# Spectrum against the transistor record

def spectrum_bench(record_path):
    """Run the noiseless fitted model on the record's tone and print both in-band figures."""
    directory, header, netlist, temperature = fit.environment()
    print(f"spectrum bench at corner {os.environ.get('SIGNOFF_CORNER')}, {temperature:g} C", flush=True)
    started = time.time()
    parameters, figures = shared_fit(directory, header, netlist, temperature)
    fit.report(parameters, figures)

    # Run the model on the record's input
    record = {"clock_hz": spectrum.CLOCK_HZ, "osr": spectrum.OSR, "settle_cycles": 300, "cycles": 8192,
              "tone_bin": 3, "amplitude_fs": 0.501187}
    inputs = spectrum.tone_inputs(record)
    bits = simulate.run(parameters.quiet(), Path(directory) / "record", len(inputs) - 300, settle_cycles=300,
                        inputs=inputs, name="record")
    model = spectrum.in_band(bits[300:], 3)
    ideal = spectrum.ideal_sndr_db(record)
    print(f"model_sndr_db = {model['sndr_db']:.3f}")
    print(f"model_floor_dbfs_per_bin = {model['floor_dbfs_per_bin']:.3f}")
    print(f"ideal_sndr_db = {ideal:.3f}")

    # Read the transistor record, if make record has left one
    record_path = Path(record_path)
    if record_path.is_file():
        header_read, transistor_bits, _ = spectrum.read_record(record_path)
        settle = int(header_read["settle_cycles"])
        transistors = spectrum.in_band(transistor_bits[settle:], int(header_read["tone_bin"]), int(header_read["osr"]))
        print(f"transistor_sndr_db = {transistors['sndr_db']:.3f}")
        print(f"transistor_floor_dbfs_per_bin = {transistors['floor_dbfs_per_bin']:.3f}")
        print(f"sndr_difference_db = {model['sndr_db'] - transistors['sndr_db']:.3f}")
        print("transistor_record = 1")
        print(f"transistor record: {record_path}")
    else:
        print(f"no transistor record at {record_path}: run make record first; only the model's figures are printed")
        print("transistor_record = 0")
    print(f"progress: done in {time.time() - started:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("model", help="fit and print the dynamic range and peak SNDR")
    commands.add_parser("agree", help="compare the fitted model with the transistors at +-0.5 FS")
    compare = commands.add_parser("spectrum", help="run the noiseless model on the transistor record's tone")
    compare.add_argument("--record", default=os.environ.get("RECORD", str(RECORD_FILE)))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "model":
            model_bench()
        elif arguments.command == "agree":
            agree_bench()
        else:
            spectrum_bench(arguments.record)
    except (fit.FitError, simulate.ModelError, spectrum.SpectrumError, spectrum.RecordError, BenchError, OSError) as error:
        print(f"{arguments.command} bench error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
