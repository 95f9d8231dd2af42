#!/usr/bin/env python3
import argparse
import json
import math
import sys
from fractions import Fraction

import numpy as np
from scipy import linalg, signal

CLOCK = 1.024e6
PERIOD = 1.0 / CLOCK
NTF_NUMERATOR = (1.0, -2.0, 1.0)
NTF_DENOMINATOR = (1.0, -1.225, 0.4415)
LOOP_DELAY = 0.5

RECORD = 2**17
TONE_BIN = 129
TONE_AMPLITUDE = 0.5
OVERSAMPLING = 128
LOWEST_BIN = 3
SIGNAL_HALF_WIDTH = 3
PHASES = 8
DC_INPUTS = (0.5, -0.5)

SPREAD = (-0.27, 0.32)
UNITY_GAIN_WORST = 4e6
UNITY_GAIN_TYPICAL = 7e6
CURVE_GAINS = np.round(np.arange(0.70, 1.80001, 0.02), 4)
CENTRING_FACTORS = np.round(np.arange(0.96, 1.30001, 0.005), 4)
SWING_LIMITS = (0.6, 1.0)
SWING_TARGET = 0.9

SOURCE_RESISTANCE = 1e3
INPUT_RESISTANCE = 250e3
INPUT_RESISTANCE_FLOOR = 200e3
SECOND_RESISTANCE = 500e3
DIRECT_RESISTANCE = 3e6

# drawn units: the kit's generators draw res_high_po only at these widths, and MIM squares up to 30 um
DRAWN_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
LARGEST_MIM_SIDE = 30.0
WIDTHS = {"rin": 1.41, "rdac": 1.41, "r2": 0.69, "r1s": 0.35, "r2s": 0.35, "r0": 0.35}
UNITS = {"rin": 8, "rdac": 8, "r2": 8, "r1s": 2, "r2s": 3, "r0": 23, "c1": 12, "c2": 3}
NOMINAL_TEMPERATURE = 27.0
COLD = -20.0
HOT = 85.0

# sky130 res_high_po and cap_mim_m3_1 (combined continuous models, corners nom, low, high)
SHEET_RESISTANCE = {"low": 277.0, "nom": 325.0, "high": 370.0}
HEAD_FACTOR = {"low": 0.875, "nom": 1.0, "high": 1.125}
HEAD_SHEET = 345.8312
LENGTH_BIAS = 0.247
WIDTH_BIAS = -0.001
HEAD_WIDTH_BIAS = 0.1558
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM = 30.0
CAP_DENSITY = {"low": 1.78e-15, "nom": 2.0e-15, "high": 2.23e-15}
CAP_EDGE = {"low": 0.055, "nom": 0.15, "high": 0.245}


