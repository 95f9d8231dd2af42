import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "synth"))
import loop  # noqa: E402

COEFFICIENTS = loop.delayed_coefficients()


def mismatch(response, target):
    return np.max(np.abs(response - target))


# zero-delay mapping

def test_zero_delay_gains_match_specification():
    first, second = loop.zero_delay_gains()
    assert first == pytest.approx(0.6667, abs=1e-4)
    assert second == pytest.approx(0.2165, abs=1e-4)


def test_delayed_coefficients_match_specification():
    direct, first, second = COEFFICIENTS
    assert direct == pytest.approx(0.3604, abs=1e-4)
    assert first == pytest.approx(0.775, abs=1e-4)
    assert second == pytest.approx(0.2165, abs=1e-4)


# sampled loop against L(z)

def test_delayed_loop_equals_loop_filter():
    target = loop.target_response(loop.NTF_NUMERATOR, loop.NTF_DENOMINATOR, 64)
    assert mismatch(loop.loop_response(COEFFICIENTS, 0.5, 64), target) < 1e-6


@pytest.mark.parametrize("coefficients, delay", [
    ((0.0, COEFFICIENTS[1], COEFFICIENTS[2]), 0.5),
    ((COEFFICIENTS[0], COEFFICIENTS[1] / 2, COEFFICIENTS[2]), 0.5),
    (COEFFICIENTS, 1.0),
])
def test_broken_loop_does_not_match(coefficients, delay):
    target = loop.target_response(loop.NTF_NUMERATOR, loop.NTF_DENOMINATOR, 64)
    assert mismatch(loop.loop_response(coefficients, delay, 64), target) > 1e-2


def test_full_period_delay_cannot_be_synthesised():
    with pytest.raises(ValueError, match="cannot reproduce"):
        loop.delayed_coefficients(delay=1.0)


def test_specified_ntf_out_of_band_gain():
    denominator, gain = loop.equivalent_ntf(COEFFICIENTS)
    assert np.allclose(denominator, [1.0, -1.225, 0.4415, 0.0], atol=1e-9)
    assert gain == pytest.approx(1.5, abs=1e-3)


def test_integrator_lag_known_answer():
    # mid-pulse the first lag trails the ramp by tau, and late on each lag delays the second ramp by tau
    lag = loop.lag_periods(4e6)
    first, second = loop.pulse_response(loop.integrator_chain(lag), 0.5, 8)
    assert lag == pytest.approx(1.024 / (8 * math.pi))
    assert first[1] == pytest.approx(0.5 - lag * (1 - math.exp(-0.5 / lag)), abs=1e-9)
    assert first[5] == pytest.approx(1.0, abs=1e-5)
    assert second[5] == pytest.approx(4.0 - 2.0 * lag, abs=1e-5)


# built set against its own scaled loop

def test_built_components_reproduce_centred_loop():
    parts = loop.components(COEFFICIENTS, 1.1, (0.2, 0.4))
    target = loop.loop_response(loop.centred(COEFFICIENTS, 1.1), 0.5, 64)
    assert mismatch(loop.built_response(parts, COEFFICIENTS[0], 0.5, 64), target) < 1e-6 * np.max(np.abs(target))
    assert np.allclose(loop.built_coefficients(parts, COEFFICIENTS[0]), loop.centred(COEFFICIENTS, 1.1), rtol=1e-12)


def test_swapped_summer_resistors_do_not_match():
    parts = loop.components(COEFFICIENTS, 1.1, (0.2, 0.4))
    parts["r1s"], parts["r2s"] = parts["r2s"], parts["r1s"]
    target = loop.loop_response(loop.centred(COEFFICIENTS, 1.1), 0.5, 64)
    assert mismatch(loop.built_response(parts, COEFFICIENTS[0], 0.5, 64), target) > 1e-2


# NTF checks

@pytest.mark.parametrize("denominator", [(1.0, -2.2, 1.21), (1.0, 0.1, -1.1), (1.0, -1.0, 1.0)])
def test_unstable_ntf_is_rejected(denominator):
    with pytest.raises(ValueError, match="unstable"):
        loop.delayed_coefficients(loop.NTF_NUMERATOR, denominator)


@pytest.mark.parametrize("numerator, denominator, message", [
    ((1.0, -2.0), loop.NTF_DENOMINATOR, "second order"),
    (loop.NTF_NUMERATOR, (1.0, -1.225, 0.4415, 0.1), "second order"),
    (("one", -2.0, 1.0), loop.NTF_DENOMINATOR, "numbers"),
    (loop.NTF_NUMERATOR, None, "second order"),
    ((1.0, -1.8, 0.81), loop.NTF_DENOMINATOR, "z = 1"),
    ((2.0, -4.0, 2.0), loop.NTF_DENOMINATOR, "z = 1"),
    (loop.NTF_NUMERATOR, (2.0, -2.45, 0.883), "monic"),
    (loop.NTF_NUMERATOR, (1.0, float("nan"), 0.4415), "finite"),
])
def test_garbled_ntf_is_rejected(numerator, denominator, message):
    with pytest.raises(ValueError, match=message):
        loop.delayed_coefficients(numerator, denominator)


