from pathlib import Path

import pytest

from stubs import run_stub

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "summer_figures_stub.spice"
FIGURES = ROOT / "bench" / "summer_figures.spice"
R0 = 3e6
RATIO1 = 11.5857
RATIO2 = 7.45494


def figures(tmp_path, drop=None, **parameters):
    return run_stub(tmp_path, STUB, {"FIGURES": FIGURES}, drop=drop, **parameters)


def test_exact_weights_and_pole(tmp_path):
    # 53.44 fF on 149.7 kOhm is 8 ns
    result = figures(tmp_path)
    assert result["k_error_pct"] == pytest.approx(0, abs=0.01)
    assert result["summer_tau_ns"] == pytest.approx(8.0, abs=0.05)


def test_doubled_capacitor_doubles_the_pole(tmp_path):
    assert figures(tmp_path, c="106.88f")["summer_tau_ns"] == pytest.approx(16.0, abs=0.1)


@pytest.mark.parametrize("r1, r2, worst", [(1.02, 1.03, 2), (1.03, 1.02, 1)])
def test_largest_error_in_both_orders(tmp_path, r1, r2, worst):
    result = figures(tmp_path, r1=R0 / RATIO1 * r1, r2=R0 / RATIO2 * r2)
    assert result["k1_error_pct"] == pytest.approx(100 * (1 - 1 / r1), abs=0.01)
    assert result["k2_error_pct"] == pytest.approx(100 * (1 - 1 / r2), abs=0.01)
    assert result["k_error_pct"] == result[f"k{worst}_error_pct"]


def test_uncrossed_direct_path_is_a_large_error(tmp_path):
    deck = STUB.read_text().replace("r0p dacn sump", "r0p dacp sump").replace("r0n dacp sumn", "r0n dacn sumn")
    path = tmp_path / "uncrossed.spice"
    path.write_text(deck)
    result = run_stub(tmp_path, path, {"FIGURES": FIGURES})
    assert result["k_error_pct"] == pytest.approx(200, abs=0.1)


# A port left undriven floats on its resistor, which no row at 1 % passes.
@pytest.mark.parametrize("source", ["vdp", "vx2n"])
def test_undriven_port_is_a_large_error(tmp_path, source):
    assert figures(tmp_path, drop=source)["k_error_pct"] > 50


def test_missing_summing_node_fails(tmp_path):
    deck = STUB.read_text().replace(" sump ", " summing ")
    path = tmp_path / "renamed.spice"
    path.write_text(deck)
    result = run_stub(tmp_path, path, {"FIGURES": FIGURES})
    assert "k_error_pct" not in result
    assert "summer_tau_ns" not in result
