import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import settle  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "settle.py")
EDGE = 5e-6
STOP = 100e-6
STEP = 20e-9


def write_table(path, signals, enable=True, header=None, times=None):
    names = ["time"] + (["v(en)"] if enable else []) + list(signals)
    if times is None:
        times = [k * STEP for k in range(int(STOP / STEP) + 1)]
    with open(path, "w") as handle:
        handle.write(" ".join(header or names) + "\n")
        for t in times:
            row = [t] + ([1.8 if t > EDGE else 0.0] if enable else [])
            row += [function(t) for function in signals.values()]
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def exponential(tau, final=1e-6, start=0.0):
    def value(t):
        if t <= EDGE:
            return start
        return final + (start - final) * math.exp(-(t - EDGE) / tau)
    return value


def run(path, *options):
    options = options or ("--no-edge-check",)
    result = subprocess.run([sys.executable, SCRIPT, path, *options], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_exponential_known_answer(tmp_path):
    tau = 3e-6
    path = write_table(tmp_path / "t.txt", {"i(vm)": exponential(tau)})
    code, figures = run(path)
    assert code == 0
    expected = tau * math.log(100) * 1e6
    assert figures["t_settle_us"] == pytest.approx(expected, rel=0.02)


def test_falling_exponential_and_negative_final(tmp_path):
    tau = 2e-6
    path = write_table(tmp_path / "t.txt", {"i(vm)": exponential(tau, final=-5e-7, start=-2e-6)})
    code, figures = run(path)
    assert code == 0
    expected = tau * math.log(1.5e-6 / 5e-9) * 1e6
    assert figures["t_settle_us"] == pytest.approx(expected, rel=0.02)


def test_factor_of_two_is_seen(tmp_path):
    short = run(write_table(tmp_path / "a.txt", {"i(vm)": exponential(2e-6)}))[1]["t_settle_us"]
    long = run(write_table(tmp_path / "b.txt", {"i(vm)": exponential(4e-6)}))[1]["t_settle_us"]
    assert long / short == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_of_two_in_both_orders(tmp_path, order):
    taus = {"fast": 1e-6, "slow": 5e-6}
    signals = {f"i({name})": exponential(taus[name]) for name in order}
    code, figures = run(write_table(tmp_path / "t.txt", signals))
    assert code == 0
    assert figures["t_settle_us"] == pytest.approx(5 * math.log(100), rel=0.02)
    assert figures["t_settle_i_slow_us"] > 4 * figures["t_settle_i_fast_us"]


def test_missing_file_fails(tmp_path):
    code, _ = run(str(tmp_path / "absent.txt"))
    assert code != 0


def test_missing_enable_column_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", {"i(vm)": exponential(1e-6)}, enable=False)
    code, _ = run(path)
    assert code != 0


def test_missing_value_column_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", {"i(vm)": exponential(1e-6)},
                       header=["time", "v(en)", "i(vm)", "v(vref)"])
    code, _ = run(path)
    assert code != 0


def test_garbled_line_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", {"i(vm)": exponential(1e-6)})
    with open(path) as handle:
        lines = handle.readlines()
    lines[200] = lines[200].replace("e-", "x-", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)
    code, _ = run(path)
    assert code != 0


def test_unsettled_record_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", {"i(vm)": lambda t: 1e-6 * (t / STOP) ** 4})
    names, columns = settle.read_table(path)
    with pytest.raises(settle.SettleError):
        settle.settle_time(columns["time"], columns["i(vm)"], EDGE, 0.01, 0.02)
    assert run(path)[0] != 0


def test_no_table_without_signoff_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settle.main([]) != 0


# SWITCHING EDGES
BOOST_END = 12e-6


def boost(t):
    return 1.8 if EDGE < t <= BOOST_END else 0.0


def fine_near(*edges, step=2e-9, span=1e-6):
    """The coarse grid with fine points around each edge."""
    times = {round(k * STEP, 12) for k in range(int(STOP / STEP) + 1)}
    for edge in edges:
        times |= {round(edge - span / 2 + k * step, 12) for k in range(int(span / step) + 1)}
    return sorted(times)


def test_resolved_edges_pass(tmp_path):
    signals = {"v(xbias.boost)": boost, "i(vm)": exponential(2e-6)}
    path = write_table(tmp_path / "t.txt", signals, times=fine_near(EDGE, BOOST_END))
    code, figures = run(path, "--max-step", "5e-9")
    assert code == 0
    assert figures["edges"] == 3
    assert figures["edge_step_ns"] <= 2.01
    assert "t_settle_v_xbias_boost_us" not in figures
    assert figures["t_settle_us"] == pytest.approx(2 * math.log(100), rel=0.02)


@pytest.mark.parametrize("missed", [EDGE, BOOST_END])
def test_coarse_step_at_either_edge_fails(tmp_path, missed):
    resolved = BOOST_END if missed == EDGE else EDGE
    signals = {"v(xbias.boost)": boost, "i(vm)": exponential(2e-6)}
    path = write_table(tmp_path / "t.txt", signals, times=fine_near(resolved))
    code, _ = run(path, "--max-step", "5e-9")
    assert code != 0


def test_missing_edge_column_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", {"i(vm)": exponential(2e-6)}, times=fine_near(EDGE))
    code, _ = run(path, "--max-step", "5e-9")
    assert code != 0


def test_edge_column_that_never_switches_fails(tmp_path):
    signals = {"v(xbias.boost)": lambda t: 0.0, "i(vm)": exponential(2e-6)}
    path = write_table(tmp_path / "t.txt", signals, times=fine_near(EDGE))
    code, _ = run(path, "--max-step", "5e-9")
    assert code != 0


def test_crossings_both_directions():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.8, 1.8, 0.0, 0.0]
    assert settle.crossings(time, values, 0.9) == pytest.approx([0.5, 2.5])


def test_edge_step_sees_only_the_window():
    time = [0.0, 10.0, 10.5, 11.0, 30.0]
    assert settle.edge_step(time, [10.7], 0.1, 0.1) == pytest.approx(0.5)
    assert settle.edge_step(time, [10.7], 0.1, 1.0) == pytest.approx(19.0)


def test_edges_are_checked_by_default(tmp_path):
    signals = {"v(xbias.boost)": boost, "i(vm)": exponential(2e-6)}
    coarse = write_table(tmp_path / "coarse.txt", signals)
    fine = write_table(tmp_path / "fine.txt", signals, times=fine_near(EDGE, BOOST_END))
    assert settle.main([coarse]) != 0
    assert settle.main([fine]) == 0
