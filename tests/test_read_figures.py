import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "read_figures.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import read_figures  # noqa: E402

VDD = 1.8
EDGE = 2e-9
PERIOD = 1e-6
COLUMNS = ["time", "v(start)", "v(done)", "v(en)"] + ["v(sel%d)" % k for k in range(16)] + ["v(bit)", "v(clk)",
                                                                                           "isupply"]


# SYNTHETIC READS
def digital(changes, start_level=0.0):
    """Points of a logic line whose vdd/2 crossings fall exactly at the given times."""
    points = [(0.0, start_level)]
    level = start_level
    for time, new in sorted(changes):
        if new == level:
            continue
        points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
        level = new
    return points


def sample(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def read_lines(t0, first_cycles, bit_cycles, key, bit_level=None, done=True, en_extra=0.0):
    """Edges of one read that starts at the rising CLK edge t0, capture times and DONE time."""
    bit_level = bit_level or {}
    captures = [t0 + first_cycles * PERIOD]
    for k in range(1, 16):
        captures.append(captures[-1] + bit_cycles[k] * PERIOD)
    sel, bit = [], []
    for k, capture in enumerate(captures):
        sel.append([(capture - 2 * PERIOD, VDD), (capture, 0.0)])
        level = bit_level.get(k, VDD if key >> k & 1 else 0.0)
        bit.append((capture - 0.5 * PERIOD, level))
    t_end = captures[-1] + 10e-9
    done_edges = [(t_end, VDD), (t_end + 3 * PERIOD, 0.0)] if done else []
    en_edges = [(t0 + 5e-9, VDD), (t_end + en_extra, 0.0)]
    return {"sel": sel, "bit": bit, "done": done_edges, "en": en_edges, "t_end": t_end, "captures": captures,
            "key": key}


def write_table(path, reads, i_read=2e-6, i_idle=10e-6, planted=None, analog=None):
    """Write a wrdata-style table of the given reads (list of read_lines results with their t0), and beside it
    a planted-key table of PLANTED (default the first read's key)."""
    start, done, en, bit = [], [], [], []
    sel = [[] for _ in range(16)]
    for t0, lines in reads:
        start += [(t0 - 0.25 * PERIOD, VDD), (t0 + 0.75 * PERIOD, 0.0)]
        done += lines["done"]
        en += lines["en"]
        bit += lines["bit"]
        for k in range(16):
            sel[k] += lines["sel"][k]
    t_stop = reads[-1][1]["t_end"] + 6 * PERIOD
    clock = []
    n = 1
    while n * PERIOD < t_stop:
        clock += [(n * PERIOD, VDD), ((n + 0.5) * PERIOD, 0.0)]
        n += 1
    lines = {"start": digital(start), "done": digital(done), "en": digital(en), "bit": digital(bit),
             "clk": digital(clock)}
    for k in range(16):
        lines["sel%d" % k] = digital(sel[k])
    times = sorted({t for points in lines.values() for t, _ in points} | {t_stop} |
                   {i * PERIOD / 4 for i in range(int(t_stop / PERIOD * 4))})

    # supply: i_read for the first half of each read, twice that later, i_idle outside reads
    spans = [(t0, lines_["t_end"]) for t0, lines_ in reads]

    def supply(time):
        for a, b in spans:
            if a <= time <= b:
                return i_read if time < (a + b) / 2 else 2 * i_read
        return i_idle

    spans_points = sorted({a for a, _ in spans} | {b for _, b in spans} | {(a + b) / 2 for a, b in spans})
    times = sorted(set(times) | set(spans_points) | set(analog.times if analog else []))
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS + (ANALOG if analog else [])) + "\n")
        for time in times:
            row = [time, sample(lines["start"], time), sample(lines["done"], time), sample(lines["en"], time)]
            row += [sample(lines["sel%d" % k], time) for k in range(16)]
            row += [sample(lines["bit"], time), sample(lines["clk"], time), supply(time)]
            row += analog.values(time) if analog else []
            handle.write(" ".join("%.12e" % value for value in row) + "\n")
    write_planted(os.path.dirname(str(path)), reads[0][1]["key"] if planted is None else planted)
    return path


