#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "synth"))
import loop  # noqa: E402
import spectrum  # noqa: E402

SETTLE = 200
RECORD = 8192
TONE_BIN = 9
CENTRING = 1.08


def records(phases, unity_gain):
    coefficients = loop.centred(loop.delayed_coefficients(), CENTRING)
    runs = [{"coefficients": coefficients, "lag": loop.lag_periods(unity_gain), "amplitude": 0.5,
             "frequency": TONE_BIN / RECORD, "phase": 2.0 * math.pi * index / phases} for index in range(phases)]
    bits, _ = loop.simulate(runs, SETTLE + RECORD)
    return [spectrum.figures(row[-RECORD:], TONE_BIN, 2, 32) for row in bits]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the ideal sampled loop on the transistor tone record")
    parser.add_argument("--phases", type=int, default=16)
    parser.add_argument("--fu", type=float, default=0.0, help="OTA unity-gain frequency for the lag, Hz (0 leaves it out)")
    options = parser.parse_args(arguments)

    found = records(options.phases, options.fu)
    sndr = np.array([each["sndr_db"] for each in found])
    for name, value in found[0].items():
        print(f"ideal_phase0_{name} = {value:.3f}")
    print(f"ideal_sndr_mean_db = {sndr.mean():.3f}")
    print(f"ideal_sndr_sigma_db = {sndr.std():.3f}")
    print(f"ideal_sndr_lowest_db = {sndr.min():.3f}")
    print(f"ideal_sndr_highest_db = {sndr.max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
