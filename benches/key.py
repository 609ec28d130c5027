#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402
import ngshared  # noqa: E402
import runenv  # noqa: E402

sys.path.insert(0, os.path.join(runenv.ROOT, "design"))
import kit  # noqa: E402

PAIRS = 16
SAME_DRAW = 1e-6
MAX_STEP_PER_PERIOD = 4
DEVICE = "@m.xpair{}.xm{}.msky130_fd_pr__nfet_01v8[delvto]"


def deck(run, header):
    """The straight half of compensation settled at the operating point, the crossed half, then one comparison."""
    period = netlist.PERIOD[run.fast]
    _, compensation, comparison = netlist.LATER_BIT[run.fast]
    half = compensation // 2
    times = {"chop": 2e-9, "comp_end": (half + 0.5) * period, "select": (half + 1) * period}
    times["strobe"] = times["select"] + (comparison - 0.5) * period
    vdd = run.vdd
    lines = ["* key, one comparison per pair", f".include {header}", run.cells().rstrip("\n"),
             "* gear, because trapezoidal steps of microseconds ring on TAIL and on the device currents",
             ".option method=gear", f"Vdd vdd 0 {vdd}", "Iref vdd ibias 100n", f"Ven en 0 {vdd}", f"Vrng rng 0 {run.fast * vdd}",
             "Vyrst yrst 0 0", "Vstrobe strobe 0 0"]
    # controls start in compensation, so the operating point is the settled loop
    lines.append(netlist.control_source("comp", "comp", vdd, [(0, 1), (times["comp_end"], 0)]))
    lines.append(netlist.control_source("split", "split", vdd, [(0, 1), (times["select"], 0)]))
    lines.append(netlist.control_source("chop", "chop", vdd, [(times["chop"], 1), (times["select"], 0)]))
    for k in range(PAIRS):
        lines.append(f"Vsel{k} sel{k}_src 0 pwl(0 0 1 0)")
        lines.append(f"Rsel{k} sel{k}_src sel{k} 1k")
    lines.append(netlist.bench_netlist(path=run.top))
    lines.append(".end")
    return "\n".join(lines) + "\n", times


def read_key(run, header, name):
    text, times = deck(run, header)
    path = os.path.join(run.folder, f"key_{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    period = netlist.PERIOD[run.fast]
    fork = times["select"] - period / 4
    select = times["select"]

    def compare(branch, k):
        branch.command(f"alter @vsel{k}[pwl] = [ 0 0 {select:.9g} 0 {select + 2e-9:.9g} {run.vdd} ]")
        return branch.values_at(times["strobe"], {"dvy": "v(vy) - v(voff)"})["dvy"]

    with ngshared.Session(path, run.folder, f"key_{name}.log") as session:
        print(f"# {name}: ngspice {session.mode}")
        session.command("save v(vy) v(voff)\nop")
        names = [f"dvth{k}" for k in range(PAIRS)]
        lets = "\n".join(f"let dvth{k} = {DEVICE.format(k, 1)} - {DEVICE.format(k, 2)}" for k in range(PAIRS))
        thresholds = session.values(lets + "\nprint " + " ".join(names[:8]), names[:8])
        thresholds.update(session.values("print " + " ".join(names[8:]), names[8:]))
        session.run_to(fork, f"tran {period / 50:.4g} {times['strobe'] + 4e-9:.6g} 0 {period / MAX_STEP_PER_PERIOD:.4g}")
        # every pair compares from the same paused compensation
        differences = [session.branch(lambda branch: compare(branch, k)) for k in range(PAIRS)]
    bits = [1 if dvy > 0 else 0 for dvy in differences]
    return bits, [abs(dvy) for dvy in differences], [thresholds[n] for n in names]


def typical_header(run):
    """The kit's tt_mm section with the run's seed, at the typical supply and temperature."""
    path = os.path.join(run.folder, "typical_header.spice")
    with open(path, "w") as handle:
        handle.write(kit.corner_header("tt", mismatch=True, seed=run.seed))
    return path


def as_hex(bits):
    return f"{sum(bit << k for k, bit in enumerate(bits)):04x}"


def main():
    run = runenv.from_environment("Key of one mismatch sample at the run's corner and at typical")
    bits, margins, thresholds = read_key(run, run.header, "corner")
    print(f"# key 0x{as_hex(bits)}")
    print(f"key = {int(as_hex(bits), 16)}")
    print(f"ones_fraction = {sum(bits) / PAIRS:.6f}")
    print(f"min_margin_mv = {min(margins) * 1e3:.6f}")
    if run.corner == "tt":
        # flips are counted against this corner itself, so the typical rerun is left out here
        return 0
    typical_run = runenv.Run(run.folder, None, run.netlist, "tt", kit.CORNERS["tt"]["vdd"],
                             kit.CORNERS["tt"]["temp"], run.seed, run.fast, os.path.dirname(run.top))
    typical_bits, _, typical_thresholds = read_key(typical_run, typical_header(run), "typical")
    print(f"dvth_corner_mv = {thresholds[0] * 1e3:.6f}")
    print(f"dvth_typical_mv = {typical_thresholds[0] * 1e3:.6f}")
    if any(abs(a - b) > SAME_DRAW for a, b in zip(thresholds, typical_thresholds)):
        print("the corner and typical decks drew different mismatch", file=sys.stderr)
        return 1
    flips = sum(a != b for a, b in zip(bits, typical_bits))
    print(f"# key_typical 0x{as_hex(typical_bits)}")
    print(f"key_typical = {int(as_hex(typical_bits), 16)}")
    print(f"flip_fraction = {flips / PAIRS:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
