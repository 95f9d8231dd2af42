#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

SETTLE = 200
WINDOW = 64


def read_probe(path):
    """Rows at the rising clock edges: time, running integrals of vg1, x1, the summing node and vin, then x1."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read a probe record from {path}: {error}") from None
    if table.shape[1] != 6:
        raise ValueError(f"{path} does not hold six columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0.0):
        raise ValueError(f"{path} holds a garbled record")
    return table


def cycle_means(table):
    period = np.diff(table[:, 0])
    means = np.diff(table[:, 1:5], axis=0) / period[:, None]
    return {"vg1": means[:, 0], "x1": means[:, 1], "summing": means[:, 2], "vin": means[:, 3],
            "x1_step": np.diff(table[:, 5])}


def charge_step(means, settle=SETTLE):
    """The part of vg1 that follows x1's step over each clock period, and only moves charge from one period
    to the next; x1 and the summing node are fitted beside it so that their shares do not bias it."""
    if means["vg1"].size < settle + 2 * WINDOW:
        raise ValueError(f"the record holds {means['vg1'].size} periods, fewer than {settle + 2 * WINDOW}")
    kept = slice(settle, None)
    columns = np.column_stack([means["x1_step"], means["x1"], means["summing"],
                               np.ones_like(means["x1"])])[kept]
    found, *_ = np.linalg.lstsq(columns, means["vg1"][kept], rcond=None)
    return found[0]


def in_band(means, step, settle=SETTLE, window=WINDOW):
    """vg1 averaged over the window, against the input so averaged: its slope and cubic term."""
    kernel = np.ones(window) / window
    ground = np.convolve((means["vg1"] - step * means["x1_step"])[settle:], kernel, "valid")
    vin = np.convolve(means["vin"][settle:], kernel, "valid")
    if np.ptp(vin) == 0.0:
        raise ValueError("the input does not move")
    columns = np.column_stack([vin, vin**3, np.ones_like(vin)])
    found, *_ = np.linalg.lstsq(columns, ground, rcond=None)
    return {"in_band_uv_per_v": 1e6 * found[0], "in_band_cubic_uv_per_v3": 1e6 * found[1],
            "in_band_rest_uv": 1e6 * float(np.std(ground - columns @ found))}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="OTA1's virtual ground in band, against the input")
    parser.add_argument("probe")
    parser.add_argument("--settle", type=int, default=SETTLE)
    options = parser.parse_args(arguments)
    try:
        means = cycle_means(read_probe(options.probe))
        step = charge_step(means, options.settle)
        found = {"charge_step": step, **in_band(means, step, options.settle)}
    except ValueError as error:
        print(f"virtual_ground: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
