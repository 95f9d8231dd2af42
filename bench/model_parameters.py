#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np

CLOCK = 1.024e6
STEPS = 50
FIT_FREQUENCIES = (25e3, 250e3)
SUMMER_FREQUENCY = 20e6
SHARE_TAGS = ("100", "1k", "4k")
SHARE_FIGURES = tuple(f"share_{excitation}_{tag}_{quantity}" for excitation in ("in", "x2") for tag in SHARE_TAGS
                      for quantity in ("vg", "x1", "sum", "dac"))
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s*,\s*([-+0-9.eE]+))?\s*$")
NEEDED = (
    "x1v_0", "ddv_0", "x1d_0", "ddd_0", "ota2_gain",
    "vin_high", "x1_high", "x2_high", "x1_cm_high", "x2_cm_high", "vg1_high", "vg2_high", "dac_high",
    "vg1_cm_high", "vg2_cm_high",
    "vin_low", "x1_low", "x2_low", "x1_cm_low", "x2_cm_low", "vg1_low", "vg2_low", "dac_low",
    "vg1_cm_low", "vg2_cm_low",
    "x1v_a", "ddv_a", "h2_a", "x1v_b", "ddv_b", "h2_b", "x1d_a", "ddd_a", "x1d_b", "ddd_b",
    "weight1", "weight2", "weight_dac", "summer_20meg",
    "x1_copy", "x1_cm_copy", "vg1_copy", "vg1_cm_copy", *SHARE_FIGURES,
)
OFF_POINT_DIFFERENTIAL = 0.5
OFF_POINT_COMMON = 0.1
OFF_POINT_INPUT = 1e-3
# A virtual ground's common mode follows that of what drives it: vcm for the
# first, x1's for the second. An operating point taken from an unsettled
# transient had them 11 and 38 mV off; settled ones stay within 0.4 mV.
OFF_POINT_GROUND_COMMON = 5e-3


