#!/usr/bin/env python3
import argparse
import itertools
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

import model_record

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "redsig_model"
PERIOD = 976.5625e-9
CYCLES = 520
# a stretch of 24 decisions holds two whole periods of every cycle up to 12 long
STRETCH = 24
LONGEST_CYCLE = 12
START_NAMES = ("cycles", "x1_start", "x2_start", "decision_start")


def read_edges(path):
    """The idle deck's samples at the rising edges: time, the bit read there, x1, x2."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read edge samples from {path}: {error}") from None
    if table.shape[1] != 4 or table.shape[0] < 2:
        raise ValueError(f"{path} does not hold four columns of edge samples")
    if not np.all(np.isfinite(table)) or not np.all(np.isin(table[:, 1], (0.0, 1.0))):
        raise ValueError(f"{path} holds garbled edge samples")
    if not np.allclose(np.diff(table[:, 0]), PERIOD, rtol=1e-5):
        raise ValueError(f"{path} is not sampled once a clock period")
    return table


def edge_states(table):
    """Decision, x1 and x2 at each edge; the bit read at an edge is the decision of the edge before."""
    return table[1:, 1].astype(int), table[:-1, 2], table[:-1, 3]


def start_from(table, cycle):
    """x1, x2 and the decision that the dac holds, at one edge."""
    if not 0 < cycle < table.shape[0]:
        raise ValueError(f"the edge samples hold no cycle {cycle}")
    return float(table[cycle, 2]), float(table[cycle, 3]), int(table[cycle, 1])


def cycle_name(bits):
    """Smallest rotation of a cycle or of its mirror, the same cycle with the outputs swapped."""
    text = "".join(map(str, bits))
    mirror = text.translate(str.maketrans("01", "10"))
    return min(form[shift:] + form[:shift] for form in (text, mirror) for shift in range(len(text)))


def exact_period(bits, longest=LONGEST_CYCLE):
    """Smallest period of the whole sequence and its cycle's name, or None."""
    bits = np.asarray(bits, dtype=int)
    for period in range(1, min(longest, len(bits) // 2) + 1):
        if np.array_equal(bits[period:], bits[:-period]):
            return period, cycle_name(bits[:period])
    return None


def cycle_shares(bits):
    """Share of the stretches of 24 decisions that repeat each cycle; "none" for those that repeat none."""
    bits = np.asarray(bits, dtype=int)
    if len(bits) < STRETCH:
        raise ValueError(f"{len(bits)} decisions are fewer than {STRETCH}")
    counts = {}
    for index in range(len(bits) - STRETCH + 1):
        found = exact_period(bits[index:index + STRETCH])
        name = found[1] if found else "none"
        counts[name] = counts.get(name, 0) + 1
    total = sum(counts.values())
    return dict(sorted(((name, count / total) for name, count in counts.items()), key=lambda item: -item[1]))


def idle_figures(bits):
    bits = np.asarray(bits, dtype=int)
    shares = cycle_shares(bits)
    held = {name: share for name, share in shares.items() if name != "none"}
    name, share = max(held.items(), key=lambda item: item[1]) if held else ("none", 0.0)
    found = exact_period(bits, len(bits) // 2)
    return {"cycle": name, "share": share, "repeats": float(np.mean(bits[1:] == bits[:-1])),
            "period": found[0] if found else None}


def decision_states(bits, x1, x2, period):
    """Decision, x1 and x2 in mV at each edge of the last whole period."""
    return [(int(bits[index]), 1000.0 * x1[index], 1000.0 * x2[index])
            for index in range(len(bits) - period, len(bits))]


def base_parameters(path):
    kept, values = [], {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ValueError(f"unreadable line in {path}: {line}")
        values[fields[0]] = fields[1]
        if fields[0] not in START_NAMES:
            kept.append(line)
    for name in ("vin_dc", "amplitude"):
        if name not in values or float(values[name]) != 0.0:
            raise ValueError(f"{path} is not an idle run: {name} must be 0")
    return "\n".join(kept) + "\n"


def run_start(base, start, work, model=MODEL, cycles=CYCLES):
    """One model run from a start of x1, x2 and the held decision, or from rest where start is None."""
    params = Path(work) / "start.params"
    out = Path(work) / "start.txt"
    text = base + f"cycles {cycles}\n"
    if start is not None:
        x1, x2, decision = start
        text += f"x1_start {float(x1):.9g}\nx2_start {float(x2):.9g}\ndecision_start {int(decision)}\n"
    params.write_text(text)
    result = subprocess.run([str(model), f"+params={params}", f"+out={out}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"model run from {start} failed: {result.stdout}{result.stderr}")
    return model_record.read_record(out)


def describe(table, first=model_record.FIRST_CYCLE, last=model_record.LAST_CYCLE):
    return {**idle_figures(table[first:last, 2]), **model_record.window_figures(table, first, last)}


def summary(found):
    text = f"cycle {found['cycle']}, share {found['share']:.2f}, repeats {found['repeats']:.3f}"
    if "x1_rms_mv" in found:
        text += f", x1 rms {found['x1_rms_mv']:.1f} mV, x2 rms {found['x2_rms_mv']:.1f} mV"
    return text


def print_states(name, bits, x1, x2):
    if name != "none":
        for decision, x1_mv, x2_mv in decision_states(bits, x1, x2, len(name)):
            print(f"  decision {decision}  x1 {x1_mv:7.1f} mV  x2 {x2_mv:7.1f} mV")


def print_model_states(name, table, first=model_record.FIRST_CYCLE, last=model_record.LAST_CYCLE):
    print_states(name, table[first:last, 2].astype(int), table[first:last, 0], table[first:last, 1])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="idle cycles of the model, from a grid of starts and the transistors")
    parser.add_argument("params", help="model parameters of the corner, with vin_dc and amplitude 0")
    parser.add_argument("--edges", help="the idle deck's edge samples, idle_edges.txt")
    parser.add_argument("--start-cycle", type=int, default=100)
    parser.add_argument("--span", type=float, default=0.3)
    parser.add_argument("--points", type=int, default=13)
    parser.add_argument("--model", default=str(MODEL))
    options = parser.parse_args(arguments)
    first, last = model_record.FIRST_CYCLE, model_record.LAST_CYCLE
    groups = {}
    try:
        if not Path(options.model).is_file():
            raise ValueError(f"no model at {options.model}, run make model")
        if options.points < 2 or not options.span > 0.0:
            raise ValueError("the grid needs a positive span and two points or more")
        base = base_parameters(options.params)
        print(f"cycles {first} to {last}; share of the stretches of {STRETCH} decisions in the cycle, "
              "share of decisions that repeat the one before")

        with tempfile.TemporaryDirectory() as work:
            table = run_start(base, None, work, options.model)
            found = describe(table)
            print(f"model from rest: {summary(found)}")
            print_model_states(found["cycle"], table)

            if options.edges:
                edges = read_edges(options.edges)
                bits, x1, x2 = edge_states(edges)
                if len(bits) < last:
                    raise ValueError(f"the edge samples hold {len(bits)} decisions, fewer than {last}")
                found = idle_figures(bits[first:last])
                print(f"transistors: {summary(found)}")
                print_states(found["cycle"], bits[first:last], x1[first:last], x2[first:last])

                start = start_from(edges, options.start_cycle)
                table = run_start(base, start, work, options.model)
                found = describe(table)
                following = bits[options.start_cycle:]
                count = min(len(following), table.shape[0])
                differing = np.flatnonzero(table[:count, 2].astype(int) != following[:count])
                agreed = int(differing[0]) if differing.size else count
                print(f"model from the transistors at cycle {options.start_cycle} "
                      f"(x1 {1000 * start[0]:.1f} mV, x2 {1000 * start[1]:.1f} mV, decision {start[2]}): "
                      f"{summary(found)}, the transistors' decisions for {agreed} cycles")
                print_model_states(found["cycle"], table)

            print("x1_start  x2_start  decision  cycle         share  repeats  x1_rms_mv  x2_rms_mv  period")
            levels = np.linspace(-options.span, options.span, options.points)
            for x1_start, x2_start, decision in itertools.product(levels, levels, (0, 1)):
                found = describe(run_start(base, (x1_start, x2_start, decision), work, options.model))
                print(f"{x1_start:8.3f}  {x2_start:8.3f}  {decision:8d}  {found['cycle']:12s}  {found['share']:5.2f}  "
                      f"{found['repeats']:7.3f}  {found['x1_rms_mv']:9.1f}  {found['x2_rms_mv']:9.1f}  "
                      f"{found['period'] or '-'}")
                groups.setdefault(found["cycle"] if found["share"] >= 0.5 else "none", []).append(found)
    except ValueError as error:
        print(f"idle_starts: {error}", file=sys.stderr)
        return 1

    print("starts by the cycle that holds half the stretches or more; pure where the window repeats it exactly")
    for name, members in sorted(groups.items(), key=lambda item: min(found["repeats"] for found in item[1])):
        ranges = ", ".join(f"{label} {min(found[key] for found in members):.{digits}f} to "
                           f"{max(found[key] for found in members):.{digits}f}"
                           for label, key, digits in (("repeats", "repeats", 3), ("x1 rms", "x1_rms_mv", 1),
                                                      ("x2 rms", "x2_rms_mv", 1)))
        pure = sum(1 for found in members if found["period"] == len(name))
        print(f"  {name}: {len(members)} starts, {pure} pure, {ranges}")
    for name in ("01", "001011"):
        print(f"starts_{name} = {len(groups.get(name, []))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
