#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np
from scipy import signal

SIGNAL_HALF_WIDTH = 2
HARMONIC_HALF_WIDTH = 1


def read_bits(path, record, column=-1):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read a bit record from {path}: {error}") from None
    if table.shape[1] < 2:
        raise ValueError(f"{path} has no value column")
    bits = table[:, column]
    if bits.size < record:
        raise ValueError(f"{path} holds {bits.size} samples, fewer than the {record} needed")
    bits = bits[-record:]
    if np.all(np.isin(bits, (0.0, 1.0))) and np.any(bits == 0.0):
        bits = 2.0 * bits - 1.0
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError(f"{path} holds values other than -1 and +1, or 0 and 1")
    return bits


def bin_power(power, centre, half_width):
    return power[centre - half_width:centre + half_width + 1].sum()


def figures(bits, tone_bin, lowest_bin, band_bin, signal_half_width=SIGNAL_HALF_WIDTH):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or not np.all(np.isfinite(bits)):
        raise ValueError("the record must be one row of finite numbers")
    if not lowest_bin < tone_bin - signal_half_width or tone_bin + signal_half_width >= band_bin \
            or band_bin >= bits.size // 2:
        raise ValueError(f"tone bin {tone_bin} does not fit bins {lowest_bin} to {band_bin} of {bits.size} samples")

    power = np.abs(np.fft.rfft(bits * signal.get_window("hann", bits.size))) ** 2
    tone = bin_power(power, tone_bin, signal_half_width)
    noise = power[lowest_bin:band_bin + 1].sum() - tone
    if tone <= 0.0 or noise <= 0.0:
        raise ValueError("no tone or no noise in the band")

    result = {"sndr_db": 10.0 * math.log10(tone / noise)}
    for order in (2, 3):
        harmonic = order * tone_bin
        if harmonic + HARMONIC_HALF_WIDTH <= band_bin:
            result[f"hd{order}_dbc"] = 10.0 * math.log10(bin_power(power, harmonic, HARMONIC_HALF_WIDTH) / tone)
    return result


def power_mean(sndr_db):
    """SNDR of the mean noise and distortion power over records of one tone."""
    sndr = np.asarray(sndr_db, dtype=float)
    if sndr.size == 0:
        raise ValueError("no records")
    return float(-10.0 * math.log10(np.mean(10.0 ** (-sndr / 10.0))))


def phase_summary(results):
    """The lowest record's figures, with the highest SNDR and the power mean over records of other tone phases."""
    if not results:
        raise ValueError("no records to summarise")
    sndr = np.array([result["sndr_db"] for result in results], dtype=float)
    if not np.all(np.isfinite(sndr)):
        raise ValueError("a record's SNDR is not a number")
    summary = dict(results[int(np.argmin(sndr))])
    summary["sndr_highest_db"] = float(sndr.max())
    summary["sndr_power_mean_db"] = power_mean(sndr)
    summary["phases"] = len(results)
    return summary


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SNDR and harmonics of a bit record, or the lowest of several")
    parser.add_argument("paths", nargs="+", metavar="path")
    parser.add_argument("--record", type=int, default=8192)
    parser.add_argument("--tone-bin", type=int, default=9)
    parser.add_argument("--lowest-bin", type=int, default=2)
    parser.add_argument("--band-bin", type=int, default=32)
    parser.add_argument("--signal-half-width", type=int, default=SIGNAL_HALF_WIDTH)
    parser.add_argument("--column", type=int, default=-1, help="column of the bits, counted from 0")
    options = parser.parse_args(arguments)
    try:
        found = [figures(read_bits(path, options.record, options.column), options.tone_bin, options.lowest_bin,
                         options.band_bin, options.signal_half_width) for path in options.paths]
        found = found[0] if len(found) == 1 else phase_summary(found)
    except ValueError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
