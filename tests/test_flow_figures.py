import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLOW = CASES / "flow_timing_slow.log"
FAST = CASES / "flow_timing_fast.log"


def tcl(command):
    # tclsh reading its script from stdin carries on after an error, so exit by hand
    script = f"source {ROOT / 'flow' / 'run.tcl'}\nif {{[catch {{puts [{command}]}} message]}} {{puts stderr $message; exit 1}}\n"
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30)


def answer(command):
    result = tcl(command)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


# known logs

def test_each_corner_reads_its_own_figures():
    assert answer(f"figures {SLOW} {{setup_slack_ns hold_slack_ns}}") == ["setup_slack_ns", "436.5942", "hold_slack_ns", "0.6170"]
    assert answer(f"figures {FAST} {{setup_slack_ns hold_slack_ns}}") == ["setup_slack_ns", "438.4812", "hold_slack_ns", "0.1885"]


@pytest.mark.parametrize("order", [[SLOW, FAST], [FAST, SLOW]])
def test_worst_of_two_corners_in_either_order(order):
    # setup is worst at the slow corner and hold at the fast one
    assert answer(f"worst_slacks {{{order[0]} {order[1]}}}") == ["setup_slack_ns", "436.5942", "hold_slack_ns", "0.1885"]


def test_damaged_layout_counts_shorts_spacing_and_the_open():
    assert answer(f"drc_violations {CASES / 'flow_drc_damaged.rpt'}") == ["11"]
    assert answer(f"routing_violations {CASES / 'flow_routing_damaged.log'} {CASES / 'flow_drc_damaged.rpt'}") == ["12"]


def test_clean_report_and_antennas_add_up(tmp_path):
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    log = tmp_path / "routing.log"
    log.write_text("[INFO ANT-0002] Found 3 net violations.\nantenna_violations = 3\nunrouted_nets = 0\n")
    assert answer(f"drc_violations {drc}") == ["0"]
    assert answer(f"routing_violations {log} {drc}") == ["3"]


def test_negative_slack_is_kept(tmp_path):
    log = tmp_path / "timing.log"
    log.write_text("setup_slack_ns = -1.2500\nhold_slack_ns = 0.0300\n")
    assert answer(f"worst_slacks {{{SLOW} {log}}}") == ["setup_slack_ns", "-1.2500", "hold_slack_ns", "0.0300"]


# missing or garbled input

@pytest.mark.parametrize("text", [
    "setup_slack_ns = 436.5942\n",
    "setup_slack_ns = 436.5942\nhold_slack_ns = nan\n",
    "setup_slack_ns = 4.3.2\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.1\nhold_slack_ns = 0.2\n",
    "Error: timing.tcl, 6 no such file\n",
    "",
])
def test_garbled_timing_log_fails(tmp_path, text):
    log = tmp_path / "timing.log"
    log.write_text(text)
    assert tcl(f"worst_slacks {{{SLOW} {log}}}").returncode != 0


def test_missing_logs_fail(tmp_path):
    assert tcl(f"worst_slacks {{{SLOW} {tmp_path / 'absent.log'}}}").returncode != 0
    assert tcl("worst_slacks {}").returncode != 0
    assert tcl(f"routing_violations {tmp_path / 'absent.log'} {CASES / 'flow_drc_damaged.rpt'}").returncode != 0
    assert tcl(f"drc_violations {tmp_path / 'absent.rpt'}").returncode != 0


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net:_0427_ net:VSS\n",
    "[ERROR DRT-0073] No access point\n",
])
def test_garbled_drc_report_fails(tmp_path, text):
    drc = tmp_path / "drc.rpt"
    drc.write_text(text)
    assert tcl(f"drc_violations {drc}").returncode != 0


@pytest.mark.parametrize("count", ["-1", "1.5"])
def test_count_must_be_a_whole_number(tmp_path, count):
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    log = tmp_path / "routing.log"
    log.write_text(f"antenna_violations = {count}\nunrouted_nets = 0\n")
    assert tcl(f"routing_violations {log} {drc}").returncode != 0
