from pathlib import Path

import pytest

import stubs

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "loop_gain_stub.spice"
FIGURES = ROOT / "bench" / "loop_gain_figures.spice"
LOOP = {"ugf_mhz", "pm_deg"}
COMMON_MODE = {"cmfb_ugf_mhz", "cmfb_pm_deg"}


def run_stub(tmp_path, figures=FIGURES, drop=None, **parameters):
    return stubs.run_stub(tmp_path, STUB, {"FIGURES": figures}, drop, **parameters)


def test_known_loop_reads_its_crossing_and_margin(tmp_path):
    figures = run_stub(tmp_path)
    assert figures["ugf_mhz"] == pytest.approx(5.0, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(60.0, rel=0.02)


def test_known_common_mode_loop_reads_its_crossing_and_margin(tmp_path):
    figures = run_stub(tmp_path)
    assert figures["cmfb_ugf_mhz"] == pytest.approx(1.5, rel=0.02)
    assert figures["cmfb_pm_deg"] == pytest.approx(70.0, rel=0.02)


def test_crossing_follows_the_gain(tmp_path):
    # a0 doubled: |T| = 1 where (1 + (f/f1)^2)(1 + (f/f2)^2) = a0^2, at 8.32 MHz
    figures = run_stub(tmp_path, a0=2310.8)
    assert figures["ugf_mhz"] == pytest.approx(8.32, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(46.1, rel=0.02)


# A loop of the wrong sign crosses at the same frequency with its phase 180
# degrees away, so the read-out gives the same crossing and a margin of
# 60 - 180 = -120 degrees, which fails any margin row.
def test_swapped_sign_gives_a_negative_margin(tmp_path):
    figures = run_stub(tmp_path, sign=-1)
    assert figures["ugf_mhz"] == pytest.approx(5.0, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(-120.0, rel=0.02)
    assert figures["cmfb_pm_deg"] == pytest.approx(70.0, rel=0.02)


def test_swapped_common_mode_sign_gives_a_negative_margin(tmp_path):
    figures = run_stub(tmp_path, cm_sign=-1)
    assert figures["cmfb_ugf_mhz"] == pytest.approx(1.5, rel=0.02)
    assert figures["cmfb_pm_deg"] == pytest.approx(-110.0, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(60.0, rel=0.02)


@pytest.mark.parametrize("name, value", [("x2_diff", 0.6), ("x2_diff", -0.6), ("x2_cm", 0.15), ("x2_cm", -0.15)])
def test_output_off_its_operating_point_gives_no_figure(tmp_path, name, value):
    assert run_stub(tmp_path, **{name: value}) == {}


@pytest.mark.parametrize("name, value", [("x2_diff", 0.4), ("x2_cm", -0.08)])
def test_output_within_the_limits_keeps_the_figures(tmp_path, name, value):
    assert LOOP | COMMON_MODE <= set(run_stub(tmp_path, **{name: value}))


def test_missing_differential_source_gives_no_loop_figure(tmp_path):
    figures = run_stub(tmp_path, drop="vip")
    assert not LOOP & set(figures)


def test_missing_common_mode_source_gives_no_common_mode_figure(tmp_path):
    figures = run_stub(tmp_path, drop="vic")
    assert not COMMON_MODE & set(figures)
    assert figures["pm_deg"] == pytest.approx(60.0, rel=0.02)


def test_missing_output_node_gives_no_figure(tmp_path):
    assert run_stub(tmp_path, drop="vx2p") == {}


def test_missing_figures_file_gives_nothing(tmp_path):
    assert run_stub(tmp_path, figures=tmp_path / "missing.spice") == {}
