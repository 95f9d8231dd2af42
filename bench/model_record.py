#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

FIRST_CYCLE = 100
LAST_CYCLE = 500


def read_record(path):
    """Lines of the model: x1 and x2 at the rising edge, the bit, then x1 and x2 mean squares over the period."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read a model record from {path}: {error}") from None
    if table.shape[1] != 5:
        raise ValueError(f"{path} does not hold five columns")
    if not np.all(np.isin(table[:, 2], (0.0, 1.0))) or np.any(table[:, 3:] < 0.0) \
            or not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a garbled record")
    return table


def window_figures(table, first=FIRST_CYCLE, last=LAST_CYCLE):
    if table.shape[0] < last:
        raise ValueError(f"the record holds {table.shape[0]} cycles, fewer than {last}")
    window = table[first:last]
    return {
        "density": float(window[:, 2].mean()),
        "x1_rms_mv": 1000.0 * math.sqrt(window[:, 3].mean()),
        "x2_rms_mv": 1000.0 * math.sqrt(window[:, 4].mean()),
    }


def gaps(model, transistors):
    for name in ("density", "x1_rms_mv", "x2_rms_mv"):
        if not math.isfinite(transistors[name]):
            raise ValueError(f"transistor {name} is not a number")
    if transistors["x1_rms_mv"] <= 0.0 or transistors["x2_rms_mv"] <= 0.0:
        raise ValueError("transistor rms is not positive")
    return {
        "density_gap": abs(model["density"] - transistors["density"]),
        "x1_gap": 100.0 * abs(model["x1_rms_mv"] - transistors["x1_rms_mv"]) / transistors["x1_rms_mv"],
        "x2_gap": 100.0 * abs(model["x2_rms_mv"] - transistors["x2_rms_mv"]) / transistors["x2_rms_mv"],
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="density and rms of a model record, and their gaps to the transistors")
    parser.add_argument("record")
    parser.add_argument("--density", type=float, help="transistors' density")
    parser.add_argument("--x1-rms-mv", type=float, help="transistors' x1 rms")
    parser.add_argument("--x2-rms-mv", type=float, help="transistors' x2 rms")
    options = parser.parse_args(arguments)
    given = [options.density, options.x1_rms_mv, options.x2_rms_mv]
    try:
        model = window_figures(read_record(options.record))
        found = {f"model_{name}": value for name, value in model.items()}
        if any(value is not None for value in given):
            if any(value is None for value in given):
                raise ValueError("the transistors need density, x1 and x2 together")
            found.update(gaps(model, {"density": options.density, "x1_rms_mv": options.x1_rms_mv,
                                      "x2_rms_mv": options.x2_rms_mv}))
    except ValueError as error:
        print(f"model_record: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
