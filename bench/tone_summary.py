#!/usr/bin/env python3
"""Transistor tone records of one corner against the model's phases.

Each run folder of `make tone` holds the command's log, with the transistor
record's SNDR and the model's 16 phases of the same record from the run's
tone phase. Runs that differ only in the tone's phase form one corner, whose
records' power mean is held against the power mean of all the model's phases.
"""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spectrum import power_mean  # noqa: E402

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
NEEDED = ("transistor_sndr_db", "transistor_phase_deg", "model_same_phase_sndr_db", "model_sndr_lowest_db",
          "model_sndr_highest_db", "model_sndr_power_mean_db")
PHASE = re.compile(r"_?phase_[-+0-9.eE]+")
AGREEMENT_DB = 1.5


def read_run(folder):
    path = Path(folder) / "command.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in NEEDED if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ValueError(f"{path} gives no {', '.join(missing)}")
    return found


def corner_of(folder):
    name = Path(folder).name
    corner = PHASE.sub("", name)
    if corner == name:
        raise ValueError(f"{folder} names no tone phase")
    return corner


def summarise(folders):
    corners = {}
    for folder in folders:
        corners.setdefault(corner_of(folder), []).append(read_run(folder))
    summary = {}
    for corner, runs in sorted(corners.items()):
        if len(runs) < 2:
            raise ValueError(f"{corner} has {len(runs)} record, and a corner needs two")
        # each run's model phases start at its own tone phase, so the model's
        # power mean is taken over all of them
        model = power_mean([run["model_sndr_power_mean_db"] for run in runs])
        records = power_mean([run["transistor_sndr_db"] for run in runs])
        difference = records - model
        summary[corner] = {
            "records": len(runs),
            "records_power_mean_db": records,
            "model_power_mean_db": model,
            "difference_db": difference,
            "within": int(abs(difference) <= AGREEMENT_DB),
            "inside_range": int(all(run["model_sndr_lowest_db"] <= run["transistor_sndr_db"]
                                    <= run["model_sndr_highest_db"] for run in runs)),
            "same_phase_difference_db": max((run["transistor_sndr_db"] - run["model_same_phase_sndr_db"]
                                             for run in runs), key=abs),
        }
    return summary


def main(arguments=None):
    parser = argparse.ArgumentParser(description="tone records of a corner against the model's phases")
    parser.add_argument("folders", nargs="+")
    options = parser.parse_args(arguments)
    try:
        summary = summarise(options.folders)
    except ValueError as error:
        print(f"tone_summary: {error}", file=sys.stderr)
        return 1
    for corner, figures in summary.items():
        for name, value in figures.items():
            print(f"{corner}: {name} = {value:.3f}" if isinstance(value, float) else f"{corner}: {name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
