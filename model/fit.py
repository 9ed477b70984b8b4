#!/usr/bin/env python3
"""Model parameters fitted from block simulations."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "loop"))
sys.path.insert(0, str(ROOT / "model"))

import coefficients as loop  # noqa: E402
from simulate import cell_parameters  # noqa: E402

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 5.12e6
OSR = 256
BAND_HZ = CLOCK_HZ / (2 * OSR)
# The spectra drop two bins of DC in a 2^17-cycle record, so in-band noise counts from there.
RECORD_CYCLES = 1 << 17
BAND_LOW_HZ = 2 * CLOCK_HZ / RECORD_CYCLES

STEP_DECK = ROOT / "benches" / "model_int1.sp"
# The step deck runs once, 48 pseudo-random decisions with x1 kept within +-0.5 FS. CI fits the model at
# three corners, and the model bench takes about 14 CPU-minutes at tt and ss. On the first 48 steps
# of 150-step runs of the extracted drawing, chop x previous decision read to 2.7 uV at tt and 18 uV at
# ss (2.6 and 19 on all 150) and chop x x1 to 39 and 190 uV/V (12 and 79). The input of 0.01 FS moves
# the levels of x1 by 0.0025 FS a step against the lattice of 0.25 FS steps, so that they do not repeat
# with the chop phase and the fit can tell x1 cubed from chop x x1. Keep it small: x1 drifts in
# proportion to it, and at 0.1 FS the ss run's x1 drifted by 2.8 mFS a step and left the band.
STEP_CYCLES = 48
STEP_SEED = 21
STEP_INPUT_FS = 0.01
STEP_BAND_FS = 0.5
# A level of x1 beyond the band by more than this stops the fit: the steps left the range they model.
STEP_BAND_MARGIN_FS = 0.1
NOISE_DECK = ROOT / "benches" / "model_noise.sp"
COMPARATOR_DECK = ROOT / "benches" / "quant_offset.sp"
CELLS = ("dsm_bias", "dsm_clkgen", "dsm_int1", "dsm_int2", "dsm_ffsum", "dsm_quant")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MIM_LINE = re.compile(r"^(x\S+)\s.*sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)", re.I)
CAPACITOR_LINE = re.compile(r"^(c\S+)\s+(\S+)\s+(\S+)\s+([0-9.]+)([fp])", re.I)


class FitError(RuntimeError):
    """A block simulation that failed or a reading that the fit cannot use."""


# Run block decks through signoff's header and netlist

def prepare_deck(path, header, netlist, substitutions=None):
    """Return a deck's text with signoff's header and cells in place of its own cell includes.

    Includes of the listed leaf cells are dropped, since the netlist holds them. Other relative
    includes are made absolute, because the deck runs in the run folder. A substitution replaces
    a line of the deck that starts with its key.
    """
    lines = Path(path).read_text().splitlines()
    title, body = lines[0], []
    for line in lines[1:]:
        found = re.match(r"^\.include\s+(\S+)", line, re.I)
        if found:
            target = found.group(1).strip("\"'")
            if target in {f"cells/{cell}.spice" for cell in CELLS}:
                continue
            line = f".include {ROOT / target}"
        for key, value in (substitutions or {}).items():
            if line.startswith(key):
                line = value
        body.append(line)
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


def run_deck(text, directory, name, log=print):
    """Run one deck in ngspice and return its output; raise FitError on any failure."""
    deck = Path(directory).resolve() / f"{name}.sp"
    deck.write_text(text)
    log(f"fit: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=directory)
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    if result.returncode != 0:
        raise FitError(f"ngspice failed on {name} (exit {result.returncode}); see {deck.with_suffix('.log')}")
    errors = [line for line in output.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise FitError(f"ngspice reported '{errors[0].strip()}' on {name}; see {deck.with_suffix('.log')}")
    return output


def parse_figures(text, names, source="log"):
    """Return the named 'name = number' figures of a log; each must appear and be finite."""
    figures = {}
    for match in filter(None, map(FIGURE.match, text.splitlines())):
        if match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"{source}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"{source}: no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise FitError(f"{source}: {', '.join(bad)} not finite")
    return figures


# Fit the first integrator's steps

# The terms of each step's least-squares fit, in the order of the design matrix's columns
# The two earlier decisions' terms are the amplifiers' memory, since an amplifier takes the same side
# again two cycles on: without them the tt run's residual was 96 uV a step, with them 36 uV.
LINEAR_TERMS = ("decision", "offset", "drift", "chop", "chop_decision", "x1", "chop_x1", "previous_decision",
                "chop_previous_decision", "decision_before_previous")
# The square and cube of x1 are the integrator's bend over its output range. Fit them with the others:
# the cube reads as chop x x1 wherever the levels of x1 follow the chop phase.
STEP_TERMS = LINEAR_TERMS + ("x1_squared", "x1_cubed")
# A pattern whose columns, each scaled to unit length, have a larger condition number than this
# cannot tell the terms apart to a few uV; the tt run's is about 6. The same run at u = 0 reads 209,
# with chop x x1 sixteen times less certain.
STEP_CONDITION_LIMIT = 50
# The unit of each printed step term that is not in uV of x1, and the power of x1 it multiplies
STEP_UNITS = {"drift": "uv_per_cycle", "x1": "uv_per_v", "chop_x1": "uv_per_v", "x1_squared": "uv_per_v2",
              "x1_cubed": "uv_per_v3"}
STEP_POWERS = {"x1": 1, "chop_x1": 1, "x1_squared": 2, "x1_cubed": 3}


def decision_pattern(cycles, seed=STEP_SEED, input_fs=STEP_INPUT_FS, gain=0.25, band_fs=STEP_BAND_FS):
    """Return one +-1 decision a cycle: a seeded random bit, turned round where x1 would leave the band.

    x1 is followed from 0 with the nominal step gain, which is near enough to keep the transistors'
    x1 within the band give or take a step's error.
    """
    generator = np.random.default_rng(seed)
    x1, decisions = 0.0, []
    for bit in generator.integers(0, 2, cycles):
        decision = 1.0 if bit else -1.0
        if abs(x1 + gain * (input_fs - decision)) > band_fs:
            decision = -decision
        x1 += gain * (input_fs - decision)
        decisions.append(decision)
    return np.array(decisions)


def pattern_sources(decisions, name="pattern", period="period"):
    """Return the deck lines of vdecp_NAME and vdecn_NAME for a +-1 decision pattern.

    Both are low until decision_start; from there decp is high for +1 and decn for -1, as the
    quantizer holds them, each change starting at decision_start plus its cycle's periods and taking
    edge, and the last one holds. period names the deck's clock period parameter.
    """
    lines = []
    for net, sign in (("decp", 1.0), ("decn", -1.0)):
        points, level = ["0 0"], "0"
        for k, decision in enumerate(decisions):
            wanted = "{vdd}" if decision == sign else "0"
            if wanted != level:
                start = f"decision_start + {k}*{period}"
                points.append(f"{{{start}}} {level} {{{start} + edge}} {wanted}")
                level = wanted
        body = "\n".join(f"+ {point}" for point in points)
        lines.append(f"v{net}_{name} {net}_{name} 0 PWL(\n{body})")
    return "\n".join(lines)


def step_design(levels, decisions, chops):
    """Return the design matrix and the x1 steps of one run, a row for each step after the second.

    chops holds chop at each level's reading; a step's chop is the one read at its end, since chop
    changes in phase 1 and holds through the phase 2 that makes the step. The first two steps lack
    the earlier decisions and are left out.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    chops = np.asarray(chops, dtype=float)
    if len(levels) != len(decisions) + 1 or len(chops) != len(levels):
        raise FitError(f"{len(levels)} levels and {len(chops)} chop readings for {len(decisions)} steps: "
                       "need one more of each than steps")
    if not np.all(np.isin(decisions, (-1.0, 1.0))):
        raise FitError("a step has no decision or both: each cycle needs exactly one of decp and decn")
    if not np.all(np.isin(chops, (0.0, 1.0))):
        raise FitError("a chop reading is not 0 or 1")
    sign = 2.0 * chops[1:] - 1.0
    rows = []
    for k in range(2, len(decisions)):
        v, s, x1, previous = decisions[k], sign[k], levels[k], decisions[k - 1]
        rows.append([v, 1.0, k, s, s * v, x1, s * x1, previous, s * previous, decisions[k - 2], x1**2, x1**3])
    return np.array(rows), np.diff(levels)[2:]


