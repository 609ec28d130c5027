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
# every device that draws from TAIL to VSS, the open park switch's leakage too
TAIL_UNITS = [f"@m.xbias.{name}.msky130_fd_pr__nfet_01v8[id]" for name in [f"xt{k}" for k in range(10)] + ["xpkt"]]


def deck(run):
    first, later = netlist.bit_times(run.fast, start=1e-6, count=2)
    vdd = run.vdd
    lines = ["* residual offset, bits 0 and 1", run.preamble(),
             "* gear, because trapezoidal steps of microseconds ring on TAIL and on the device currents",
             ".option method=gear", f"Vdd vdd 0 {vdd}", "Iref vdd ibias 100n", f"Vrng rng 0 {run.fast * vdd}"]
    # GATE DRIVE
    for pair in (0, 1):
        lines += [f"Vgp{pair} gp{pair}_src vcm pwl(0 0 1 0)", f"Rgp{pair} gp{pair}_src gp{pair} 10k",
                  f"Vgn{pair} gn{pair}_src vcm pwl(0 0 1 0)", f"Rgn{pair} gn{pair}_src gn{pair} 10k"]
    lines.append(netlist.read_controls([first, later], vdd).rstrip("\n"))

    def gates(pair):
        def nodes(words):
            vdd_node, vss, _, _, *rest = words
            return [vdd_node, vss, f"gp{pair}", f"gn{pair}"] + rest
        return nodes
    lines.append(netlist.bench_netlist({"XPAIR0": gates(0), "XPAIR1": gates(1)}, path=run.top))
    lines.append(".end")
    return "\n".join(lines) + "\n", (first, later)


def exchange(session):
    """Pairs 0 and 1 with their two threshold shifts exchanged, before any analysis.

    The kit draws nfet_01v8 mismatch as delvto alone, and the two devices of a pair are drawn alike, so
    this is the pair with its drains crossed, in the same parsed circuit and with the same draws.
    """
    for pair in (0, 1):
        first, second = DEVICE.format(pair, 1) + "[delvto]", DEVICE.format(pair, 2) + "[delvto]"
        drawn = session.values(f"print {first} {second}", [first, second])
        session.command(f"alter {first} = {drawn[second]:.15g}\nalter {second} = {drawn[first]:.15g}")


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


def session_for(run):
    """The residual deck, parsed once; each search runs in a branch of it."""
    text, times = deck(run)
    path = os.path.join(run.folder, "residual.sp")
    with open(path, "w") as handle:
        handle.write(text)
    session = ngshared.Session(path, run.folder, "residual.log")
    print(f"# ngspice {session.mode}")
    return session, times


def search_roots(session, times, run, swapped, starts, setup="", probe=None, slope=None):
    """Roots of bit 0, and of bit 1 after bit 0 at each rail, from a circuit not yet analysed.

    SWAPPED exchanges the threshold shifts of pairs 0 and 1 first. STARTS are warm starts. SETUP holds
    control lines (alter) that run before the first analysis. PROBE, where given, has a 'saves' list of
    vectors and is called as PROBE(branch, pair, root, fork, times) at each root. SLOPE, where known from
    another search, sets the first step of bit 0's search.
    """
    first, later = times
    period = first["period"]
    fork0 = first["select"] - period / 4
    fork1 = later["select"] - period / 4
    found, shares, count, probes = {}, [], 0, {}
    session.command("set numdgt=12\nsave v(vy) v(voff) "
                    + " ".join(f"{DEVICE.format(p, k)}[id]" for p in (0, 1) for k in (1, 2))
                    + " " + " ".join(TAIL_UNITS))
    for index in range(0, len(probe.saves) if probe else 0, 8):
        session.command("save " + " ".join(probe.saves[index:index + 8]))
    if swapped:
        exchange(session)
    if setup:
        session.command(setup)
    session.command("op")
    lets = "\n".join(f"let dvth{p} = {DEVICE.format(p, 1)}[delvto] - {DEVICE.format(p, 2)}[delvto]"
                     for p in (0, 1))
    thresholds = session.values(lets + "\nprint dvth0 dvth1", ["dvth0", "dvth1"])
    session.run_to(fork0, f"tran {period / 50:.4g} {later['strobe'] + 4e-9:.6g} 0 {MAX_STEP[run.fast]:.4g}")

    start0 = starts.get("bit0", thresholds["dvth0"])
    found["bit0"], used, measured = search(session, 0, start0, True, fork0, first["strobe"], shares,
                                           NEAR_STEP if starts else STEP, slope)
    slope = measured or slope
    count += used
    # the exchanged pair moves every root by about twice the residual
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
        root, used, _ = search(branch, 1, start, True, fork1, later["strobe"], branch_shares, NEAR_STEP, slope)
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
    return found, thresholds, shares, count, probes, slope


def report(name, found, count):
    print(f"# {name}: {count} comparisons, roots " + ", ".join(f"{k} {v * 1e3:.6f} mV" for k, v in found.items()))


def roots(run, swapped, starts, setup="", probe=None, slope=None):
    """search_roots in a session of its own."""
    session, times = session_for(run)
    with session:
        result = session.branch(lambda branch: search_roots(branch, times, run, swapped, starts, setup, probe, slope))
    report("swapped" if swapped else "drawn", result[0], result[3])
    return tuple(result)


def swapped_starts(found):
    """Warm starts for the exchanged pair from the drawn pair's roots: the pair's offset changes sign."""
    return {label: -root for label, root in found.items()}


def offsets(drawn, swapped):
    """Residual and pair offset of each root, from the drawn pair and the exchanged one.

    A drawn root is the pair offset P less the residual R, and an exchanged root is -P - R.
    """
    return ({label: -(drawn[label] + swapped[label]) / 2 for label in drawn},
            {label: (drawn[label] - swapped[label]) / 2 for label in drawn})


def main():
    run = runenv.from_environment("Residual load offset at STROBE, bit 0 and bit 1 after each rail")
    session, times = session_for(run)
    with session:
        drawn, dvth_drawn, shares_drawn, count_drawn, _, slope = session.branch(
            lambda branch: search_roots(branch, times, run, False, {}))
        report("drawn", drawn, count_drawn)
        swapped, dvth_swapped, shares_swapped, count_swapped, _, _ = session.branch(
            lambda branch: search_roots(branch, times, run, True, swapped_starts(drawn), slope=slope))
        report("swapped", swapped, count_swapped)
    for pair in (0, 1):
        print(f"dvth{pair}_drawn_mv = {dvth_drawn[f'dvth{pair}'] * 1e3:.6f}")
        print(f"dvth{pair}_swapped_mv = {dvth_swapped[f'dvth{pair}'] * 1e3:.6f}")
    if any(abs(dvth_drawn[key] + dvth_swapped[key]) > SAME_DRAW for key in dvth_drawn):
        print("the exchanged pairs do not carry the drawn threshold shifts", file=sys.stderr)
        return 1
    residuals, pair_offsets = offsets(drawn, swapped)
    for label in ("bit0", "after_high", "after_low"):
        print(f"pair_offset_{label}_mv = {pair_offsets[label] * 1e3:.6f}")
        print(f"offset_{label}_mv = {residuals[label] * 1e3:.6f}")
    share = min(shares_drawn + shares_swapped)
    print(f"tail_share_pct = {share * 100:.4f}")
    print(f"comparisons = {count_drawn + count_swapped}")
    print(f"offset_mv = {measure.worst(residuals.values()) * 1e3:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
