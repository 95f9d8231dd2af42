import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import linalg

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "redsig_model"
sys.path.insert(0, str(ROOT / "synth"))
import loop  # noqa: E402

PERIOD = 976.5625e-9
NOMINAL = (ROOT / "tb" / "nominal.params").read_text()


def run(tmp_path, text, noise=None):
    if not MODEL.exists():
        pytest.fail(f"{MODEL} is not built; run make model")
    params = tmp_path / "model.params"
    params.write_text(text)
    out = tmp_path / "model.txt"
    command = [str(MODEL), f"+params={params}", f"+out={out}"]
    if noise is not None:
        path = tmp_path / "noise.txt"
        np.savetxt(path, noise)
        command.append(f"+noise={path}")
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, (np.loadtxt(out, ndmin=2) if result.returncode == 0 else None)


def with_values(text, **values):
    kept = [line for line in text.splitlines() if line.split()[:1] and line.split()[0] not in values]
    return "\n".join(kept + [f"{name} {value}" for name, value in values.items()]) + "\n"


def first_period_x1(high_steps, gain_in=-2e5, gain_dac=2e5, leak=1e3, lag=3e7, vin=0.3, start=0.0, levels=(-1.0, 1.0),
                    ramp=False):
    """x1 after one period, exactly: the dac at the first level until the falling edge, then at the second."""
    system = np.array([[-leak, 0.0, 1.0], [lag, -lag, 0.0], [0.0, 0.0, 0.0]])
    held = (gain_in * vin + gain_dac * levels[0]) / lag if ramp else 0.0
    state = np.array([start + held, start, 0.0])
    for level, time in zip(levels, (high_steps / 50 * PERIOD, (50 - high_steps) / 50 * PERIOD)):
        state[2] = gain_in * vin + gain_dac * level
        state = linalg.expm(system * time) @ state
    return state[1]


@pytest.mark.parametrize("high_steps", [25, 24, 26])
def test_first_period_matches_the_exact_pole_pair(tmp_path, high_steps):
    text = with_values(NOMINAL, cycles=3, amplitude=0, vin_dc=0.3, gain_in=-2e5, gain_dac=2e5, leak1=1e3, lag1=3e7,
                       high_steps=high_steps)
    code, table = run(tmp_path, text)
    assert code == 0
    assert table[0, 0] == 0.0 and table[0, 2] == 1
    assert table[1, 0] == pytest.approx(first_period_x1(high_steps), rel=1e-6)


def test_summing_node_share_acts_as_a_leak(tmp_path):
    # with the summer fed by x1 alone, the summing node's share adds
    # sum_leak1 weight1 to the first integrator's leak, one model step late
    values = dict(cycles=3, amplitude=0, vin_dc=0.3, gain_in=-2e5, gain_dac=2e5, leak1=1e3, lag1=3e7,
                  weight1=1.0, weight2=0, weight_dac=0, summer_pole=0)
    code, plain = run(tmp_path, with_values(NOMINAL, **values))
    assert code == 0
    code, shared = run(tmp_path, with_values(NOMINAL, sum_leak1=4e5, **values))
    assert code == 0
    assert plain[1, 0] == pytest.approx(first_period_x1(25), rel=1e-6)
    expected = first_period_x1(25, leak=1e3 + 4e5)
    assert abs(expected - plain[1, 0]) > 0.1 * abs(plain[1, 0])
    assert shared[1, 0] == pytest.approx(expected, rel=0.02)


def test_duty_cycle_moves_x1_by_the_dac_step():
    shift = first_period_x1(24) - first_period_x1(26)
    assert shift == pytest.approx(2e5 * 2 * 2 / 50 * PERIOD, rel=0.02)


@pytest.mark.parametrize("vin", [0.5, -0.5, 0.2])
def test_dc_input_gives_its_density(tmp_path, vin):
    code, table = run(tmp_path, with_values(NOMINAL, cycles=4100, amplitude=0, vin_dc=vin))
    assert code == 0
    assert table[100:4100, 2].mean() == pytest.approx((1 + vin) / 2, abs=0.002)


