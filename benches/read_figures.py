#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runenv  # noqa: E402

NBITS = 16

# NOMINAL READ TIMES
# fast 49 + 15 x 22 cycles at 1 MHz, LP 9 + 15 x 8 cycles at 32.768 kHz
NOMINAL_READ_US = {"fast": 379.0, "lp": 129 / 32768.0 * 1e6}
LATE_FACTOR = 1.1

# PLANTED KEY
# A pair whose first device has the higher threshold reads as 0, found in a read at tt with the
# threshold difference planted by delvto. SIGN_OF_ONE is the sign of that difference for a 1.
SIGN_OF_ONE = -1
MIN_PLANTED_MV = 1.0


class TableError(Exception):
    pass


def norm(name):
    n = name.strip().lower().replace(" ", "")
    if n.startswith("v(") and n.endswith(")"):
        n = n[2:-1]
    return n


def supply(given):
    """VDD in V from the option GIVEN, else from $SIGNOFF_VDD."""
    vdd = given
    if vdd is None and os.environ.get("SIGNOFF_VDD"):
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise TableError("SIGNOFF_VDD=%r is not a number" % os.environ["SIGNOFF_VDD"]) from None
    if vdd is None or not vdd > 0:
        raise TableError("give --vdd (a positive supply in V)")
    return vdd


# TABLE COLUMNS
# isupply is the current drawn from VDD plus IBIAS, in A, positive when drawn.
LOGIC = ["time", "start", "done", "en"] + ["sel%d" % k for k in range(NBITS)] + ["bit", "isupply"]
PARKED = ["strobe", "xdut.vy", "xdut.voff", "xdut.tail", "xdut.x1", "xdut.x2"]
OPTIONAL = ["clk"]

# PARKING WINDOWS
# The bench steps at 2.5 ns from 20 ns before each EN edge to 320 ns after it. Excursions are taken over a
# longer window, because TAIL's park opens about a microsecond after EN rises.
EDGE_BEFORE = 10e-9
EDGE_RESOLVED = 300e-9
EDGE_AFTER = 2e-6
MAX_EDGE_STEP = 5e-9


def read_table(path, parked=True):
    required = LOGIC + (PARKED if parked else [])
    if not os.path.isfile(path):
        raise TableError("no table file %s" % path)
    try:
        fh = open(path)
    except OSError as exc:
        raise TableError("cannot read %s: %s" % (path, exc))
    with fh:
        lines = fh.read().splitlines()
    header = None
    rows = []
    for lineno, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if header is None:
            try:
                float(fields[0])
            except ValueError:
                header = [norm(f) for f in fields]
                index = {}
                for i, n in enumerate(header):
                    index.setdefault(n, i)
                missing = [c for c in required if c not in index]
                if missing:
                    raise TableError("%s: missing column(s) %s (header: %s)"
                                     % (path, ", ".join(missing), " ".join(fields)))
                continue
            raise TableError("%s:%d: no header line of names before the numbers "
                             "(write the table with set wr_vecnames and set wr_singlescale)"
                             % (path, lineno))
        if len(fields) != len(header):
            raise TableError("%s:%d: garbled line: %d fields, header has %d"
                             % (path, lineno, len(fields), len(header)))
        try:
            vals = [float(f) for f in fields]
        except ValueError:
            raise TableError("%s:%d: garbled line: not a number in %r" % (path, lineno, line.strip()))
        if not all(math.isfinite(v) for v in vals):
            raise TableError("%s:%d: garbled line: non-finite value" % (path, lineno))
        if rows and vals[index["time"]] < rows[-1][index["time"]]:
            raise TableError("%s:%d: garbled line: time runs backwards" % (path, lineno))
        rows.append(vals)
    if header is None:
        raise TableError("%s: empty table" % path)
    if len(rows) < 2:
        raise TableError("%s: fewer than two rows of data" % path)
    cols = {}
    for c in required + OPTIONAL:
        if c in index:
            i = index[c]
            cols[c] = [r[i] for r in rows]
    return cols


