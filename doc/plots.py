#!/usr/bin/env python3
"""Datasheet curves.

Generates the datasheet's PNG curves in doc/ (make datasheet); the PNGs are committed with this
generator, so rerun it rather than editing them.
"""

import argparse
import csv
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "loop"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import simulate  # noqa: E402
import spectrum  # noqa: E402

CONFIG = "signoff/dsm.toml"
CURVES_CONFIG = "doc/curves.toml"
VALUES = ROOT / "build" / "signoff" / "dsm" / "spec" / "values.csv"
OUTPUT = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
CODES_FILE = ROOT / "trim" / "codes.spice"
IQ_DECK = ROOT / "benches" / "iq.sp"

# The model bench's records: 2^17 cycles of a tone in bin 26 after 1024 settling cycles
RECORD_CYCLES = 1 << 17
RECORD_SETTLE = 1024
TONE_BIN = 26
LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -2, -1, 0)
SPECIFICATION_DR_DB = 90.0
SETTLING_LIMIT_PCT = 0.05
TRIM_WINDOW_PCT = 10.0
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
DPI = 100


class CurveError(RuntimeError):
    """A run or a file that a curve cannot be drawn from."""


def log(text):
    print(text, flush=True)


def pyplot():
    """Return matplotlib's pyplot on a file-only backend."""
    # Import it here, so that the tests of the readers below run without matplotlib.
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


# Read the sign-off figures

def read_values(paths):
    """Return {(row, where): value} from one or more values.csv files; each must exist."""
    values = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise CurveError(f"{path}: no sign-off figures; run 'signoff run {CONFIG}' first or name a values "
                             "file with VALUES=path")
        with path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows or not {"row", "where", "value"} <= set(rows[0]):
            raise CurveError(f"{path}: not a values table (columns row, where, value)")
        for row in rows:
            try:
                values[(row["row"], row["where"])] = float(row["value"])
            except ValueError:
                raise CurveError(f"{path}: {row['row']} at {row['where']} is not a number: {row['value']!r}") from None
    return values


def place(where):
    """Return the corner and {name: value} of a values table's place, such as 'ss temp=0 vdd=1.62'."""
    words = where.split()
    settings = {}
    for word in words[1:]:
        key, _, value = word.partition("=")
        try:
            settings[key] = float(value)
        except ValueError:
            settings[key] = value
    return words[0] if words else "", settings


def pick_value(values, row, corner, **conditions):
    """Return the one figure of a row at a corner whose place also holds the conditions."""
    found = []
    for (name, where), value in values.items():
        at, settings = place(where)
        if name == row and at == corner and all(settings.get(key) == value for key, value in conditions.items()):
            found.append(value)
    if len(found) != 1:
        wanted = " ".join(f"{key}={value:g}" for key, value in conditions.items())
        raise CurveError(f"values: {len(found)} figures of {row} at {corner} {wanted}, expected one")
    return found[0]


# Run signoff benches

def run_signoff(arguments, folder, description):
    """Run signoff sim into folder and return its output; raise CurveError if it fails."""
    command = ["signoff", "sim", *arguments, "--out", str(folder)]
    log(f"running {description}: {' '.join(command)}")
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "datasheet.log").write_text(output)
    # signoff sim exits 1 when a row it prints is missed, such as dynamic_range; the figures that the
    # curves read must still be in the run's logs, and their readers fail if they are not.
    if result.returncode not in (0, 1):
        raise CurveError(f"{description} failed (exit {result.returncode}): {output.strip()[-600:]}")
    if result.returncode == 1:
        log("  signoff sim exit 1, a printed row is missed: " + "; ".join(
            line for line in output.splitlines() if line.startswith("row ") and " missed" in line))
    log(f"  done in {time.time() - started:.0f} s")
    return output