def write_planted(folder, key, smallest_mv=1.5, name="planted.txt"):
    """Planted-key table whose pairs read as KEY, with pair 0 at the smallest difference."""
    lines = ["pair delvto1 delvto2"]
    for k in range(16):
        magnitude = (smallest_mv if k == 0 else 1.5 + 4 * k) * 1e-3
        one = (key >> k) & 1
        diff = magnitude * read_figures.SIGN_OF_ONE * (1 if one else -1)
        mean = 0.062 - 0.01 * k
        lines.append("%d %.7g %.7g" % (k, mean + diff / 2, mean - diff / 2))
    path = os.path.join(str(folder), name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def figures(capsys, path, *extra, logic_only=True):
    flags = ["--logic-only"] if logic_only else []
    code = read_figures.main([str(path), "--vdd", str(VDD), "--t-read-max-us", "500"] + flags + list(extra))
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = value
    return code, values, err


FAST_BITS = [49] + [22] * 15
KEY = 0x4E35


# KNOWN ANSWERS
def test_fast_read(tmp_path, capsys):
    t0 = 4 * PERIOD
    read = read_lines(t0, 49, FAST_BITS, KEY)
    path = write_table(tmp_path / "fast.txt", [(t0, read)], i_read=2e-6)
    code, values, err = figures(capsys, path)
    assert code == 0, err
    assert float(values["t_read_us"]) == pytest.approx(379.01, abs=0.005)
    assert float(values["t_bit_us"]) == pytest.approx(49.0, abs=0.005)
    # 2 uA then 4 uA over equal halves, 10 uA idle outside the read
    assert float(values["i_avg_ua"]) == pytest.approx(3.0, rel=1e-3)
    assert values["read_errors"] == "0"
    assert values["key1"] == "0x4E35"


def test_later_bit_is_the_worst(tmp_path, capsys):
    cycles = [9] + [8] * 15
    cycles[7] = 12
    t0 = 4 * PERIOD
    read = read_lines(t0, 9, cycles, 0xA5C3)
    path = write_table(tmp_path / "lp.txt", [(t0, read)])
    code, values, err = figures(capsys, path)
    assert code == 0, err
    assert float(values["t_bit_us"]) == pytest.approx(12.0, abs=0.005)
    assert float(values["t_read_us"]) == pytest.approx(133.01, abs=0.005)
    assert values["key1"] == "0xA5C3"


def test_supply_sign(tmp_path, capsys):
    t0 = 4 * PERIOD
    read = read_lines(t0, 49, FAST_BITS, KEY)
    path = write_table(tmp_path / "sign.txt", [(t0, read)], i_read=-1e-6, i_idle=0.0)
    code, values, err = figures(capsys, path)
    assert code == 0, err
    assert float(values["i_avg_ua"]) == pytest.approx(-1.5, rel=1e-3)


def test_two_equal_reads(tmp_path, capsys):
    t0, t1 = 4 * PERIOD, 400 * PERIOD
    path = write_table(tmp_path / "two.txt", [(t0, read_lines(t0, 49, FAST_BITS, KEY)),
                                             (t1, read_lines(t1, 49, FAST_BITS, KEY))])
    code, values, err = figures(capsys, path, "--reads", "2")
    assert code == 0, err
    assert values["read_errors"] == "0"
    assert values["reads"] == "2"
    assert values["key2"] == "0x4E35"


@pytest.mark.parametrize("second", [KEY, KEY ^ 0x0100])
def test_drawn_key_repeats(tmp_path, capsys, second):
    # without a planted key, the second read is held to the first, whatever the key
    t0, t1 = 4 * PERIOD, 400 * PERIOD
    path = write_table(tmp_path / "drawn.txt", [(t0, read_lines(t0, 49, FAST_BITS, KEY)),
                                               (t1, read_lines(t1, 49, FAST_BITS, second))], planted=0x1234)
    code, values, err = figures(capsys, path, "--reads", "2", "--planted", "none")
    assert code == 0, err
    assert values["read_errors"] == ("0" if second == KEY else "1")
    assert "planted" not in values


def test_start_during_read_is_ignored(tmp_path, capsys):
    t0 = 4 * PERIOD
    read = read_lines(t0, 49, FAST_BITS, KEY)
    path = write_table(tmp_path / "ignored.txt", [(t0, read), (60 * PERIOD, read)])
    code, values, err = figures(capsys, path)
    assert code == 0, err
    assert values["reads"] == "1"
    assert float(values["t_read_us"]) == pytest.approx(379.01, abs=0.005)


# READ ERRORS
@pytest.mark.parametrize("case", ["no_done", "half_bit", "en_after_done", "second_flipped", "first_flipped"])
def test_one_read_error(tmp_path, capsys, case):
    t0, t1 = 4 * PERIOD, 400 * PERIOD
    planted = None
    if case == "no_done":
        reads = [(t0, read_lines(t0, 49, FAST_BITS, KEY, done=False))]
    elif case == "half_bit":
        reads = [(t0, read_lines(t0, 49, FAST_BITS, KEY, bit_level={5: 0.5 * VDD}))]
    elif case == "en_after_done":
        reads = [(t0, read_lines(t0, 49, FAST_BITS, KEY, en_extra=5 * PERIOD))]
    elif case == "second_flipped":
        reads = [(t0, read_lines(t0, 49, FAST_BITS, KEY)), (t1, read_lines(t1, 49, FAST_BITS, KEY ^ 0x0100))]
    else:
        reads = [(t0, read_lines(t0, 49, FAST_BITS, KEY ^ 0x0001)), (t1, read_lines(t1, 49, FAST_BITS, KEY))]
        planted = KEY
    path = write_table(tmp_path / (case + ".txt"), reads, planted=planted)
    code, values, err = figures(capsys, path)
    assert code == 0, err
    assert values["read_errors"] == "1", err


def test_every_wrong_bit_counts(tmp_path, capsys):
    # three bits off the planted key in both reads
    t0, t1 = 4 * PERIOD, 400 * PERIOD
    wrong = KEY ^ 0x8012
    reads = [(t0, read_lines(t0, 49, FAST_BITS, wrong)), (t1, read_lines(t1, 49, FAST_BITS, wrong))]
    path = write_table(tmp_path / "wrong.txt", reads, planted=KEY)
    code, values, err = figures(capsys, path)
    assert code == 0, err
    assert values["read_errors"] == "6"
    assert values["planted"] == "0x%04X" % KEY
    assert values["key1"] == values["key2"] == "0x%04X" % wrong


def test_planted_sign(tmp_path, capsys):
    # a pair whose first device sits 1.5 mV above the second reads 0, and 1 the other way round
    path = good_table(tmp_path)
    lines = ["pair delvto1 delvto2", "0 0.0635 0.062", "1 0.0605 0.062"]
    lines += ["%d 0.05 0.04" % k for k in range(2, 16)]
    (tmp_path / "planted.txt").write_text("\n".join(lines) + "\n")
    key, diffs = read_figures.read_planted(str(tmp_path / "planted.txt"))
    assert key == 0x0002
    assert diffs[0] == pytest.approx(1.5, abs=1e-9)
    assert diffs[1] == pytest.approx(-1.5, abs=1e-9)
    assert diffs[2] == pytest.approx(10.0, abs=1e-9)
    code, values, err = figures(capsys, path)
    assert code == 0, err
    assert values["planted"] == "0x0002"


def test_late_done(tmp_path, capsys):
    t0 = 4 * PERIOD
    path = write_table(tmp_path / "late.txt", [(t0, read_lines(t0, 49, FAST_BITS, KEY))])
    code = read_figures.main([str(path), "--vdd", str(VDD), "--t-read-max-us", "370", "--logic-only"])
    out, err = capsys.readouterr()
    assert code == 0, err
    assert "read_errors = 1" in out


# BROKEN INPUTS
def run_script(path, *extra, logic_only=True):
    flags = ["--logic-only"] if logic_only else []
    return subprocess.run([sys.executable, SCRIPT, str(path), "--vdd", "1.8", "--range", "fast"] + flags + list(extra),
                          capture_output=True, text=True, timeout=60)


def good_table(tmp_path):
    t0 = 4 * PERIOD
    return write_table(tmp_path / "good.txt", [(t0, read_lines(t0, 49, FAST_BITS, KEY))])


def test_script_runs(tmp_path):
    done = run_script(good_table(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "t_read_us = 379.01" in done.stdout


def test_missing_file(tmp_path):
    done = run_script(tmp_path / "absent.txt")
    assert done.returncode == 2
    assert done.stdout == ""


def test_missing_column(tmp_path):
    path = good_table(tmp_path)
    text = open(path).read().replace("v(bit)", "v(bot)", 1)
    open(path, "w").write(text)
    done = run_script(path)
    assert done.returncode == 2
    assert "bit" in done.stderr


@pytest.mark.parametrize("damage", ["short", "word", "backwards"])
def test_garbled_line(tmp_path, damage):
    path = good_table(tmp_path)
    lines = open(path).read().splitlines()
    row = 40
    fields = lines[row].split()
    if damage == "short":
        lines[row] = " ".join(fields[:-1])
    elif damage == "word":
        fields[3] = "1.8OO"
        lines[row] = " ".join(fields)
    else:
        fields[0] = "%.12e" % (float(lines[row - 2].split()[0]) - 1e-9)
        lines[row] = " ".join(fields)
    open(path, "w").write("\n".join(lines) + "\n")
    done = run_script(path)
    assert done.returncode == 2
    assert done.stdout == ""




@pytest.mark.parametrize("damage", ["absent", "header", "word", "short", "repeated", "missing", "small"])
def test_bad_planted_table(tmp_path, damage):
    path = good_table(tmp_path)
    planted = tmp_path / "planted.txt"
    lines = planted.read_text().splitlines()
    if damage == "absent":
        planted.unlink()
    else:
        if damage == "header":
            lines[0] = "pair delvto"
        elif damage == "word":
            lines[4] = "3 0.05x 0.04"
        elif damage == "short":
            lines[4] = "3 0.05"
        elif damage == "repeated":
            lines[4] = lines[3]
        elif damage == "missing":
            del lines[4]
        else:
            lines[4] = "3 0.0502 0.0499"
        planted.write_text("\n".join(lines) + "\n")
    done = run_script(path)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "planted" in done.stderr


def test_planted_table_by_option(tmp_path):
    path = good_table(tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    write_planted(other, KEY ^ 0x0400)
    (tmp_path / "planted.txt").unlink()
    done = run_script(path, "--planted", str(other / "planted.txt"))
    assert done.returncode == 0, done.stderr
    assert "read_errors = 1" in done.stdout


# SIGNOFF ENVIRONMENT
@pytest.mark.parametrize("fast_range, errors", [("1", "1"), ("0", "0"), ("1.0", "1"), ("0.0", "0")])
def test_range_from_environment(tmp_path, fast_range, errors):
    # a 450 us read is late for the fast range only
    t0 = 4 * PERIOD
    slow = [49] + [26] * 15
    write_table(tmp_path / "read.txt", [(t0, read_lines(t0, 49, slow, KEY))])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_FAST_RANGE=fast_range)
    done = subprocess.run([sys.executable, SCRIPT, "--logic-only"], capture_output=True, text=True, timeout=60,
                          env=environment)
    assert done.returncode == 0, done.stderr
    assert "t_read_us = 439.01" in done.stdout
    assert "read_errors = %s" % errors in done.stdout


def test_bad_range_in_environment(tmp_path):
    environment = dict(os.environ, SIGNOFF_FAST_RANGE="0.5")
    done = subprocess.run([sys.executable, SCRIPT, str(good_table(tmp_path)), "--vdd", "1.8", "--logic-only"],
                          capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode == 2


# PARKING FIGURES
ANALOG = ["v(strobe)", "v(xdut.vy)", "v(xdut.voff)", "v(xdut.tail)", "v(xdut.x1)", "v(xdut.x2)"]
READ_STARTS = (4 * PERIOD, 400 * PERIOD)


class Analog:
    """TAIL, X1, X2, VY, VOFF and STROBE of two reads, with glitches of (node, time, height in V) added."""

    def __init__(self, reads, levels, glitches, dense=True):
        self.reads = reads
        self.levels = levels
        self.glitches = glitches
        self.strobe = digital([(read["captures"][0] - 0.5 * PERIOD, VDD) for _, read in reads]
                              + [(read["captures"][0] - 0.1 * PERIOD, 0.0) for _, read in reads])
        self.times = [t for t, _ in self.strobe]
        for _, read in reads:
            for edge in (read["en"][0][0], read["en"][1][0]):
                self.times += [edge + k * 1e-9 for k in range(-30, 2200, 1 if dense else 500)]
        for _, time, _ in glitches:
            self.times += [time - 5e-9, time, time + 5e-9]

    def inside(self, time):
        for index, (_, read) in enumerate(self.reads):
            rise, fall = read["en"][0][0], read["en"][1][0]
            if rise <= time <= fall:
                return index, min((time - rise) / 1e-6, 1.0)
        return None, 0.0

    def values(self, time):
        index, ramp = self.inside(time)
        tail = 0.2 * ramp
        x = VDD - 0.2 * ramp
        vy = self.levels[index] if index is not None else VDD
        nodes = {"tail": tail, "x1": x, "x2": x}
        for node, at, height in self.glitches:
            if abs(time - at) < 5e-9:
                nodes[node] += height * (1 - abs(time - at) / 5e-9)
        return [sample(self.strobe, time), vy, 0.9, nodes["tail"], nodes["x1"], nodes["x2"]]


def parked_table(tmp_path, glitches, levels=(0.902, 0.9025), dense=True, starts=READ_STARTS):
    reads = [(t0, read_lines(t0, 49, FAST_BITS, KEY)) for t0 in starts]
    fall1, rise2, fall2 = reads[0][1]["en"][1][0], reads[1][1]["en"][0][0], reads[1][1]["en"][1][0]
    edges = {"fall1": fall1, "rise2": rise2, "fall2": fall2, "gap": (fall1 + rise2) / 2}
    analog = Analog(reads, levels, [(node, edges[edge] + delay, height) for node, edge, delay, height in glitches],
                    dense)
    return write_table(tmp_path / "parked.txt", reads, analog=analog)


GLITCHES = [("x1", "fall1", 20e-9, 0.040), ("x2", "fall2", 40e-9, 0.070),
            ("tail", "rise2", 3e-9, -0.030), ("tail", "gap", 0.0, -0.055)]


def test_parking_known_answer(tmp_path, capsys):
    code, values, err = figures(capsys, parked_table(tmp_path, GLITCHES), "--reads", "2", logic_only=False)
    assert code == 0, err
    assert float(values["x_above_vdd_mv"]) == pytest.approx(70.0, abs=0.5)
    assert float(values["tail_below_vss_mv"]) == pytest.approx(30.0, abs=1.0)
    assert float(values["tail_min_between_mv"]) == pytest.approx(-55.0, abs=0.5)
    assert float(values["vdiff_change_mv"]) == pytest.approx(0.5, abs=1e-3)
    assert values["read_errors"] == "0"


@pytest.mark.parametrize("first, second", [(0.070, 0.040), (0.040, 0.070)])
def test_worst_x_in_either_order(tmp_path, capsys, first, second):
    glitches = [("x2", "fall1", 20e-9, first), ("x1", "rise2", 0.0, second)]
    code, values, err = figures(capsys, parked_table(tmp_path, glitches), logic_only=False)
    assert code == 0, err
    assert float(values["x_above_vdd_mv"]) == pytest.approx(70.0, abs=0.5)


@pytest.mark.parametrize("first, second", [(-0.080, -0.020), (-0.020, -0.080)])
def test_worst_tail_in_either_order(tmp_path, capsys, first, second):
    glitches = [("tail", "fall1", 10e-9, first), ("tail", "fall2", 10e-9, second)]
    code, values, err = figures(capsys, parked_table(tmp_path, glitches), logic_only=False)
    assert code == 0, err
    assert float(values["tail_below_vss_mv"]) == pytest.approx(80.0, abs=0.5)
    # only the first fall lies between the reads
    assert float(values["tail_min_between_mv"]) == pytest.approx(1e3 * first, abs=0.5)


def test_parking_signs(tmp_path, capsys):
    # TAIL above VSS and X below VDD are no excursion, and a lower VY in the second read is a negative change
    glitches = [("tail", "rise2", 3e-9, 0.050), ("x1", "fall1", 20e-9, -0.040)]
    code, values, err = figures(capsys, parked_table(tmp_path, glitches, levels=(0.9025, 0.902)),
                                logic_only=False)
    assert code == 0, err
    assert float(values["tail_below_vss_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(values["x_above_vdd_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(values["vdiff_change_mv"]) == pytest.approx(-0.5, abs=1e-3)


def test_coarse_steps_at_an_edge_fail(tmp_path):
    done = run_script(parked_table(tmp_path, GLITCHES, dense=False), logic_only=False)
    assert done.returncode == 2
    assert "not resolved" in done.stderr


def test_parking_needs_two_reads(tmp_path):
    reads = [(READ_STARTS[0], read_lines(READ_STARTS[0], 49, FAST_BITS, KEY))]
    path = write_table(tmp_path / "one.txt", reads, analog=Analog(reads, (0.902,), []))
    done = run_script(path, logic_only=False)
    assert done.returncode == 2
    assert "two reads" in done.stderr


@pytest.mark.parametrize("column", ["v(xdut.tail)", "v(xdut.x2)", "v(strobe)"])
def test_parking_column_missing(tmp_path, column):
    path = parked_table(tmp_path, GLITCHES)
    text = open(path).read().replace(column, "v(other)", 1)
    open(path, "w").write(text)
    done = run_script(path, logic_only=False)
    assert done.returncode == 2
    assert "missing column" in done.stderr