def read_planted(path):
    """Planted key from the bench's table of delvto values, one pair a line."""
    if not os.path.isfile(path):
        raise TableError("no planted-key table %s" % path)
    with open(path) as fh:
        lines = [line.split() for line in fh.read().splitlines() if line.strip()]
    if not lines or [f.lower() for f in lines[0]] != ["pair", "delvto1", "delvto2"]:
        raise TableError("%s: first line must be 'pair delvto1 delvto2'" % path)
    diffs = {}
    for lineno, fields in enumerate(lines[1:], 2):
        if len(fields) != 3:
            raise TableError("%s:%d: garbled line: %d fields, expected 3" % (path, lineno, len(fields)))
        try:
            pair = int(fields[0])
            first, second = float(fields[1]), float(fields[2])
        except ValueError:
            raise TableError("%s:%d: garbled line: %r" % (path, lineno, " ".join(fields)))
        if not (math.isfinite(first) and math.isfinite(second)):
            raise TableError("%s:%d: garbled line: non-finite value" % (path, lineno))
        if not 0 <= pair < NBITS or pair in diffs:
            raise TableError("%s:%d: pair %d out of range or repeated" % (path, lineno, pair))
        diffs[pair] = (first - second) * 1e3
    if len(diffs) != NBITS:
        raise TableError("%s: %d pairs, expected %d" % (path, len(diffs), NBITS))
    key = 0
    for pair, diff in diffs.items():
        if abs(diff) < MIN_PLANTED_MV:
            raise TableError("%s: pair %d differs by %.4g mV, below %.1f mV, so no key was planted"
                             % (path, pair, diff, MIN_PLANTED_MV))
        if (diff > 0) == (SIGN_OF_ONE > 0):
            key |= 1 << pair
    return key, [diffs[k] for k in range(NBITS)]


class Wave:

    def __init__(self, t, v):
        self.t = t
        self.v = v

    def at(self, x):
        t, v = self.t, self.v
        if x <= t[0]:
            return v[0]
        if x >= t[-1]:
            return v[-1]
        i = bisect.bisect_right(t, x)
        t0, t1 = t[i - 1], t[i]
        if t1 == t0:
            return v[i]
        return v[i - 1] + (v[i] - v[i - 1]) * (x - t0) / (t1 - t0)

    def edges(self, vdd, rising):
        # vdd/2 crossings, 0.4/0.6 vdd hysteresis
        t, v = self.t, self.v
        mid, lo, hi = 0.5 * vdd, 0.4 * vdd, 0.6 * vdd
        out = []
        state = v[0] >= mid
        last_cross = None
        for i in range(1, len(t)):
            a, b = v[i - 1], v[i]
            if (a < mid) != (b < mid):
                tc = t[i - 1] if b == a else t[i - 1] + (mid - a) * (t[i] - t[i - 1]) / (b - a)
                last_cross = tc
            if not state and b >= hi:
                state = True
                if rising and last_cross is not None:
                    out.append(last_cross)
            elif state and b <= lo:
                state = False
                if not rising and last_cross is not None:
                    out.append(last_cross)
        return out

    def max_between(self, a, b):
        if b <= a:
            return None
        i0 = bisect.bisect_right(self.t, a)
        i1 = bisect.bisect_left(self.t, b)
        vals = [self.at(a), self.at(b)] + self.v[i0:i1]
        return max(vals)

    def min_between(self, a, b):
        if b <= a:
            return None
        i0 = bisect.bisect_right(self.t, a)
        i1 = bisect.bisect_left(self.t, b)
        return min([self.at(a), self.at(b)] + self.v[i0:i1])

    def longest_step(self, a, b):
        i0 = max(bisect.bisect_right(self.t, a) - 1, 0)
        i1 = min(bisect.bisect_left(self.t, b) + 1, len(self.t))
        steps = [t1 - t0 for t0, t1 in zip(self.t[i0:i1], self.t[i0 + 1:i1])]
        return max(steps) if steps else math.inf

    def mean_between(self, a, b):
        if b <= a:
            raise TableError("empty averaging window")
        i0 = bisect.bisect_right(self.t, a)
        i1 = bisect.bisect_left(self.t, b)
        pts = [(a, self.at(a))] + list(zip(self.t[i0:i1], self.v[i0:i1])) + [(b, self.at(b))]
        area = 0.0
        for (ta, va), (tb, vb) in zip(pts, pts[1:]):
            area += 0.5 * (va + vb) * (tb - ta)
        return area / (b - a)


def first_after(times, x, upto=None):
    i = bisect.bisect_right(times, x)
    if i < len(times) and (upto is None or times[i] <= upto):
        return times[i]
    return None