def parse_log(path, names):
    """Return the named 'name = number' figures of a log; each must appear and be finite."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no log")
    try:
        return fit.parse_figures(path.read_text(), names, source=str(path))
    except fit.FitError as error:
        raise CurveError(str(error)) from None


# Model curves

MODEL_FIGURES = ("int1_leak_ppm", "int1_settling_error_pct", "int1_offset_mv", "comparator_offset_mv",
                 "sum_gain_v_per_fs", "full_scale_v", "ktc_noise_uv", "amplifier_noise_uv", "dr_db", "sndr_db",
                 "noiseless_dr_db", "int1_pole", "amplifier_in_band_uv", "sampled_in_band_uv",
                 "int1_chop_leak_difference_ppm", "int1_chop_gain_difference_pct", "int1_chop_offset_uv",
                 "int1_previous_decision_uv", "int1_chop_previous_decision_uv", "int1_decision_before_previous_uv")


def model_parameters(figures):
    """Return the model's parameters from the figures that the model bench printed."""
    parameters = simulate.cell_parameters()
    parameters.full_scale_v = figures["full_scale_v"]
    parameters.int1_leak = figures["int1_leak_ppm"] * 1e-6
    parameters.int1_settling_error = figures["int1_settling_error_pct"] * 1e-2
    parameters.int1_offset_v = figures["int1_offset_mv"] * 1e-3
    parameters.int1_chop_leak_difference = figures["int1_chop_leak_difference_ppm"] * 1e-6
    parameters.int1_chop_gain_difference = figures["int1_chop_gain_difference_pct"] * 1e-2
    parameters.int1_chop_offset_v = figures["int1_chop_offset_uv"] * 1e-6
    parameters.int1_previous_decision_v = figures["int1_previous_decision_uv"] * 1e-6
    parameters.int1_chop_previous_decision_v = figures["int1_chop_previous_decision_uv"] * 1e-6
    parameters.int1_decision_before_previous_v = figures["int1_decision_before_previous_uv"] * 1e-6
    parameters.comparator_offset_v = figures["comparator_offset_mv"] * 1e-3
    parameters.sum_gain = figures["sum_gain_v_per_fs"]
    parameters.ktc_noise_v = figures["ktc_noise_uv"] * 1e-6
    parameters.amplifier_noise_v = figures["amplifier_noise_uv"] * 1e-6
    return parameters


def tone_record(parameters, folder, level_dbfs, name):
    """Run one model record of the model bench's tone at a level and return its bits."""
    return simulate.run(parameters, folder, RECORD_CYCLES, settle_cycles=RECORD_SETTLE,
                        amplitude_fs=10 ** (level_dbfs / 20.0), tone_cycles=TONE_BIN, seed=1, name=name)


def draw_spectrum(bits, figures, path):
    """Draw the model's spectrum at -6 dBFS from the model bench's own record."""
    plt = pyplot()
    record = bits[RECORD_SETTLE:]
    power = spectrum.spectrum(record)
    frequency = np.arange(len(power)) * spectrum.CLOCK_HZ / len(record)
    inside = spectrum.in_band(record, TONE_BIN)
    shown = slice(spectrum.DC_BINS, None)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogx(frequency[shown], 10 * np.log10(np.maximum(power[shown], 1e-30)), lw=0.4, color="tab:blue")
    axes.axvline(spectrum.CLOCK_HZ / (2 * spectrum.OSR), color="0.4", ls="--", lw=0.8)
    axes.text(spectrum.CLOCK_HZ / (2 * spectrum.OSR) * 1.1, -20, "10 kHz", color="0.3", fontsize=8)
    axes.set_xlim(frequency[spectrum.DC_BINS], spectrum.CLOCK_HZ / 2)
    axes.set_ylim(-180, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS a bin)")
    axes.set_title(f"Model at tt, -6 dBFS at {TONE_BIN * spectrum.CLOCK_HZ / RECORD_CYCLES:.1f} Hz: "
                   f"SNDR {inside['sndr_db']:.1f} dB in 10 kHz", fontsize=9)
    axes.grid(True, which="both", lw=0.3, alpha=0.5)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return inside


