import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "park_figures.py")
CASE = os.path.join(ROOT, "tests", "cases", "park_table.txt")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import park_figures  # noqa: E402

VDD = 1.8
FALL = 0.5e-6
RISE = 3.0e-6


# SYNTHETIC TABLES
def grid(edges, stop, fine=2e-9, coarse=100e-9):
    times = set()
    t = 0.0
    while t <= stop + 1e-15:
        times.add(round(t, 12))
        t += coarse
    for edge in edges:
        t = edge - 20e-9
        while t <= edge + 320e-9:
            times.add(round(t, 12))
            t += fine
    return sorted(times)


def bump(t, at, height, width=10e-9):
    return height * max(0.0, 1.0 - abs(t - at) / width)


def write_table(path, nodes, edges=(("fall", FALL), ("rise", RISE)), stop=RISE + 2.1e-6, fine=2e-9,
                en_high_first=True):
    """wrdata-style table: EN, VDD, a body node and a branch current that must be ignored, and NODES as
    {name: (base level, [(time, height), ...])}."""
    times = grid([e for _, e in edges], stop, fine)
    names = ["time", "en", "vdd", "m.xdut.x1.msky130_fd_pr__nfet_01v8#body", "vdd#branch"] + list(nodes)
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for t in times:
            level = VDD if en_high_first else 0.0
            for _, edge in edges:
                target = VDD - level
                if t < edge - 1e-9:
                    break
                if t < edge + 1e-9:
                    level += (target - level) * (t - edge + 1e-9) / 2e-9
                    break
                level = target
            row = [t, level, VDD, -1.5, 1e-3]
            for base, bumps in nodes.values():
                row.append(base + sum(bump(t, at, h) for at, h in bumps))
            fh.write(" ".join("%.9e" % v for v in row) + "\n")
    return path


def run(path, *args, env=None):
    return subprocess.run([sys.executable, SCRIPT, str(path), "--vdd", str(VDD)] + list(args),
                          capture_output=True, text=True, env=env)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            out[name] = float(value)
    return out


# KNOWN ANSWER
def test_known_case():
    result = run(CASE, "--edges", "2")
    assert result.returncode == 0, result.stderr
    figs = figures(result.stdout)
    assert figs["node_above_vdd_mv"] == pytest.approx(60.0, abs=0.5)
    assert figs["node_below_vss_mv"] == pytest.approx(45.0, abs=0.5)
    assert figs["park_edges"] == 2
    assert "worst above VDD: xdut.xbias.pcm1, 60.0 mV after the EN fall" in result.stdout
    assert "worst below VSS: xdut.xcore.sp1_2, 45.0 mV after the EN rise" in result.stdout


def test_known_case_ignores_outside_windows_and_model_nodes():
    t, nodes = park_figures.read_table(CASE)
    assert "m.xdut.x1.msky130_fd_pr__nfet_01v8#body" not in nodes
    assert "vdd#branch" not in nodes
    # xdut.xbias.kpcb reaches 0.5 V above VDD between the windows
    assert max(nodes["xdut.xbias.kpcb"]) > VDD + 0.4
    figs = park_figures.excursions(t, nodes, VDD)
    assert figs["above"][1] == "xdut.xbias.pcm1"


# BOTH ORDERS
@pytest.mark.parametrize("heights,worst", [((0.06, 0.04), "xdut.a"), ((0.04, 0.06), "xdut.b")])
def test_worst_above_either_order(tmp_path, heights, worst):
    path = write_table(tmp_path / "t.txt", {
        "xdut.a": (VDD, [(FALL + 50e-9, heights[0])]),
        "xdut.b": (VDD, [(RISE + 100e-9, heights[1])]),
    })
    figs = park_figures.excursions(*park_figures.read_table(str(path)), VDD)
    assert figs["above"][0] == pytest.approx(60.0, abs=0.5)
    assert figs["above"][1] == worst
    assert figs["below"][0] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("depths,worst,edge", [((0.03, 0.07), "xdut.b", "rise"), ((0.07, 0.03), "xdut.a", "fall")])
def test_worst_below_either_order(tmp_path, depths, worst, edge):
    path = write_table(tmp_path / "t.txt", {
        "xdut.a": (0.0, [(FALL + 30e-9, -depths[0])]),
        "xdut.b": (0.0, [(RISE + 30e-9, -depths[1])]),
    })
    figs = park_figures.excursions(*park_figures.read_table(str(path)), VDD)
    assert figs["below"][0] == pytest.approx(70.0, abs=0.5)
    assert figs["below"][1:3] == (worst, edge)
    assert figs["above"][0] == pytest.approx(0.0, abs=1e-6)


# BAD INPUT
def test_missing_file(tmp_path):
    result = run(tmp_path / "none.txt")
    assert result.returncode != 0
    assert "no table file" in result.stderr


@pytest.mark.parametrize("change", ["word", "short", "nan", "backwards", "no_header", "no_en", "empty"])
def test_garbled_table_fails(tmp_path, change):
    lines = open(CASE).read().splitlines()
    if change == "word":
        lines[40] = lines[40].replace(lines[40].split()[2], "garbage", 1)
    elif change == "short":
        lines[40] = " ".join(lines[40].split()[:-1])
    elif change == "nan":
        lines[40] = lines[40].replace(lines[40].split()[2], "nan", 1)
    elif change == "backwards":
        lines[40], lines[41] = lines[41], lines[40]
    elif change == "no_header":
        lines = lines[1:]
    elif change == "no_en":
        lines[0] = lines[0].replace(" en ", " enx ", 1)
    elif change == "empty":
        lines = []
    path = tmp_path / "t.txt"
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "park_figures: error" in result.stderr
    assert "node_above_vdd_mv" not in result.stdout


# EDGES
def test_unresolved_edge_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", {"xdut.a": (VDD, [])}, fine=20e-9)
    result = run(path)
    assert result.returncode != 0
    assert "not resolved" in result.stderr


def test_single_direction_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", {"xdut.a": (VDD, [])}, edges=(("fall", FALL),))
    result = run(path)
    assert result.returncode != 0
    assert "must both rise and fall" in result.stderr


def test_edge_count_checked():
    result = run(CASE, "--edges", "3")
    assert result.returncode != 0
    assert "expected 3 EN edges, found 2" in result.stderr


def test_table_ending_early_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", {"xdut.a": (VDD, [])}, stop=RISE + 1e-6)
    result = run(path)
    assert result.returncode != 0
    assert "does not cover" in result.stderr


# SIGN-OFF ENVIRONMENT
def test_reads_signoff_environment(tmp_path):
    os.symlink(CASE, tmp_path / "park.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["node_above_vdd_mv"] == pytest.approx(60.0, abs=0.5)
    env["SIGNOFF_VDD"] = "x"
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert result.returncode != 0
