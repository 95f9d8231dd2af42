import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "comparator_figures_stub.spice"
FIGURES = ROOT / "bench" / "comparator_figures.spice"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)
DECISIONS = 12
PERIOD = 976.5625e-9
T0 = 4e-6

# decisions that the stub's inputs want, 1 for inp above inn
WANTED = [1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0]


def run_stub(tmp_path, figures=FIGURES, drop=(), **parameters):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = STUB.read_text().replace("FIGURES", str(figures))
    for name, value in parameters.items():
        deck, count = re.subn(rf"(?<=[ .])param (.*\b){name}=\S+", rf"param \g<1>{name}={value}", deck)
        assert count == 1, name
    for name in drop:
        deck, count = re.subn(rf"^{name} .*(\n\+.*)*$", "", deck, flags=re.MULTILINE)
        assert count == 1, name
    path = tmp_path / "stub.spice"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def wrong(*indices):
    return {f"b{k}": 1 - WANTED[k] for k in indices}


def test_right_stream_has_no_error(tmp_path):
    figures = run_stub(tmp_path)
    assert figures["decisions"] == DECISIONS
    assert figures["errors"] == 0


@pytest.mark.parametrize("indices", [(1, 2), (10, 11), (0, 11), (5,), (3, 4, 5, 6, 7)])
def test_each_wrong_decision_counts_once(tmp_path, indices):
    figures = run_stub(tmp_path, **wrong(*indices))
    assert figures["errors"] == len(indices)
    assert figures["decisions"] == DECISIONS - len(indices)


def test_wrong_bitb_alone_counts(tmp_path):
    figures = run_stub(tmp_path, bb4=1)
    assert figures["errors"] == 1
    assert figures["decisions"] == DECISIONS - 1


def test_glitch_while_bit_holds_counts(tmp_path):
    # bit holds decision 6 low from its falling edge, the glitch comes at rising edge 7
    figures = run_stub(tmp_path, glitch=1.8, tglitch=T0 + 7 * PERIOD)
    assert figures["errors"] == 1


def test_bit_moving_at_the_rising_edge_counts_every_change(tmp_path):
    changes = sum(1 for k in range(1, DECISIONS) if WANTED[k] != WANTED[k - 1])
    figures = run_stub(tmp_path, delay=-PERIOD / 2 + 3e-9)
    assert changes == 9
    assert figures["errors"] == changes


# A missing bit or bitb leaves every sample at its mid-rail sentinel, so no
# decision is good: decisions 0 and errors 12 fail both comparator rows.
@pytest.mark.parametrize("source", ["vglitch", "vbitb"])
def test_missing_bit_fails_every_decision(tmp_path, source):
    figures = run_stub(tmp_path, drop=[source])
    assert figures["decisions"] == 0
    assert figures["errors"] == DECISIONS


def test_missing_input_fails_every_decision(tmp_path):
    figures = run_stub(tmp_path, drop=["esp", "rsp"])
    assert figures["decisions"] == 0
    assert figures["errors"] == DECISIONS


def test_comparator_current(tmp_path):
    assert run_stub(tmp_path)["cmp_ua"] == pytest.approx(20.0, rel=0.01)


def test_missing_figures_file_gives_nothing(tmp_path):
    assert run_stub(tmp_path, figures=tmp_path / "missing.spice") == {}