def draw_sndr(levels, sndr, figures, signoff, path):
    """Draw SNDR against input level with the dynamic-range line of the specification."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(levels, sndr, "o-", ms=3, color="tab:blue", label="model at tt, this run")
    span = np.array([-100.0, 0.0])
    axes.plot(span, span + SPECIFICATION_DR_DB, "--", color="0.5", lw=0.8,
              label=f"dynamic range {SPECIFICATION_DR_DB:.0f} dB (specification)")
    axes.plot([-60.0, -6.0], [signoff["dynamic_range"] - 60.0, signoff["sndr_peak"]], "x", color="tab:red",
              ms=7, label="values.csv at tt (dr_db - 60 dB, sndr_db)")
    axes.set_xlim(-90, 2)
    axes.set_ylim(-20, 100)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR in 10 kHz (dB)")
    axes.set_title(f"Model at tt, tone at 1015.6 Hz: dr_db {figures['dr_db']:.1f} dB", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, lw=0.3, alpha=0.5)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def model_curves(output, signoff, reuse):
    """Fit the model at tt through its bench, then draw its spectrum and SNDR against level."""
    folder = output / "model"
    if not reuse:
        run_signoff([CONFIG, "model", "--corner", "tt", "--samples", "0"], folder, "the model bench at tt")
    run = folder / "spec" / "model" / "tt"
    figures = parse_log(run / "command.log", MODEL_FIGURES)
    parameters = model_parameters(figures)
    log(f"model at tt: pole {figures['int1_pole']:.5g}, dr_db {figures['dr_db']:.2f} dB, "
        f"sndr_db {figures['sndr_db']:.2f} dB")

    # Draw the spectrum from the bench's own -6 dBFS record
    bench_bits = simulate.read_bits(run / "records" / "sndr_bits.txt", RECORD_SETTLE + RECORD_CYCLES)
    inside = draw_spectrum(bench_bits, figures, DOC / "model_spectrum.png")
    log(f"wrote doc/model_spectrum.png: SNDR {inside['sndr_db']:.2f} dB, floor "
        f"{inside['floor_dbfs_per_bin']:.1f} dBFS a bin")

    # Check the parameters read back from the bench's log against its record
    # The bench prints four significant digits, so the rerun may differ from its record by a few bits.
    records = output / "levels"
    check = tone_record(parameters, records, -6.0, "check")
    differ = int(np.sum(check != bench_bits))
    rerun = spectrum.in_band(check[RECORD_SETTLE:], TONE_BIN)["sndr_db"]
    log(f"model rerun at -6 dBFS from the printed parameters: {rerun:.2f} dB against the bench's "
        f"{figures['sndr_db']:.2f} dB, {differ} of {len(check)} bits differ")
    if abs(rerun - figures["sndr_db"]) > 1.0:
        raise CurveError("the parameters read from the model bench do not repeat its -6 dBFS record within 1 dB")

    # Sweep the input level
    sndr = []
    for level in LEVELS_DBFS:
        bits = check if level == -6 else tone_record(parameters, records, level, f"level_{-level}")
        sndr.append(spectrum.in_band(bits[RECORD_SETTLE:], TONE_BIN)["sndr_db"])
        log(f"  {level:4d} dBFS: SNDR {sndr[-1]:6.2f} dB")
    draw_sndr(LEVELS_DBFS, sndr, figures, signoff, DOC / "model_sndr.png")
    log("wrote doc/model_sndr.png")
    return figures, dict(zip(LEVELS_DBFS, sndr))


# Quiescent current against trim code

def table_codes(path=CODES_FILE):
    """Return {corner: code} from the comment lines of the trim code table."""
    codes = {}
    for found in re.finditer(r"process_id \d+ \((\w+)\): code (\d+)", Path(path).read_text()):
        codes[found.group(1)] = int(found.group(2))
    missing = [corner for corner in CORNERS if corner not in codes]
    if missing:
        raise CurveError(f"{path}: no code for {', '.join(missing)}")
    return codes


def deck_target(path=IQ_DECK):
    """Return the trim target in uA from the reading deck."""
    found = re.search(r"^\.param\s+target_ua\s*=\s*([0-9.]+)\s*$", Path(path).read_text(), re.M)
    if not found:
        raise CurveError(f"{path}: no '.param target_ua = number' line")
    return float(found.group(1))


def read_iq(folder):
    """Return {corner: {code: uA}} from the iq runs' logs."""
    table = {}
    logs = sorted((folder / "spec" / "iq").glob("*/run.log"))
    if not logs:
        raise CurveError(f"{folder}: no iq run logs")
    for path in logs:
        name = path.parent.name
        found = re.search(r"trim_code_([0-9.]+)", name)
        corner = name.split("_")[0]
        if not found or corner not in CORNERS:
            raise CurveError(f"{path}: cannot tell the corner and code from the folder name")
        reading = parse_log(path, ["idd_ua"])["idd_ua"]
        table.setdefault(corner, {})[int(float(found.group(1)))] = reading
    return table


