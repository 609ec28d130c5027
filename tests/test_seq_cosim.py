import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join("tests", "cases", "seq_cosim_smoke.sp")
PATTERN = "0x4E35"
LP_PERIOD_US = 1e6 / 32768


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    build = subprocess.run(["make", "cosim"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, "make cosim failed:\n" + build.stdout[-2000:] + build.stderr[-2000:]
    assert os.path.isfile(os.path.join(ROOT, "build", "cosim", "puf_seq_cosim.so"))

    folder = tmp_path_factory.mktemp("smoke")
    run = subprocess.run(["ngspice", "-b", "-D", "outdir=%s" % folder, DECK], cwd=ROOT, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    assert "failed to load" not in run.stdout + run.stderr
    return folder, run.stdout


def figures(table, range_name):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "read_figures.py"), str(table),
                           "--vdd", "1.8", "--range", range_name, "--reads", "2", "--planted", "none",
                           "--logic-only"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return dict(line.split(" = ") for line in done.stdout.splitlines())


@pytest.mark.parametrize("range_name", ["fast", "lp"])
def test_pattern_read_twice(smoke, range_name):
    folder, _ = smoke
    values = figures(folder / ("smoke_%s.txt" % range_name), range_name)
    assert values["read_errors"] == "0"
    assert values["reads"] == "2"
    assert values["key1"] == PATTERN
    assert values["key2"] == PATTERN


def test_fast_read_time(smoke):
    # a START during the read that restarted it would add at least one first bit
    folder, _ = smoke
    values = figures(folder / "smoke_fast.txt", "fast")
    assert float(values["t_read_us"]) == pytest.approx(379.0, abs=0.05)
    assert float(values["t_bit_us"]) == pytest.approx(49.0, abs=0.05)


def test_lp_first_bit(smoke):
    folder, log = smoke
    values = figures(folder / "smoke_lp.txt", "lp")
    assert float(values["t_bit_us"]) / LP_PERIOD_US == pytest.approx(9.0, abs=0.01)
    assert float(values["t_read_us"]) / LP_PERIOD_US == pytest.approx(129.0, abs=0.01)
    first_bits = re.findall(r"^t_first_bit_us = (\S+)", log, re.M)
    assert len(first_bits) == 2
    assert float(first_bits[1]) / LP_PERIOD_US == pytest.approx(9.0, abs=0.01)


def test_key_register(smoke):
    _, log = smoke
    keys = re.findall(r"^key[12] = (\S+)", log, re.M)
    assert keys == ["20021"] * 4
    assert re.findall(r"^meas_failures = (\S+)", log, re.M) == ["0", "0"]
