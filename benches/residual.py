#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import netlist  # noqa: E402
import ngshared  # noqa: E402
import runenv  # noqa: E402

STEP = 0.5e-3
NEAR_STEP = 0.1e-3
TOLERANCE = 10e-6
VALUE_TOLERANCE = 1e-3
MAX_EVALUATIONS = 16
SAME_DRAW = 1e-6
# longest time step in each range
MAX_STEP = {1: 0.5e-6, 0: 2e-6}
RAIL_DRIVE = 30e-3
DEVICE = "@m.xpair{}.xm{}.msky130_fd_pr__nfet_01v8"
TAIL_UNITS = [f"@m.xbias.xt{k}.msky130_fd_pr__nfet_01v8[id]" for k in range(10)]


def deck(run, crossed):
    first, later = netlist.bit_times(run.fast, start=1e-6, count=2)
    vdd = run.vdd

    def crossing(pair):
        def nodes(words):
            vdd_node, vss, _, _, tail, x1, x2, select = words
            drains = [x2, x1] if crossed else [x1, x2]
            return [vdd_node, vss, f"gp{pair}", f"gn{pair}", tail] + drains + [select]
        return nodes

    lines = [f"* residual offset, bits 0 and 1, drains {'crossed' if crossed else 'straight'}", run.preamble(),
             "* gear, because trapezoidal steps of microseconds ring on TAIL and on the device currents",
             ".option method=gear", f"Vdd vdd 0 {vdd}", "Iref vdd ibias 100n", f"Vrng rng 0 {run.fast * vdd}"]
    # GATE DRIVE
    for pair in (0, 1):
        lines += [f"Vgp{pair} gp{pair}_src vcm pwl(0 0 1 0)", f"Rgp{pair} gp{pair}_src gp{pair} 10k",
                  f"Vgn{pair} gn{pair}_src vcm pwl(0 0 1 0)", f"Rgn{pair} gn{pair}_src gn{pair} 10k"]
    lines.append(netlist.read_controls([first, later], vdd).rstrip("\n"))
    lines.append(netlist.bench_netlist({"XPAIR0": crossing(0), "XPAIR1": crossing(1)}, path=run.top))
    lines.append(".end")
    return "\n".join(lines) + "\n", (first, later)


def drive(session, pair, vd, at):
    """Pair PAIR's gates step to +-VD/2 around VCM just after AT, while the pair is still parked."""
    for name, value in ((f"vgp{pair}", vd / 2), (f"vgn{pair}", -vd / 2)):
        session.command(f"alter @{name}[pwl] = [ 0 0 {at + 10e-9:.9g} 0 {at + 30e-9:.9g} {value:.12g} ]")


def comparison(session, pair, vd, fork, strobe):
    """VY - VOFF at STROBE, before its edge acts, and the selected pair's share of the tail current there."""
    def run(branch):
        drive(branch, pair, vd, fork)
        selected = " + ".join(f"{DEVICE.format(pair, k)}[id]" for k in (1, 2))
        figures = branch.values_at(strobe, {"dvy": "v(vy) - v(voff)",
                                                 "share": f"({selected}) / ({' + '.join(TAIL_UNITS)})"})
        return figures["dvy"], figures["share"]
    return session.branch(run)


def search(session, pair, start, increasing, fork, strobe, shares, step=STEP, slope=None):
    def evaluate(vd):
        dvy, share = comparison(session, pair, vd, fork, strobe)
        shares.append(share)
        return dvy
    root, history = measure.find_crossing(evaluate, start, step, increasing=increasing, tolerance=TOLERANCE,
                                          value_tolerance=VALUE_TOLERANCE, max_evaluations=MAX_EVALUATIONS,
                                          slope=slope)
    return root, len(history), measure.slope_near_root(history)