def iq_curve(output, signoff, codes, reuse, jobs):
    """Read the quiescent current at each code at 27 C and 1.8 V, per corner, and draw it."""
    plt = pyplot()
    folder = output / "iq"
    if not reuse:
        run_signoff([CONFIG, "iq", "--corner", ",".join(CORNERS), "--samples", "0", "-j", str(jobs),
                     "--at", "vdd=1.8", "--at", "temp=27", "--at", "trim_code=" + ",".join(map(str, codes))],
                    folder, f"the iq bench at codes {','.join(map(str, codes))}")
    table = read_iq(folder)
    target = deck_target()
    picked = table_codes()
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.axhspan(target * (1 - TRIM_WINDOW_PCT / 100), target * (1 + TRIM_WINDOW_PCT / 100), color="0.9",
                 label=f"target {target:g} µA ± {TRIM_WINDOW_PCT:g}%")
    for corner in CORNERS:
        readings = table.get(corner, {})
        if len(readings) != len(codes):
            raise CurveError(f"iq: {len(readings)} readings at {corner}, expected {len(codes)}")
        axes.plot(sorted(readings), [readings[code] for code in sorted(readings)], "o-", ms=3,
                  color=COLOURS[corner], label=f"{corner}, this run")
        trimmed = target * (1 + pick_value(signoff, "iq_trimmed", corner) / 100)
        axes.plot([picked[corner]], [trimmed], "x", ms=8, color=COLOURS[corner])
        log(f"  {corner}: " + ", ".join(f"code {code} {readings[code]:.2f} uA" for code in sorted(readings)))
    axes.plot([], [], "x", color="0.3", label="trimmed, values.csv")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Quiescent supply current (µA)")
    axes.set_title("clk held low, 27 C, 1.8 V, schematic", fontsize=9)
    axes.set_xticks(range(0, 16))
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, lw=0.3, alpha=0.5)
    figure.tight_layout()
    figure.savefig(DOC / "iq_trim.png", dpi=DPI)
    plt.close(figure)
    log("wrote doc/iq_trim.png")
    return table


# First-integrator settling