def parking(w, vdd, reads):
    """TAIL, X1 and X2 against the rails around the EN edges of the first two reads, and the first bit's
    VY - VOFF at STROBE in the second read less that in the first, all in mV."""
    if len(reads) < 2:
        raise TableError("the parking figures need two reads, found %d" % len(reads))
    en_r = w["en"].edges(vdd, True)
    en_f = w["en"].edges(vdd, False)
    strobe_r = w["strobe"].edges(vdd, True)
    edges = []
    levels = []
    for r, rd in enumerate(reads[:2]):
        rise = first_after(en_r, rd["t0"] - 1e-6, rd["t_end"])
        fall = first_after(en_f, rd["t0"], rd["t_end"] + 1e-6)
        if rise is None or fall is None:
            raise TableError("read %d: EN does not rise and fall around it" % (r + 1))
        strobe = first_after(strobe_r, rise, fall)
        if strobe is None:
            raise TableError("read %d: no STROBE while EN is high" % (r + 1))
        edges += [rise, fall]
        levels.append(w["xdut.vy"].at(strobe) - w["xdut.voff"].at(strobe))
    if edges[2] <= edges[1]:
        raise TableError("EN of the second read rises before that of the first falls")

    # STEPS AT THE EDGES
    for edge in edges:
        if edge + EDGE_AFTER > w["en"].t[-1]:
            raise TableError("the table ends less than %.3g us after the EN edge at %.6g s"
                             % (EDGE_AFTER * 1e6, edge))
        step = w["xdut.tail"].longest_step(edge - EDGE_BEFORE, edge + EDGE_RESOLVED)
        if step > MAX_EDGE_STEP:
            raise TableError("EN edge at %.6g s not resolved: a step of %.3g ns, longer than %.3g ns"
                             % (edge, step * 1e9, MAX_EDGE_STEP * 1e9))

    # WORST OF THE FOUR EDGES
    windows = [(edge - EDGE_BEFORE, edge + EDGE_AFTER) for edge in edges]
    high = max(w[name].max_between(a, b) for a, b in windows for name in ("xdut.x1", "xdut.x2"))
    low = min(w["xdut.tail"].min_between(a, b) for a, b in windows)
    between = w["xdut.tail"].min_between(edges[1], edges[2])
    return {
        "tail_min_between_mv": between * 1e3,
        "x_above_vdd_mv": max(high - vdd, 0.0) * 1e3,
        "tail_below_vss_mv": max(-low, 0.0) * 1e3,
        "vdiff_change_mv": (levels[1] - levels[0]) * 1e3,
    }


