from pathlib import Path

import pytest

import stubs

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "offset_stub.spice"
FIGURES = ROOT / "bench" / "offset_figures.spice"


def run_stub(tmp_path, figures=FIGURES, drop=None, **parameters):
    return stubs.run_stub(tmp_path, STUB, {"FIGURES": figures}, drop, **parameters)


def test_known_offset_reads_back(tmp_path):
    assert run_stub(tmp_path)["offset_mv"] == pytest.approx(0.30, rel=0.01)


def test_opposite_offset_keeps_its_sign(tmp_path):
    assert run_stub(tmp_path, offset="-0.3m")["offset_mv"] == pytest.approx(-0.30, rel=0.01)


def test_offset_is_read_at_the_end_of_the_run(tmp_path):
    assert run_stub(tmp_path, offset="1.7m")["offset_mv"] == pytest.approx(1.70, rel=0.01)


@pytest.mark.parametrize("cm_error", ["0.06", "-0.06", "0.9"])
def test_common_mode_off_vcm_gives_no_figure(tmp_path, cm_error):
    assert "offset_mv" not in run_stub(tmp_path, cm_error=cm_error)


def test_common_mode_within_the_limit_keeps_the_figure(tmp_path):
    assert run_stub(tmp_path, cm_error="-0.04")["offset_mv"] == pytest.approx(0.30, rel=0.01)


@pytest.mark.parametrize("source", ["voutn", "vvcm"])
def test_missing_node_gives_no_figure(tmp_path, source):
    assert "offset_mv" not in run_stub(tmp_path, drop=source)


def test_missing_figures_file_gives_nothing(tmp_path):
    assert run_stub(tmp_path, figures=tmp_path / "missing.spice") == {}
