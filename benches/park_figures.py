#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
# the park deck steps around each EN edge as the read deck does
from read_figures import (EDGE_AFTER, EDGE_BEFORE, EDGE_RESOLVED, MAX_EDGE_STEP, TableError, norm,  # noqa: E402
                          supply)


def is_node(name):
    # Branch currents and the fet models' own body nodes (NAME#body, #dbody, #sbody) are not nets of the macro.
    return name != "time" and "#" not in name and not name.startswith("i(")


def read_table(path):
    """Time and every node voltage of a wrdata table written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise TableError("no table file %s" % path)
    with open(path) as fh:
        lines = fh.read().splitlines()
    header = None
    times = []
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
                if header[0] != "time":
                    raise TableError("%s: the first column is %r, not time" % (path, fields[0]))
                continue
            raise TableError("%s:%d: no header line of names before the numbers" % (path, lineno))
        if len(fields) != len(header):
            raise TableError("%s:%d: garbled line: %d fields, header has %d"
                             % (path, lineno, len(fields), len(header)))
        try:
            vals = [float(f) for f in fields]
        except ValueError:
            raise TableError("%s:%d: garbled line: not a number in %r" % (path, lineno, line.strip()[:80]))
        if not all(math.isfinite(v) for v in vals):
            raise TableError("%s:%d: garbled line: non-finite value" % (path, lineno))
        if times and vals[0] < times[-1]:
            raise TableError("%s:%d: garbled line: time runs backwards" % (path, lineno))
        times.append(vals[0])
        rows.append(vals)
    if header is None:
        raise TableError("%s: empty table" % path)
    if len(rows) < 2:
        raise TableError("%s: fewer than two rows of data" % path)
    nodes = {}
    for i, name in enumerate(header):
        if is_node(name) and name not in nodes:
            nodes[name] = [r[i] for r in rows]
    if "en" not in nodes:
        raise TableError("%s: no column for EN" % path)
    return times, nodes


def en_edges(t, v, vdd):
    """Times at which EN crosses half the supply, with 0.4 and 0.6 VDD as hysteresis."""
    mid, lo, hi = 0.5 * vdd, 0.4 * vdd, 0.6 * vdd
    edges = []
    state = v[0] >= mid
    last = None
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if (a < mid) != (b < mid):
            last = t[i - 1] if b == a else t[i - 1] + (mid - a) * (t[i] - t[i - 1]) / (b - a)
        if not state and b >= hi:
            state = True
            edges.append(("rise", last))
        elif state and b <= lo:
            state = False
            edges.append(("fall", last))
    return edges


def longest_step(t, a, b):
    i0 = max(bisect.bisect_right(t, a) - 1, 0)
    i1 = min(bisect.bisect_left(t, b) + 1, len(t))
    steps = [t1 - t0 for t0, t1 in zip(t[i0:i1], t[i0 + 1:i1])]
    return max(steps) if steps else math.inf


def excursions(t, nodes, vdd, expect=None):
    """Worst node above VDD and below VSS within the window of each EN edge, in mV."""
    edges = en_edges(t, nodes["en"], vdd)
    kinds = [kind for kind, _ in edges]
    if "rise" not in kinds or "fall" not in kinds:
        raise TableError("EN must both rise and fall, found %s" % (", ".join(kinds) or "no edge"))
    if expect is not None and len(edges) != expect:
        raise TableError("expected %d EN edges, found %d" % (expect, len(edges)))

    # STEPS AT THE EDGES
    for kind, edge in edges:
        if edge - EDGE_BEFORE < t[0] or edge + EDGE_AFTER > t[-1]:
            raise TableError("the table does not cover %.3g us around the EN %s at %.6g s"
                             % (EDGE_AFTER * 1e6, kind, edge))
        step = longest_step(t, edge - EDGE_BEFORE, edge + EDGE_RESOLVED)
        if step > MAX_EDGE_STEP:
            raise TableError("EN %s at %.6g s not resolved: a step of %.3g ns, longer than %.3g ns"
                             % (kind, edge, step * 1e9, MAX_EDGE_STEP * 1e9))

    # WORST OVER EVERY NODE AND WINDOW
    above = (-math.inf, None, None, None)
    below = (-math.inf, None, None, None)
    for kind, edge in edges:
        i0 = bisect.bisect_left(t, edge - EDGE_BEFORE)
        i1 = bisect.bisect_right(t, edge + EDGE_AFTER)
        for name in sorted(nodes):
            v = nodes[name][i0:i1]
            k_hi = max(range(len(v)), key=v.__getitem__)
            k_lo = min(range(len(v)), key=v.__getitem__)
            if v[k_hi] - vdd > above[0]:
                above = (v[k_hi] - vdd, name, kind, t[i0 + k_hi])
            if -v[k_lo] > below[0]:
                below = (-v[k_lo], name, kind, t[i0 + k_lo])
    return {
        "above": (above[0] * 1e3,) + above[1:],
        "below": (below[0] * 1e3,) + below[1:],
        "edges": len(edges),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description="park_figures.py TABLE --vdd 1.8 [--edges 3]")
    dflt_table = os.path.join(os.environ["SIGNOFF_DIR"], "park.txt") if os.environ.get("SIGNOFF_DIR") else None
    ap.add_argument("table", nargs="?", default=dflt_table, help="wrdata table (default $SIGNOFF_DIR/park.txt)")
    ap.add_argument("--vdd", type=float, default=None, help="supply in V (default $SIGNOFF_VDD)")
    ap.add_argument("--edges", type=int, default=None, help="number of EN edges the table must hold")
    args = ap.parse_args(argv)

    def fail(msg):
        print("park_figures: error: %s" % msg, file=sys.stderr)
        return 2

    if args.table is None:
        return fail("no table given (and SIGNOFF_DIR is not set)")
    try:
        vdd = supply(args.vdd)
    except TableError as exc:
        return fail(str(exc))
    try:
        t, nodes = read_table(args.table)
        figs = excursions(t, nodes, vdd, args.edges)
    except TableError as exc:
        return fail(str(exc))
    print("node_above_vdd_mv = %.6g" % max(figs["above"][0], 0.0))
    print("node_below_vss_mv = %.6g" % max(figs["below"][0], 0.0))
    print("park_edges = %d" % figs["edges"])
    for label, key in (("above VDD", "above"), ("below VSS", "below")):
        mv, name, kind, when = figs[key]
        print("worst %s: %s, %.1f mV after the EN %s, at %.4f us" % (label, name, mv, kind, when * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