def roots(run, crossed, starts, setup="", probe=None, slope=None):
    """Roots of bit 0, and of bit 1 after bit 0 at each rail, in one deck; STARTS are warm starts.

    SETUP holds control lines (alter) that run before the first analysis. PROBE, where given, has a
    'saves' list of vectors and is called as PROBE(branch, pair, root, fork, times) at each root.
    SLOPE, where known from another deck, sets the first step of bit 0's search.
    """
    text, (first, later) = deck(run, crossed)
    name = "crossed" if crossed else "straight"
    path = os.path.join(run.folder, f"residual_{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    period = first["period"]
    fork0 = first["select"] - period / 4
    fork1 = later["select"] - period / 4
    increasing = not crossed
    found, shares, count, probes = {}, [], 0, {}
    with ngshared.Session(path, run.folder, f"residual_{name}.log") as session:
        session.command("set numdgt=12\nsave v(vy) v(voff) "
                        + " ".join(f"{DEVICE.format(p, k)}[id]" for p in (0, 1) for k in (1, 2))
                        + " " + " ".join(TAIL_UNITS))
        for index in range(0, len(probe.saves) if probe else 0, 8):
            session.command("save " + " ".join(probe.saves[index:index + 8]))
        if setup:
            session.command(setup)
        session.command("op")
        lets = "\n".join(f"let dvth{p} = {DEVICE.format(p, 1)}[delvto] - {DEVICE.format(p, 2)}[delvto]"
                         for p in (0, 1))
        thresholds = session.values(lets + "\nprint dvth0 dvth1", ["dvth0", "dvth1"])
        session.run_to(fork0, f"tran {period / 50:.4g} {later['strobe'] + 4e-9:.6g} 0 "
                              f"{MAX_STEP[run.fast]:.4g}")

        start0 = starts.get("bit0", thresholds["dvth0"])
        found["bit0"], used, measured = search(session, 0, start0, increasing, fork0, first["strobe"], shares,
                                               NEAR_STEP if starts else STEP, slope)
        slope = measured or slope
        count += used
        # a second deck moves every root by about the same twice the residual
        shift = found["bit0"] - starts["bit0"] if starts else 0.0
        if probe:
            probes["bit0"] = session.branch(lambda branch: probe(branch, 0, found["bit0"], fork0, first))
        # the root sits about 2% beyond the drawn threshold difference, so pair 1 starts from the same ratio
        ratio = found["bit0"] / thresholds["dvth0"] if abs(thresholds["dvth0"]) > 5e-3 else 1.0
        start1 = thresholds["dvth1"] * min(max(ratio, 0.95), 1.05)

        def later_bit(branch, sign):
            # pair 0 drives VY to a rail, and pair 1 is searched from the paused state at fork1
            drive(branch, 0, thresholds["dvth0"] + sign * RAIL_DRIVE, fork0)
            branch.run_to(fork1)
            rail = branch.values(f"meas tran rail find v(vy) at={first['strobe'] - 1e-9:.9g}\n"
                                 f"meas tran reference find v(voff) at={first['strobe'] - 1e-9:.9g}",
                                 ["rail", "reference"])
            label = "after_high" if rail["rail"] > rail["reference"] else "after_low"
            branch_shares = []
            # bit 1 integrates as bit 0 did, so bit 0's slope sets the first step
            start = starts[label] + shift if label in starts else start1
            root, used, _ = search(branch, 1, start, increasing, fork1, later["strobe"], branch_shares,
                                   NEAR_STEP, slope)
            measured = branch.branch(lambda inner: probe(inner, 1, root, fork1, later)) if probe else None
            return label, root, used, branch_shares, measured

        for sign in (1, -1):
            label, root, used, branch_shares, measured = session.branch(lambda branch: later_bit(branch, sign))
            if measured is not None:
                probes[label] = measured
            if label in found:
                raise measure.MeasureError(f"both rail drives left VY on the same side ({label})")
            found[label] = root
            count += used + 1
            shares += branch_shares
    print(f"# {name}: {count} comparisons, roots " + ", ".join(f"{k} {v * 1e3:.6f} mV" for k, v in found.items()))
    return found, thresholds, shares, count, probes, slope


def main():
    run = runenv.from_environment("Residual load offset at STROBE, bit 0 and bit 1 after each rail")
    straight, dvth_straight, shares_straight, count_straight, _, slope = roots(run, False, {})
    crossed, dvth_crossed, shares_crossed, count_crossed, _, _ = roots(run, True, straight, slope=slope)
    for pair in (0, 1):
        print(f"dvth{pair}_straight_mv = {dvth_straight[f'dvth{pair}'] * 1e3:.6f}")
        print(f"dvth{pair}_crossed_mv = {dvth_crossed[f'dvth{pair}'] * 1e3:.6f}")
    if any(abs(dvth_straight[key] - dvth_crossed[key]) > SAME_DRAW for key in dvth_straight):
        print("the two decks drew different mismatch for pairs 0 and 1", file=sys.stderr)
        return 1
    offsets = {}
    for label in ("bit0", "after_high", "after_low"):
        offsets[label] = (crossed[label] - straight[label]) / 2
        print(f"pair_offset_{label}_mv = {(straight[label] + crossed[label]) / 2 * 1e3:.6f}")
        print(f"offset_{label}_mv = {offsets[label] * 1e3:.6f}")
    share = min(shares_straight + shares_crossed)
    print(f"tail_share_pct = {share * 100:.4f}")
    print(f"comparisons = {count_straight + count_crossed}")
    print(f"offset_mv = {measure.worst(offsets.values()) * 1e3:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
