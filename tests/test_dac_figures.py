from pathlib import Path

import pytest

from stubs import run_stub

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "dac_figures_stub.spice"
FIGURES = ROOT / "bench" / "dac_figures.spice"


def figures(tmp_path, **parameters):
    return run_stub(tmp_path, STUB, {"FIGURES": FIGURES}, **parameters)


def test_delays_and_counts(tmp_path):
    result = figures(tmp_path, rise="2.0n", fall="2.3n")
    assert (result["dac_rises"], result["dac_falls"]) == (3, 2)
    assert result["dac_rise_ns"] == pytest.approx(2.0, abs=0.005)
    assert result["dac_fall_ns"] == pytest.approx(2.3, abs=0.005)


@pytest.mark.parametrize("rise, fall", [("2.0n", "2.05n"), ("2.05n", "2.0n")])
def test_skew_in_both_orders(tmp_path, rise, fall):
    assert figures(tmp_path, rise=rise, fall=fall)["dac_skew_ps"] == pytest.approx(50, abs=3)


def test_equal_edges_give_no_skew(tmp_path):
    assert figures(tmp_path, rise="3n", fall="3n")["dac_skew_ps"] == pytest.approx(0, abs=3)


def test_crossing_before_the_clock_edge_fails(tmp_path):
    assert "dac_skew_ps" not in figures(tmp_path, rise="-2n", fall="2n")


@pytest.mark.parametrize("source", ["vdacp", "vclock"])
def test_missing_input_fails(tmp_path, source):
    assert "dac_skew_ps" not in run_stub(tmp_path, STUB, {"FIGURES": FIGURES}, drop=source)