def analyse(cols, vdd, t_read_max, tol, planted, n_reads=None, parked=True):
    t = cols["time"]
    w = {c: Wave(t, cols[c]) for c in cols if c != "time"}
    t_end_table = t[-1]

    start_r = w["start"].edges(vdd, True)
    start_f = w["start"].edges(vdd, False)
    done_r = w["done"].edges(vdd, True)
    en_f = w["en"].edges(vdd, False)
    clk_r = w["clk"].edges(vdd, True) if "clk" in w else None
    sel_f = [w["sel%d" % k].edges(vdd, False) for k in range(NBITS)]

    if not start_r:
        raise TableError("no START pulse in the table")

    # READS
    reads = []
    busy_until = -math.inf
    for ts in start_r:
        if ts <= busy_until:
            continue  # ignored during a read
        if clk_r is not None:
            tf = first_after(start_f, ts)
            t0 = first_after(clk_r, ts, tf if tf is not None else t_end_table)
            if t0 is None:
                raise TableError("START pulse at %.6g s is not sampled by any rising CLK edge" % ts)
        else:
            t0 = ts
        td = first_after(done_r, t0)
        missing_done = False
        if td is None:
            te = first_after(en_f, t0)
            if te is None:
                raise TableError("read %d (started %.6g s) never finishes: no DONE rising edge "
                                 "and EN does not fall" % (len(reads) + 1, t0))
            missing_done = True
            t_end = te
        else:
            t_end = td
        reads.append({"t0": t0, "t_end": t_end, "missing_done": missing_done})
        busy_until = t_end

    if n_reads is not None and len(reads) != n_reads:
        raise TableError("expected %d reads, found %d" % (n_reads, len(reads)))

    # ERRORS AND KEYS
    errors = []
    t_bit = 0.0
    keys = []
    for r, rd in enumerate(reads):
        t0, t_end = rd["t0"], rd["t_end"]
        name = "read %d" % (r + 1)
        if rd["missing_done"]:
            errors.append("%s: DONE missing (EN fell at %.6g s)" % (name, t_end))
        elif t_end - t0 > t_read_max:
            errors.append("%s: DONE late, %.6g us > %.6g us" % (name, (t_end - t0) * 1e6, t_read_max * 1e6))
        # EN after DONE
        if not rd["missing_done"]:
            nxt = reads[r + 1]["t0"] if r + 1 < len(reads) else t_end_table
            m = w["en"].max_between(t_end + tol, nxt)
            if m is not None and m > 0.5 * vdd:
                errors.append("%s: EN high after DONE (%.3g V)" % (name, m))
        key = 0
        prev = t0
        for k in range(NBITS):
            caps = [x for x in sel_f[k] if t0 < x <= t_end + tol]
            if len(caps) != 1:
                errors.append("%s: bit %d has %d capture edges" % (name, k, len(caps)))
                if not caps:
                    prev = None
                    continue
            tc = caps[0]
            if prev is not None:
                if tc <= prev:
                    errors.append("%s: bit %d captured before bit %d" % (name, k, k - 1))
                else:
                    t_bit = max(t_bit, tc - prev)
            prev = tc
            vb = w["bit"].at(tc)
            b = 1 if vb > 0.5 * vdd else 0
            key |= b << k
            if 0.1 * vdd < vb < 0.9 * vdd:
                errors.append("%s: bit %d BIT at %.3g V at capture, not within 10%% of a rail"
                              % (name, k, vb))
            elif planted is not None and b != (planted >> k) & 1:
                errors.append("%s: bit %d reads %d, planted %d" % (name, k, b, (planted >> k) & 1))
        keys.append(key)
    # without a planted key, later reads must repeat the first
    if planted is None:
        for r, key in enumerate(keys[1:], start=2):
            if key != keys[0]:
                errors.append("read %d: key 0x%04X differs from read 1, 0x%04X" % (r, key, keys[0]))

    first = reads[0]
    figs = {
        "t_read_us": (first["t_end"] - first["t0"]) * 1e6,
        "t_bit_us": t_bit * 1e6,
        "i_avg_ua": w["isupply"].mean_between(first["t0"], first["t_end"]) * 1e6,
        "read_errors": len(errors),
        "reads": len(reads),
    }
    if parked:
        figs.update(parking(w, vdd, reads))
    return figs, keys, errors


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="read_figures.py TABLE --vdd 1.8 (--range fast|lp | --t-read-max-us 417) [--reads 2]")
    dflt_table = os.path.join(os.environ["SIGNOFF_DIR"], "read.txt") if os.environ.get("SIGNOFF_DIR") else None
    ap.add_argument("table", nargs="?", default=dflt_table, help="wrdata table (default $SIGNOFF_DIR/read.txt)")
    ap.add_argument("--vdd", type=float, default=None, help="supply in V (default $SIGNOFF_VDD)")
    ap.add_argument("--t-read-max-us", type=float, default=None,
                    help="DONE later than this after the read's start is an error")
    ap.add_argument("--range", choices=sorted(NOMINAL_READ_US), default=None,
                    help="sets --t-read-max-us to %.1f x the nominal read of that range "
                         "(default from $SIGNOFF_FAST_RANGE)" % LATE_FACTOR)
    ap.add_argument("--reads", type=int, default=None, help="number of reads the table must hold")
    ap.add_argument("--planted", default=None,
                    help="planted-key table of the bench (default planted.txt beside the table); "
                         "'none' for a read of the drawn key, judged by repeat-read equality")
    ap.add_argument("--tol-ns", type=float, default=100.0,
                    help="settling allowed after DONE before EN must be low, and for the last capture")
    ap.add_argument("--logic-only", action="store_true",
                    help="the table holds the sequencer's lines alone, so TAIL, X1 and X2 are not judged")
    args = ap.parse_args(argv)

    def fail(msg):
        print("read_figures: error: %s" % msg, file=sys.stderr)
        return 2

    if args.table is None:
        return fail("no table given (and SIGNOFF_DIR is not set)")
    try:
        vdd = supply(args.vdd)
    except TableError as exc:
        return fail(str(exc))
    range_name = args.range
    fast_range = os.environ.get("SIGNOFF_FAST_RANGE")
    if range_name is None and fast_range is not None:
        try:
            range_name = "fast" if runenv.range_flag(fast_range) else "lp"
        except ValueError:
            return fail("SIGNOFF_FAST_RANGE=%r is neither 0 nor 1" % fast_range)
    if args.t_read_max_us is not None:
        t_max = args.t_read_max_us * 1e-6
    elif range_name is not None:
        t_max = LATE_FACTOR * NOMINAL_READ_US[range_name] * 1e-6
    else:
        return fail("give --t-read-max-us or --range")
    planted_path = args.planted or os.path.join(os.path.dirname(os.path.abspath(args.table)), "planted.txt")
    try:
        planted = None if args.planted == "none" else read_planted(planted_path)[0]
        cols = read_table(args.table, not args.logic_only)
        figs, keys, errors = analyse(cols, vdd, t_max, args.tol_ns * 1e-9, planted, args.reads,
                                     not args.logic_only)
    except TableError as exc:
        return fail(str(exc))
    for e in errors:
        print("read_figures: read error: %s" % e, file=sys.stderr)
    for name in ("t_read_us", "t_bit_us", "i_avg_ua"):
        print("%s = %.6g" % (name, figs[name]))
    if not args.logic_only:
        for name in ("tail_min_between_mv", "x_above_vdd_mv", "tail_below_vss_mv", "vdiff_change_mv"):
            print("%s = %.6g" % (name, figs[name]))
    print("read_errors = %d" % figs["read_errors"])
    print("reads = %d" % figs["reads"])
    if planted is not None:
        print("planted = 0x%04X" % planted)
    for i, k in enumerate(keys, 1):
        print("key%d = 0x%04X" % (i, k))
    return 0


if __name__ == "__main__":
    sys.exit(main())
