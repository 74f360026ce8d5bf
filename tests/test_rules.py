"""Tests of the layout rule script on small cases"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
CASES_SCRIPT = ROOT / "tests" / "cases" / "rule_cases.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

spec = importlib.util.spec_from_file_location("rule_cases", CASES_SCRIPT)
rule_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_cases)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([PYTHON, str(CASES_SCRIPT), str(folder)], check=True)
    return folder


def check(path, cell=rule_cases.CELL):
    result = subprocess.run([PYTHON, str(RULES), str(path), cell], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


@pytest.mark.parametrize("name, rule, passes", rule_cases.CASES, ids=[name for name, _, _ in rule_cases.CASES])
def test_rule_case(cases, name, rule, passes):
    result = check(cases / f"{name}.gds")
    if passes:
        assert result.returncode == 0, f"{name} should pass"
        assert "FAIL" not in result.stdout
    else:
        assert result.returncode == 1, f"{name} should fail"
        named = {line.split()[1] for line in result.stdout.splitlines() if line.startswith("FAIL ")}
        assert named == {rule}, f"{name} should fail {rule} alone, not {sorted(named)}"


@pytest.mark.parametrize("rule", [rule for rule, *_ in rule_cases.SPACING])
def test_spacing_case_lines_count_as_wide(cases, rule):
    result = check(cases / f"{rule}_pass.gds")
    summary = next(line for line in result.stdout.splitlines() if line.startswith(f"{rule}: "))
    assert summary.split()[1] == "2", f"the two lines of {rule}_pass must both count as wide: {summary}"


def test_tie_case_areas_are_seen(cases):
    result = check(cases / "LU.b_pass.gds")
    assert "LU.b: 1 N+ areas, 1 substrate ties" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = check(tmp_path / "missing.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"this is no GDS stream\n")
    result = check(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_missing_cell_fails(cases):
    result = check(cases / "LU.b_pass.gds", cell="other")
    assert result.returncode != 0
    assert "has no cell other" in result.stderr
