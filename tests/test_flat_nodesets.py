import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "flat_nodesets_netlist.spice"
DECK = [
    "xi1 vinp vinn x1p x1n vdd vss integ1",
    "xi2 x1p x1n x2p x2n vdd vss integ2",
    ".nodeset v(x1p)=0.9 v(xi1.xota.d1a)={vdd-0.62} v(xi1.xota.d1b)={vdd-0.62}",
    ".nodeset v(xi2.xota.d1a)={vdd-0.62}",
    "* v(xi1.xota.d1a) in a comment stays",
]


def flat(netlist, lines=DECK):
    listed = " ".join("{" + line + "}" for line in lines)
    script = (f"set bench test\nsource {ROOT / 'bench' / 'model_common.tcl'}\n"
              f"if {{[catch {{puts [join [flat_nodesets [list {listed}]] \\n]}} message]}} "
              "{puts stderr $message; exit 1}\n")
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_NETLIST": str(netlist)}
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30, cwd=ROOT,
                          env=environment)


def test_extracted_cell_gets_its_flat_net_names_and_a_schematic_keeps_its_hierarchy():
    result = flat(NETLIST)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[2] == ".nodeset v(x1p)=0.9 v(xi1.xota_d1a)={vdd-0.62} v(xi1.xota_d1b)={vdd-0.62}"
    assert lines[3] == ".nodeset v(xi2.xota.d1a)={vdd-0.62}"
    assert lines[4] == DECK[4]
    assert lines[:2] == DECK[:2]


def test_missing_netlist_fails(tmp_path):
    result = flat(tmp_path / "missing.spice")
    assert result.returncode != 0
