import subprocess
from pathlib import Path

import pytest

TALLY = Path(__file__).resolve().parent / "tally.tcl"
SUITE = '<testsuites><testsuite name="pytest" errors="{errors}" failures="{failures}" skipped="{skipped}" tests="{tests}"></testsuite></testsuites>'


def tally(tmp_path, junit_text, pytest_rc="0", signoff_rc="0", *more_rcs):
    junit = tmp_path / "pytest.xml"
    junit.write_text(junit_text)
    (tmp_path / "pytest.rc").write_text(pytest_rc + "\n")
    verdicts = []
    for index, code in enumerate((signoff_rc, *more_rcs)):
        verdicts.append(tmp_path / f"signoff{index}.rc")
        verdicts[-1].write_text(code + "\n")
    return subprocess.run(["tclsh", str(TALLY), str(junit), str(tmp_path / "pytest.rc"), *map(str, verdicts)],
                          capture_output=True, text=True, timeout=30)


def test_counts_unit_tests_and_the_verdict(tmp_path):
    result = tally(tmp_path, SUITE.format(errors=0, failures=0, skipped=0, tests=7))
    assert result.stdout.strip() == "check: 8 passed, 0 failed"
    assert result.returncode == 0


def test_failures_and_errors_count_against(tmp_path):
    result = tally(tmp_path, SUITE.format(errors=1, failures=2, skipped=0, tests=9), pytest_rc="1")
    assert result.stdout.strip() == "check: 7 passed, 3 failed"
    assert result.returncode == 1


@pytest.mark.parametrize("code", ["1", "2"])
def test_signoff_fail_or_error_fails(tmp_path, code):
    result = tally(tmp_path, SUITE.format(errors=0, failures=0, skipped=0, tests=4), signoff_rc=code)
    assert result.stdout.strip() == "check: 4 passed, 1 failed"
    assert result.returncode == 1


def test_pytest_crash_without_failures_fails(tmp_path):
    result = tally(tmp_path, SUITE.format(errors=0, failures=0, skipped=0, tests=4), pytest_rc="3")
    assert result.stdout.strip() == "check: 5 passed, 1 failed"
    assert result.returncode == 1


def test_skipped_or_empty_runs_fail(tmp_path):
    assert tally(tmp_path, SUITE.format(errors=0, failures=0, skipped=1, tests=4)).returncode == 2
    assert tally(tmp_path, SUITE.format(errors=0, failures=0, skipped=0, tests=0)).returncode == 2


def test_garbled_or_missing_report_fails(tmp_path):
    assert tally(tmp_path, "<testsuite name='pytest'>").returncode != 0
    junit = tmp_path / "absent.xml"
    result = subprocess.run(["tclsh", str(TALLY), str(junit), str(junit), str(junit)], capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("first, second", [("0", "1"), ("1", "0")])
def test_each_configuration_counts(tmp_path, first, second):
    result = tally(tmp_path, SUITE.format(errors=0, failures=0, skipped=0, tests=4), "0", first, second)
    assert result.stdout.strip() == "check: 5 passed, 1 failed"
    assert result.returncode == 1
    assert tally(tmp_path, SUITE.format(errors=0, failures=0, skipped=0, tests=4), "0", "0", "0").stdout.strip() == \
        "check: 6 passed, 0 failed"


def test_no_verdict_fails(tmp_path):
    junit = tmp_path / "pytest.xml"
    junit.write_text(SUITE.format(errors=0, failures=0, skipped=0, tests=4))
    (tmp_path / "pytest.rc").write_text("0\n")
    result = subprocess.run(["tclsh", str(TALLY), str(junit), str(tmp_path / "pytest.rc")],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 2