def check_ntf(numerator, denominator):
    try:
        numerator = np.asarray(numerator, dtype=float)
        denominator = np.asarray(denominator, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("NTF coefficients must be numbers") from None

    if numerator.shape != (3,) or denominator.shape != (3,):
        raise ValueError("NTF must be second order, with three numerator and three denominator coefficients")
    if not (np.all(np.isfinite(numerator)) and np.all(np.isfinite(denominator))):
        raise ValueError("NTF coefficients must be finite")
    if not np.allclose(numerator, NTF_NUMERATOR, rtol=0.0, atol=1e-12):
        raise ValueError(f"NTF numerator must be (z-1)^2, both zeros at z = 1, got {numerator.tolist()}")
    if denominator[0] != 1.0:
        raise ValueError(f"NTF denominator must be monic, got leading coefficient {denominator[0]}")

    largest = max(abs(np.roots(denominator)))
    if largest >= 1.0:
        raise ValueError(f"NTF is unstable: pole magnitude {largest:.4f} is not inside the unit circle")
    return numerator, denominator


def loop_filter(numerator, denominator):
    numerator, denominator = check_ntf(numerator, denominator)
    return denominator - numerator, numerator


def target_response(numerator, denominator, count):
    forward, feedback = loop_filter(numerator, denominator)
    impulse = np.zeros(count)
    impulse[0] = 1.0
    return signal.lfilter(forward, feedback, impulse)


def steps_per_period(delay):
    fraction = Fraction(delay).limit_denominator(64)
    if delay < 0.0 or abs(float(fraction) - delay) > 1e-12:
        raise ValueError(f"loop delay {delay} must be a non-negative multiple of 1/64 period")
    return fraction.denominator


def integrator_chain(lag=0.0):
    # states w1, x1, w2, x2: each x lags its w by one pole, and equals it when lag is zero
    if lag == 0.0:
        drive = [1.0, 1.0, 0.0, 0.0]
        first, second = [0.0, 0.0, 0.0, 0.0], [0.0, 1.0, 0.0, 0.0]
    else:
        rate = 1.0 / lag
        drive = [1.0, 0.0, 0.0, 0.0]
        first, second = [rate, -rate, 0.0, 0.0], [0.0, 0.0, rate, -rate]
    state = np.array([[0.0, 0.0, 0.0, 0.0], first, [0.0, 1.0, 0.0, 0.0], second])
    output = np.array([[0.0, 1.0, 0.0, 0.0], [0.0, 0.0, 0.0, 1.0]])
    return state, np.array(drive)[:, None], output, np.zeros((2, 1))


def pulse_response(matrices, delay, count):
    steps = steps_per_period(delay)
    sampled = signal.cont2discrete(matrices, 1.0 / steps, method="zoh")
    pulse = np.zeros(count * steps)
    start = round(delay * steps)
    pulse[start:start + steps] = 1.0
    _, response, _ = signal.dlsim(sampled, pulse)
    return response[::steps].T


def direct_response(delay, count):
    # the comparator samples just before a DAC edge that falls on the clock edge
    response = np.zeros(count)
    sample = math.floor(delay) + 1
    if sample < count:
        response[sample] = 1.0
    return response


def path_responses(delay, count):
    integrators = pulse_response(integrator_chain(), delay, count)
    return np.vstack([direct_response(delay, count), integrators])


def fit_paths(paths, target):
    gains, *_ = np.linalg.lstsq(paths.T, target, rcond=None)
    error = np.max(np.abs(paths.T @ gains - target))
    if error > 1e-9 * max(1.0, np.max(np.abs(target))):
        raise ValueError(f"the loop paths cannot reproduce L(z) at this delay (error {error:.3g})")
    return gains


def zero_delay_gains(numerator=NTF_NUMERATOR, denominator=NTF_DENOMINATOR, count=64):
    target = target_response(numerator, denominator, count)
    return tuple(fit_paths(path_responses(0.0, count)[1:], target))


def delayed_coefficients(numerator=NTF_NUMERATOR, denominator=NTF_DENOMINATOR, delay=LOOP_DELAY, count=64):
    target = target_response(numerator, denominator, count)
    return tuple(fit_paths(path_responses(delay, count), target))


def loop_response(coefficients, delay=LOOP_DELAY, count=64):
    return np.asarray(coefficients) @ path_responses(delay, count)


def centred(coefficients, factor):
    direct, first, second = coefficients
    return direct, factor * first, factor**2 * second


def equivalent_ntf(coefficients, delay=LOOP_DELAY, count=64):
    # a direct path off its delay-matched value leaves a third pole, so fit over z^-1, z^-2 and z^-3
    impulse = np.zeros(count)
    impulse[0] = 1.0
    basis = np.vstack([signal.lfilter(np.eye(4)[order], NTF_NUMERATOR, impulse) for order in (1, 2, 3)])
    forward = np.concatenate([[0.0], fit_paths(basis, loop_response(coefficients, delay, count))])
    numerator = np.polymul(NTF_NUMERATOR, [1.0, 0.0])
    denominator = numerator + forward
    out_of_band_gain = abs(np.polyval(numerator, -1.0) / np.polyval(denominator, -1.0))
    return denominator, out_of_band_gain


def lag_periods(unity_gain):
    return 0.0 if not unity_gain else 1.0 / (2.0 * math.pi * unity_gain * PERIOD)


def loop_system(coefficients, lag=0.0, frequency=0.0, summer_lag=0.0):
    chain, drive, output, _ = integrator_chain(lag)
    summer = chain.shape[0]
    size = summer + 5
    sine, cosine, offset, level = range(summer + 1, size)
    direct, first, second = coefficients
    combination = np.zeros(size)
    combination[:summer] = first * output[0] + second * output[1]
    combination[level] = -direct

    system = np.zeros((size, size))
    system[:summer, :summer] = chain
    system[:summer, sine] = drive[:, 0]
    system[:summer, offset] = drive[:, 0]
    system[:summer, level] = -drive[:, 0]
    omega = 2.0 * math.pi * frequency
    system[sine, cosine] = omega
    system[cosine, sine] = -omega

    if summer_lag == 0.0:
        return system, combination
    system[summer] = combination / summer_lag
    system[summer, summer] = -1.0 / summer_lag
    readout = np.zeros(size)
    readout[summer] = 1.0
    return system, readout


def simulate(runs, count, delay=LOOP_DELAY):
    """Each run is a dict with coefficients and optional lag, summer_lag, amplitude, offset, frequency and phase."""
    if not 0.0 <= delay < 1.0:
        raise ValueError("the time-domain loop needs a delay of at least zero and under one period")
    systems = [
        loop_system(run["coefficients"], run.get("lag", 0.0), run.get("frequency", 0.0), run.get("summer_lag", 0.0))
        for run in runs
    ]
    system = np.array([entry[0] for entry in systems])
    readout = np.array([entry[1] for entry in systems])
    before_edge = linalg.expm(system * delay)
    after_edge = linalg.expm(system * (1.0 - delay))
    output = integrator_chain()[2]

    size = system.shape[1]
    sine, cosine, offset, level = range(size - 4, size)
    state = np.zeros((len(runs), size))
    for index, run in enumerate(runs):
        amplitude, phase = run.get("amplitude", 0.0), run.get("phase", 0.0)
        state[index, sine] = amplitude * math.sin(phase)
        state[index, cosine] = amplitude * math.cos(phase)
        state[index, offset] = run.get("offset", 0.0)

    bits = np.empty((len(runs), count), dtype=np.int8)
    peaks = np.zeros((len(runs), 2))
    previous = np.full(len(runs), -1.0)
    for n in range(count):
        state[:, level] = previous
        decision = np.where(np.einsum("bi,bi->b", readout, state) >= 0.0, 1.0, -1.0)
        state = np.matmul(before_edge, state[:, :, None])[:, :, 0]
        np.maximum(peaks, np.abs(state[:, :4] @ output.T), out=peaks)
        state[:, level] = decision
        state = np.matmul(after_edge, state[:, :, None])[:, :, 0]
        np.maximum(peaks, np.abs(state[:, :4] @ output.T), out=peaks)
        bits[:, n] = decision
        previous = decision
    return bits, peaks


def tone_bin_for(count):
    # an odd bin keeps the tone period as long as the record, so the loop cannot settle into a short cycle
    return 2 * math.floor(TONE_BIN * count / RECORD / 2) + 1


def band_powers(bits, tone_bin=TONE_BIN, band_bin=None):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("SQNDR needs a non-empty one-dimensional bit stream")
    if not np.all(np.isfinite(bits)):
        raise ValueError("SQNDR bit stream contains NaN or infinite values")
    if band_bin is None:
        band_bin = bits.size // (2 * OVERSAMPLING)
    tone_bins = np.arange(tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH + 1)
    if tone_bins[0] <= LOWEST_BIN or tone_bins[-1] >= band_bin or band_bin >= bits.size // 2:
        raise ValueError(f"tone bin {tone_bin} does not fit the band of a {bits.size}-sample record")

    window = signal.get_window("hann", bits.size)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    tone = power[tone_bins].sum()
    noise = power[LOWEST_BIN:band_bin + 1].sum() - tone
    if noise <= 0.0:
        raise ValueError("no noise in the band, so SQNDR is undefined")
    return tone, noise


def sqndr(bits, tone_bin=TONE_BIN, band_bin=None):
    tone, noise = band_powers(bits, tone_bin, band_bin)
    return 10.0 * math.log10(tone / noise)


def pooled_sqndr(rows, tone_bin=TONE_BIN):
    powers = np.array([band_powers(row, tone_bin) for row in rows])
    return 10.0 * math.log10(powers[:, 0].sum() / powers[:, 1].sum())


def tone_runs(coefficients, gain, count, lag=0.0, summer_lag=0.0, phases=PHASES):
    frequency = tone_bin_for(count) / count
    return [
        {"coefficients": centred(coefficients, gain), "lag": lag, "summer_lag": summer_lag,
         "amplitude": TONE_AMPLITUDE, "frequency": frequency, "phase": 2.0 * math.pi * index / phases}
        for index in range(phases)
    ]


def sqndr_curve(coefficients, gains, count, lag=0.0, summer_lag=0.0, phases=PHASES):
    runs = [run for gain in gains for run in tone_runs(coefficients, gain, count, lag, summer_lag, phases)]
    bits, _ = simulate(runs, count)
    groups = bits.reshape(len(gains), phases, count)
    return np.array([pooled_sqndr(group, tone_bin_for(count)) for group in groups])


def spread_gains(factor, spread=SPREAD):
    return factor / (1.0 + spread[1]), factor / (1.0 + spread[0])


def worst_over_spread(gains, curve, factor, spread=SPREAD):
    low, high = spread_gains(factor, spread)
    if low < gains[0] or high > gains[-1]:
        raise ValueError(f"factor {factor} spreads the gain over {low:.3f} to {high:.3f}, outside the simulated range")
    inside = curve[(gains > low) & (gains < high)]
    return min(np.interp([low, high], gains, curve).min(), inside.min(initial=np.inf))


def best_centring(gains, curves, factors=CENTRING_FACTORS, spread=SPREAD):
    worst = np.array([min(worst_over_spread(gains, curve, factor, spread) for curve in curves) for factor in factors])
    best = int(np.argmax(worst))
    return factors[best], worst[best], worst


def point_figures(coefficients, settings, count, summer_lag=0.0, phases=PHASES):
    """Pooled tone SQNDR and state peaks (tone and DC inputs) for each (gain, lag) setting."""
    runs = []
    for gain, lag in settings:
        runs += tone_runs(coefficients, gain, count, lag, summer_lag, phases)
        runs += [{"coefficients": centred(coefficients, gain), "lag": lag, "summer_lag": summer_lag, "offset": level}
                 for level in DC_INPUTS]
    bits, peaks = simulate(runs, count)
    size = phases + len(DC_INPUTS)
    return [
        (pooled_sqndr(bits[start:start + phases], tone_bin_for(count)), peaks[start:start + size].max(axis=0))
        for start in range(0, len(runs), size)
    ]


def state_scaling(gain, peaks):
    first = SWING_TARGET * SWING_LIMITS[0] / (gain * peaks[0])
    second = SWING_TARGET * SWING_LIMITS[1] / (first * gain**2 * peaks[1])
    return first, second


def swings(scaling, gain, peaks):
    return scaling[0] * gain * peaks[0], scaling[0] * scaling[1] * gain**2 * peaks[1]


def temperature_factor(temperature):
    change = temperature - TNOM
    return 1.0 + TC1 * change + TC2 * change**2


def effective_width(width):
    # the kit narrows its bars below 0.69 um on top of the fixed bias
    if width not in DRAWN_WIDTHS:
        raise ValueError(f"res_high_po is drawn only at {DRAWN_WIDTHS} um, not {width}")
    return width + WIDTH_BIAS - 0.0672 * max(0.69 - width, 0.0)


def resistance(length, corner="nom", temperature=NOMINAL_TEMPERATURE, width=WIDTHS["rin"]):
    effective = effective_width(width)
    body = SHEET_RESISTANCE[corner] * (length + LENGTH_BIAS) / effective
    head = HEAD_SHEET * HEAD_FACTOR[corner] / (effective + HEAD_WIDTH_BIAS)
    return body * temperature_factor(temperature) + head


def resistor_length(value, width=WIDTHS["rin"]):
    effective = effective_width(width)
    body = value - HEAD_SHEET / (effective + HEAD_WIDTH_BIAS)
    return body / temperature_factor(NOMINAL_TEMPERATURE) * effective / SHEET_RESISTANCE["nom"] - LENGTH_BIAS


def capacitance(side, corner="nom"):
    return CAP_DENSITY[corner] * (side + CAP_EDGE[corner]) ** 2


def capacitor_side(value):
    return math.sqrt(value / CAP_DENSITY["nom"]) - CAP_EDGE["nom"]


def time_constant_factor(length, side, corner, temperature):
    nominal = resistance(length) * capacitance(side)
    return resistance(length, corner, temperature) * capacitance(side, corner) / nominal


def coldest_input_resistance(value):
    units = UNITS["rin"]
    return units * resistance(resistor_length(value / units), "low", COLD)


def components(coefficients, factor, scaling):
    direct, first, second = coefficients
    input_resistance = INPUT_RESISTANCE
    lowest = coldest_input_resistance(input_resistance)
    if lowest < INPUT_RESISTANCE_FLOOR:
        raise ValueError(f"Rin falls to {lowest:.0f} ohm at the low corner and {COLD} C")
    return {
        "rin": input_resistance,
        "rdac": input_resistance,
        "c1": PERIOD / (input_resistance * factor * scaling[0]),
        "r2": SECOND_RESISTANCE,
        "c2": PERIOD / (SECOND_RESISTANCE * factor * scaling[1]),
        "r1s": DIRECT_RESISTANCE * direct * scaling[0] / first,
        "r2s": DIRECT_RESISTANCE * direct * scaling[0] * scaling[1] / second,
        "r0": DIRECT_RESISTANCE,
    }


def integrator_gains(parts):
    return PERIOD / (parts["rdac"] * parts["c1"]), PERIOD / (parts["r2"] * parts["c2"])


def built_matrices(parts, direct):
    first, second = integrator_gains(parts)
    state = np.array([[0.0, 0.0], [-second, 0.0]])
    drive = np.array([[-first], [0.0]])
    output = direct * parts["r0"] * np.array([[-1.0 / parts["r1s"], 1.0 / parts["r2s"]]])
    return state, drive, output, np.zeros((1, 1))


def built_response(parts, direct, delay=LOOP_DELAY, count=64):
    # x1 and the direct path cross into the summer and x2 goes straight, so every path adds to -v
    integrators = pulse_response(built_matrices(parts, direct), delay, count)[0]
    return integrators + direct * direct_response(delay, count)


def built_coefficients(parts, direct):
    first, second = integrator_gains(parts)
    weight = direct * parts["r0"]
    return direct, weight * first / parts["r1s"], weight * first * second / parts["r2s"]


def lag_label(unity_gain):
    return f"fu{unity_gain / 1e6:g}" if unity_gain else "nolag"


def centring(coefficients, record, phases, unity_gains, summer_lag):
    curves = [sqndr_curve(coefficients, CURVE_GAINS, record, lag_periods(gain), summer_lag, phases) for gain in unity_gains]
    factor, worst, table = best_centring(CURVE_GAINS, curves)
    figures = {"centring_factor": factor, "worst_sqndr_db": worst}
    for gain, curve in zip(unity_gains, curves):
        label = lag_label(gain)
        alone, alone_worst, _ = best_centring(CURVE_GAINS, [curve])
        figures[f"worst_sqndr_{label}_db"] = worst_over_spread(CURVE_GAINS, curve, factor)
        figures[f"best_factor_{label}"] = alone
        figures[f"worst_sqndr_best_{label}_db"] = alone_worst
        figures[f"highest_sqndr_{label}_db"] = float(np.max(curve))
    for candidate in (1.00, 1.05, 1.10, 1.15, 1.20):
        index = int(np.argmin(np.abs(CENTRING_FACTORS - candidate)))
        figures[f"worst_sqndr_c{round(candidate * 100)}_db"] = table[index]
    return factor, figures


def spread_points(factor):
    low_gain, high_gain = spread_gains(factor)
    return {"rc_low": high_gain, "rc_nom": factor, "rc_high": low_gain}


def corner_figures(coefficients, factor, record, phases, unity_gains, summer_lag):
    points = spread_points(factor)
    keys = [(point, gain) for gain in (0.0,) + tuple(unity_gains) for point in points]
    settings = [(points[point], lag_periods(gain)) for point, gain in keys]
    results = dict(zip(keys, point_figures(coefficients, settings, record, summer_lag, phases)))
    shortest = np.max([results[key][1] for key in keys if key[0] == "rc_low"], axis=0)
    scaling = state_scaling(points["rc_low"], shortest)

    figures = {}
    for (point, gain), (value, peaks) in results.items():
        label = lag_label(gain)
        x1, x2 = swings(scaling, points[point], peaks)
        figures[f"sqndr_{point}_{label}_db"] = value
        figures[f"x1_peak_{point}_{label}_v"] = x1
        figures[f"x2_peak_{point}_{label}_v"] = x2
    for point, gain in points.items():
        denominator, out_of_band_gain = equivalent_ntf(centred(coefficients, gain))
        for power, value in zip((2, 1, 0), denominator[1:]):
            figures[f"ntf_{point}_z{power}"] = value
        figures[f"ntf_{point}_oob_gain"] = out_of_band_gain
    return scaling, figures


def component_figures(coefficients, factor, scaling):
    parts = components(coefficients, factor, scaling)
    figures = {f"{name}_ohm" if name[0] == "r" else f"{name}_farad": value for name, value in parts.items()}
    figures.update(zip(("k0_built", "k1_built", "k2_built"), built_coefficients(parts, coefficients[0])))

    input_length = resistor_length(parts["rin"] / UNITS["rin"])
    first_side = capacitor_side(parts["c1"] / UNITS["c1"])
    lowest = coldest_input_resistance(parts["rin"])
    figures["rin_low_cold_ohm"] = lowest
    figures["source_gain_error_pct"] = 100.0 * SOURCE_RESISTANCE / (lowest + SOURCE_RESISTANCE)
    figures["rc_spread_low_kit"] = time_constant_factor(input_length, first_side, "low", COLD) - 1.0
    figures["rc_spread_high_kit"] = time_constant_factor(input_length, first_side, "high", HOT) - 1.0
    for name in ("rin", "rdac", "r2", "r1s", "r2s", "r0"):
        units = UNITS[name]
        figures[f"{name}_units"] = units
        figures[f"{name}_unit_l_um_w{WIDTHS[name]:g}"] = resistor_length(parts[name] / units, WIDTHS[name])
    for name in ("c1", "c2"):
        units = max(UNITS[name], math.ceil(parts[name] / capacitance(LARGEST_MIM_SIDE)))
        figures[f"{name}_units"] = units
        figures[f"{name}_unit_side_um"] = capacitor_side(parts[name] / units)
    return figures


def synthesise(record=RECORD, phases=PHASES, unity_gains=(UNITY_GAIN_WORST, UNITY_GAIN_TYPICAL), summer_pole=0.0):
    summer_lag = summer_pole / PERIOD
    coefficients = delayed_coefficients()
    figures = dict(zip(("a1_zero_delay", "a2_zero_delay"), zero_delay_gains()))
    figures.update(zip(("k0", "k1", "k2"), coefficients))

    factor, found = centring(coefficients, record, phases, unity_gains, summer_lag)
    scaling, corners = corner_figures(coefficients, factor, record, phases, unity_gains, summer_lag)
    figures.update(found)
    figures.update(scaling_x1=scaling[0], scaling_x2=scaling[1])
    figures.update(component_figures(coefficients, factor, scaling))
    figures.update(corners)
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Redsig loop synthesis, centring and component values")
    parser.add_argument("--json", metavar="PATH", help="also write the figures to this JSON file")
    parser.add_argument("--record", type=int, default=RECORD, help="samples per SQNDR run")
    parser.add_argument("--phases", type=int, default=PHASES, help="tone phases pooled per SQNDR figure")
    parser.add_argument("--fu-worst", type=float, default=UNITY_GAIN_WORST, help="worst OTA unity-gain frequency, Hz")
    parser.add_argument("--fu-typical", type=float, default=UNITY_GAIN_TYPICAL, help="typical OTA unity-gain frequency, Hz")
    parser.add_argument("--summer-pole", type=float, default=0.0, help="summing-node time constant, s (0 leaves it out)")
    options = parser.parse_args(arguments)

    figures = synthesise(options.record, options.phases, (options.fu_worst, options.fu_typical), options.summer_pole)
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    if options.json:
        with open(options.json, "w") as stream:
            json.dump({name: float(value) for name, value in figures.items()}, stream, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
