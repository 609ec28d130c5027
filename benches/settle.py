#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

TABLE = "bias_settle.txt"
EDGES = ("v(xbias.boost)",)
MAX_STEP = 5e-9
BEFORE = 50e-9
AFTER = 300e-9


class SettleError(RuntimeError):
    pass


def read_table(path):
    """Column name to list of values, from a wrdata table with one scale (wr_singlescale, wr_vecnames)."""
    if not os.path.exists(path):
        raise SettleError(f"{path}: no table")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 3:
        raise SettleError(f"{path}: {len(lines)} lines, not a record")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise SettleError(f"{path}: repeated column names {names}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SettleError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SettleError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise SettleError(f"{path}:{number}: NaN or infinity")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise SettleError(f"{path}: time is not increasing")
    return names, columns


def rising_edge(time, values):
    """Time at which VALUES first crosses half of its final level upward."""
    level = 0.5 * values[-1]
    if level <= 0:
        raise SettleError("enable does not end high")
    for k in range(1, len(values)):
        if values[k - 1] < level <= values[k]:
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            return time[k - 1] + fraction * (time[k] - time[k - 1])
    raise SettleError("enable never rises")


def crossings(time, values, level):
    """Times at which VALUES crosses LEVEL, in either direction."""
    found = []
    for k in range(1, len(values)):
        low, high = sorted((values[k - 1], values[k]))
        if low < level <= high and values[k] != values[k - 1]:
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            found.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return found


def edge_step(time, edges, before, after):
    """Longest time step that touches the span from BEFORE ahead of each edge to AFTER past it."""
    longest = 0.0
    for edge in edges:
        for k in range(1, len(time)):
            if time[k] >= edge - before and time[k - 1] <= edge + after:
                longest = max(longest, time[k] - time[k - 1])
    return longest


def final_value(time, values, share):
    """Time average over the last SHARE of the record."""
    start = time[-1] - share * (time[-1] - time[0])
    points = [(t, v) for t, v in zip(time, values) if t >= start]
    if len(points) < 2:
        raise SettleError(f"fewer than two samples in the last {share:.0%} of the record")
    area = sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def settle_time(time, values, edge, tolerance, share):
    """Last time after EDGE at which VALUES is outside the band around its final value, from EDGE."""
    final = final_value(time, values, share)
    band = tolerance * abs(final)
    if band == 0:
        raise SettleError("final value is zero, so a relative band has no width")
    if abs(values[-1] - final) > band:
        raise SettleError(f"still outside the band at the end of the record ({values[-1]:.6g} against {final:.6g})")
    last = None
    for k in range(len(time) - 1, -1, -1):
        if time[k] < edge:
            break
        if abs(values[k] - final) > band:
            last = k
            break
    if last is None:
        return final, 0.0

    # CROSSING INTO THE BAND
    v0, v1 = values[last], values[last + 1]
    target = final + math.copysign(band, v0 - final)
    fraction = (target - v0) / (v1 - v0) if v1 != v0 else 0.0
    crossing = time[last] + min(max(fraction, 0.0), 1.0) * (time[last + 1] - time[last])
    return final, max(crossing - edge, 0.0)


def label(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling time after the enable edge, from the table of the bias bench")
    parser.add_argument("table", nargs="?", help=f"table file (default $SIGNOFF_DIR/{TABLE})")
    parser.add_argument("--enable", default="v(en)", help="column of the enable input")
    parser.add_argument("--tolerance", type=float, default=0.01)
    parser.add_argument("--share", type=float, default=0.02, help="share of the record that gives the final value")
    parser.add_argument("--min-record-us", type=float, default=0.0, help="fail when the record after the edge is shorter")
    parser.add_argument("--edge", action="append", help=f"logic column whose edges must be resolved (default {EDGES})")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="longest time step allowed around an edge, s")
    parser.add_argument("--no-edge-check", action="store_true", help="leave the time step around edges unchecked")
    args = parser.parse_args(argv)

    path = args.table
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("settle: no table given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, TABLE)
    try:
        names, columns = read_table(path)
        if args.enable not in columns:
            raise SettleError(f"{path}: no column {args.enable!r} in {names}")
        edge_columns = [] if args.no_edge_check else list(args.edge or EDGES)
        for name in edge_columns:
            if name not in columns:
                raise SettleError(f"{path}: no edge column {name!r} in {names}")
        signals = [name for name in names[1:] if name != args.enable and name not in edge_columns]
        if not signals:
            raise SettleError(f"{path}: no signal beside time, enable and edges")
        time = columns[names[0]]
        edge = rising_edge(time, columns[args.enable])
        record_us = 1e6 * (time[-1] - edge)
        if record_us < args.min_record_us:
            raise SettleError(f"record after the edge is {record_us:.3g} us, shorter than {args.min_record_us:.3g} us")

        # SWITCHING EDGES RESOLVED
        if not args.no_edge_check:
            level = 0.5 * columns[args.enable][-1]
            edges = [edge]
            for name in edge_columns:
                found = crossings(time, columns[name], level)
                if not found:
                    raise SettleError(f"{path}: {name} never switches")
                edges += found
            step = edge_step(time, edges, BEFORE, AFTER)
            if step > args.max_step:
                raise SettleError(f"a step of {1e9 * step:.3g} ns near a switching edge, longer than "
                                  f"{1e9 * args.max_step:.3g} ns")

        results = []
        for name in signals:
            final, seconds = settle_time(time, columns[name], edge, args.tolerance, args.share)
            results.append((name, final, 1e6 * seconds))
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    worst = max(results, key=lambda item: item[2])
    print(f"t_settle_us = {worst[2]:.4g}")
    for name, final, microseconds in results:
        print(f"t_settle_{label(name)}_us = {microseconds:.4g}")
        print(f"final_{label(name)} = {final:.6g}")
    print(f"record_us = {record_us:.4g}")
    if not args.no_edge_check:
        print(f"edges = {len(edges)}")
        print(f"edge_step_ns = {1e9 * step:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
