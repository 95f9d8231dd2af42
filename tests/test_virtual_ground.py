import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import virtual_ground as vg  # noqa: E402

PERIOD = 976.5625e-9
COUNT = 1110


def probe(tmp_path, share_x1=1e-3, share_summing=4e-4, linear=-1e-4, cubic=2e-4, step=0.025):
    """A record whose virtual ground follows known shares, with a known in-band input error."""
    generator = np.random.default_rng(7)
    x1 = np.cumsum(generator.standard_normal(COUNT + 1)) * 0.02
    x1 -= np.convolve(x1, np.ones(9) / 9, "same")
    x1_mean = 0.5 * (x1[1:] + x1[:-1]) + 0.01 * generator.standard_normal(COUNT)
    summing = 0.1 * generator.standard_normal(COUNT) - 0.3 * x1_mean
    vin = 0.5 * np.sin(2 * math.pi * 9 / 8192 * np.arange(COUNT))
    ground = step * np.diff(x1) - share_x1 * x1_mean - share_summing * summing + linear * vin + cubic * vin**3
    time = PERIOD * np.arange(COUNT + 1)
    areas = [np.concatenate([[0.0], np.cumsum(values * PERIOD)]) for values in (ground, x1_mean, summing, vin)]
    path = tmp_path / "probe.txt"
    np.savetxt(path, np.column_stack([time, *areas, x1]))
    return path


@pytest.mark.parametrize("share_x1, share_summing, step", [(1e-3, 4e-4, 0.025), (4e-4, 1e-3, 0.025), (1e-3, -4e-4, -0.05)])
def test_charge_step_comes_back_whatever_the_shares(tmp_path, share_x1, share_summing, step):
    path = probe(tmp_path, share_x1, share_summing, linear=0.0, cubic=0.0, step=step)
    assert vg.charge_step(vg.cycle_means(vg.read_probe(path))) == pytest.approx(step, rel=1e-3)


def test_in_band_error_of_the_input_comes_back(tmp_path):
    # no shares here, whose in-band part is the loop's own and not known in advance
    means = vg.cycle_means(vg.read_probe(probe(tmp_path, 0.0, 0.0, linear=-1e-4, cubic=2e-4)))
    found = vg.in_band(means, vg.charge_step(means))
    # a 64-period mean shaves the 910-period sine by sinc(64/910) and its cube a little more
    assert found["in_band_uv_per_v"] == pytest.approx(-100.0, abs=10.0)
    assert found["in_band_cubic_uv_per_v3"] == pytest.approx(200.0, rel=0.2)
    flipped = vg.in_band(vg.cycle_means(vg.read_probe(probe(tmp_path, 0.0, 0.0, linear=1e-4, cubic=-2e-4))), 0.025)
    assert flipped["in_band_uv_per_v"] == pytest.approx(100.0, abs=10.0)
    assert flipped["in_band_cubic_uv_per_v3"] == pytest.approx(-200.0, rel=0.2)


@pytest.mark.parametrize("content", ["", "0 1 2 3 4\n", "0 1 2 3 4 x\n" * 600, "0 0 0 0 0 0\n0 0 0 0 0 0\n"])
def test_garbled_records_fail(tmp_path, content):
    path = tmp_path / "probe.txt"
    path.write_text(content)
    with pytest.raises(ValueError):
        vg.read_probe(path)


def test_short_or_missing_records_fail(tmp_path, capsys):
    table = np.loadtxt(probe(tmp_path))[:300]
    short = tmp_path / "short.txt"
    np.savetxt(short, table)
    assert vg.main([str(short)]) == 1
    assert vg.main([str(tmp_path / "missing.txt")]) == 1
    assert "in_band_uv_per_v" not in capsys.readouterr().out
