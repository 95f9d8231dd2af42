import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import model_parameters as mp  # noqa: E402

GAIN, LEAK, LAG = -2.0e5, 300.0, 3.0e7


def integrator(frequency, gain=GAIN, leak=LEAK, lag=LAG):
    s = 2j * math.pi * frequency
    return gain / ((s + leak) * (1 + s / lag))


def test_fit_recovers_gain_leak_and_lag():
    gain, leak, lag = mp.integrator_fit(integrator(25e3), integrator(250e3), 25e3, 250e3)
    assert gain == pytest.approx(GAIN, rel=1e-4)
    assert leak == pytest.approx(LEAK, rel=1e-2)
    assert lag == pytest.approx(LAG, rel=1e-3)


def test_fit_keeps_the_sign_and_a_slower_lag():
    gain, _, lag = mp.integrator_fit(integrator(25e3, gain=1e5, lag=1e7), integrator(250e3, gain=1e5, lag=1e7),
                                     25e3, 250e3)
    assert gain == pytest.approx(1e5, rel=1e-4)
    assert lag == pytest.approx(1e7, rel=1e-3)


def test_fit_rejects_falling_frequencies_and_no_lag():
    with pytest.raises(ValueError):
        mp.integrator_fit(integrator(250e3), integrator(25e3), 250e3, 25e3)
    with pytest.raises(ValueError):
        mp.integrator_fit(integrator(25e3, lag=-3e7), integrator(250e3, lag=-3e7), 25e3, 250e3)


THROUGH_GROUND = 2e5 + 2.01e5
SHARE_FREQUENCIES = {"100": 100.0, "1k": 1e3, "4k": 4e3}


def share_figures(leak, sum_leak, dac_share=1.5e-4, lead=0.05):
    """The copy's vg, x1, summing node and dac nodes for known leaks.

    The x1 leak carries an imaginary part that grows with frequency, as the
    amplifier's lag gives it, which the parameters leave to the fit. The dac
    nodes move against the summing node through the dac's on-resistance.
    """
    figures = {}
    for tag, frequency in SHARE_FREQUENCIES.items():
        turn = complex(1.0, 1e-3 * frequency / 1e3)
        for excitation, x1, total in (("in", -11.1 + 0.3j, 6.42 - 0.2j), ("x2", -0.0022 + 0.0006j, 0.373 - 0.0003j)):
            x1, total = x1 * turn, total * turn
            dac = -dac_share * total
            error = -(complex(leak, lead * leak * frequency / 1e3) * x1 + sum_leak * total)
            vg = (error - 2.01e5 * dac) / THROUGH_GROUND
            figures.update({f"share_{excitation}_{tag}_vg": vg, f"share_{excitation}_{tag}_x1": x1,
                            f"share_{excitation}_{tag}_sum": total, f"share_{excitation}_{tag}_dac": dac})
    return figures


def block_figures(offset=2e-4, dac_gain=2.01e5, x1_high=0.01, x1_low=-0.01, leak=250.0, sum_leak=120.0):
    """Figures as the block deck prints them, for a known circuit."""
    from_input = {end: integrator(frequency) for end, frequency in (("a", 25e3), ("b", 250e3))}
    from_dac = {end: integrator(frequency, gain=dac_gain) for end, frequency in (("a", 25e3), ("b", 250e3))}
    from_input["0"], from_dac["0"] = -40.0 + 0j, 40.2 + 0j
    figures = {"ota2_gain": 3000.0, "weight1": -0.578, "weight2": 0.372,
               "weight_dac": -0.0499, "summer_20meg": complex(0.5 * -0.578, 0.5 * 0.578)}
    for end in ("0", "a", "b"):
        moved = 0.05 * from_input[end]
        figures[f"ddv_{end}"] = moved
        figures[f"x1v_{end}"] = from_input[end] + from_dac[end] * moved
        figures[f"ddd_{end}"] = 0.998 + 0j
        figures[f"x1d_{end}"] = from_dac[end] * 0.998
    for end in ("a", "b"):
        figures[f"h2_{end}"] = integrator({"a": 25e3, "b": 250e3}[end], gain=-4.6e5, lag=4.5e7)
    for state, dac, x1 in (("high", 0.998, x1_high), ("low", -0.998, x1_low)):
        figures[f"dac_{state}"] = dac
        figures[f"x1_{state}"] = x1
        figures[f"vin_{state}"] = (x1 - 40.2 * dac) / -40.0 - offset
        figures[f"x2_{state}"] = 8 * x1
        figures[f"x1_cm_{state}"] = figures[f"x2_cm_{state}"] = -0.003
        figures[f"vg1_{state}"] = figures[f"vg2_{state}"] = 5e-5
        figures[f"vg1_cm_{state}"] = figures[f"vg2_cm_{state}"] = -2.5e-4
    figures.update(x1_copy=0.02, x1_cm_copy=-0.003, vg1_copy=5e-5, vg1_cm_copy=-2.5e-4)
    figures.update(share_figures(leak, sum_leak))
    return figures


