from pathlib import Path

import pytest

import stubs

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "modulator_figures_stub.spice"
FIGURES = ROOT / "bench" / "modulator_figures.spice"
STARTUP = ROOT / "bench" / "startup_figures.spice"


def run_stub(tmp_path, figures=FIGURES, startup=STARTUP, drop=None, **parameters):
    return stubs.run_stub(tmp_path, STUB, {"FIGURES": figures, "STARTUP": startup}, drop, **parameters)


def test_density_follows_the_bit_stream(tmp_path):
    figures = run_stub(tmp_path)
    assert figures["density"] == pytest.approx(0.75, abs=1e-3)
    assert figures["density_error"] < 1e-3


def test_density_error_has_the_input_sign_and_scale(tmp_path):
    assert run_stub(tmp_path, vin=-0.5)["density_error"] == pytest.approx(0.5, abs=1e-3)
    assert run_stub(tmp_path, vin=0.3)["density_error"] == pytest.approx(0.1, abs=1e-3)
    assert run_stub(tmp_path, duty=0.5, vin=0.0)["density_error"] < 1e-3


def test_rms_of_each_state(tmp_path):
    figures = run_stub(tmp_path)
    assert figures["x1_rms_mv"] == pytest.approx(70.71, rel=0.01)
    assert figures["x2_rms_mv"] == pytest.approx(141.42, rel=0.01)


def test_power_sums_supply_references_and_bias(tmp_path):
    assert run_stub(tmp_path)["power_uw"] == pytest.approx(200.5, rel=0.01)


@pytest.mark.parametrize("first, second", [("12u", "7u"), ("7u", "12u")])
def test_startup_takes_the_later_integrator(tmp_path, first, second):
    figures = run_stub(tmp_path, x1_settle=first, x2_settle=second)
    assert figures["startup_us"] == pytest.approx(12.0, abs=0.05)


def test_startup_absent_when_the_common_mode_never_settles(tmp_path):
    figures = run_stub(tmp_path, x1_settle="600u")
    assert "startup_us" not in figures
    assert "density" in figures


def test_missing_bit_gives_no_density(tmp_path):
    figures = run_stub(tmp_path, drop="vbit")
    assert "density" not in figures
    assert "density_error" not in figures


def test_missing_figures_file_gives_nothing(tmp_path):
    assert run_stub(tmp_path, figures=tmp_path / "missing.spice") == {}
    assert run_stub(tmp_path, startup=tmp_path / "missing.spice") == {}
