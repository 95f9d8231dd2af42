import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "synth"))

import loop  # noqa: E402

TOLERANCE = 0.01
WIDTH_NAME = re.compile(r"_res_high_po_(\d)p(\d+)$")
DEVICE = re.compile(r"^(x\w+)\s+(.*?)\s+(sky130_fd_pr__\w+)\s+(.*)$")


def kit_devices(path):
    devices = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x") or "sky130_fd_pr__" not in line:
            continue
        match = DEVICE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: unreadable device line")
        name, nodes, model, rest = match.groups()
        values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", rest))
        drawn = WIDTH_NAME.search(model)
        if drawn:
            values.setdefault("w", drawn.group(1) + "." + drawn.group(2))
        if "w" not in values or "l" not in values:
            raise ValueError(f"{path}:{number}: {name} has no w or l")
        devices[name] = (nodes.split(), model, float(values["w"]), float(values["l"]))
    return devices


def chain_resistance(devices, prefix):
    units = [value for name, value in devices.items() if re.fullmatch(prefix + r"\d*", name)]
    if not units:
        raise ValueError(f"no resistor named {prefix}")
    for _, model, _, _ in units:
        if not WIDTH_NAME.search(model):
            raise ValueError(f"{prefix} is {model}, not a drawn res_high_po width")
    return sum(loop.resistance(length, width=width) for _, _, width, length in units)


def bank_capacitance(devices, prefix):
    units = [value for name, value in devices.items() if re.fullmatch(prefix + r"\d*", name)]
    if not units:
        raise ValueError(f"no capacitor named {prefix}")
    for _, model, width, length in units:
        assert model.endswith("cap_mim_m3_1") and width == length
    return sum(loop.capacitance(width) for _, _, width, _ in units)


@pytest.fixture(scope="module")
def figures():
    return loop.synthesise()


@pytest.fixture(scope="module")
def netlists():
    return {name: kit_devices(ROOT / "spice" / f"{name}.spice") for name in ("integ1", "integ2", "summer")}


PARTS = [
    ("integ1", "xrinp", "xrinn", "rin_ohm", chain_resistance),
    ("integ1", "xrdacp", "xrdacn", "rdac_ohm", chain_resistance),
    ("integ1", "xc1p", "xc1n", "c1_farad", bank_capacitance),
    ("integ2", "xr2p", "xr2n", "r2_ohm", chain_resistance),
    ("integ2", "xc2p", "xc2n", "c2_farad", bank_capacitance),
    ("summer", "xr1sp", "xr1sn", "r1s_ohm", chain_resistance),
    ("summer", "xr2sp", "xr2sn", "r2s_ohm", chain_resistance),
    ("summer", "xr0p", "xr0n", "r0_ohm", chain_resistance),
]


@pytest.mark.parametrize("cell, positive, negative, figure, total", PARTS)
def test_netlist_matches_synthesis(figures, netlists, cell, positive, negative, figure, total):
    devices = netlists[cell]
    built = total(devices, positive)
    assert built == pytest.approx(figures[figure], rel=TOLERANCE)
    assert total(devices, negative) == pytest.approx(built, rel=1e-9)


def test_known_resistor_and_capacitor():
    # bars of res_high_po and a 50 um MIM square, against hand figures from the kit's equations
    temperature = 1 + 0.514e-3 * -3 + 0.122e-5 * 9
    body = 325.0 * (99.0 + 0.247) / 1.409 * temperature
    head = 345.8312 / (1.409 + 0.1558)
    assert loop.resistance(99.0, width=1.41) == pytest.approx(body + head, rel=1e-9)
    narrow = 0.35 - 0.001 - 0.0672 * 0.34
    body = 325.0 * (99.0 + 0.247) / narrow * temperature
    head = 345.8312 / (narrow + 0.1558)
    assert loop.resistance(99.0, width=0.35) == pytest.approx(body + head, rel=1e-9)
    assert loop.capacitance(50.0) == pytest.approx(2e-15 * 50.15**2, rel=1e-9)


def test_series_units_add_and_a_factor_of_two_shows(tmp_path):
    deck = tmp_path / "cell.spice"
    deck.write_text("xra a b vss sky130_fd_pr__res_high_po_0p69 l=100\n"
                    "xrb b c vss sky130_fd_pr__res_high_po_0p69 l=100\n"
                    "xr a c vss sky130_fd_pr__res_high_po_0p69 l=200\n"
                    "xrw a c vss sky130_fd_pr__res_high_po_1p41 l=200\n")
    devices = kit_devices(deck)
    assert chain_resistance(devices, "xr") == pytest.approx(loop.resistance(200.0, width=0.69))
    assert chain_resistance(devices, "xra") + chain_resistance(devices, "xrb") == pytest.approx(
        loop.resistance(200.0, width=0.69), rel=TOLERANCE)
    assert chain_resistance(devices, "xr") != pytest.approx(2 * loop.resistance(200.0, width=0.69), rel=TOLERANCE)
    assert chain_resistance(devices, "xrw") == pytest.approx(loop.resistance(200.0, width=1.41))
    assert chain_resistance(devices, "xrw") < chain_resistance(devices, "xr") / 1.9


def test_garbled_netlist_fails(tmp_path):
    deck = tmp_path / "bad.spice"
    deck.write_text("xra a b vss sky130_fd_pr__res_high_po w=1\n")
    with pytest.raises(ValueError):
        kit_devices(deck)
    deck.write_text("xra a b vss sky130_fd_pr__res_high_po w=1 l=100\n")
    with pytest.raises(ValueError):
        chain_resistance(kit_devices(deck), "xra")
    with pytest.raises(ValueError):
        chain_resistance({}, "xrin")
    with pytest.raises(FileNotFoundError):
        kit_devices(tmp_path / "missing.spice")


def bench_ratios(path):
    match = re.search(r"(?m)^\.param ratio1=(\S+) ratio2=(\S+)$", Path(path).read_text())
    if match is None:
        raise ValueError(f"{path}: no ratio1 and ratio2")
    return float(match[1]), float(match[2])


def test_summer_bench_holds_the_synthesis_ratios(figures):
    ratio1, ratio2 = bench_ratios(ROOT / "bench" / "summer.spice")
    assert ratio1 == pytest.approx(figures["r0_ohm"] / figures["r1s_ohm"], rel=1e-4)
    assert ratio2 == pytest.approx(figures["r0_ohm"] / figures["r2s_ohm"], rel=1e-4)


def test_summer_bench_ratios_missing_or_swapped_fail(figures, tmp_path):
    deck = tmp_path / "summer.spice"
    deck.write_text(".param ratio1=7.45494 ratio2=11.5857\n")
    ratio1, ratio2 = bench_ratios(deck)
    assert ratio1 != pytest.approx(figures["r0_ohm"] / figures["r1s_ohm"], rel=1e-4)
    deck.write_text(".param ratio1=11.5857\n")
    with pytest.raises(ValueError):
        bench_ratios(deck)