def read_figures(text):
    """Figure lines of an ngspice log; a complex value prints as re,im."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            real = float(match.group(2))
            figures[match.group(1)] = complex(real, float(match.group(3))) if match.group(3) else real
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise ValueError(f"block simulation printed no {', '.join(missing)}")
    bad = [name for name in NEEDED if not np.isfinite(figures[name])]
    if bad:
        raise ValueError(f"block simulation printed non-finite {', '.join(bad)}")
    return figures


def integrator_fit(response_a, response_b, frequency_a, frequency_b, rounds=6):
    """g/((s + a)(1 + s/w)) through two points; returns g, a and w in rad/s."""
    if not 0.0 < frequency_a < frequency_b:
        raise ValueError("fit frequencies must rise")
    if response_a == 0 or response_b == 0:
        raise ValueError("zero response")
    omega_a, omega_b = 2 * math.pi * frequency_a, 2 * math.pi * frequency_b
    inverse_a, inverse_b = 1 / complex(response_a), 1 / complex(response_b)
    gain = omega_a / inverse_a.imag
    leak = lag = 0.0
    for _ in range(rounds):
        spread = gain * (inverse_a.real - inverse_b.real)
        if not spread > 0.0:
            raise ValueError("the integrator response shows no lag")
        lag = (omega_b**2 - omega_a**2) / spread
        leak = gain * inverse_a.real + omega_a**2 / lag
        gain = omega_a * (1.0 + leak / lag) / inverse_a.imag
    return gain, leak, lag


def split_paths(figures, end):
    """x1 against the input and against the dac nodes, which x1 also moves through the summer."""
    from_dac = figures[f"x1d_{end}"] / figures[f"ddd_{end}"]
    from_input = figures[f"x1v_{end}"] - from_dac * figures[f"ddv_{end}"]
    return complex(from_input), complex(from_dac)


def band_leaks(figures, gain_in, gain_dac):
    """The first integrator's rate error, rate = ... - leak1 x1 - sum_leak1 sum.

    The virtual ground takes current from rin and rdac alike, and a move of the
    dac nodes enters as the dac does, so the error is (|gain_in| + |gain_dac|) vg
    + gain_dac dac. Two excitations at each frequency, which move x1 and the
    summing node in different proportions, give both leaks. Their real parts are
    averaged over the band; the imaginary part of the x1 leak is the amplifier's
    lag, which the integrator fit carries.
    """
    through_ground = abs(gain_in) + abs(gain_dac)
    leaks, sum_leaks = [], []
    for tag in SHARE_TAGS:
        rows, errors = [], []
        for excitation in ("in", "x2"):
            value = {quantity: complex(figures[f"share_{excitation}_{tag}_{quantity}"])
                     for quantity in ("vg", "x1", "sum", "dac")}
            rows.append((value["x1"], value["sum"]))
            errors.append(-(through_ground * value["vg"] + gain_dac * value["dac"]))
        (x1_a, sum_a), (x1_b, sum_b) = rows
        determinant = x1_a * sum_b - x1_b * sum_a
        if not abs(determinant) > 1e-6 * abs(x1_a * sum_b):
            raise ValueError(f"the two excitations at {tag} Hz do not separate x1 from the summing node")
        leaks.append(((errors[0] * sum_b - errors[1] * sum_a) / determinant).real)
        sum_leaks.append(((x1_a * errors[1] - x1_b * errors[0]) / determinant).real)
    return float(np.mean(leaks)), float(np.mean(sum_leaks))


def parameters(figures):
    for state in ("high", "low"):
        if abs(figures[f"x1_{state}"]) >= OFF_POINT_DIFFERENTIAL or abs(figures[f"x2_{state}"]) >= OFF_POINT_DIFFERENTIAL \
                or abs(figures[f"x1_cm_{state}"]) >= OFF_POINT_COMMON or abs(figures[f"x2_cm_{state}"]) >= OFF_POINT_COMMON \
                or abs(figures[f"vg1_{state}"]) >= OFF_POINT_INPUT or abs(figures[f"vg2_{state}"]) >= OFF_POINT_INPUT \
                or abs(figures[f"vg1_cm_{state}"]) >= OFF_POINT_GROUND_COMMON \
                or abs(figures[f"vg2_cm_{state}"] - figures[f"x1_cm_{state}"]) >= OFF_POINT_GROUND_COMMON:
            raise ValueError(f"integrator outputs off their operating point with the dac {state}")
    if abs(figures["x1_copy"]) >= OFF_POINT_DIFFERENTIAL or abs(figures["x1_cm_copy"]) >= OFF_POINT_COMMON \
            or abs(figures["vg1_copy"]) >= OFF_POINT_INPUT or abs(figures["vg1_cm_copy"]) >= OFF_POINT_GROUND_COMMON:
        raise ValueError("first integrator's copy off its operating point")

    input_a, dac_a = split_paths(figures, "a")
    input_b, dac_b = split_paths(figures, "b")
    gain_in, _, lag_in = integrator_fit(input_a, input_b, *FIT_FREQUENCIES)
    gain_dac, _, lag_dac = integrator_fit(dac_a, dac_b, *FIT_FREQUENCIES)
    gain2, _, lag2 = integrator_fit(figures["h2_a"], figures["h2_b"], *FIT_FREQUENCIES)

    summer = complex(figures["summer_20meg"])
    if summer.real == 0.0 or summer.imag == 0.0:
        raise ValueError("summer response gives no pole")
    summer_pole = 2 * math.pi * SUMMER_FREQUENCY * abs(summer.real / summer.imag)

    # what the two decisions' dc outputs leave once input and dac are taken out
    input_0, dac_0 = (value.real for value in split_paths(figures, "0"))
    offset = np.mean([(figures[f"x1_{state}"] - dac_0 * figures[f"dac_{state}"]) / input_0 - figures[f"vin_{state}"]
                      for state in ("high", "low")])

    leak1, sum_leak1 = band_leaks(figures, gain_in, gain_dac)

    return {
        "gain_in": gain_in,
        "gain_dac": gain_dac,
        "offset": float(offset),
        "leak1": leak1,
        "sum_leak1": sum_leak1,
        "lag1": 2.0 / (1.0 / lag_in + 1.0 / lag_dac),
        "gain2": gain2,
        "leak2": abs(gain2) / figures["ota2_gain"],
        "lag2": lag2,
        "weight1": figures["weight1"],
        "weight2": figures["weight2"],
        "weight_dac": figures["weight_dac"],
        "summer_pole": summer_pole,
        "dac_high": figures["dac_high"],
        "dac_low": figures["dac_low"],
    }


def read_density(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read a noise density from {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] < 2:
        raise ValueError(f"{path} holds no noise density")
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0) or np.any(density <= 0) \
            or not np.all(np.isfinite(density)):
        raise ValueError(f"{path} holds a garbled noise density")
    return frequency, density


def noise_record(frequency, density, count, seed, clock=CLOCK):
    """Seeded samples, one a clock period, whose one-sided density follows the given V/rtHz."""
    bins = np.fft.rfftfreq(count, 1.0 / clock)
    log_density = np.interp(np.log(np.maximum(bins, frequency[0])), np.log(frequency), np.log(density))
    shape = np.exp(log_density) * math.sqrt(clock / 2.0)
    shape[0] = 0.0
    white = np.random.default_rng(seed).standard_normal(count)
    return np.fft.irfft(np.fft.rfft(white) * shape, count)


def band_rms(frequency, density, low, high):
    grid = np.geomspace(low, high, 2000)
    squared = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(density)))
    return math.sqrt(np.trapezoid(squared, grid))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="model parameters from the block simulations")
    parser.add_argument("log")
    parser.add_argument("params")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--high-steps", type=int, default=STEPS // 2)
    parser.add_argument("--vin", type=float, default=0.0)
    parser.add_argument("--amplitude", type=float, default=0.0)
    parser.add_argument("--frequency", type=float, default=0.0)
    parser.add_argument("--phase", type=float, default=0.0)
    parser.add_argument("--density", help="input-referred noise density from .noise")
    parser.add_argument("--noise-out", help="where the seeded noise record goes")
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(arguments)
    try:
        with open(options.log) as handle:
            found = parameters(read_figures(handle.read()))
        if options.noise_out:
            if not options.density:
                raise ValueError("a noise record needs --density")
            frequency, density = read_density(options.density)
            record = noise_record(frequency, density, options.cycles, options.seed)
            np.savetxt(options.noise_out, record, fmt="%.6e")
            print(f"noise_in_uv = {1e6 * band_rms(frequency, density, 23.0, 4e3):.3f}")
    except (OSError, ValueError) as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        return 1

    found.update({"period": 1.0 / CLOCK, "steps": STEPS, "high_steps": options.high_steps, "cycles": options.cycles,
                  "vin_dc": options.vin, "amplitude": options.amplitude, "frequency": options.frequency,
                  "phase": options.phase})
    with open(options.params, "w") as handle:
        for name, value in found.items():
            handle.write(f"{name} {value:.9g}\n")
    for name in ("gain_in", "gain_dac", "offset", "leak1", "sum_leak1", "lag1", "gain2", "leak2", "lag2",
                 "weight1", "weight2", "weight_dac", "summer_pole", "dac_high", "dac_low"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
