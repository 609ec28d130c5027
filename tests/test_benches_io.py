import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop_margin  # noqa: E402
import loop_network  # noqa: E402
import netlist  # noqa: E402
import measure  # noqa: E402
import ngpipe  # noqa: E402
import runenv  # noqa: E402


# LOOP BALANCE AND MARGIN
# the search record of the aux_swapped fault at tt in the fast range, where the loop is positive
SEARCH_CASE = os.path.join(ROOT, "tests", "cases", "loop_search_positive.txt")


def write_loop(folder, gm=loop_network.GM, search=SEARCH_CASE):
    inject, drive = loop_network.responses(gm)
    loop_network.write_table(folder / "loop_inject.txt", ["voff_inject", "vref_inject"], inject)
    loop_network.write_table(folder / "loop_drive.txt", ["voff_drive", "vref_drive"], drive)
    with open(search) as handle:
        (folder / "loop_search.txt").write_text(handle.read())


def run_margin(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loop_margin.py"), str(folder)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("gm, margin", [(loop_network.GM, 90.0), (-loop_network.GM, -90.0)])
def test_margin_script_prints_known_loop(tmp_path, gm, margin):
    write_loop(tmp_path, gm)
    result = run_margin(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["ugf_hz"]) == pytest.approx(abs(gm) / (2 * math.pi * loop_network.C_HOLD), rel=0.03)
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=2.0)
    assert float(figures["loop_gain_dc"]) == pytest.approx(gm / loop_network.G_OUT, rel=0.01)
    assert float(figures["balance_v"]) == pytest.approx(0.8992794408593, abs=1e-9)
    assert int(figures["search_points"]) == 17
    frequencies, (closed,) = loop_margin.read_responses(str(tmp_path / "loop.txt"), 1)
    assert frequencies == pytest.approx(loop_network.FREQUENCIES, rel=1e-9)
    assert closed == pytest.approx(loop_network.undriven(gm), rel=1e-9)


@pytest.mark.parametrize("name", ["loop_search.txt", "loop_inject.txt", "loop_drive.txt"])
def test_margin_script_fails_on_missing_file(tmp_path, name):
    write_loop(tmp_path)
    (tmp_path / name).unlink()
    assert run_margin(tmp_path).returncode != 0


