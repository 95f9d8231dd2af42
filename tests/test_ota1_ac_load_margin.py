import math
import re
import shutil

import pytest

from test_ota1_ac_input_offset import ROOT, run_bench

BOLTZMANN = 1.380649e-23
NOISE_OTA = "xotan ninp ninn noutp noutn ncm ncm vcm2 ib3 vdd vss ota1"


def copy_root(tmp_path, name, edits=()):
    root = tmp_path / name
    shutil.copytree(ROOT / "spice", root / "spice")
    shutil.copytree(ROOT / "bench", root / "bench")
    for path, old, new in edits:
        text = (root / path).read_text()
        assert text.count(old) == 1, old
        (root / path).write_text(text.replace(old, new))
    return root


def wide_second_stage(side):
    """The bench's noise ota, and only it, with one second-stage device four
    times as wide, which lowers that side's load vds by its smaller vsg."""
    ota = (ROOT / "spice" / "ota1.spice").read_text()
    ota = re.sub(r"(?m)^\.subckt ota1 ", ".subckt ota1_wide ", ota)
    ota = re.sub(r"(?m)^\.ends ota1$", ".ends ota1_wide", ota)
    ota = re.sub(rf"(?m)^(xm5{side} .*) w=40 ", r"\1 w=160 ", ota)
    assert ota.count(" w=160 ") == 1
    return [("spice/ota1.spice", ".ends ota1\n", ".ends ota1\n" + ota),
            ("bench/ota1_ac.spice", NOISE_OTA, NOISE_OTA + "_wide")]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("clean") / "run", ROOT)


def test_margin_is_the_load_vds_less_its_saturation_voltage(clean):
    # the bench's two otas share one operating point at tt, and a 50/8 load
    # at 6 uA and 85 C has a saturation voltage near 0.21 V
    vdsat = clean["load_vds_mv"] - clean["load_margin_mv"]
    assert 160 < vdsat < 270
    assert clean["load_margin_mv"] > 100


def test_margin_takes_the_smaller_side(tmp_path, clean):
    a = run_bench(tmp_path / "a", copy_root(tmp_path, "wide_a", wide_second_stage("a")))
    b = run_bench(tmp_path / "b", copy_root(tmp_path, "wide_b", wide_second_stage("b")))
    assert a["load_margin_mv"] < clean["load_margin_mv"] - 30
    assert b["load_margin_mv"] == pytest.approx(a["load_margin_mv"], rel=0.05)
    assert a["load_vds_mv"] == pytest.approx(clean["load_vds_mv"], rel=0.01)


def test_follower_off_its_point_gives_no_margin(tmp_path):
    edit = ("bench/ota1_ac.spice", "vnt ninp 0 dc 0.9 ac 0", "vnt ninp 0 dc 0.3 ac 0")
    figures = run_bench(tmp_path / "run", copy_root(tmp_path, "off", [edit]))
    assert "pair_vds_mv" in figures
    assert "load_margin_mv" not in figures
    assert "ota_noise_1k_nv" not in figures


def test_band_noise_lies_above_the_input_resistors_own(clean):
    # rin and rdac, 250 kohm a leg, both referred to the differential input
    floor = 1e6 * math.sqrt(4 * BOLTZMANN * (273.15 + 85) * 4 * 250e3 * (4000 - 23))
    assert floor < clean["noise_in_uv"] < 2 * floor
