from pathlib import Path

import pytest

import stubs

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "word_figures_stub.spice"
FIGURES = ROOT / "bench" / "word_figures.spice"


def run_stub(tmp_path, figures=FIGURES, drop=None, **parameters):
    return stubs.run_stub(tmp_path, STUB, {"FIGURES": figures}, drop, **parameters)


@pytest.mark.parametrize("vin, word, error", [(0.5, 16000, 384), (0.5, 16384, 0), (-0.5, -16200, 184), (0.25, 8192, 0)])
def test_known_word_gives_known_error(tmp_path, vin, word, error):
    assert run_stub(tmp_path, vin=vin, word=word)["word_error"] == pytest.approx(error, abs=0.01)


def test_word_of_the_wrong_sign_gives_the_larger_error(tmp_path):
    assert run_stub(tmp_path, vin=0.5, word=-16384)["word_error"] == pytest.approx(32768, abs=0.01)
    assert run_stub(tmp_path, vin=-0.5, word=16000)["word_error"] == pytest.approx(32384, abs=0.01)


def test_fourth_word_is_read_not_the_third(tmp_path):
    assert run_stub(tmp_path, word=16000, early=16384)["word_error"] == pytest.approx(384, abs=0.01)


def test_fourth_word_after_cycle_512_gives_no_error(tmp_path):
    assert "word_error" in run_stub(tmp_path, first_valid=128)
    assert "word_error" not in run_stub(tmp_path, first_valid=129)


@pytest.mark.parametrize("source", ["vdata3", "vdata15", "vvalid"])
def test_missing_word_vector_gives_no_error(tmp_path, source):
    assert "word_error" not in run_stub(tmp_path, drop=source)


def test_missing_figures_file_gives_nothing(tmp_path):
    assert run_stub(tmp_path, figures=tmp_path / "missing.spice") == {}
