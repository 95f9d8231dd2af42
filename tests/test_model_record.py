import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import model_record  # noqa: E402

CYCLES = 520


def record(bits=(1, 1, 1, 0), x1_square=1e-4, x2_square=4e-4):
    table = np.zeros((CYCLES, 5))
    table[:, 2] = np.resize(np.array(bits, dtype=float), CYCLES)
    table[:, 3] = x1_square
    table[:, 4] = x2_square
    table[:100, 3] = 1.0
    return table


def test_known_window():
    found = model_record.window_figures(record())
    assert found["density"] == pytest.approx(0.75, abs=1e-12)
    assert found["x1_rms_mv"] == pytest.approx(10.0, rel=1e-9)
    assert found["x2_rms_mv"] == pytest.approx(20.0, rel=1e-9)


def test_window_leaves_out_the_first_cycles():
    table = record()
    table[:100, 2] = 0.0
    assert model_record.window_figures(table)["density"] == pytest.approx(0.75, abs=1e-12)


def test_gaps_are_taken_against_the_transistors():
    model = {"density": 0.75, "x1_rms_mv": 11.0, "x2_rms_mv": 18.0}
    transistors = {"density": 0.76, "x1_rms_mv": 10.0, "x2_rms_mv": 20.0}
    found = model_record.gaps(model, transistors)
    assert found["density_gap"] == pytest.approx(0.01, abs=1e-12)
    assert found["x1_gap"] == pytest.approx(10.0, rel=1e-9)
    assert found["x2_gap"] == pytest.approx(10.0, rel=1e-9)
    swapped = model_record.gaps(transistors, model)
    assert swapped["x1_gap"] == pytest.approx(100.0 / 11.0, rel=1e-9)
    assert swapped["x2_gap"] == pytest.approx(100.0 * 2.0 / 18.0, rel=1e-9)


def test_transistor_figures_that_are_no_numbers_fail():
    with pytest.raises(ValueError):
        model_record.gaps({"density": 0.75, "x1_rms_mv": 1.0, "x2_rms_mv": 1.0},
                          {"density": 0.75, "x1_rms_mv": 0.0, "x2_rms_mv": 1.0})
    with pytest.raises(ValueError):
        model_record.gaps({"density": 0.75, "x1_rms_mv": 1.0, "x2_rms_mv": 1.0},
                          {"density": math.nan, "x1_rms_mv": 1.0, "x2_rms_mv": 1.0})


def test_short_record_fails():
    with pytest.raises(ValueError):
        model_record.window_figures(record()[:450])


@pytest.mark.parametrize("column, value", [(2, 0.5), (3, -1e-4)])
def test_garbled_record_fails(tmp_path, column, value):
    table = record()
    table[200, column] = value
    path = tmp_path / "model.txt"
    np.savetxt(path, table)
    with pytest.raises(ValueError):
        model_record.read_record(path)


def test_four_columns_or_a_missing_file_fail(tmp_path):
    path = tmp_path / "model.txt"
    np.savetxt(path, record()[:, :4])
    with pytest.raises(ValueError):
        model_record.read_record(path)
    assert model_record.main([str(tmp_path / "missing.txt")]) == 1


def test_main_prints_gaps_only_with_all_three_transistor_figures(tmp_path, capsys):
    path = tmp_path / "model.txt"
    np.savetxt(path, record())
    assert model_record.main([str(path), "--density", "0.76", "--x1-rms-mv", "10", "--x2-rms-mv", "25"]) == 0
    out = capsys.readouterr().out
    assert "density_gap = 0.01" in out and "x2_gap = 20" in out
    assert model_record.main([str(path), "--density", "0.76"]) == 1