@pytest.mark.parametrize("damage", ["header", "field", "number", "frequency"])
def test_margin_script_fails_on_garbled_table(tmp_path, damage):
    write_loop(tmp_path)
    path = tmp_path / "loop_drive.txt"
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = " frequency voff_drive voff_drive"
    elif damage == "field":
        lines[5] = lines[5].rsplit(None, 1)[0]
    elif damage == "number":
        lines[5] = lines[5].replace("e", "x", 1)
    else:
        lines[5] = lines[5].replace("e", "1e", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run_margin(tmp_path).returncode != 0


def edit_search(tmp_path, change):
    lines = (tmp_path / "loop_search.txt").read_text().splitlines()
    (tmp_path / "loop_search.txt").write_text("\n".join(change(lines)) + "\n")


@pytest.mark.parametrize("change", [
    # search stopped short of the balance
    lambda lines: lines[:-9] + lines[-4:],
    # both ends on one side
    lambda lines: lines[:3] + [lines[1]] + lines[4:],
    # the printed balance is not the last point's
    lambda lines: lines[:-2] + ["loop_balance_uv = 3.0e-01"] + lines[-1:],
    # VY away from VOFF
    lambda lines: lines[:-1] + ["loop_vy_voff_uv = 25.0"],
    # record cut short
    lambda lines: lines[:-1],
    lambda lines: lines[:-6],
    lambda lines: lines[:5] + ["search_vd = 1.0"] + lines[5:],
    lambda lines: lines[:3] + ["search_f is 1.0"] + lines[3:],
    lambda lines: lines[:3] + ["search_f = one"] + lines[3:],
])
def test_margin_script_fails_on_a_bad_search(tmp_path, change):
    write_loop(tmp_path)
    edit_search(tmp_path, change)
    assert run_margin(tmp_path).returncode != 0


# NGSPICE PIPE
DIVIDER = """* divider
.param ratio=0.5
V1 a 0 1
R1 a b {1k * (1 - ratio) / ratio}
R2 b 0 1k
.end
"""


def test_pipe_session_alters_and_reads(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    with ngpipe.Session(str(deck), str(tmp_path)) as session:
        first = session.values("op\nprint v(b)", ["v(b)"])["v(b)"]
        session.command("alterparam ratio=0.25")
        second = session.values("reset\nop\nprint v(b)", ["v(b)"])["v(b)"]
    assert first == pytest.approx(0.5, rel=1e-6)
    assert second == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("commands, names", [("op\nprint v(nowhere)", ["v(nowhere)"]),
                                             ("op\necho nothing", ["v(b)"])])
def test_pipe_session_raises_on_error_or_missing_value(tmp_path, commands, names):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    with ngpipe.Session(str(deck), str(tmp_path)) as session:
        with pytest.raises(ngpipe.SimulationError):
            session.values(commands, names)


def test_pipe_session_needs_its_deck(tmp_path):
    with pytest.raises(FileNotFoundError):
        ngpipe.Session(str(tmp_path / "absent.sp"), str(tmp_path))


# CELL INCLUDES
def cell_run(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return runenv.Run(str(tmp_path), str(tmp_path / "header.spice"), str(netlist), "tt", 1.8, 27, 1, 1)


def included(text):
    return [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".include")]


def test_cells_adds_the_blocks_that_the_netlist_leaves_out(tmp_path):
    run = cell_run(tmp_path, "* core only\n.SUBCKT puf_core VDD VSS\n.ends\n")
    paths = included(run.cells())
    assert paths[0] == str(tmp_path / "cells.spice")
    assert [os.path.basename(path) for path in paths[1:]] == ["puf_bias.sp", "puf_pair.sp", "puf_latch.sp"]
    assert all(os.path.exists(path) for path in paths[1:])


def test_cells_adds_nothing_to_a_whole_netlist(tmp_path):
    text = "".join(f".subckt {cell} a b\n.ends\n" for cell in runenv.CELLS)
    assert included(cell_run(tmp_path, text).cells()) == [str(tmp_path / "cells.spice")]


def test_cells_ignores_a_name_in_a_comment(tmp_path):
    run = cell_run(tmp_path, "* .subckt puf_bias is drawn elsewhere\n.subckt puf_core a\n.ends\n")
    assert "puf_bias.sp" in run.cells()


def test_cells_fails_on_a_missing_netlist(tmp_path):
    run = runenv.Run(str(tmp_path), "h", str(tmp_path / "absent.spice"), "tt", 1.8, 27, 1, 1)
    with pytest.raises(FileNotFoundError):
        run.cells()


@pytest.mark.parametrize("text, value", [("0", 0), ("1", 1), ("0.0", 0), ("1.0", 1)])
def test_range_flag_reads_both_spellings(text, value):
    assert runenv.range_flag(text) == value


@pytest.mark.parametrize("text", ["0.5", "2", "", "fast"])
def test_range_flag_refuses_other_values(text):
    with pytest.raises(ValueError):
        runenv.range_flag(text)


# CONTROL SOURCES
def test_control_starts_high_with_an_edge_at_zero():
    text = netlist.control_source("comp", "comp", 1.8, [(0, 1), (6.5e-6, 0)])
    assert "pwl(0 1.8 6.5e-06 1.8 6.502e-06 0)" in text


def test_control_starts_low_and_skips_repeated_levels():
    text = netlist.control_source("chop", "chop", 1.8, [(2e-9, 1), (3e-9, 1), (7e-6, 0)])
    assert "pwl(0 0 2e-09 0 4e-09 1.8 7e-06 1.8 7.002e-06 0)" in text
