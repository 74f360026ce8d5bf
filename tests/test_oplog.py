"""Transient fallback check of the ngspice logs"""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import oplog
from measure.oplog import OpLogError, check, fallbacks

CASES = Path(__file__).resolve().parent / "cases" / "oplog"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)


def test_fallback_fails_and_names_the_code_and_corner():
    with pytest.raises(OpLogError) as failure:
        check(CASES / "fallback.log", "linearity")
    message = str(failure.value)
    assert "code 41" in message
    assert "code 40" not in message and "code 42" not in message
    assert "linearity at slow" in message
    assert "fallback.log:" in message


def test_fallback_counts_one_point_once():
    text = (CASES / "fallback.log").read_text()
    assert [step for _, step in fallbacks(text)] == ["code 41"]


def test_transient_fallback_names_its_step():
    with pytest.raises(OpLogError, match="initial operating point of the transient"):
        check(CASES / "transient_fallback.log", "startup")


def test_seed_is_named(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    with pytest.raises(OpLogError, match="at tt, seed 7"):
        check(CASES / "fallback.log", "linearity")


def test_clean_log_passes():
    assert check(CASES / "clean.log", "linearity") == 3
    assert check(CASES / "clean.log", "linearity", 3) == 3


def test_wrong_marker_count_fails():
    with pytest.raises(OpLogError, match="3 step markers, expected 256"):
        check(CASES / "clean.log", "linearity", 256)


def test_empty_log_fails():
    with pytest.raises(OpLogError, match="empty"):
        check(CASES / "empty.log", "supply")


def test_missing_log_fails(tmp_path):
    with pytest.raises(OpLogError, match="no ngspice log"):
        check(tmp_path / "run.log", "supply")


def test_fallback_before_any_marker_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(OpLogError, match="before any step marker"):
        check(path, "noise")


def test_finish_without_its_start_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("kirtrim step: code 3\nNote: Transient op finished successfully\n")
    with pytest.raises(OpLogError, match="code 3"):
        check(path, "ladder")


def test_markers_are_not_judged_as_figures():
    # signoff judges every "name = number" line of a log
    for line in (CASES / "fallback.log").read_text().splitlines():
        if line.startswith(oplog.MARKER):
            assert "=" not in line


@pytest.mark.parametrize("case, status", [("clean.log", 0), ("fallback.log", 1), ("empty.log", 1)])
def test_main_reads_the_run_log(tmp_path, monkeypatch, capsys, case, status):
    shutil.copy(CASES / case, tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert oplog.main(["linearity"]) == status
    captured = capsys.readouterr()
    if status:
        assert "linearity at slow" in captured.err
    else:
        # the post's output holds no figure
        assert "=" not in captured.out


def test_main_without_a_run_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert oplog.main(["supply", "--steps", "1"]) == 1


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("case, fails", [("clean.log", False), ("fallback.log", True)])
def test_model_bench_fails_on_its_own_logs(tmp_path, monkeypatch, case, fails):
    bench = load_model_bench()

    def ngspice(argv, cwd, stdout, stderr, env):
        assert env["ROOT"] == str(ROOT)
        stdout.write((CASES / case).read_text())
        return subprocess.CompletedProcess(argv, 0)

    monkeypatch.setattr(bench.subprocess, "run", ngspice)
    if fails:
        with pytest.raises(bench.BenchError, match="model transistor at slow, code 41:"):
            bench.simulate(tmp_path / "transistor", "* sweep", [], 3)
    else:
        assert bench.simulate(tmp_path / "transistor", "* sweep", [], 3) == tmp_path / "transistor"