def fit_steps(levels, decisions, chops, input_fs, chopped=True, fitted=LINEAR_TERMS):
    """Fit each step of x1 by least squares and return the first integrator in each chop state.

    The step law is x1(k+1) - x1(k) = -(leak + s dleak/2) x1(k) + (gain + s dgain/2) (input + offset
    + s chop_offset + (p + s p_chop) v(k-1) + p2 v(k-2) - v(k)) + q x1(k)^2 + c x1(k)^3 + drift k, with
    s = +1 while chop is high and -1 while it is low, v the decision and everything in FS. q and c are
    the integrator's bend over its range; at u = 0 every step is 0.25 FS, x1 cubed is then chop x x1
    and x1 itself in a fixed mix, and the condition check refuses the run. The gain difference acts on the
    input and the DAC alike, since both reach Ci1 as charge of Cs1. The fit solves for the
    coefficients of the columns of STEP_TERMS and turns them into these parameters; p2's product with
    dgain is left out. A pattern that repeats every two or four cycles ties the decision's chop term
    to the offset or to an earlier decision, and the rank and condition checks refuse it. Without
    chopped, chop is held and its chop terms are left out and read as zero. fitted names the columns to
    fit, a subset of STEP_TERMS in any order; the others are left out and read as zero. The ten linear
    terms are the default, which the chop-states bench fits at u = 0; the step deck fits all of STEP_TERMS.
    """
    unknown = sorted(set(fitted) - set(STEP_TERMS))
    if unknown:
        raise FitError(f"no step term {', '.join(unknown)}")
    design, steps = step_design(levels, decisions, chops)
    used = [index for index, term in enumerate(STEP_TERMS)
            if term in fitted and (chopped or not term.startswith("chop"))]
    design = design[:, used]
    rows, terms = design.shape
    if rows < 2 * terms:
        raise FitError(f"{rows} steps for {terms} terms: need at least {2 * terms}")
    solution, _, rank, _ = np.linalg.lstsq(design, steps, rcond=None)
    scaled = design / np.linalg.norm(design, axis=0)
    condition = np.linalg.cond(scaled)
    if rank < terms or not condition < STEP_CONDITION_LIMIT:
        names = [STEP_TERMS[index] for index in used]
        raise FitError(f"the decision pattern does not separate {', '.join(names)} "
                       f"(rank {rank} of {terms}, condition {condition:.3g})")

    # Take the standard errors from the residual
    residual = steps - design @ solution
    variance = float(residual @ residual) / (rows - terms)
    errors = np.sqrt(np.diag(variance * np.linalg.inv(design.T @ design)))
    coefficient, error = dict.fromkeys(STEP_TERMS, 0.0), dict.fromkeys(STEP_TERMS, 0.0)
    for index, value, spread in zip(used, solution, errors):
        coefficient[STEP_TERMS[index]], error[STEP_TERMS[index]] = float(value), float(spread)

    # Turn the coefficients into gains, leaks and offsets
    gain, gain_half_difference = -coefficient["decision"], -coefficient["chop_decision"]
    if gain <= 0.0:
        raise FitError(f"step gain {gain:.4g} is not positive: the steps do not follow the DAC")
    # Split each pair of columns, mean and chop, into its two terms
    # The offset and chop columns hold gain (input + offset) + dgain/2 chop_offset and
    # dgain/2 (input + offset) + gain chop_offset, and the previous decision's pair likewise.
    determinant = gain**2 - gain_half_difference**2

    def split(mean, chopped_part):
        return ((gain * mean - gain_half_difference * chopped_part) / determinant,
                (gain * chopped_part - gain_half_difference * mean) / determinant)

    drive, chop_offset = split(coefficient["offset"], coefficient["chop"])
    previous, chop_previous = split(coefficient["previous_decision"], coefficient["chop_previous_decision"])
    leak, leak_half_difference = -coefficient["x1"], -coefficient["chop_x1"]
    return {
        "gain": gain,
        "gain_chop_high": gain + gain_half_difference,
        "gain_chop_low": gain - gain_half_difference,
        "gain_difference": 2 * gain_half_difference / gain,
        "gain_difference_error": 2 * error["chop_decision"] / gain,
        "leak": leak,
        "leak_chop_high": leak + leak_half_difference,
        "leak_chop_low": leak - leak_half_difference,
        "leak_difference": 2 * leak_half_difference,
        "offset_fs": drive - input_fs,
        "chop_offset_fs": chop_offset,
        "previous_decision_fs": previous,
        "chop_previous_decision_fs": chop_previous,
        "decision_before_previous_fs": coefficient["decision_before_previous"] / gain,
        "drift_fs": coefficient["drift"],
        "x1_squared": coefficient["x1_squared"],
        "x1_cubed": coefficient["x1_cubed"],
        "coefficients_fs": coefficient,
        "errors_fs": error,
        "residual_fs": math.sqrt(float(residual @ residual) / rows),
        "condition": float(condition),
        "steps": rows,
    }