def test_parameters_of_a_known_circuit():
    found = mp.parameters(block_figures())
    assert found["gain_in"] == pytest.approx(GAIN, rel=1e-4)
    assert found["gain_dac"] == pytest.approx(2.01e5, rel=1e-4)
    assert found["lag1"] == pytest.approx(LAG, rel=1e-3)
    assert found["gain2"] == pytest.approx(-4.6e5, rel=1e-4)
    assert found["lag2"] == pytest.approx(4.5e7, rel=1e-3)
    assert found["offset"] == pytest.approx(2e-4, rel=1e-6)
    assert found["leak1"] == pytest.approx(250.0, rel=1e-6)
    assert found["sum_leak1"] == pytest.approx(120.0, rel=1e-6)
    assert found["summer_pole"] == pytest.approx(2 * math.pi * 20e6, rel=1e-9)
    assert found["weight_dac"] == -0.0499


@pytest.mark.parametrize("leak, sum_leak", [(250.0, 120.0), (120.0, 250.0), (250.0, -120.0)])
def test_leaks_keep_their_size_and_sign(leak, sum_leak):
    found = mp.parameters(block_figures(leak=leak, sum_leak=sum_leak))
    assert found["leak1"] == pytest.approx(leak, rel=1e-6)
    assert found["sum_leak1"] == pytest.approx(sum_leak, rel=1e-6)


def test_dac_nodes_add_to_the_summing_node_share():
    # the copy's virtual ground alone, with the dac nodes' move left out, reads
    # the summing node's share short by gain_dac times the dac's share
    figures = block_figures(leak=250.0, sum_leak=120.0)
    for name in [name for name in figures if name.startswith("share_") and name.endswith("_dac")]:
        figures[name] = 0.0
    found = mp.parameters(figures)
    assert found["sum_leak1"] == pytest.approx(120.0 - 2.01e5 * 1.5e-4, rel=1e-6)
    assert found["leak1"] == pytest.approx(250.0, rel=1e-6)


def test_copy_off_its_point_or_unseparated_excitations_give_no_parameters():
    figures = block_figures()
    figures["vg1_copy"] = 1.5e-3
    with pytest.raises(ValueError, match="copy"):
        mp.parameters(figures)
    figures = block_figures()
    figures["vg1_cm_copy"] = -0.006
    with pytest.raises(ValueError, match="copy"):
        mp.parameters(figures)
    figures = block_figures()
    for quantity in ("vg", "x1", "sum", "dac"):
        figures[f"share_x2_1k_{quantity}"] = 0.03 * figures[f"share_in_1k_{quantity}"]
    with pytest.raises(ValueError, match="separate"):
        mp.parameters(figures)


def test_offset_of_the_other_sign():
    assert mp.parameters(block_figures(offset=-3e-4))["offset"] == pytest.approx(-3e-4, rel=1e-6)


