#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import netlist  # noqa: E402
import ngpipe  # noqa: E402
import runenv  # noqa: E402

# Pair 0 is driven 0.4 V apart, five sigma of its own offset, so that bit 0 ends at the chosen rail.
DRIVE = 0.4
RAILS = {"high": DRIVE, "low": -DRIVE}
START = 1e-6
MAX_STEP_PER_PERIOD = 50


def deck(run):
    first, second = netlist.bit_times(run.fast, START, count=2)
    vdd = run.vdd

    def pair0(nodes):
        vdd_node, vss, _, _, tail, x1, x2, select = nodes
        return [vdd_node, vss, "gp0", "gn0", tail, x1, x2, select]

    lines = ["* VREF and VRST through a later bit", run.preamble(),
             f"Vdd vdd 0 {vdd}", "Iref vdd ibias 100n", f"Vrng rng 0 {run.fast * vdd}",
             "* pair 0 gates on VCM plus and minus half the drive",
             "Vgp gp0_src vcm 0", "Rgp gp0_src gp0 10k", "Vgn gn0_src vcm 0", "Rgn gn0_src gn0 10k"]

    lines.append(netlist.read_controls([first, second], vdd).rstrip("\n"))
    lines.append(netlist.bench_netlist({"XPAIR0": pair0}, path=run.top))
    lines.append(".end")
    return "\n".join(lines) + "\n", first, second


def main():
    run = runenv.from_environment("VREF and VRST through a later bit after a bit at each rail")
    text, first, second = deck(run)
    path = os.path.join(run.folder, "vref_kick.sp")
    with open(path, "w") as handle:
        handle.write(text)

    period = netlist.PERIOD[run.fast]
    stop = second["strobe"] + 2e-9
    # each figure is read 1 ns before the edge that ends its phase
    probes = {
        "vref_comp_end": ("v(vref)", second["comp_end"] - 1e-9),
        "vref_strobe": ("v(vref)", second["strobe"] - 1e-9),
        "vrst_first": ("v(vrst)", first["yrst_end"] - 1e-9),
        "vref_first": ("v(vref)", first["yrst_end"] - 1e-9),
        "vrst_later": ("v(vrst)", second["yrst_end"] - 1e-9),
        "vref_later": ("v(vref)", second["yrst_end"] - 1e-9),
        "vy_before": ("v(vy)", second["reset"] - 1e-9),
    }
    lines = [f"tran {period / 200:.4g} {stop:.9g} 0 {period / MAX_STEP_PER_PERIOD:.4g}"]
    lines += [f"meas tran {name} find {expression} at={at:.9g}" for name, (expression, at) in probes.items()]
    lines += [f"print {name}" for name in probes]

    figures = {}
    with ngpipe.Session(path, run.folder, "vref_kick.log") as session:
        session.command("set numdgt=12\nset wr_singlescale\nset wr_vecnames\noption reltol=1e-5 vntol=1e-8\nsave v(vref) v(vrst) v(vy) v(voff)")
        for rail, drive in RAILS.items():
            session.command(f"alter vgp = {drive / 2:.12g}\nalter vgn = {-drive / 2:.12g}")
            values = session.values("\n".join(lines), list(probes))
            session.command(f"wrdata vref_kick_{rail}.txt v(vref) v(vrst) v(vy) v(voff)")
            if (values["vy_before"] > run.vdd / 2) != (drive > 0):
                print(f"VY ended bit 0 at {values['vy_before']:.3f} V, not at the {rail} rail", file=sys.stderr)
                return 1
            figures[rail] = {
                "vref_move_uv": 1e6 * (values["vref_strobe"] - values["vref_comp_end"]),
                "vrst_first_mv": 1e3 * (values["vrst_first"] - values["vref_first"]),
                "vrst_later_mv": 1e3 * (values["vrst_later"] - values["vref_later"]),
                "vy_bit0_v": values["vy_before"],
            }

    for rail, values in figures.items():
        for name, value in values.items():
            print(f"{name}_{rail} = {value:.6g}")
    for name in ("vref_move_uv", "vrst_first_mv", "vrst_later_mv"):
        print(f"{name} = {measure.worst(values[name] for values in figures.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
