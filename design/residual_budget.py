#!/usr/bin/env python3
import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import kit  # noqa: E402
import residual  # noqa: E402
import runenv  # noqa: E402

STEP = 2e-3
COPIES = 100
LABELS = ("bit0", "after_high", "after_low")

# MATCHED GROUPS
# side-one instances of each group, by range; a group's units conduct in parallel, a unit's sections in series
GROUPS = {
    "splitter": ("xcore", {0: [["XSP1A", "XSP1B", "XSP1C", "XSP1D"]],
                           1: [["XSP1A", "XSP1B", "XSP1C", "XSP1D"], ["XSP1XA", "XSP1XB", "XSP1XC", "XSP1XD"]]}),
    "folded sources": ("xcore", {0: [["XPS1"]], 1: [["XPS1"]] + [[f"XPS1X{k}"] for k in range(1, 10)]}),
    "pmos cascodes": ("xcore", {0: [["XPC1"]], 1: [["XPC1"], ["XPC1X"]]}),
    "nmos cascodes": ("xcore", {0: [["XNC1"]], 1: [["XNC1"], ["XNC1X"]]}),
    "mirror": ("xcore", {0: [["XNM1"]], 1: [["XNM1"], ["XNM1X"]]}),
    "aux pair": ("xcore", {0: [["XAX1"]], 1: [["XAX1"], ["XAX1X"]]}),
    "followers": ("xlatch", {0: [["XFY"]], 1: [["XFY"]]}),
}
CELL_OF = {"xcore": "puf_core", "xlatch": "puf_latch"}


def devices(cell, spice):
    """Model, W and L of every transistor of CELL, by instance name."""
    with open(os.path.join(spice, cell + ".sp")) as handle:
        text = handle.read()
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[5].startswith("sky130_fd_pr__"):
            sizes = dict(word.split("=") for word in words[6:] if "=" in word)
            found[words[0].upper()] = (words[5], float(sizes["w"]), float(sizes["l"]))
    if not found:
        raise ValueError(f"no transistors in {cell}")
    return found


def path(instance, name, model):
    return f"@m.{instance}.{name.lower()}.m{model}[delvto]"


