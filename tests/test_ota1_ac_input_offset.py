import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "ota1_ac.spice"
CASE = ROOT / "tests" / "cases" / "integ1_input_offset.patch"
CELLS = ["bias", "ota1", "ota2", "summer", "comparator"]
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)
LOOP = ["ugf_mhz", "pm_deg", "cmfb_pm_deg"]

# the models and options that signoff puts ahead of a deck at tt
COMBINED = "sky130A/libs.tech/combined"
MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def header(temperature, root=ROOT):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / COMBINED
    lines = [f"* ota1_ac at tt, 1.8 V, {temperature} C"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {kit / model}" for model in MODELS]
    lines += [".option seed=1 num_threads=1", f".temp {temperature}", ".param vdd=1.8"]
    lines += [f".include {root / 'spice' / cell}.spice" for cell in CELLS]
    return "\n".join(lines) + "\n"


def run_bench(folder, root, temperature=85):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    body = (root / BENCH.relative_to(ROOT)).read_text().split("\n", 1)[1].replace("$ROOT", str(root))
    (folder / "run.sp").write_text(header(temperature, root) + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, timeout=120, cwd=folder)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def offset_root(tmp_path):
    root = tmp_path / "offset"
    shutil.copytree(ROOT / "spice", root / "spice")
    shutil.copytree(ROOT / "bench", root / "bench")
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    subprocess.run(["patch", "-p1", "-d", str(root), "-i", str(CASE)], check=True, capture_output=True)
    assert "vgn_offset" in (root / "spice" / "integ1.spice").read_text()
    return root


# 85 C is one of the two temperatures that the rows run at; at 27 C the op of
# integ2 needs gmin stepping at every analysis and the pair takes a minute.
def test_bench_holds_its_figures_with_half_a_millivolt_of_ota1_offset(tmp_path):
    clean = run_bench(tmp_path / "clean", ROOT)
    offset = run_bench(tmp_path / "run", offset_root(tmp_path))
    for name in LOOP:
        assert name in clean, name
        assert name in offset, name
        assert offset[name] == pytest.approx(clean[name], rel=0.03), name