@pytest.mark.parametrize("state", ["high", "low"])
def test_outputs_off_their_operating_point_give_no_parameters(state):
    figures = block_figures()
    figures[f"x2_{state}"] = 0.6
    with pytest.raises(ValueError):
        mp.parameters(figures)
    figures = block_figures()
    figures[f"x1_cm_{state}"] = 0.2
    with pytest.raises(ValueError):
        mp.parameters(figures)
    figures = block_figures()
    figures[f"vg1_{state}"] = -5.8e-3
    with pytest.raises(ValueError):
        mp.parameters(figures)
    # an unsettled operating point: the virtual grounds' common mode 11 mV high
    # the second one's against x1's common mode, which sits 3 mV under vcm here
    for ground, reference in (("vg1", 0.0), ("vg2", -0.003)):
        figures = block_figures()
        figures[f"{ground}_cm_{state}"] = reference + 0.011
        with pytest.raises(ValueError):
            mp.parameters(figures)
        figures[f"{ground}_cm_{state}"] = reference - 0.004
        assert mp.parameters(figures)["gain_in"] == pytest.approx(GAIN, rel=1e-4)
    figures = block_figures()
    figures[f"vg2_cm_{state}"] = 0.003
    with pytest.raises(ValueError):
        mp.parameters(figures)


def log_of(figures):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for name, value in figures.items():
        text = f"{value.real:.10e},{value.imag:.10e}" if isinstance(value, complex) else f"{value:.10e}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def test_log_is_read_with_complex_values():
    figures = block_figures()
    read = mp.read_figures(log_of(figures))
    assert read["x1v_a"] == pytest.approx(figures["x1v_a"], rel=1e-9)
    assert read["ota2_gain"] == 3000.0


def test_missing_or_garbled_figure_fails():
    figures = block_figures()
    del figures["h2_b"]
    with pytest.raises(ValueError, match="h2_b"):
        mp.read_figures(log_of(figures))
    figures = block_figures()
    text = log_of(figures).replace(f"ota2_gain = {3000.0:.10e}", "ota2_gain = nan")
    with pytest.raises(ValueError):
        mp.read_figures(text)


def test_white_noise_record_has_its_density():
    record = mp.noise_record(np.array([1.0, 1e6]), np.array([10e-9, 10e-9]), 2**16, seed=3)
    assert record.std() == pytest.approx(10e-9 * math.sqrt(1.024e6 / 2), rel=0.02)
    assert np.array_equal(record, mp.noise_record(np.array([1.0, 1e6]), np.array([10e-9, 10e-9]), 2**16, seed=3))


def test_flicker_noise_record_keeps_its_slope():
    frequency = np.array([1.0, 1e6])
    density = 1e-7 / np.sqrt(frequency)
    record = mp.noise_record(frequency, density, 2**17, seed=5)
    spectrum = np.abs(np.fft.rfft(record)) ** 2 * 2 / (1.024e6 * record.size)
    bins = np.fft.rfftfreq(record.size, 1 / 1.024e6)
    low = spectrum[(bins > 100) & (bins < 200)].mean()
    high = spectrum[(bins > 10e3) & (bins < 20e3)].mean()
    assert 10 * math.log10(low / high) == pytest.approx(20.0, abs=1.0)


def test_band_rms_of_white_noise():
    assert mp.band_rms(np.array([1.0, 1e6]), np.array([1e-8, 1e-8]), 23.0, 4e3) == pytest.approx(
        1e-8 * math.sqrt(4e3 - 23.0), rel=1e-3)


@pytest.mark.parametrize("content", ["", "1 1e-8\n", "1 1e-8\n0.5 1e-8\n", "1 1e-8\n10 -1e-8\n", "1 x\n10 y\n"])
def test_garbled_density_fails(tmp_path, content):
    path = tmp_path / "density.txt"
    path.write_text(content)
    with pytest.raises(ValueError):
        mp.read_density(path)


def test_main_writes_the_parameters_and_fails_on_a_missing_log(tmp_path, capsys):
    log = tmp_path / "blocks.log"
    log.write_text(log_of(block_figures()))
    params = tmp_path / "model.params"
    assert mp.main([str(log), str(params), "--cycles", "520", "--vin", "0.5", "--high-steps", "24"]) == 0
    written = dict(line.split() for line in params.read_text().splitlines())
    assert float(written["vin_dc"]) == 0.5 and int(written["high_steps"]) == 24 and int(written["cycles"]) == 520
    assert float(written["gain_in"]) == pytest.approx(GAIN, rel=1e-4)
    assert mp.main([str(tmp_path / "missing.log"), str(params), "--cycles", "520"]) == 1
    assert mp.main([str(log), str(params), "--cycles", "520", "--noise-out", str(tmp_path / "n.txt")]) == 1
