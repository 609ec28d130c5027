#!/usr/bin/env python3
"""Residual load offset after compensation, referred to the input, at the first bit's STROBE.

Pair 0 is searched for VY = VOFF at STROBE with its drains straight and then crossed;
the residual is half the difference of the two gate differentials.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import netlist  # noqa: E402
import ngpipe  # noqa: E402
import runenv  # noqa: E402

STEP = 0.5e-3
TOLERANCE = 2e-6
VALUE_TOLERANCE = 1e-3
MAX_EVALUATIONS = 16
SAME_DRAW = 1e-6
MAX_STEP_PER_PERIOD = 4
PAIR = "xpair0.xm{}.msky130_fd_pr__nfet_01v8"


def deck(run, crossed):
    times = netlist.first_bit_times(run.fast, start=1e-6)
    vdd = run.vdd

    def pair0(nodes):
        vdd_node, vss, _, _, tail, x1, x2, select = nodes
        drains = [x2, x1] if crossed else [x1, x2]
        return [vdd_node, vss, "gp0", "gn0", tail] + drains + [select]

    lines = [f"* residual offset, pair 0 drains {'crossed' if crossed else 'straight'}", run.preamble(),
             f"Vdd vdd 0 {vdd}", "Iref vdd ibias 100n", f"Vrng rng 0 {run.fast * vdd}",
             "* pair 0 gates on VCM plus and minus half the searched differential",
             "Vgp gp0_src vcm 0", "Rgp gp0_src gp0 10k", "Vgn gn0_src vcm 0", "Rgn gn0_src gn0 10k"]
    lines.append(netlist.control_source("en", "en", vdd, [(times["en"], 1)]))
    lines.append(netlist.control_source("yrst", "yrst", vdd, [(times["en"], 1), (times["yrst_end"], 0)]))
    lines.append(netlist.control_source("comp", "comp", vdd, [(times["en"], 1), (times["comp_end"], 0)]))
    lines.append(netlist.control_source("split", "split", vdd, [(times["en"], 1), (times["select"], 0)]))
    lines.append(netlist.control_source("sel0", "sel0", vdd, [(times["select"], 1)]))
    lines.append(netlist.control_source("strobe", "strobe", vdd, [(times["strobe"], 1)]))
    for k in range(1, 16):
        lines.append(f"Vsel{k} sel{k} 0 0")
    lines.append(netlist.bench_netlist({"XPAIR0": pair0}))
    lines.append(".end")
    return "\n".join(lines) + "\n", times


def search(run, crossed, start=None):
    text, times = deck(run, crossed)
    name = "crossed" if crossed else "straight"
    path = os.path.join(run.folder, f"residual_{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    period = times["period"]
    at = times["strobe"] - 1e-9
    run_line = (f"tran {period / 50:.4g} {at + 2e-9:.6g} 0 {period / MAX_STEP_PER_PERIOD:.4g}\n"
                f"let dvy = v(vy) - v(voff)\nmeas tran dvy_at find dvy at={at:.9g}")
    with ngpipe.Session(path, run.folder, f"residual_{name}.log") as session:
        session.command("set numdgt=12\nsave v(vy) v(voff)")

        def evaluate(vd):
            session.command(f"alter vgp = {vd / 2:.12g}\nalter vgn = {-vd / 2:.12g}")
            return session.values(run_line, ["dvy_at"])["dvy_at"]

        # the drawn threshold shifts, free of the operating point
        session.command("op")
        threshold = session.values(f"let dvth = @m.{PAIR.format(1)}[delvto] - @m.{PAIR.format(2)}[delvto]\n"
                                   "print dvth", ["dvth"])["dvth"]
        root, history = measure.find_crossing(evaluate, threshold if start is None else start, STEP,
                                              increasing=not crossed, tolerance=TOLERANCE,
                                              value_tolerance=VALUE_TOLERANCE,
                                              max_evaluations=MAX_EVALUATIONS)
    print(f"# {name}: {len(history)} transients, root {root * 1e3:.6f} mV")
    return root, threshold, len(history)


def main():
    run = runenv.from_environment(__doc__)
    straight, dvth_straight, count_straight = search(run, crossed=False)
    crossed, dvth_crossed, count_crossed = search(run, crossed=True, start=straight)
    print(f"dvth_straight_mv = {dvth_straight * 1e3:.6f}")
    print(f"dvth_crossed_mv = {dvth_crossed * 1e3:.6f}")
    if abs(dvth_straight - dvth_crossed) > SAME_DRAW:
        print("the two decks drew different mismatch for pair 0", file=sys.stderr)
        return 1
    print(f"pair_offset_mv = {(straight + crossed) / 2 * 1e3:.6f}")
    print(f"offset_mv = {(crossed - straight) / 2 * 1e3:.6f}")
    print(f"transients = {count_straight + count_crossed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
