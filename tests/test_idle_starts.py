import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import idle_starts  # noqa: E402

SIX = [0, 0, 1, 0, 1, 1]


def edge_file(path, bits, spacing=idle_starts.PERIOD, columns=4, x1=None):
    count = len(bits)
    x1 = 0.001 * np.arange(count) if x1 is None else x1
    table = np.column_stack([2e-6 + spacing * np.arange(count), bits, x1, -0.002 * np.arange(count)])[:, :columns]
    header = " time bit_read x1 x2"
    np.savetxt(path, table, header=header, comments="")
    return path


def idle_params(path, **values):
    text = (ROOT / "tb" / "nominal.params").read_text()
    values = {"vin_dc": 0, "amplitude": 0, **values}
    kept = [line for line in text.splitlines() if line.split()[:1] and line.split()[0] not in values]
    path.write_text("\n".join(kept + [f"{name} {value}" for name, value in values.items()]) + "\n")
    return path


def test_a_cycle_and_its_mirror_share_a_name():
    assert idle_starts.cycle_name([1, 1, 0, 1, 0, 0]) == "001011"
    assert idle_starts.cycle_name([0, 1, 0, 1, 1, 0]) == "001011"
    assert idle_starts.cycle_name([0, 0, 1, 1, 0, 1]) == "001011"
    assert idle_starts.cycle_name([1, 0]) == "01"


def test_exact_period_of_known_sequences():
    assert idle_starts.exact_period(np.roll(np.tile(SIX, 20), 2)) == (6, "001011")
    assert idle_starts.exact_period(np.tile([1, 0], 30)) == (2, "01")
    assert idle_starts.exact_period(np.tile([0, 0, 1, 1], 10)) == (4, "0011")
    assert idle_starts.exact_period(np.concatenate([np.tile(SIX, 5), [0, 1], np.tile(SIX, 5)])) is None


def test_idle_figures_of_the_two_idle_cycles():
    six = idle_starts.idle_figures(np.tile(SIX, 67))
    assert (six["cycle"], six["share"], six["period"]) == ("001011", 1.0, 6)
    assert six["repeats"] == pytest.approx(1 / 3, abs=0.002)
    two = idle_starts.idle_figures(np.tile([1, 0], 200))
    assert (two["cycle"], two["share"], two["period"]) == ("01", 1.0, 2)
    assert two["repeats"] == 0.0


def test_shares_split_between_two_cycles():
    bits = np.concatenate([np.tile([1, 0], 100), np.tile(SIX, 34)])
    shares = idle_starts.cycle_shares(bits)
    assert shares["01"] == pytest.approx(177 / 381, abs=1e-9)
    assert shares["001011"] == pytest.approx(181 / 381, abs=1e-9)
    assert idle_starts.idle_figures(bits)["period"] is None


def test_too_few_decisions_fail():
    with pytest.raises(ValueError):
        idle_starts.cycle_shares(np.tile([1, 0], 10))


def test_edges_give_the_decision_of_the_edge_before(tmp_path):
    table = idle_starts.read_edges(edge_file(tmp_path / "edges.txt", [0, 1, 1, 0, 1]))
    bits, x1, x2 = idle_starts.edge_states(table)
    assert bits.tolist() == [1, 1, 0, 1]
    assert x1 == pytest.approx([0.0, 0.001, 0.002, 0.003])
    assert x2 == pytest.approx([0.0, -0.002, -0.004, -0.006])
    assert idle_starts.start_from(table, 2) == pytest.approx((0.002, -0.004, 1))
    with pytest.raises(ValueError):
        idle_starts.start_from(table, 5)


@pytest.mark.parametrize("fault", ["missing", "columns", "bit", "nan", "spacing"])
def test_missing_or_garbled_edges_fail(tmp_path, fault):
    path = tmp_path / "edges.txt"
    if fault == "columns":
        edge_file(path, [0, 1, 1, 0], columns=3)
    elif fault == "bit":
        edge_file(path, [0, 0.5, 1, 0])
    elif fault == "nan":
        edge_file(path, [0, 1, 1, 0], x1=[0.0, np.nan, 0.002, 0.003])
    elif fault == "spacing":
        edge_file(path, [0, 1, 1, 0], spacing=2 * idle_starts.PERIOD)
    with pytest.raises(ValueError):
        idle_starts.read_edges(path)


def test_base_parameters_leave_the_start_to_the_runs(tmp_path):
    path = idle_params(tmp_path / "idle.params", x1_start=0.1, decision_start=1)
    base = idle_starts.base_parameters(path)
    names = [line.split()[0] for line in base.splitlines()]
    assert "x1_start" not in names and "decision_start" not in names and "cycles" not in names
    assert "gain_dac" in names


@pytest.mark.parametrize("values", [{"vin_dc": 0.1}, {"amplitude": 0.5}])
def test_a_run_with_input_is_refused(tmp_path, values):
    with pytest.raises(ValueError):
        idle_starts.base_parameters(idle_params(tmp_path / "input.params", **values))


def test_unreadable_parameters_fail(tmp_path):
    path = idle_params(tmp_path / "idle.params")
    path.write_text(path.read_text() + "gain2 -1 extra\n")
    with pytest.raises(ValueError):
        idle_starts.base_parameters(path)


def test_the_ideal_loop_holds_a_start_from_the_grid(tmp_path, capsys):
    if not idle_starts.MODEL.exists():
        pytest.fail(f"{idle_starts.MODEL} is not built; run make model")
    params = idle_params(tmp_path / "idle.params")
    assert idle_starts.main([str(params), "--points", "2", "--span", "0.1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line for line in lines if line.startswith(("  -0.100", "   0.100"))]
    assert len(rows) == 8
    assert any(line.startswith("starts_01 = ") for line in lines)


def test_a_missing_model_or_edge_file_fails(tmp_path):
    params = idle_params(tmp_path / "idle.params")
    assert idle_starts.main([str(params), "--model", str(tmp_path / "none")]) == 1
    assert idle_starts.main([str(params), "--edges", str(tmp_path / "none.txt")]) == 1