def kit_sigmas(geometries, folder):
    """Threshold sigma of each (model, W, L) in the kit's tt mismatch section, from COPIES instances."""
    lines = ["* kit threshold sigma", kit.header("tt", mismatch=True, seed=11), "Vd d 0 0.9", "Vg g 0 0.9"]
    names = {}
    for index, (model, width, length) in enumerate(sorted(geometries)):
        for copy in range(COPIES):
            name = f"xg{index}c{copy}"
            lines.append(f"{name} d g 0 0 {model} w={width} l={length}")
            names.setdefault((model, width, length), []).append(f"@m.{name}.m{model}[delvto]")
    lines.append(".end")
    deck = os.path.join(folder, "sigma.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    control = "op\n" + "\n".join(f"print {vector}" for group in names.values() for vector in group) + "\nquit\n"
    kit.write_spice_init(folder)
    result = subprocess.run(["ngspice", "-p", deck], input=control, capture_output=True, text=True, cwd=folder)
    values = {}
    for match in re.finditer(r"^@m\.(xg\d+c\d+)\.\S+\[delvto\]\s*=\s*(\S+)", result.stdout, re.M):
        values[match.group(1)] = float(match.group(2))
    sigmas = {}
    for index, geometry in enumerate(sorted(geometries)):
        draws = [values[f"xg{index}c{copy}"] for copy in range(COPIES) if f"xg{index}c{copy}" in values]
        if len(draws) != COPIES:
            raise RuntimeError(f"only {len(draws)} of {COPIES} thresholds printed for {geometry}")
        sigmas[geometry] = statistics.pstdev(draws)
    return sigmas


class Probe:
    """Held-error, reference and handover terms read off the transient at a root."""

    def __init__(self, fast):
        suffix = ["", "x"] if fast else [""]
        self.aux = [f"@m.xcore.xax2{s}.msky130_fd_pr__nfet_01v8_lvt[gm]" for s in suffix]
        self.saves = ["v(vref)", "v(vy)", "v(voff)"] + self.aux + [
            f"@m.xpair{p}.xm1.msky130_fd_pr__nfet_01v8[gm]" for p in (0, 1)]

    def __call__(self, branch, pair, root, fork, times):
        residual.drive(branch, pair, root, fork)
        branch.run_to(times["strobe"] + 2e-9)
        before, after, strobe = times["comp_end"] - 20e-9, times["comp_end"] + 100e-9, times["strobe"] - 1e-9
        gm_in = f"@m.xpair{pair}.xm1.msky130_fd_pr__nfet_01v8[gm]"
        text = "\n".join([
            f"meas tran voff_before find v(voff) at={before:.9g}",
            f"meas tran voff_after find v(voff) at={after:.9g}",
            f"meas tran voff_shared find v(voff) at={times['select'] + 100e-9:.9g}",
            f"meas tran voff_strobe find v(voff) at={strobe:.9g}",
            f"meas tran vref_comp find v(vref) at={times['comp_end']:.9g}",
            f"meas tran vref_strobe find v(vref) at={strobe:.9g}",
            f"meas tran vy_select find v(vy) at={times['select']:.9g}",
            f"meas tran vy_kick find v(vy) at={times['select'] + 0.1 * times['period']:.9g}",
            f"let gm_aux = {' + '.join(self.aux)}",
            f"meas tran gm_aux_comp find gm_aux at={before:.9g}",
            f"meas tran gm_in_strobe find {gm_in} at={strobe:.9g}"])
        names = ["voff_before", "voff_after", "voff_shared", "voff_strobe", "vref_comp", "vref_strobe", "vy_select", "vy_kick",
                 "gm_aux_comp", "gm_in_strobe"]
        values = branch.values(text, names)
        ratio = values["gm_aux_comp"] / values["gm_in_strobe"]
        return {"r": ratio,
                "voff_step_mv": 1e3 * (values["voff_after"] - values["voff_before"]),
                "voff_share_mv": 1e3 * (values["voff_shared"] - values["voff_after"]),
                "voff_drift_mv": 1e3 * (values["voff_strobe"] - values["voff_shared"]),
                "vref_move_mv": 1e3 * (values["vref_strobe"] - values["vref_comp"]),
                "vy_kick_mv": 1e3 * (values["vy_kick"] - values["vy_select"])}


def make_run(corner, fast, spice, folder, core=None):
    folder = os.path.join(folder, f"{corner}_fast{fast}" + ("_extracted" if core else ""))
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(kit.corner_header(corner))
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for path in runenv.cell_files(spice, core):
            with open(path) as source:
                handle.write(source.read())
    spec = {**kit.CORNERS, **kit.CROSSINGS}[corner]
    return runenv.Run(folder, header, netlist, corner, spec["vdd"], spec["temp"], 0, fast, spice)


def budget(corner, fast, spice, folder, sigmas, tables, core):
    run = make_run(corner, fast, spice, folder)
    quiet = open(os.devnull, "w")
    sys.stdout = quiet
    straight, _, shares, _, probes, slope = residual.roots(run, False, {}, probe=Probe(fast))
    swapped = residual.roots(run, True, residual.swapped_starts(straight), slope=slope)[0]
    rows = {"systematic": residual.offsets(straight, swapped)[0]}
    if core:
        drawn = make_run(corner, fast, spice, folder, core)
        drawn_straight, _, _, _, _, drawn_slope = residual.roots(drawn, False, {})
        drawn_swapped = residual.roots(drawn, True, residual.swapped_starts(drawn_straight), slope=drawn_slope)[0]
        rows["systematic, extracted"] = residual.offsets(drawn_straight, drawn_swapped)[0]
    for group, (instance, ranges) in GROUPS.items():
        units = ranges[fast]
        names = [name for unit in units for name in unit]
        setup = "\n".join(f"let shift = {path(instance, name, tables[instance][name][0])} + {STEP}\n"
                          f"alter {path(instance, name, tables[instance][name][0])} = $&shift" for name in names)
        stepped = residual.roots(run, False, straight, setup=setup, slope=slope)[0]
        widths = [tables[instance][unit[0]][1] for unit in units]
        spread = math.sqrt(sum((width / sum(widths)) ** 2 * sum(sigmas[tables[instance][name]] ** 2
                                                                for name in unit) / len(unit) ** 2
                               for width, unit in zip(widths, units)))
        # a load-side shift moves the straight root against the residual; both sides draw, hence sqrt 2
        rows[group] = {label: -(stepped[label] - straight[label]) / STEP * math.sqrt(2) * spread for label in LABELS}
    sys.stdout = sys.__stdout__
    return corner, fast, rows, probes, min(shares)


def main():
    parser = argparse.ArgumentParser(description="Measured budget of the residual offset")
    parser.add_argument("--corners", nargs="+", default=["tt", "ff_hot_low"])
    parser.add_argument("--ranges", nargs="+", type=int, default=[0, 1])
    parser.add_argument("--spice", default=os.path.join(ROOT, "spice"))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "budget"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--core", default=runenv.EXTRACTED,
                        help="extracted puf_core for the systematic term ('' for the schematic alone); "
                             "the sensitivities need the schematic's device names")
    args = parser.parse_args()
    folder = os.path.abspath(args.folder)
    os.makedirs(folder, exist_ok=True)

    tables = {instance: devices(CELL_OF[instance], args.spice) for instance in CELL_OF}
    geometries = {tables[instance][name] for instance, ranges in GROUPS.values()
                  for units in ranges.values() for unit in units for name in unit}
    sigmas = kit_sigmas(geometries, folder)

    jobs = [(corner, fast) for corner in args.corners for fast in args.ranges]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(budget, *zip(*[(c, f, args.spice, folder, sigmas, tables, args.core)
                                                for c, f in jobs])))

    # TABLE
    for corner, fast, rows, probes, share in results:
        print(f"\n{corner}, {'fast' if fast else 'LP'} range (mV at the input; groups as one sigma)")
        print(f"{'term':16}" + "".join(f"{label:>12}" for label in LABELS))
        for term, values in rows.items():
            print(f"{term:16}" + "".join(f"{values[label] * 1e3:12.4f}" for label in LABELS))
        total = {label: math.sqrt(sum(rows[g][label] ** 2 for g in GROUPS)) for label in LABELS}
        print(f"{'random, RSS':16}" + "".join(f"{total[label] * 1e3:12.4f}" for label in LABELS))
        for name in ("r", "voff_step_mv", "voff_share_mv", "voff_drift_mv", "vref_move_mv", "vy_kick_mv"):
            print(f"{name:16}" + "".join(f"{probes[label][name]:12.4f}" for label in LABELS))
        print(f"{'tail share %':16}{share * 100:12.3f}")


if __name__ == "__main__":
    main()