def settling_curve(output, signoff, reuse):
    """Run the settling trace deck at ss, 0 C and draw x1's error in the held integrating phase."""
    plt = pyplot()
    folder = output / "settle"
    if not reuse:
        run_signoff([CURVES_CONFIG, "settle_trace", "--corner", "ss", "--samples", "0", "--at", "temp=0"],
                    folder, "the settling trace at ss, 0 C")
    runs = sorted((folder / "spec" / "settle_trace").glob("*"))
    if len(runs) != 1:
        raise CurveError(f"{folder}: {len(runs)} settling trace runs, expected one")
    figures = parse_log(runs[0] / "run.log", ["step_time_s", "end_time_s", "x1_begin", "x1_end", "x1_final",
                                              "error_pct"])
    trace = runs[0] / "settle_trace.txt"
    if not trace.is_file():
        raise CurveError(f"{trace}: no trace written")
    data = np.loadtxt(trace, ndmin=2)
    time_s, x1 = data[:, 0], data[:, 1]
    step = figures["x1_final"] - figures["x1_begin"]
    held = (time_s >= figures["step_time_s"]) & (time_s <= figures["end_time_s"])
    error_pct = 100 * np.abs(x1[held] - figures["x1_final"]) / abs(step)
    since_ns = (time_s[held] - figures["step_time_s"]) * 1e9
    signoff_pct = pick_value(signoff, "settling", "ss", temp=0.0)

    # Fit the settling time constant between 1% and 0.1% of the step
    tail = (error_pct < 1.0) & (error_pct > 0.1)
    if np.sum(tail) < 5:
        raise CurveError("the settling trace has fewer than 5 points between 1% and 0.1% of the step")
    slope = np.polyfit(since_ns[tail], np.log(error_pct[tail]), 1)[0]
    tau_ns = -1.0 / slope
    log(f"settling time constant between 1% and 0.1%: {tau_ns:.2f} ns")

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogy(since_ns, np.maximum(error_pct, 1e-5), color="tab:blue", lw=0.9,
                  label=f"x1 error, this run ({figures['error_pct']:.4f}% at the phase end, τ {tau_ns:.1f} ns)")
    axes.axhline(SETTLING_LIMIT_PCT, color="tab:red", ls="--", lw=0.8, label="limit 0.05% (specification)")
    axes.plot([since_ns[-1]], [signoff_pct], "x", color="tab:red", ms=8,
              label=f"values.csv, {signoff_pct:.4f}%")
    axes.set_xlabel("Time from the clk fall (ns)")
    axes.set_ylabel("|x1 - final| / step (%)")
    axes.set_ylim(1e-4, 200)
    axes.set_title(f"First integrator, ss, 1.62 V, 0 C, {abs(step) * 1e3:.0f} mV step, schematic", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(True, which="both", lw=0.3, alpha=0.5)
    figure.tight_layout()
    figure.savefig(DOC / "int1_settling.png", dpi=DPI)
    plt.close(figure)
    log(f"wrote doc/int1_settling.png: {figures['error_pct']:.4f}% at the phase end, values.csv "
        f"{signoff_pct:.4f}%")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves into doc/.")
    parser.add_argument("--values", default=str(VALUES),
                        help="sign-off values.csv, or several separated by commas")
    parser.add_argument("--codes", default="0,4,8,12,15", help="trim codes of the quiescent-current curve")
    parser.add_argument("--jobs", type=int, default=2, help="cores for the iq runs")
    parser.add_argument("--output", default=str(OUTPUT), help="folder of the runs")
    parser.add_argument("--reuse", action="store_true", help="draw from the runs already in the output folder")
    arguments = parser.parse_args(argv)
    started = time.time()
    try:
        codes = sorted({int(code) for code in arguments.codes.split(",")})
        if not codes or codes[0] < 0 or codes[-1] > 15:
            raise CurveError(f"trim codes must lie from 0 to 15, got {arguments.codes}")

        # Read the sign-off figures before any run
        signoff = read_values(arguments.values.split(","))
        marks = {"dynamic_range": pick_value(signoff, "dynamic_range", "tt"),
                 "sndr_peak": pick_value(signoff, "sndr_peak", "tt")}
        for corner in CORNERS:
            pick_value(signoff, "iq_trimmed", corner)
        pick_value(signoff, "settling", "ss", temp=0.0)
        log(f"sign-off figures from {arguments.values}")

        output = Path(arguments.output)
        model_curves(output, marks, arguments.reuse)
        iq_curve(output, signoff, codes, arguments.reuse, arguments.jobs)
        settling_curve(output, signoff, arguments.reuse)
        for name in ("model_spectrum", "model_sndr", "iq_trim", "int1_settling"):
            log(f"doc/{name}.png: {(DOC / (name + '.png')).stat().st_size / 1024:.0f} kB")
    except (CurveError, simulate.ModelError, spectrum.SpectrumError, OSError, ValueError) as error:
        print(f"datasheet error: {error}", file=sys.stderr)
        return 1
    log(f"datasheet curves done in {(time.time() - started) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