def settling_error(begin, end, final):
    """Return the part of a step left at the phase end against the held final value."""
    step = final - begin
    if step == 0.0:
        raise FitError("the held step is zero")
    return abs(end - final) / abs(step)


def read_steps(output, source="model_int1"):
    """Return the levels, decisions and chop readings of a step run in FS, its input in FS, its
    settling error and its full scale."""
    count = int(parse_figures(output, ["steps"], source)["steps"])
    levels = [f"level_{k}" for k in range(count + 1)]
    chops = [f"chop_{k}" for k in range(count + 1)]
    decisions = [f"decision_{k}" for k in range(count)]
    figures = parse_figures(output, levels + chops + decisions + ["x1_begin", "x1_end", "x1_final", "input_v",
                                                                  "reference_v"], source)
    full_scale = figures["reference_v"]
    if not full_scale > 0.0:
        raise FitError(f"{source}: full scale of {full_scale} V")
    return {
        "levels": np.array([figures[name] for name in levels]) / full_scale,
        "decisions": np.array([figures[name] for name in decisions]),
        "chops": np.array([figures[name] for name in chops]),
        "input_fs": figures["input_v"] / full_scale,
        "settling_error": settling_error(figures["x1_begin"], figures["x1_end"], figures["x1_final"]),
        "full_scale_v": full_scale,
    }


