#!/usr/bin/env python3
"""Loop coefficients of the second-order modulator."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Nominal MIM density and edge growth of the kit's cap_mim_m3_1 model
MIM_FARADS_PER_UM2 = 2e-15
MIM_EDGE_UM = 0.15

# Capacitor of each coefficient: cell file and the instance-name prefix of its p-side units
CAPACITOR_UNITS = {
    "Cs1": ("dsm_int1", "XCs_p_"),
    "Ci1": ("dsm_int1", "XCi_p_"),
    "Cs2": ("dsm_int2", "XCs_p_"),
    "Ci2": ("dsm_int2", "XCi_p_"),
    "Cu": ("dsm_ffsum", "XCup"),
    "Cf1": ("dsm_ffsum", "XCf1p"),
    "Cf2": ("dsm_ffsum", "XCf2p"),
}
MIM_LINE = re.compile(r"^(X\S+)\s.*sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)", re.I)


def cell_capacitors(root=ROOT):
    """Return each coefficient's capacitor in farads, summed from the MIM units of the cells."""
    values = {}
    for name, (cell, prefix) in CAPACITOR_UNITS.items():
        total = 0.0
        for line in (root / "cells" / f"{cell}.spice").read_text().splitlines():
            match = MIM_LINE.match(line)
            if match and match.group(1).startswith(prefix):
                width, length = float(match.group(2)), float(match.group(3))
                total += MIM_FARADS_PER_UM2 * (width + MIM_EDGE_UM) * (length + MIM_EDGE_UM)
        if total == 0.0:
            raise SystemExit(f"cells/{cell}.spice: no MIM unit named {prefix}* for {name}")
        values[name] = total
    return values


CAPACITORS = cell_capacitors()

FULL_SCALE_V = 1.0
CYCLES_SETTLE = 64
CYCLES_WINDOW = 160


def coefficients(capacitors=CAPACITORS):
    """Return a1, a2 and the sum weights b0, k1, k2 (sum normalised to the x2 weight)."""
    a1 = capacitors["Cs1"] / capacitors["Ci1"]
    a2 = capacitors["Cs2"] / capacitors["Ci2"]
    b0 = capacitors["Cu"] / capacitors["Cf2"]
    k1 = capacitors["Cf1"] / capacitors["Cf2"]
    k2 = 1.0
    return a1, a2, b0, k1, k2


def state_space(a1, a2, b0, k1, k2):
    """Return A, B, C of the loop filter as the phase timing implements it.

    State s(n) = [x1(n), x2(n-1)]. In phi1 of cycle n the second integrator adds a2 x1(n),
    so x2(n) = s2 + a2 s1, and the sum forms y(n) = b0 u(n) + k1 x1(n) + k2 x2(n).
    In phi2 the first integrator adds a1 (u(n) - v(n)).
    """
    a = np.array([[1.0, 0.0], [a2, 1.0]])
    b = np.array([a1, 0.0])
    c = np.array([k1 + k2 * a2, k2])
    return a, b, c


def noise_transfer(a1, a2, b0, k1, k2):
    """Return NTF numerator and denominator in powers of z^-1.

    The single-bit quantizer has an arbitrary gain, so the sum is scaled by 1/(k2 a1 a2)
    before the loop is closed: only the ratios of the sum weights matter.
    """
    a, b, c = state_space(a1, a2, b0, k1, k2)
    c = c / (k2 * a1 * a2)
    numerator = np.real(np.poly(a))
    denominator = np.real(np.poly(a - np.outer(b, c)))
    return numerator, denominator


def simulate(a1, a2, b0, k1, k2, inputs):
    """Run the ideal loop on a sequence of inputs in FS units; return bits and states."""
    x1 = 0.0
    x2 = 0.0
    bits = np.empty(len(inputs))
    states = np.empty((len(inputs), 3))
    for n, u in enumerate(inputs):
        x2 = x2 + a2 * x1
        y = b0 * u + k1 * x1 + k2 * x2
        v = 1.0 if y > 0 else -1.0
        bits[n] = v
        states[n] = (x1, x2, y)
        x1 = x1 + a1 * (u - v)
    return bits, states


def dc_mean_error(value, capacitors=CAPACITORS):
    """Return the 160-cycle mean error after 64 cycles at a DC input."""
    bits, _ = simulate(*coefficients(capacitors), np.full(CYCLES_SETTLE + CYCLES_WINDOW, value))
    return abs(bits[CYCLES_SETTLE:].mean() - value)


def swings(level_dbfs=-2.0, cycles=1 << 15, capacitors=CAPACITORS):
    """Return the largest |x1|, |x2| and |y| in FS units for a 1 kHz tone."""
    amplitude = 10 ** (level_dbfs / 20.0)
    frequency = 1e3 / 5.12e6
    tone = amplitude * np.sin(2 * np.pi * frequency * np.arange(cycles))
    _, states = simulate(*coefficients(capacitors), tone)
    return np.abs(states).max(axis=0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--level", type=float, default=-2.0, help="tone level in dBFS")
    arguments = parser.parse_args(argv)

    # Print capacitors
    print("capacitors of the cells (nominal MIM, summed from cells/):")
    for name, value in CAPACITORS.items():
        print(f"  {name:4s} = {value * 1e15:7.1f} fF")

    # Print coefficients
    a1, a2, b0, k1, k2 = coefficients()
    print(f"a1 = {a1:.4f}  a2 = {a2:.4f}  sum weights u : x1 : x2 = {b0:.4f} : {k1:.4f} : {k2:.4f}")
    scale = 1.0 / (k2 * a1 * a2)
    print(f"scaled by {scale:g}: b0 = {b0 * scale:.4f}  k1 a1 = {k1 * scale * a1:.4f}  k2 a1 a2 = {k2 * scale * a1 * a2:.4f}")

    # Check the NTF
    numerator, denominator = noise_transfer(a1, a2, b0, k1, k2)
    print("NTF numerator   (z^-1 powers):", np.round(numerator, 6))
    print("NTF denominator (z^-1 powers):", np.round(denominator, 6))
    target = np.array([1.0, -2.0, 1.0])
    ok = np.allclose(numerator, target) and np.allclose(denominator, [1.0, 0.0, 0.0])
    print("NTF is (1 - z^-1)^2:", "yes" if ok else "no")

    # Print swings
    x1, x2, y = swings(arguments.level)
    print(f"swings at {arguments.level:g} dBFS, 1 kHz (differential, FS = {FULL_SCALE_V:g} V):")
    print(f"  |x1| <= {x1:.3f} FS   |x2| <= {x2:.3f} FS   |y| <= {y:.3f} FS (x2 units)")

    # Print DC window errors
    for value in (-0.5, -0.25, 0.0, 0.25, 0.5):
        print(f"ideal loop, DC {value:+.2f} FS: 160-cycle mean error {dc_mean_error(value):.4f} FS")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