# SQNDR measurement

def tones(count, *parts):
    time = np.arange(count)
    return sum(amplitude * np.sin(2 * np.pi * bin * time / count) for amplitude, bin in parts)


def test_sqndr_known_answer():
    # a 60 dB in-band spur sets the answer and an out-of-band tone must be ignored
    stream = tones(loop.RECORD, (0.5, 129), (0.0005, 300), (0.4, 2000))
    assert loop.sqndr(stream) == pytest.approx(60.0, abs=0.01)
    stream = tones(loop.RECORD, (0.5, 129), (0.001, 10))
    assert loop.sqndr(stream) == pytest.approx(20 * math.log10(500), abs=0.01)


def test_sqndr_leaves_out_of_band_noise():
    stream = tones(loop.RECORD, (0.5, 129), (0.0005, 300), (0.01, 520))
    assert loop.sqndr(stream) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("stream", [[], np.full(4096, np.nan), np.ones((2, 4096)), [1.0, -1.0] * 8])
def test_sqndr_rejects_bad_stream(stream):
    with pytest.raises(ValueError):
        loop.sqndr(stream)


def test_sqndr_rejects_nan_in_stream():
    stream = np.sign(tones(loop.RECORD, (0.5, 129)) + 1e-3)
    stream[1000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        loop.sqndr(stream)


# time-domain loop

def hand_integrated_loop(coefficients, level, amplitude, frequency, count):
    # ideal integrators stepped in closed form over each half period
    direct, first, second = coefficients
    omega = 2 * np.pi * frequency
    x1 = x2 = 0.0
    previous = -1.0
    bits = []
    for n in range(count):
        decision = 1.0 if first * x1 + second * x2 - direct * previous >= 0 else -1.0
        for start, held in ((n, previous), (n + 0.5, decision)):
            end = start + 0.5
            single = amplitude / omega * (np.cos(omega * start) - np.cos(omega * end))
            double = amplitude / omega * (0.5 * np.cos(omega * start) - (np.sin(omega * end) - np.sin(omega * start)) / omega)
            x2 += 0.5 * x1 + double + 0.125 * (level - held)
            x1 += single + 0.5 * (level - held)
        previous = decision
        bits.append(decision)
    return np.array(bits)


@pytest.mark.parametrize("gain, level, amplitude", [(1.0, 0.3, 0.0), (1.5, -0.71, 0.0), (1.0, 0.1, 0.5), (1.3, 0.0, 0.5)])
def test_simulation_matches_hand_integrated_loop(gain, level, amplitude):
    coefficients = loop.centred(COEFFICIENTS, gain)
    frequency = 129 / 8192
    run = {"coefficients": coefficients, "offset": level, "amplitude": amplitude, "frequency": frequency, "phase": 0.0}
    bits, _ = loop.simulate([run], 1500)
    assert np.array_equal(bits[0], hand_integrated_loop(coefficients, level, amplitude, frequency, 1500))


def test_dc_density_follows_input():
    runs = [{"coefficients": COEFFICIENTS, "offset": level} for level in (0.5, -0.5, 0.2)]
    bits, _ = loop.simulate(runs, 2000)
    density = (1.0 + bits[:, 100:].mean(axis=1)) / 2.0
    assert density == pytest.approx([0.75, 0.25, 0.6], abs=2e-3)


def test_nominal_loop_sqndr_and_first_order_gap():
    # the full record pools to 80.8 dB at nominal, a 2^16 record with four phases lands within 1 dB of it
    count, phases = 2**16, 4
    first_order = (COEFFICIENTS[0], COEFFICIENTS[1], 0.0)
    runs = loop.tone_runs(COEFFICIENTS, 1.0, count, phases=phases) + loop.tone_runs(first_order, 1.0, count, phases=phases)
    bits, _ = loop.simulate(runs, count)
    nominal = loop.pooled_sqndr(bits[:phases], loop.tone_bin_for(count))
    reduced = loop.pooled_sqndr(bits[phases:], loop.tone_bin_for(count))
    assert nominal == pytest.approx(80.8, abs=1.0)
    assert nominal - reduced > 15.0


# centring

def test_spread_gains_order():
    low, high = loop.spread_gains(1.1, (-0.27, 0.32))
    assert low == pytest.approx(1.1 / 1.32)
    assert high == pytest.approx(1.1 / 0.73)


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_worst_over_spread_takes_the_lower_end(slope):
    gains = np.linspace(0.5, 2.5, 201)
    curve = 80.0 + slope * 10.0 * (gains - 1.5)
    low, high = loop.spread_gains(1.1)
    expected = 80.0 + slope * 10.0 * ((low if slope > 0 else high) - 1.5)
    assert loop.worst_over_spread(gains, curve, 1.1) == pytest.approx(expected)


def test_worst_over_spread_finds_an_inner_dip():
    gains = np.linspace(0.5, 2.5, 201)
    curve = np.full_like(gains, 82.0)
    curve[100] = 75.0
    assert loop.worst_over_spread(gains, curve, 1.1) == pytest.approx(75.0)


@pytest.mark.parametrize("peak", [1.0, 1.4])
def test_best_centring_balances_the_spread(peak):
    gains = np.linspace(0.5, 2.5, 401)
    curve = 85.0 - 20.0 * np.log(gains / peak) ** 2
    factors = np.arange(0.7, 1.6, 0.001)
    factor, _, _ = loop.best_centring(gains, [curve], factors)
    assert factor == pytest.approx(peak * math.sqrt(1.32 * 0.73), abs=2e-3)


def test_best_centring_takes_the_worse_curve():
    gains = np.linspace(0.5, 2.5, 401)
    early = 85.0 - 20.0 * np.log(gains / 1.0) ** 2
    late = 85.0 - 20.0 * np.log(gains / 1.4) ** 2
    factors = np.arange(0.7, 1.6, 0.001)
    balanced = math.sqrt(1.4 * 1.32 * 0.73)
    for curves in ([early, late], [late, early]):
        factor, worst, _ = loop.best_centring(gains, curves, factors)
        assert factor == pytest.approx(balanced, abs=2e-3)
        assert worst == pytest.approx(85.0 - 20.0 * math.log(balanced / 0.73) ** 2, abs=0.01)


def test_spread_outside_curve_fails():
    gains = np.linspace(0.9, 1.2, 31)
    with pytest.raises(ValueError, match="outside"):
        loop.worst_over_spread(gains, np.zeros_like(gains), 1.1)


# scaling and kit passives

def test_state_scaling_meets_swing_targets():
    peaks = (2.0, 8.0)
    scaling = loop.state_scaling(1.5, peaks)
    x1, x2 = loop.swings(scaling, 1.5, peaks)
    assert x1 == pytest.approx(loop.SWING_TARGET * 0.6)
    assert x2 == pytest.approx(loop.SWING_TARGET * 1.0)


def test_resistor_model_known_values():
    # 325 ohm/sq over 100.247/1.409 squares plus a 221 ohm head, at the model's 30 C
    assert loop.resistance(100.0, "nom", 30.0, 1.41) == pytest.approx(23344, rel=1e-4)
    assert loop.resistance(100.0, "nom", 30.0, 0.69) == pytest.approx(47696, rel=1e-4)
    assert loop.resistance(100.0, "nom", 85.0) > loop.resistance(100.0, "nom", -20.0)
    assert loop.resistance(loop.resistor_length(250e3)) == pytest.approx(250e3, rel=1e-9)
    assert loop.resistance(loop.resistor_length(125e3, 0.35), width=0.35) == pytest.approx(125e3, rel=1e-9)
    with pytest.raises(ValueError):
        loop.resistance(100.0, width=1.0)


def test_input_resistor_floor_and_source_error():
    length = loop.resistor_length(loop.INPUT_RESISTANCE)
    lowest = loop.resistance(length, "low", -20.0)
    assert lowest >= 200e3
    assert loop.SOURCE_RESISTANCE / lowest < 0.005


def test_kit_spread_of_time_constants():
    length, side = loop.resistor_length(250e3), loop.capacitor_side(20e-12)
    assert loop.capacitance(side) == pytest.approx(20e-12, rel=1e-9)
    assert loop.time_constant_factor(length, side, "low", -20.0) - 1.0 == pytest.approx(-0.26, abs=0.015)
    assert loop.time_constant_factor(length, side, "high", 85.0) - 1.0 == pytest.approx(0.315, abs=0.015)


# command line

def test_command_line_prints_and_writes_figures(tmp_path, capsys):
    path = tmp_path / "synth.json"
    assert loop.main(["--record", "8192", "--phases", "2", "--json", str(path)]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    written = json.loads(path.read_text())
    assert set(written) == set(printed)
    for name in ("rin_ohm", "rdac_ohm", "c1_farad", "r2_ohm", "c2_farad", "r1s_ohm", "r2s_ohm", "r0_ohm",
                 "centring_factor", "sqndr_rc_low_fu4_db", "x1_peak_rc_nom_fu7_v", "x2_peak_rc_high_fu4_v"):
        assert name in printed
    assert printed["x1_peak_rc_low_fu4_v"] <= 0.6
    assert printed["x2_peak_rc_low_fu4_v"] <= 1.0
    assert printed["c1_unit_side_um"] <= loop.LARGEST_MIM_SIDE
    assert printed["c1_units"] * loop.capacitance(printed["c1_unit_side_um"]) == pytest.approx(printed["c1_farad"])
    assert printed["rin_units"] * loop.resistance(printed["rin_unit_l_um_w1.41"], width=1.41) == pytest.approx(250e3)
    assert printed["k1_built"] == pytest.approx(printed["centring_factor"] * printed["k1"], rel=1e-9)
    assert printed["k2_built"] == pytest.approx(printed["centring_factor"] ** 2 * printed["k2"], rel=1e-9)
