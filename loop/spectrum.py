#!/usr/bin/env python3
"""In-band spectrum of a modulator bitstream record."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import coefficients as loop

CLOCK_HZ = 5.12e6
OSR = 256
DC_BINS = 2
SIGNAL_HALF_WIDTH = 1
RECORD_TITLE = "# Modulator bitstream record"
RECORD_KEYS = ("clock_hz", "osr", "settle_cycles", "cycles", "tone_bin", "amplitude_fs")
RECORD_COLUMNS = "cycle bit x1_step_v"
STUCK_STEP_V = 5e-3


class RecordError(ValueError):
    """A record file that is missing, incomplete or garbled."""


class SpectrumError(ValueError):
    """A sequence that gives no in-band spectrum."""


def hann(length):
    """Return the periodic Hann window, whose coherent tone falls in three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def band_edge_bin(length, osr=OSR):
    """Return the last bin at or below fs/(2 OSR)."""
    return int(math.floor(length / (2 * osr)))


def spectrum(sequence):
    """Return the one-sided power of each bin of a Hann-windowed sequence.

    The powers are scaled so that a full-scale sine (amplitude 1) sums to 1 over its bins.
    """
    values = np.asarray(sequence, dtype=float)
    window = hann(len(values))
    power = np.abs(np.fft.rfft(values * window)) ** 2
    return power / (len(values) * np.sum(window**2) / 4.0)


def in_band(sequence, tone_bin=None, osr=OSR, dc_bins=DC_BINS, half_width=SIGNAL_HALF_WIDTH):
    """Return signal, noise and floor figures of a sequence in the band up to fs/(2 OSR).

    The tone is the largest in-band bin unless tone_bin is given. Signal bins are the tone's bin
    and half_width bins on each side; the first dc_bins bins are DC and count as neither.
    Noise and distortion are every other bin up to the band edge. Powers are in full-scale-sine
    units, so 0 dB is a sine of amplitude 1.
    """
    power = spectrum(sequence)
    edge = band_edge_bin(len(sequence), osr)
    if tone_bin is None:
        if edge < dc_bins:
            raise SpectrumError(f"{len(sequence)} samples hold no in-band bin above DC at OSR {osr}")
        tone_bin = dc_bins + int(np.argmax(power[dc_bins : edge + 1]))
    signal_bins = set(range(tone_bin - half_width, tone_bin + half_width + 1))
    if min(signal_bins) < dc_bins or max(signal_bins) > edge:
        raise SpectrumError(f"tone bin {tone_bin} does not fit between DC and the band edge (bin {edge})")
    noise_bins = [k for k in range(dc_bins, edge + 1) if k not in signal_bins]
    if len(noise_bins) < 4:
        raise SpectrumError(f"{len(sequence)} samples leave {len(noise_bins)} in-band noise bins at OSR {osr}")
    signal = float(np.sum(power[sorted(signal_bins)]))
    noise = float(np.sum(power[noise_bins]))
    if noise <= 0.0 or signal <= 0.0:
        raise SpectrumError("signal or noise power is zero")
    return {
        "tone_bin": tone_bin,
        "signal_dbfs": 10 * math.log10(signal),
        "noise_dbfs": 10 * math.log10(noise),
        "floor_dbfs_per_bin": 10 * math.log10(noise / len(noise_bins)),
        "sndr_db": 10 * math.log10(signal / noise),
        "noise_bins": len(noise_bins),
    }


def sndr_db(sequence, tone_bin=None, osr=OSR):
    """Return the in-band SNDR of a sequence in dB."""
    return in_band(sequence, tone_bin, osr)["sndr_db"]


