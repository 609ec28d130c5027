import importlib.util
import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
SCRIPT = os.path.join(ROOT, "flow", "run_flow.py")
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def work_tree(tmp_path):
    base = ("sky130hd", "puf_seq", "base")
    logs = tmp_path.joinpath("logs", *base)
    reports = tmp_path.joinpath("reports", *base)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name in ("5_2_route.log", "6_report.json"):
        shutil.copy(os.path.join(CASES, name), logs / name)
    for name in ("6_finish.rpt", "6_corner_slack.rpt", "power_fast.rpt", "power_lp.rpt"):
        shutil.copy(os.path.join(CASES, name), reports / name)
    return logs, reports


# KNOWN REPORTS
def test_route_counts_come_from_the_last_check():
    log = case("5_2_route.log")
    assert run_flow.route_drc_count(log) == 8
    assert run_flow.antenna_count(log) == 16


def test_electrical_counts_are_read_by_name():
    assert run_flow.electrical_counts(case("6_finish.rpt")) == {"slew": 1, "cap": 2, "fanout": 4}


def test_power_total_and_currents():
    assert run_flow.total_power(case("power_fast.rpt")) == pytest.approx(5.1160e-6)
    assert run_flow.total_power(case("power_lp.rpt")) == pytest.approx(1.6931e-7)


def test_figures_from_a_whole_run(tmp_path):
    work_tree(tmp_path)
    result = run_flow.figures(str(tmp_path))
    assert result["violations"] == 8 + 16 + 1 + 2 + 4
    assert result["setup_slack_ns"] == pytest.approx(98.4879)
    assert result["hold_slack_ns"] == pytest.approx(0.1907)
    assert result["cells"] == 451
    assert result["area_um2"] == pytest.approx(3884.98)
    assert result["seq_current_fast_ua"] == pytest.approx(5.1160 / 1.80, rel=1e-4)
    assert result["seq_current_lp_ua"] == pytest.approx(0.16931 / 1.80, rel=1e-4)


# WORST SLACK
@pytest.mark.parametrize("lines, setup, hold", [
    ("setup slow 1.5\nhold slow 0.7\nsetup fast 2.5\nhold fast 0.2\n", 1.5, 0.2),
    ("setup slow 2.5\nhold slow 0.2\nsetup fast 1.5\nhold fast 0.7\n", 1.5, 0.2),
    ("hold fast -0.3\nsetup fast -1.0\nhold slow 0.4\nsetup slow 3.0\n", -1.0, -0.3),
])
def test_worst_slack_in_both_orders(lines, setup, hold):
    slacks = run_flow.corner_slacks(lines)
    assert run_flow.worst_slack(slacks, "setup") == setup
    assert run_flow.worst_slack(slacks, "hold") == hold


def test_missing_corner_fails():
    slacks = run_flow.corner_slacks("setup slow 1.5\nhold slow 0.7\nhold fast 0.2\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack(slacks, "setup")


# MISSING OR GARBLED REPORTS
@pytest.mark.parametrize("text", ["setup slow nan-ish\n", "setup slow\n", "slack slow 1.0\n"])
def test_garbled_slack_line_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_slacks(text)


def test_garbled_reports_fail():
    with pytest.raises(run_flow.FlowError):
        run_flow.route_drc_count("[INFO DRT-0199]   Number of violations = many.\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.antenna_count("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.electrical_counts(case("6_finish.rpt").replace("max fanout violation count 4", ""))
    with pytest.raises(run_flow.FlowError):
        run_flow.total_power(case("power_fast.rpt").replace("Total ", "Totals "))
    with pytest.raises(run_flow.FlowError):
        run_flow.total_power(case("power_fast.rpt").replace("5.1160e-06", "9.1160e-06"))
    with pytest.raises(run_flow.FlowError):
        run_flow.design_metrics('{"finish__design__instance__count__stdcell": 451')
    with pytest.raises(run_flow.FlowError):
        run_flow.design_metrics(json.dumps({"finish__design__instance__count__stdcell": 451}))


@pytest.mark.parametrize("missing", ["6_corner_slack.rpt", "power_lp.rpt", "5_2_route.log"])
def test_missing_report_fails(tmp_path, missing):
    logs, reports = work_tree(tmp_path)
    for folder in (logs, reports):
        if (folder / missing).exists():
            (folder / missing).unlink()
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(str(tmp_path))


def test_script_fails_without_the_flow(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "nokit"))
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env, cwd=ROOT)
    assert done.returncode != 0
    assert "FLOW_HOME" in done.stderr
    assert " = " not in done.stdout