def fit_integrator(output, pattern=None):
    """Return the fitted first integrator of a step run's output.

    With pattern, the decisions that the deck read must be those that the fit gave it.
    """
    run = read_steps(output)
    if pattern is not None and not np.array_equal(run["decisions"], np.asarray(pattern, dtype=float)):
        differ = int(np.sum(run["decisions"] != np.asarray(pattern, dtype=float)))
        raise FitError(f"model_int1: {differ} of {len(pattern)} decisions differ from the pattern given")
    peak = float(np.max(np.abs(run["levels"])))
    if peak > STEP_BAND_FS + STEP_BAND_MARGIN_FS:
        raise FitError(f"model_int1: x1 reached {peak:.3f} FS, outside +-{STEP_BAND_FS + STEP_BAND_MARGIN_FS:.2f} FS")
    chopped = chopping(output)
    figures = fit_steps(run["levels"], run["decisions"], run["chops"], run["input_fs"], chopped, STEP_TERMS)
    figures.update(settling_error=run["settling_error"], full_scale_v=run["full_scale_v"], chopping=chopped)
    return figures


def chopping(output, source="model_int1"):
    """Return True when chop changed in every counted cycle of a step run, False when in none."""
    figures = parse_figures(output, ["chop_toggles", "steps"], source)
    toggles, steps = figures["chop_toggles"], figures["steps"]
    if toggles == steps:
        return True
    if toggles == 0:
        return False
    raise FitError(f"{source}: chop changed in only {toggles:g} of {steps:g} cycles")


# Integrate the noise spectra

