import re
import shutil
import subprocess

import pytest

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)


def run_stub(tmp_path, stub, includes, drop=None, **parameters):
    """Runs a stub deck in ngspice with its include marks filled in, and returns the figures that it printed."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = stub.read_text()
    for mark, path in includes.items():
        deck = deck.replace(mark, str(path))
    for name, value in parameters.items():
        deck, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={value}", deck, flags=re.MULTILINE)
        assert count == 1, name
    if drop:
        deck, count = re.subn(rf"^{drop} .*$", "", deck, flags=re.MULTILINE)
        assert count == 1, drop
    path = tmp_path / "stub.spice"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}
