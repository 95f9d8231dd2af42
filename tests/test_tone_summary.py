import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import tone_summary as ts  # noqa: E402


def run(folder, sndr, phase, same, lowest=78.01, highest=81.89, mean=79.39, extra=""):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"transistor_sndr_db = {sndr}\ntransistor_hd3_dbc = -86.0\ntransistor_phase_deg = {phase}\n"
        f"model_same_phase_sndr_db = {same}\nmodel_sndr_lowest_db = {lowest}\nmodel_sndr_highest_db = {highest}\n"
        f"model_sndr_power_mean_db = {mean}\nmodel_phases = 16\n{extra}")
    return folder


def test_power_mean_of_two_records():
    expected = -10 * math.log10((10 ** -8.146 + 10 ** -8.133) / 2)
    assert ts.power_mean([81.46, 81.33]) == pytest.approx(expected, abs=1e-9)
    assert ts.power_mean([70.0, 80.0]) == pytest.approx(72.596, abs=1e-3)
    with pytest.raises(ValueError):
        ts.power_mean([])


@pytest.mark.parametrize("order", [0, 1])
def test_corner_against_the_model_in_either_order(tmp_path, order):
    folders = [run(tmp_path / "ff_hot_phase_0.0", 81.46, 0, 78.77), run(tmp_path / "ff_hot_phase_90.0", 81.33, 90, 78.07)]
    if order:
        folders.reverse()
    summary = ts.summarise(folders)["ff_hot"]
    assert summary["records_power_mean_db"] == pytest.approx(ts.power_mean([81.46, 81.33]), abs=1e-9)
    assert summary["difference_db"] == pytest.approx(ts.power_mean([81.46, 81.33]) - 79.39, abs=1e-9)
    assert summary["within"] == 0 and summary["inside_range"] == 1
    # the larger of the two same-phase differences, 3.26 dB at 90 degrees
    assert summary["same_phase_difference_db"] == pytest.approx(81.33 - 78.07, abs=1e-9)


def test_corners_apart_and_a_record_outside_the_range(tmp_path):
    folders = [run(tmp_path / "ss_cold_phase_0.0_temp_-20.0", 77.2, 0, 78.0, lowest=77.5, mean=79.0),
               run(tmp_path / "ss_cold_phase_90.0_temp_-20.0", 78.4, 90, 79.1, lowest=77.5, mean=79.0),
               run(tmp_path / "ss_cold_phase_0.0_temp_85.0", 79.0, 0, 79.5, mean=79.6),
               run(tmp_path / "ss_cold_phase_90.0_temp_85.0", 80.0, 90, 79.5, mean=79.6)]
    summary = ts.summarise(folders)
    assert set(summary) == {"ss_cold_temp_-20.0", "ss_cold_temp_85.0"}
    cold = summary["ss_cold_temp_-20.0"]
    assert cold["inside_range"] == 0 and cold["within"] == 1
    assert cold["difference_db"] == pytest.approx(ts.power_mean([77.2, 78.4]) - 79.0, abs=1e-9)
    assert cold["difference_db"] < 0
    assert cold["same_phase_difference_db"] == pytest.approx(77.2 - 78.0, abs=1e-9)
    assert summary["ss_cold_temp_85.0"]["inside_range"] == 1


def test_one_record_a_missing_figure_or_a_garbled_log_fails(tmp_path):
    with pytest.raises(ValueError, match="two"):
        ts.summarise([run(tmp_path / "tt_phase_0.0", 80.0, 0, 80.0)])
    bad = tmp_path / "bad_phase_90.0"
    bad.mkdir()
    (bad / "command.log").write_text("transistor_sndr_db = 80.1\nmodel_sndr_lowest_db = x\n")
    with pytest.raises(ValueError, match="gives no"):
        ts.read_run(bad)
    with pytest.raises(ValueError, match="cannot read"):
        ts.read_run(tmp_path / "none_phase_0.0")
    with pytest.raises(ValueError, match="phase"):
        ts.corner_of(tmp_path / "tt")
    assert ts.main([str(tmp_path / "none_phase_0.0"), str(tmp_path / "none_phase_90.0")]) == 1


def test_model_power_mean_is_taken_over_every_run(tmp_path):
    # two 16-phase sets of equal size weigh alike
    folders = [run(tmp_path / "tt_phase_0.0", 80.0, 0, 80.0, mean=79.0),
               run(tmp_path / "tt_phase_90.0", 80.0, 90, 80.0, mean=81.0)]
    summary = ts.summarise(folders)["tt"]
    assert summary["model_power_mean_db"] == pytest.approx(ts.power_mean([79.0, 81.0]), abs=1e-9)
    assert summary["difference_db"] == pytest.approx(80.0 - ts.power_mean([79.0, 81.0]), abs=1e-9)