def worst_corner(values, lower_is_worse=True):
    """Return (corner, value) of the worst corner of {corner: value}.

    For an SNDR or a margin the lowest value is worst; pass lower_is_worse=False for an error.
    """
    if not values:
        raise ValueError("no corner values to pick from")
    pick = min if lower_is_worse else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def read_record(path):
    """Return the header and the bit and x1-step columns of a record file.

    Raises RecordError on a missing file, a missing key, a row that is not three numbers, a bit
    that is not +1 or -1, or a row count that differs from settle_cycles + cycles.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != RECORD_TITLE:
        raise RecordError(f"{path}: first line is not '{RECORD_TITLE}'")
    header = {}
    rows = []
    columns_seen = False
    for number, line in enumerate(lines[1:], start=2):
        text = line.strip()
        if not text:
            continue
        if not columns_seen:
            if text == RECORD_COLUMNS:
                columns_seen = True
                continue
            key, separator, value = text.partition("=")
            if not separator or key.strip() not in RECORD_KEYS:
                raise RecordError(f"{path}:{number}: expected 'key = value' with a known key, got '{text}'")
            try:
                header[key.strip()] = float(value)
            except ValueError:
                raise RecordError(f"{path}:{number}: '{value.strip()}' is not a number") from None
            continue
        fields = text.split()
        if len(fields) != 3:
            raise RecordError(f"{path}:{number}: expected three columns, got '{text}'")
        try:
            cycle, bit, step = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: '{text}' is not a cycle, a bit and a step") from None
        if bit not in (-1.0, 1.0) or cycle != len(rows) or not math.isfinite(step):
            raise RecordError(f"{path}:{number}: cycle {cycle}, bit {fields[1]} or step {fields[2]} out of order or range")
        rows.append((bit, step))
    missing = [key for key in RECORD_KEYS if key not in header]
    if missing:
        raise RecordError(f"{path}: header lacks {', '.join(missing)}")
    if not columns_seen:
        raise RecordError(f"{path}: no '{RECORD_COLUMNS}' line")
    expected = int(header["settle_cycles"]) + int(header["cycles"])
    if len(rows) != expected:
        raise RecordError(f"{path}: {len(rows)} rows against settle_cycles + cycles = {expected}")
    data = np.array(rows)
    return header, data[:, 0], data[:, 1]


def write_record(path, header, bits, steps):
    """Write a record file that read_record accepts."""
    lines = [RECORD_TITLE]
    lines += [f"{key} = {header[key]:g}" for key in RECORD_KEYS]
    lines.append(RECORD_COLUMNS)
    lines += [f"{cycle} {int(bit):d} {step:.6g}" for cycle, (bit, step) in enumerate(zip(bits, steps))]
    Path(path).write_text("\n".join(lines) + "\n")


def tone_inputs(header):
    """Return the input of each cycle in FS units, as the record's tone defines it."""
    total = int(header["settle_cycles"]) + int(header["cycles"])
    frequency = header["tone_bin"] / header["cycles"]
    return header["amplitude_fs"] * np.sin(2 * np.pi * frequency * (np.arange(total) + 1))


def ideal_sndr_db(header):
    """Return the ideal loop's in-band SNDR for the record's tone, settle cycles dropped."""
    bits, _ = loop.simulate(*loop.coefficients(), tone_inputs(header))
    settle = int(header["settle_cycles"])
    return sndr_db(bits[settle:], int(header["tone_bin"]), int(header["osr"]))


def stuck_phases(header, steps, threshold=STUCK_STEP_V):
    """Return the number of recorded integrating phases whose |x1 step| is below threshold."""
    settle = int(header["settle_cycles"])
    return int(np.sum(np.abs(steps[settle:]) < threshold))


def report(path, log=print):
    """Read a record and print its figures as 'name = number' lines."""
    header, bits, steps = read_record(path)
    settle = int(header["settle_cycles"])
    stuck = stuck_phases(header, steps)
    log(f"record_cycles = {int(header['cycles'])}")
    log(f"record_stuck_phases = {stuck}")
    log(f"record_smallest_step_mv = {1e3 * float(np.min(np.abs(steps[settle:]))):.4g}")
    figures = in_band(bits[settle:], int(header["tone_bin"]), int(header["osr"]))
    log(f"record_signal_dbfs = {figures['signal_dbfs']:.3f}")
    log(f"record_floor_dbfs_per_bin = {figures['floor_dbfs_per_bin']:.3f}")
    log(f"record_sndr_db = {figures['sndr_db']:.3f}")
    log(f"record_ideal_sndr_db = {ideal_sndr_db(header):.3f}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="record file")
    arguments = parser.parse_args(argv)
    try:
        report(arguments.record)
    except (RecordError, SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
