#!/usr/bin/env python3
"""Icarus runs of the real-number model."""

import dataclasses
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "loop"))

import coefficients as loop  # noqa: E402

MODEL_SOURCE = ROOT / "model" / "dsm_model.sv"
ICARUS_TIMEOUT_S = 600


class ModelError(RuntimeError):
    """A model run that did not compile, did not finish or wrote a bad bitstream."""


@dataclasses.dataclass
class Parameters:
    """The model's parameters, named and scaled as in model/dsm_model.sv."""

    a1: float = 0.25
    a2: float = 0.5
    b0: float = 0.125
    k1: float = 0.5
    k2: float = 1.0
    full_scale_v: float = 1.0
    sum_gain: float = 0.615
    int1_leak: float = 0.0
    int1_chop_leak_difference: float = 0.0
    int1_chop_gain_difference: float = 0.0
    int1_settling_error: float = 0.0
    int1_offset_v: float = 0.0
    int1_chop_offset_v: float = 0.0
    int1_previous_decision_v: float = 0.0
    int1_chop_previous_decision_v: float = 0.0
    int1_decision_before_previous_v: float = 0.0
    int1_x1_squared: float = 0.0
    int1_x1_cubed: float = 0.0
    ktc_noise_v: float = 0.0
    amplifier_noise_v: float = 0.0
    int2_leak: float = 0.0
    comparator_offset_v: float = 0.0

    def quiet(self):
        """Return a copy with both noise sources off."""
        return dataclasses.replace(self, ktc_noise_v=0.0, amplifier_noise_v=0.0)


def cell_parameters(capacitors=None):
    """Return noiseless parameters with the loop coefficients of the cells and no other error."""
    a1, a2, b0, k1, k2 = loop.coefficients(capacitors or loop.CAPACITORS)
    return Parameters(a1=a1, a2=a2, b0=b0, k1=k1, k2=k2, full_scale_v=loop.FULL_SCALE_V)


def run(parameters, directory, cycles, settle_cycles=0, inputs=None, amplitude_fs=0.0,
        tone_cycles=0.0, dc_fs=0.0, seed=1, name="model", states=False, initial=(0.0, 0.0), chop_initial=0):
    """Run the model once and return its bits as +-1, settle cycles included.

    inputs, when given, is the input of every cycle in FS units and replaces the tone. With
    states, it returns the bits and an array of x1 and x2 after each cycle. initial is x1 and x2 in
    FS before the first cycle, and chop_initial is chop (0 low, 1 high) in the first cycle's phase 2.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    total = settle_cycles + cycles
    overrides = dataclasses.asdict(parameters)
    overrides.update(settle_cycles=settle_cycles, cycles=cycles, amplitude_fs=amplitude_fs,
                     tone_cycles=tone_cycles, dc_fs=dc_fs, seed=seed, x1_initial=initial[0],
                     x2_initial=initial[1], chop_initial=int(chop_initial))
    command = ["iverilog", "-g2012", "-o", str(directory / f"{name}.vvp")]
    for key, value in overrides.items():
        text = f"{value:d}" if isinstance(value, int) and key in ("settle_cycles", "cycles", "seed", "chop_initial") else f"{float(value):.12e}"
        command.append(f"-Pdsm_model.{key}={text}")
    command.append(str(MODEL_SOURCE))
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed (exit {compiled.returncode}): {compiled.stderr.strip()}")

    # Write the input record, one value a line
    plusargs = [f"+bits={directory / (name + '_bits.txt')}"]
    if states:
        plusargs.append(f"+states={directory / (name + '_states.txt')}")
    if inputs is not None:
        inputs = np.asarray(inputs, dtype=float)
        if len(inputs) != total:
            raise ModelError(f"{len(inputs)} inputs for {total} cycles")
        np.savetxt(directory / f"{name}_input.txt", inputs, fmt="%.12e")
        plusargs.append(f"+input={directory / (name + '_input.txt')}")

    result = subprocess.run(["vvp", "-n", str(directory / f"{name}.vvp"), *plusargs],
                            capture_output=True, text=True, timeout=ICARUS_TIMEOUT_S)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "model error" in result.stdout:
        raise ModelError(f"vvp failed (exit {result.returncode}): {(result.stdout + result.stderr).strip()[-400:]}")
    bits = read_bits(directory / f"{name}_bits.txt", total)
    if not states:
        return bits
    table = np.loadtxt(directory / f"{name}_states.txt", ndmin=2)
    if table.shape != (total, 2):
        raise ModelError(f"{name}_states.txt: {table.shape} states, expected {total} rows of x1 and x2")
    return bits, table


def read_bits(path, expected):
    """Return the +-1 bits of a model bitstream file, which must hold exactly expected lines."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no bitstream written")
    text = path.read_text().split()
    if len(text) != expected:
        raise ModelError(f"{path}: {len(text)} bits, expected {expected}")
    bits = np.array([int(word) for word in text], dtype=float)
    if not np.all(np.abs(bits) == 1.0):
        raise ModelError(f"{path}: a bit is not +1 or -1")
    return bits


def main():
    # Compare the ideal model with the ideal loop on a short tone
    with tempfile.TemporaryDirectory() as folder:
        parameters = cell_parameters()
        bits = run(parameters, folder, 4096, amplitude_fs=0.5, tone_cycles=3)
        tone = 0.5 * np.sin(2 * np.pi * 3 * (np.arange(4096) + 1) / 4096)
        ideal, _ = loop.simulate(parameters.a1, parameters.a2, parameters.b0, parameters.k1, parameters.k2, tone)
        differ = int(np.sum(bits != ideal))
        print(f"ideal model against loop/coefficients.py: {differ} of 4096 bits differ")
        return 0 if differ == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
