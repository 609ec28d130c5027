import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
import read_key  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def dry_run(*arguments):
    # -n -B lists every recipe that the target would run, and runs none of them
    return subprocess.run(["make", "-n", "-B", *arguments], cwd=ROOT, capture_output=True, text=True)


# TARGET DEPENDENCIES
def test_read_builds_the_cosim_library_and_the_extracted_core():
    result = dry_run("read", "SEED=3", "RANGE=lp")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    vlnggen = next(k for k, line in enumerate(lines) if "ngspice vlnggen" in line and "puf_seq_cosim" in line)
    extract = next(k for k, line in enumerate(lines) if line.startswith("signoff extract signoff/puf_core.toml"))
    read = next(k for k, line in enumerate(lines) if "design/read_key.py --seed 3 --range lp" in line)
    assert max(vlnggen, extract) < read


def test_key_builds_the_extracted_core():
    result = dry_run("key", "SEED=3", "FAST=0")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    extract = next(k for k, line in enumerate(lines) if line.startswith("signoff extract signoff/puf_core.toml"))
    key = next(k for k, line in enumerate(lines) if "benches/key.py --corner tt --seed 3 --fast 0" in line)
    assert extract < key


@pytest.mark.parametrize("target", ["budget", "crossings"])
def test_extracted_core_runs_build_it(target):
    result = dry_run(target)
    assert result.returncode == 0, result.stderr
    assert "signoff extract signoff/puf_core.toml puf_core" in result.stdout


def test_plain_read_takes_seed_one_in_the_fast_range():
    result = dry_run("read")
    assert "design/read_key.py --seed 1 --range fast" in result.stdout


# BAD SETTINGS
@pytest.mark.parametrize("arguments, message", [
    (["read", "RANGE=medium"], "make read: RANGE must be fast or lp, not 'medium'"),
    (["read", "RANGE=fast lp"], "make read: RANGE must be fast or lp, not 'fast lp'"),
    (["read", "SEED=x3"], "make read: SEED must be a whole number, not 'x3'"),
    (["read", "SEED=-3"], "make read: SEED must be a whole number, not '-3'"),
    (["key", "SEED=3.5"], "make key: SEED must be a whole number, not '3.5'"),
    (["key", "FAST=2"], "make key: FAST must be 1 (fast range) or 0 (LP), not '2'"),
    (["key", "FAST=fast"], "make key: FAST must be 1 (fast range) or 0 (LP), not 'fast'"),
])
def test_bad_setting_names_the_variable(arguments, message):
    result = dry_run(*arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert "read_key.py" not in result.stdout and "key.py" not in result.stdout


# NGSPICE LOG
def test_missing_library_is_the_first_problem():
    with open(os.path.join(CASES, "read_log_cosim_missing.txt")) as handle:
        found = read_key.problems(handle.read())
    assert found[0].startswith("Instance: aseq   Message: d_cosim failed to load simulation binary")
    assert any(line.startswith("Cannot open shared library") for line in found)
    assert sum(line.startswith("Error: measure") for line in found) == 2


def test_clean_log_has_no_problem():
    with open(os.path.join(CASES, "read_log_clean.txt")) as handle:
        assert read_key.problems(handle.read()) == []


def test_read_without_the_library_stops_before_simulating(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(read_key, "COSIM", str(tmp_path / "absent.so"))
    monkeypatch.setattr(sys, "argv", ["read_key.py", "--seed", "3", "--folder", str(tmp_path / "runs")])
    assert read_key.main() == 1
    assert "make cosim" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