def read_spectrum(path):
    """Return frequency and density (V^2/Hz) columns of a wrdata noise file."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no spectrum written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: garbled spectrum ({error})") from None
    if table.shape[1] < 2 or table.shape[0] < 2:
        raise FitError(f"{path}: {table.shape} is not a spectrum")
    frequency, density = table[:, 0], table[:, 1] ** 2
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise FitError(f"{path}: frequencies out of order or a density that is not finite")
    return frequency, density


def integrate(frequency, density, low=None, high=None):
    """Return the integral of a density between low and high by the trapezoid rule in log f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if low < frequency[0] or high > frequency[-1] or low >= high:
        raise FitError(f"cannot integrate from {low:g} Hz to {high:g} Hz over {frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = np.unique(np.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def in_band_of_sampled(frequency, density, low=BAND_LOW_HZ, band=BAND_HZ, osr=OSR):
    """Return the in-band power of a noise sampled once a cycle.

    The part in the band stays where it is; the part above folds evenly over the Nyquist band, so
    1/OSR of it lands in the band.
    """
    inside = integrate(frequency, density, low, band)
    above = integrate(frequency, density, band, None)
    return inside + above / osr


def per_cycle_rms(in_band_power, osr=OSR):
    """Return the rms of a white per-cycle noise with the given in-band power."""
    return math.sqrt(in_band_power * osr)


def chopped_in_band_power(frequency, density, low=BAND_LOW_HZ, band=BAND_HZ, clock=CLOCK_HZ, osr=OSR):
    """Return the in-band power of a sampled noise whose sign alternates every cycle.

    The chopper shifts the sampled spectrum by half the clock: the part that was in the band leaves
    it, and the part around clock/2 enters it. What lies above folds evenly, as without the chopper.
    """
    half = clock / 2
    return (in_band_of_sampled(frequency, density, low, band, osr)
            - integrate(frequency, density, low, band)
            + integrate(frequency, density, half - band, half + band) * (1 - 1 / osr))


def read_raw(path):
    """Return the vectors of an ngspice ASCII raw file of one real plot as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no raw file written")
    lines = path.read_text().splitlines()
    try:
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise FitError(f"{path}: not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[first:values_at]]
    numbers = []
    for line in lines[values_at + 1:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise FitError(f"{path}: garbled value line {line!r}") from None
    if len(numbers) != points * len(names) or not names:
        raise FitError(f"{path}: {len(numbers)} values for {points} points of {len(names)} vectors")
    table = np.array(numbers).reshape(points, len(names))
    return {name.lower(): table[:, k] for k, name in enumerate(names)}


# The amplifier devices of the first integrator, by the nets of their channel. Each amplifier keeps
# its side's node names; the chopper moves them between the sides, so their noise is what it chops.
# A role with one net is the cascode, whose other end is an output; roles are tried in this order.
AMPLIFIER_ROLES = (
    ("header", "vdd", "header"),
    ("mp", "header", "pcascode"),
    ("mn", "ncascode", "footer"),
    ("footer", "footer", "vss"),
    ("mpc", "pcascode", None),
    ("mnc", "ncascode", None),
)


def amplifier_devices(netlist, cell="dsm_int1"):
    """Return {instance: role_side} for the amplifier devices of a cell, found by their nets."""
    devices = {}
    for text in cell_lines(netlist, cell):
        if re.search(r"\ssky130_fd_pr__[np]fet_01v8\b", text, re.I):
            words = text.split()
            channel = {words[1].lower(), words[3].lower()}
            found = [f"{role}_{side}" for role, one, other in AMPLIFIER_ROLES for side in ("p", "n")
                     if all((net if net in ("vdd", "vss") else f"{net}_{side}") in channel
                            for net in (one, other) if net)]
            if found:
                devices[words[0].lower()] = found[0]
    roles = set(devices.values())
    missing = [f"{role}_{side}" for role, _, _ in AMPLIFIER_ROLES for side in ("p", "n")
               if f"{role}_{side}" not in roles]
    if missing:
        raise FitError(f"{netlist}: no amplifier device for {', '.join(missing)} in {cell}")
    return devices


def amplifier_spectra(vectors, devices, instance="xint1"):
    """Return {role_side: density in V^2/Hz} summed over each role's devices (fingers)."""
    spectra = {}
    for name, role in devices.items():
        key = next((vector for vector in vectors
                    if re.fullmatch(rf"onoise[._]m\.{instance}\.{re.escape(name)}\.msky130_fd_pr__[np]fet_01v8", vector)), None)
        if key is None:
            raise FitError(f"no noise vector for amplifier device {name} ({role})")
        spectra[role] = spectra.get(role, 0.0) + vectors[key] ** 2
    return spectra


# Read capacitors from the netlist

# A drawn cell's extracted netlist renumbers its devices and has no wire estimates, so its units
# are found by their nets (top plate first) and a wire estimate by the extracted wiring between
# its two nets.
UNIT_NETS = {
    ("dsm_int1", "xcs_p_"): {("virtual_p", "bottom_p")},
    ("dsm_int1", "xccm_p_"): {("virtual_p", "common_p_own"), ("virtual_p", "common_p_cross")},
}
WIRE_NETS = {("dsm_int1", "cwire_virtual_p"): {"virtual_p", "vss"}}
PLAIN_LINE = re.compile(r"^(c\S+)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fp]?)$", re.I)


def cell_lines(netlist, cell):
    """Yield the stripped lines of a netlist inside a cell's .subckt."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        text = line.strip()
        if re.match(rf"^\.subckt\s+{cell}\b", text, re.I):
            inside = True
        elif re.match(r"^\.ends", text, re.I):
            inside = False
        elif inside:
            yield text


def netlist_capacitors(netlist, cell, prefix):
    """Return [(w, l)] of the MIM units of a cell whose instance names start with prefix."""
    units, by_nets = [], []
    nets = UNIT_NETS.get((cell, prefix.lower()), set())
    for text in cell_lines(netlist, cell):
        found = MIM_LINE.match(text)
        if found and found.group(1).lower().startswith(prefix.lower()):
            units.append((float(found.group(2)), float(found.group(3))))
        elif "cap_mim_m3_1" in text and tuple(text.split()[1:3]) in nets:
            size = dict(re.findall(r"\b([wl])=([0-9.]+)", text, re.I))
            by_nets.append((float(size["w"]), float(size["l"])))
    units = units or by_nets
    if not units:
        raise FitError(f"{netlist}: no MIM unit {prefix}* in {cell}")
    return units


def netlist_wire(netlist, cell, name):
    """Return the value in farads of a plain capacitor of a cell."""
    wiring = None
    for text in cell_lines(netlist, cell):
        found = CAPACITOR_LINE.match(text)
        if found and found.group(1).lower() == name.lower():
            return float(found.group(4)) * (1e-15 if found.group(5).lower() == "f" else 1e-12)
        found = PLAIN_LINE.match(text)
        if found and {found.group(2), found.group(3)} == WIRE_NETS.get((cell, name.lower())):
            scale = {"f": 1e-15, "p": 1e-12, "": 1.0}[found.group(5).lower()]
            wiring = (wiring or 0.0) + float(found.group(4)) * scale
    if wiring is not None:
        return wiring
    if (cell, name.lower()) in WIRE_NETS:
        # The drawn cell's schematic keeps no wire estimate: it has no wiring of its own
        return 0.0
    raise FitError(f"{netlist}: no capacitor {name} in {cell}")


def unit_farads(width, length):
    """Return the nominal capacitance of a MIM unit, as loop/coefficients.py counts it."""
    return loop.MIM_FARADS_PER_UM2 * (width + loop.MIM_EDGE_UM) * (length + loop.MIM_EDGE_UM)


def sum_gain(netlist):
    """Return the comparator's volts per FS of y = b0 u + k1 x1 + x2: Cf2 over the sum node."""
    total = sum(unit_farads(*unit) for prefix in ("xcup", "xcf1p", "xcf2p")
                for unit in netlist_capacitors(netlist, "dsm_ffsum", prefix))
    feedback = sum(unit_farads(*unit) for unit in netlist_capacitors(netlist, "dsm_ffsum", "xcf2p"))
    return feedback / (total + netlist_wire(netlist, "dsm_ffsum", "cwire_yp"))


def fit_noise(directory, output, temperature_c, netlist, a1, chopping):
    """Return the noise figures from the noise deck's spectra, all input-referred and differential.

    The model takes the chopped estimate of the amplifiers' noise where the step decks saw the chopper
    toggle, and the unchopped one where they did not.
    """
    cs1 = parse_figures(output, ["cs1_f"], "model_noise")["cs1_f"]
    if cs1 <= 0.0:
        raise FitError(f"model_noise: Cs1 of {cs1} F")
    kelvin = temperature_c + 273.15

    # Amplifier and phase-2 switches, from the noise left on Ci1
    state = read_spectrum(Path(directory) / "noise_state.txt")
    amplifier_in_band = in_band_of_sampled(*state) / a1**2

    # Split the amplifiers' own noise from the switches' and chop it
    vectors = read_raw(Path(directory) / "noise_state.raw")
    frequency = vectors["frequency"]
    if not np.allclose(frequency, state[0]):
        raise FitError("noise_state.raw and noise_state.txt differ in frequency")
    spectra = amplifier_spectra(vectors, amplifier_devices(netlist))
    amplifier = sum(spectra.values())
    switches = np.maximum(state[1] - amplifier, 0.0)
    chopped_in_band = (in_band_of_sampled(frequency, switches)
                       + chopped_in_band_power(frequency, amplifier)) / a1**2
    modelled_in_band = chopped_in_band if chopping else amplifier_in_band
    densities = {role: math.sqrt(np.exp(np.interp(math.log(1e3), np.log(frequency), np.log(np.maximum(density, 1e-300)))))
                 for role, density in spectra.items()}

    # Sampling capacitors, from the phase-1 voltages they hold
    sample_total = integrate(*read_spectrum(Path(directory) / "noise_sample.txt"))
    shift_n_total = integrate(*read_spectrum(Path(directory) / "noise_shift_n.txt"))
    shift_p_total = integrate(*read_spectrum(Path(directory) / "noise_shift_p.txt"))

    # Refer the level-shift noise to the input
    # A level-shift error is an amplifier input offset for one cycle, with the n and p gates weighted
    # equally, and it moves the charge of Cs1 and the virtual ground's other capacitors.
    virtual_other = netlist_wire(netlist, "dsm_int1", "cwire_virtual_p") + sum(
        unit_farads(*unit) for unit in netlist_capacitors(netlist, "dsm_int1", "xccm_p_"))
    nominal_cs1 = sum(unit_farads(*unit) for unit in netlist_capacitors(netlist, "dsm_int1", "xcs_p_"))
    referral = (nominal_cs1 + virtual_other) / nominal_cs1
    shift_total = 0.25 * (shift_n_total + shift_p_total) * referral**2

    return {
        "cs1_f": cs1,
        "ktc_formula_v": math.sqrt(2 * BOLTZMANN * kelvin / cs1),
        "sample_noise_v": math.sqrt(sample_total),
        "level_shift_noise_v": math.sqrt(shift_total),
        "ktc_noise_v": math.sqrt(sample_total + shift_total),
        "unchopped_in_band_v": math.sqrt(amplifier_in_band),
        "chopped_in_band_v": math.sqrt(chopped_in_band),
        "amplifier_in_band_v": math.sqrt(modelled_in_band),
        "amplifier_noise_v": per_cycle_rms(modelled_in_band),
        "own_in_band_v": math.sqrt(in_band_of_sampled(frequency, amplifier) / a1**2),
        "noise_gain": referral,
        "densities_1khz": densities,
        "sampled_in_band_v": math.sqrt((sample_total + shift_total) / OSR),
    }


def netlist_resistors(netlist, cell="dsm_bias"):
    """Return the instance names of a cell's res_high_po resistors."""
    names = []
    for text in cell_lines(netlist, cell):
        if re.search(r"\ssky130_fd_pr__res_high_po\b", text, re.I):
            names.append(text.split()[0].lower())
    return names


def check_resistor_noise(output, names, instance="xbias"):
    """Raise FitError unless each resistor's thermal noise reaches the deck's output."""
    values = {}
    for line in output.splitlines():
        found = re.match(rf"^\s*onoise_r\.{instance}\.(\w+)\.rbody_thermal\s*=\s*(\S+)", line, re.I)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    silent = [name for name in names if not values.get(name, 0.0) > 0.0]
    if not names:
        raise FitError("no poly resistor found in the netlist to check")
    if silent:
        raise FitError(f"poly resistors without noise in .noise: {', '.join(silent)}")
    return len(names)


def probe_lines(netlist):
    """Return deck lines that place one probe of each Cs1 unit and sum their capacitance."""
    places, sums = [], []
    for index, (width, length) in enumerate(netlist_capacitors(netlist, "dsm_int1", "xcs_p_")):
        places.append(f"vprobe_{index} probe_{index} 0 dc 0 ac 1")
        places.append(f"xcprobe_{index} probe_{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}")
        sums.append(f"let probe_total = probe_total + abs(i(vprobe_{index}))/(2*pi*1e6)")
    return "\n".join(places), "\n".join(sums)


# Fit every parameter at the corner that signoff gives

def environment():
    """Return signoff's run folder, header, netlist and temperature; raise FitError if unset."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    values = {name: os.environ.get(name) for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise FitError(f"{', '.join(missing)} must be set")
    return values["SIGNOFF_DIR"], values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], float(values["SIGNOFF_TEMP"])


def fit(directory, header, netlist, temperature_c, noise=True, log=print):
    """Simulate the block decks and return the model's parameters and every fitted figure."""
    parameters = cell_parameters()
    figures = {}

    # Fit the first integrator's steps
    pattern = decision_pattern(STEP_CYCLES)
    text = prepare_deck(STEP_DECK, header, netlist, {
        ".param u =": f".param u = {STEP_INPUT_FS}", ".param cycles =": f".param cycles = {STEP_CYCLES}",
        "* DECISIONS": pattern_sources(pattern)})
    steps = fit_integrator(run_deck(text, directory, "model_int1", log), pattern)
    figures.update({f"int1_{key}": value for key, value in steps.items()})
    figures["int1_chopping"] = float(steps["chopping"])
    full_scale = steps["full_scale_v"]
    parameters.full_scale_v = full_scale
    parameters.int1_leak = steps["leak"]
    parameters.int1_chop_leak_difference = steps["leak_difference"]
    parameters.int1_chop_gain_difference = steps["gain_difference"]
    parameters.int1_settling_error = steps["settling_error"]
    parameters.int1_offset_v = steps["offset_fs"] * full_scale
    parameters.int1_chop_offset_v = steps["chop_offset_fs"] * full_scale
    parameters.int1_previous_decision_v = steps["previous_decision_fs"] * full_scale
    parameters.int1_chop_previous_decision_v = steps["chop_previous_decision_fs"] * full_scale
    parameters.int1_decision_before_previous_v = steps["decision_before_previous_fs"] * full_scale
    parameters.int1_x1_squared = steps["x1_squared"]
    parameters.int1_x1_cubed = steps["x1_cubed"]

    # Fit the comparator offset
    output = run_deck(prepare_deck(COMPARATOR_DECK, header, netlist), directory, "model_comparator", log)
    comparator = parse_figures(output, ["offset_mv", "hysteresis_mv"], "model_comparator")
    parameters.comparator_offset_v = comparator["offset_mv"] * 1e-3
    parameters.sum_gain = sum_gain(netlist)
    figures["comparator_hysteresis_mv"] = comparator["hysteresis_mv"]

    # Estimate the noise
    if noise:
        places, sums = probe_lines(netlist)
        load = sum(unit_farads(*unit) for unit in netlist_capacitors(netlist, "dsm_int2", "xcs_p_"))
        load += sum(unit_farads(*unit) for unit in netlist_capacitors(netlist, "dsm_ffsum", "xcf1p"))
        text = prepare_deck(NOISE_DECK, header, netlist, {
            "* PROBES": places, "* PROBE_SUM": sums, ".param load_c": f".param load_c = {load:.6e}"})
        output = run_deck(text, directory, "model_noise", log)
        figures["noisy_resistors"] = check_resistor_noise(output, netlist_resistors(netlist))
        noise_figures = fit_noise(directory, output, temperature_c, netlist, parameters.a1,
                                  figures.get("int1_chopping", 0.0) > 0.5)
        figures.update(noise_figures)
        parameters.ktc_noise_v = noise_figures["ktc_noise_v"]
        parameters.amplifier_noise_v = noise_figures["amplifier_noise_v"]
    return parameters, figures


def report(parameters, figures, log=print):
    """Print every fitted parameter as 'name = value' with its unit in the name."""
    full_scale = parameters.full_scale_v
    log(f"int1_leak_ppm = {parameters.int1_leak * 1e6:.4g}")
    log(f"int1_pole = {1 - parameters.int1_leak:.6g}")
    log(f"int1_pole_chop_high = {1 - figures['int1_leak_chop_high']:.6g}")
    log(f"int1_pole_chop_low = {1 - figures['int1_leak_chop_low']:.6g}")
    log(f"int1_leak_chop_high_ppm = {figures['int1_leak_chop_high'] * 1e6:.4g}")
    log(f"int1_leak_chop_low_ppm = {figures['int1_leak_chop_low'] * 1e6:.4g}")
    log(f"int1_chop_leak_difference_ppm = {parameters.int1_chop_leak_difference * 1e6:.4g}")
    log(f"int1_settling_error_pct = {parameters.int1_settling_error * 100:.4g}")
    log(f"int1_step_gain = {figures['int1_gain']:.6g}")
    log(f"int1_gain_chop_high = {figures['int1_gain_chop_high']:.6g}")
    log(f"int1_gain_chop_low = {figures['int1_gain_chop_low']:.6g}")
    log(f"int1_chop_gain_difference_pct = {parameters.int1_chop_gain_difference * 100:.4g}")
    log(f"int1_chop_gain_difference_error_pct = {figures['int1_gain_difference_error'] * 100:.3g}")
    log(f"int1_gain_from_cells = {parameters.a1 * (1 - parameters.int1_settling_error):.6g}")
    log(f"int1_offset_mv = {parameters.int1_offset_v * 1e3:.4g}")
    log(f"int1_chop_offset_uv = {parameters.int1_chop_offset_v * 1e6:.4g}")
    log(f"int1_previous_decision_uv = {parameters.int1_previous_decision_v * 1e6:.4g}")
    log(f"int1_chop_previous_decision_uv = {parameters.int1_chop_previous_decision_v * 1e6:.4g}")
    log(f"int1_decision_before_previous_uv = {parameters.int1_decision_before_previous_v * 1e6:.4g}")
    log(f"int1_chopping = {figures['int1_chopping']:.0f}")
    log(f"int1_drift_uv_per_cycle = {figures['int1_drift_fs'] * full_scale * 1e6:.4g}")
    log(f"int1_x1_squared_ppm_per_fs = {parameters.int1_x1_squared * 1e6:.4g}")
    log(f"int1_x1_cubed_ppm_per_fs2 = {parameters.int1_x1_cubed * 1e6:.4g}")

    # Print each step term's coefficient and standard error, as x1 steps in volts
    for term in STEP_TERMS:
        scale = 1e6 * full_scale ** (1 - STEP_POWERS.get(term, 0))
        unit = STEP_UNITS.get(term, "uv")
        log(f"int1_step_{term}_{unit} = {figures['int1_coefficients_fs'][term] * scale:.5g}")
        log(f"int1_step_{term}_error_{unit} = {figures['int1_errors_fs'][term] * scale:.3g}")
    log(f"int1_step_residual_uv = {figures['int1_residual_fs'] * full_scale * 1e6:.4g}")
    log(f"int1_step_condition = {figures['int1_condition']:.4g}")
    log(f"int1_steps_fitted = {figures['int1_steps']}")
    log(f"comparator_offset_mv = {parameters.comparator_offset_v * 1e3:.4g}")
    log(f"comparator_hysteresis_mv = {figures['comparator_hysteresis_mv']:.4g}")
    log(f"sum_gain_v_per_fs = {parameters.sum_gain:.4g}")
    log(f"full_scale_v = {parameters.full_scale_v:.6g}")
    if "cs1_f" in figures:
        log(f"noisy_resistors = {figures['noisy_resistors']}")
        log(f"cs1_pf = {figures['cs1_f'] * 1e12:.4g}")
        log(f"ktc_formula_uv = {figures['ktc_formula_v'] * 1e6:.4g}")
        log(f"sample_noise_uv = {figures['sample_noise_v'] * 1e6:.4g}")
        log(f"level_shift_noise_uv = {figures['level_shift_noise_v'] * 1e6:.4g}")
        log(f"ktc_noise_uv = {parameters.ktc_noise_v * 1e6:.4g}")
        log(f"amplifier_noise_uv = {parameters.amplifier_noise_v * 1e6:.4g}")
        log(f"unchopped_in_band_uv = {figures['unchopped_in_band_v'] * 1e6:.4g}")
        log(f"chopped_in_band_uv = {figures['chopped_in_band_v'] * 1e6:.4g}")
        log(f"amplifier_in_band_uv = {figures['amplifier_in_band_v'] * 1e6:.4g}")
        log(f"amplifier_own_in_band_uv = {figures['own_in_band_v'] * 1e6:.4g}")
        log(f"noise_gain = {figures['noise_gain']:.4g}")
        for role, density in sorted(figures["densities_1khz"].items()):
            log(f"density_1khz_{role}_nv = {density * 1e9:.4g}")
        log(f"sampled_in_band_uv = {figures['sampled_in_band_v'] * 1e6:.4g}")


def main():
    try:
        directory, header, netlist, temperature = environment()
        parameters, figures = fit(directory, header, netlist, temperature)
        report(parameters, figures)
    except (FitError, OSError) as error:
        print(f"fit error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