def test_bits_follow_the_exact_sampled_loop(tmp_path):
    code, table = run(tmp_path, with_values(NOMINAL, cycles=40, amplitude=0, vin_dc=0.3))
    assert code == 0
    coefficients = loop.centred(loop.delayed_coefficients(), 1.08)
    bits, _ = loop.simulate([{"coefficients": coefficients, "offset": 0.3}], 40)
    assert np.array_equal(2 * table[:, 2] - 1, bits[0])


def test_injected_noise_adds_to_the_input(tmp_path):
    code, table = run(tmp_path, with_values(NOMINAL, cycles=2100, amplitude=0, vin_dc=0.0),
                      noise=np.full(2100, 0.1))
    assert code == 0
    assert table[100:2100, 2].mean() == pytest.approx(0.55, abs=0.002)


LAGGED = {"cycles": 3, "amplitude": 0, "vin_dc": 0.3, "gain_in": -2e5, "gain_dac": 2e5, "leak1": 1e3, "lag1": 3e7}


@pytest.mark.parametrize("decision, first", [(1, 0), (0, 1)])
def test_start_state_is_the_first_printed_state(tmp_path, decision, first):
    text = with_values(NOMINAL, cycles=3, amplitude=0, vin_dc=0, x1_start=0.12, x2_start=-0.05, decision_start=decision)
    code, table = run(tmp_path, text)
    assert code == 0
    assert table[0, 0] == pytest.approx(0.12, rel=1e-6)
    assert table[0, 1] == pytest.approx(-0.05, rel=1e-6)
    assert table[0, 2] == first


def test_without_a_start_the_loop_starts_at_rest(tmp_path):
    code, table = run(tmp_path, with_values(NOMINAL, **LAGGED))
    assert code == 0
    assert table[0, :3].tolist() == [0.0, 0.0, 1.0]
    assert table[1, 0] == pytest.approx(first_period_x1(25), rel=1e-6)


def test_a_given_start_rides_the_ramp_of_the_held_decision(tmp_path):
    code, table = run(tmp_path, with_values(NOMINAL, **LAGGED, x1_start=0, x2_start=0, decision_start=0))
    assert code == 0
    assert table[1, 0] == pytest.approx(first_period_x1(25, ramp=True), rel=1e-6)

    code, table = run(tmp_path, with_values(NOMINAL, **LAGGED, x1_start=0.05, x2_start=0, decision_start=1))
    assert code == 0
    assert table[0, 2] == 0
    assert table[1, 0] == pytest.approx(first_period_x1(25, start=0.05, levels=(1.0, -1.0), ramp=True), rel=1e-6)


@pytest.mark.parametrize("line", ["decision_start 0.5", "decision_start 2", "decision_start -1", "x1_start high"])
def test_garbled_start_fails(tmp_path, line):
    assert run(tmp_path, with_values(NOMINAL, cycles=3) + line + "\n")[0] != 0


def test_short_noise_record_missing_or_garbled_parameters_fail(tmp_path):
    assert run(tmp_path, with_values(NOMINAL, cycles=200), noise=np.zeros(100))[0] != 0
    assert run(tmp_path, NOMINAL + "gain_2 1.0\n")[0] != 0
    assert run(tmp_path, NOMINAL + "gain2 one\n")[0] != 0
    assert run(tmp_path, with_values(NOMINAL, high_steps=50))[0] != 0
    assert run(tmp_path, "".join(line + "\n" for line in NOMINAL.splitlines() if not line.startswith("gain2")))[0] != 0
    result = subprocess.run([str(MODEL), f"+params={tmp_path / 'none.params'}", f"+out={tmp_path / 'x.txt'}"],
                            capture_output=True)
    assert result.returncode != 0
