import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "redsig.toml"
TOP = ROOT / "spice" / "redsig.spice"


def leaf_blocks(text, top="redsig"):
    """Subcircuits that the top level instantiates, in order."""
    text = text.replace("\n+", " ")
    body = re.search(rf"(?ims)^\.subckt\s+{top}\b[^\n]*\n(.*?)^\.ends\b", text)
    if body is None:
        raise ValueError(f"no subcircuit {top}")
    blocks = []
    for line in body[1].splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            blocks.append(words[-1].lower())
    if not blocks:
        raise ValueError(f"{top} instantiates no block")
    return list(dict.fromkeys(blocks))


def missing_cells(config_text, blocks):
    """(where, block) for each block that the library or a command bench on the circuit does not list."""
    config = tomllib.loads(config_text)
    library = {*config.get("library", {}).get("cells", []), *(cell.get("name") for cell in config.get("cell", []))}
    benches = [bench for bench in config.get("bench", []) if "command" in bench and "no_corners" not in bench]
    if not benches:
        raise ValueError("no command bench simulates the circuit")
    missing = [("library", block) for block in blocks if block not in library]
    for bench in benches:
        missing += [(bench["name"], block) for block in blocks if block not in bench.get("cell", [])]
    return missing


def check(config, top):
    return missing_cells(Path(config).read_text(), leaf_blocks(Path(top).read_text()))


def expanded(deck, cells):
    """The deck as bench/model_common.tcl writes it for a netlist that defines these cells."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not on PATH")
    script = f"source bench/model_common.tcl\nputs [join [expand [file join $root {deck}] {{{' '.join(cells)}}}] \\n]\n"
    environment = {"PDK_ROOT": "/opt/pdk"} | dict(os.environ)
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=ROOT, env=environment, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def included(text, name):
    return len(re.findall(rf"(?m)^\.include \S*/spice/{name}\.spice$", text))


def test_top_level_blocks():
    assert set(leaf_blocks(TOP.read_text())) == {"bias", "integ1", "integ2", "summer", "comparator", "dac"}


def test_command_benches_list_every_leaf_block():
    assert check(CONFIG, TOP) == []


def test_both_circuit_benches_are_held():
    names = {bench["name"] for bench in tomllib.loads(CONFIG.read_text())["bench"] if "command" in bench}
    assert {"model", "modulator"} <= names


def test_block_dropped_from_a_bench_fails():
    text, count = re.subn(r'(name = "modulator"\n[^\[]*cell = \[[^\]]*)"integ2", ', r"\1", CONFIG.read_text())
    assert count == 1
    assert missing_cells(text, leaf_blocks(TOP.read_text())) == [("modulator", "integ2")]


def test_block_dropped_from_the_library_fails():
    text, count = re.subn(r'(\[library\]\ncells = \[[^\]]*)"dac", ', r"\1", CONFIG.read_text())
    assert count == 1
    text, count = re.subn(r'\[\[cell\]\]\nname = "dac"\n[^\[]*', "", text)
    assert count == 1
    assert missing_cells(text, leaf_blocks(TOP.read_text())) == [("library", "dac")]


def test_missing_files_fail(tmp_path):
    with pytest.raises(OSError):
        check(tmp_path / "redsig.toml", TOP)
    with pytest.raises(OSError):
        check(CONFIG, tmp_path / "redsig.spice")


def test_garbled_files_fail(tmp_path):
    config = tmp_path / "redsig.toml"
    config.write_text(CONFIG.read_text().replace("[[bench]]", "[[bench]", 1))
    with pytest.raises(tomllib.TOMLDecodeError):
        check(config, TOP)
    top = tmp_path / "redsig.spice"
    top.write_text(TOP.read_text().replace(".subckt redsig", ".subckt", 1))
    with pytest.raises(ValueError):
        check(CONFIG, top)
    with pytest.raises(ValueError):
        missing_cells('[[bench]]\nname = "logic"\ncommand = "tclsh bench/logic.tcl"\nno_corners = "rtl"\n', ["bias"])


def test_command_decks_leave_the_netlist_cells_out():
    blocks = ["bias", "integ1", "integ2", "summer", "dac", "comparator"]
    deck = expanded("bench/modulator.spice", blocks)
    assert (included(deck, "integ1"), included(deck, "integ2"), included(deck, "redsig")) == (0, 0, 1)
    assert re.search(r"(?m)^xdut .* redsig$", deck)
    assert included(expanded("bench/model_blocks.spice", blocks), "integ2") == 0


def test_command_decks_keep_cells_that_the_netlist_lacks():
    deck = expanded("bench/modulator.spice", ["integ1"])
    assert (included(deck, "integ1"), included(deck, "integ2")) == (0, 1)
    assert included(expanded("bench/model_blocks.spice", []), "integ2") == 1


def drawn_blocks(folder=ROOT / "layout"):
    """Cells that a script under layout/ draws; common.tcl holds the shared procedures."""
    cells = sorted(path.stem for path in Path(folder).glob("*.tcl") if path.stem != "common")
    if not cells:
        raise ValueError(f"no layout script in {folder}")
    return cells


def layouts(config_text):
    """Cell name to layout path, from the library default and the [[cell]] entries."""
    config = tomllib.loads(config_text)
    library = config.get("library", {})
    found = {name: library.get("layout", "").replace("{cell}", name) for name in library.get("cells", [])}
    for cell in config.get("cell", []):
        found[cell["name"]] = cell.get("layout", library.get("layout", "")).replace("{cell}", cell["name"])
    return {name: path for name, path in found.items() if path}


def unextracted(config_text, drawn):
    found = layouts(config_text)
    return [cell for cell in drawn if found.get(cell) != f"build/layout/{cell}.gds"]


def made(makefile_text):
    match = re.search(r"(?m)^DRAWN := (.*)$", makefile_text)
    if match is None:
        raise ValueError("no DRAWN list in the Makefile")
    return sorted(match[1].split())


def test_every_drawn_block_is_simulated_extracted():
    assert unextracted(CONFIG.read_text(), drawn_blocks()) == []


def test_every_drawn_block_is_checked_once():
    checked = [cell for name in ("integ1", "blocks") for cell in layouts((ROOT / "signoff" / f"{name}.toml").read_text())]
    assert sorted(checked) == drawn_blocks()


def test_make_layout_runs_every_script():
    assert made((ROOT / "Makefile").read_text()) == drawn_blocks()


def test_drawn_block_left_schematic_fails():
    text, count = re.subn(r'(name = "summer"\n[^\[]*?)layout = "[^"]*"\n', r"\1", CONFIG.read_text())
    assert count == 1
    assert unextracted(text, drawn_blocks()) == ["summer"]


def test_no_layout_script_fails(tmp_path):
    with pytest.raises(ValueError):
        drawn_blocks(tmp_path)
    with pytest.raises(ValueError):
        made("layout:\n\tmagic\n")
