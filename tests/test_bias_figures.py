from pathlib import Path

import pytest

from stubs import run_stub

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "bias_figures_stub.spice"
FIGURES = ROOT / "bench" / "bias_figures.spice"


def figures(tmp_path, drop=None, **parameters):
    return run_stub(tmp_path, STUB, {"FIGURES": FIGURES}, drop=drop, **parameters)


def test_exact_currents_and_midpoint(tmp_path):
    result = figures(tmp_path)
    assert (result["ib1_ua"], result["ib2_ua"]) == (pytest.approx(2.0), pytest.approx(2.0))
    assert result["ib_error_pct"] == pytest.approx(0, abs=1e-6)
    assert result["vcm_error_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("ib1, ib2, worst", [("2.1u", "1.96u", 5), ("1.96u", "2.1u", 5), ("1.9u", "2.04u", 5)])
def test_larger_error_in_both_orders(tmp_path, ib1, ib2, worst):
    assert figures(tmp_path, ib1=ib1, ib2=ib2)["ib_error_pct"] == pytest.approx(worst, abs=1e-6)


def test_current_out_of_the_pin_has_its_sign(tmp_path):
    assert figures(tmp_path, ib1="-2u")["ib_error_pct"] == pytest.approx(200, abs=1e-6)


@pytest.mark.parametrize("offset, error", [("3m", 3), ("-4m", -4)])
def test_vcm_offset_keeps_its_sign(tmp_path, offset, error):
    assert figures(tmp_path, offset=offset)["vcm_error_mv"] == pytest.approx(error, abs=1e-6)


def test_missing_ammeter_fails(tmp_path):
    assert "ib_error_pct" not in figures(tmp_path, drop="vib2")


def test_missing_vcm_fails(tmp_path):
    deck = STUB.read_text().replace("vcm vcm vcm_div", "vcm vcm_pin vcm_div")
    path = tmp_path / "renamed.spice"
    path.write_text(deck)
    assert "vcm_error_mv" not in run_stub(tmp_path, path, {"FIGURES": FIGURES})
