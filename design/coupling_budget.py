#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import kit  # noqa: E402
import residual  # noqa: E402
import runenv  # noqa: E402

LABELS = ("bit0", "after_high", "after_low")

# NET GROUPS OF THE EXTRACTED CORE
SPLITTER = [f"{kind}{side}{fast}" for kind in ("sd", "ss") for side in (1, 2) for fast in ("", "x")]
SPLITTER += [f"sp{side}{fast}_{section}" for side in (1, 2) for fast in ("", "x") for section in (1, 2, 3)]
GROUPS = {
    "folding": ["X1", "X2"],
    "splitter": SPLITTER,
    "output": ["VY", "hm"],
    "hold": ["VOFF", "va"],
    "mirror": ["mir", "nb1", "nb2"],
    "bias": ["vbns", "vbps", "vbss", "vbpcs", "vbncs", "mirs", "VBS", "VBPC", "VBNC", "VBN", "VBP", "VREF", "VRST",
             "TAIL", "as", "asx", "at_1"],
    "controls": ["strrb", "splitr", "crsrb", "yrstb", "strb", "crsb", "SPLIT", "chopb", "CHOP", "compd", "compb",
                 "compdb", "clampb", "clamp", "YRST", "COMP", "RNG", "splitrb", "rngb", "EN", "clampn", "stm", "crm",
                 "strm", "nsrm", "crrm"],
    "supplies": ["VSS", "VDD"],
}

# CASES
# each case leaves out the capacitors between two groups; None is every net
CASES = [("no parasitic capacitance", None, None), ("folding", "folding", None), ("splitter", "splitter", None),
         ("controls", "controls", None), ("output", "output", None), ("bias", "bias", None),
         ("controls to output", "controls", "output"), ("controls to folding", "controls", "folding"),
         ("controls to controls", "controls", "controls"), ("splitter to bias", "splitter", "bias"),
         ("splitter to folding", "splitter", "folding"), ("folding to bias", "folding", "bias")]

# hold-gate controls, one line to one node of the output and hold groups at a time
HOLD_CONTROLS = ["COMP", "compb", "compd", "compdb", "clamp", "clampb", "CHOP", "chopb"]


def net_cases():
    return [(f"{line} to {node}", (line,), (node,)) for line in HOLD_CONTROLS
            for node in GROUPS["output"] + GROUPS["hold"]]


def without(text, first, second):
    """The netlist TEXT less its capacitors between a net of FIRST and a net of SECOND (None is any net)."""
    first = None if first is None else set(first)
    second = None if second is None else set(second)

    def member(net, group):
        return group is None or net in group
    kept = []
    for line in text.splitlines(keepends=True):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            a, b = words[1], words[2]
            if (member(a, first) and member(b, second)) or (member(b, first) and member(a, second)):
                continue
        kept.append(line)
    return "".join(kept)


def systematic(core, corner, fast, folder):
    """Residual of a run without mismatch, bit 0 and bit 1 after each rail, with CORE as puf_core."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(kit.corner_header(corner, mismatch=False))
    cells = os.path.join(folder, "cells.spice")
    with open(cells, "w") as handle:
        for path in runenv.cell_files():
            with open(core if path.endswith("puf_core.sp") else path) as source:
                handle.write(source.read())
    spec = {**kit.CORNERS, **kit.CROSSINGS}[corner]
    run = runenv.Run(folder, header, cells, corner, spec["vdd"], spec["temp"], 0, fast)
    session, times = residual.session_for(run)
    with session:
        roots = session.branch(lambda branch: residual.search_roots(branch, times, run, False, {}))[0]
    # without mismatch the pair offset is zero, so each root is minus the residual
    return {label: -roots[label] for label in LABELS}


def case(name, first, second, corner, fast, extracted, folder):
    work = os.path.join(folder, f"{corner}_fast{fast}", name.replace(" ", "_"))
    os.makedirs(work, exist_ok=True)
    core = os.path.join(work, "puf_core.spice")
    with open(extracted) as handle:
        text = handle.read()
    if name != "extracted":
        text = without(text, GROUPS.get(first, first), GROUPS.get(second, second))
    with open(core, "w") as handle:
        handle.write(text)
    return name, corner, fast, systematic(core, corner, fast, work)


def main():
    parser = argparse.ArgumentParser(description="Share of the systematic residual that each group of extracted "
                                                 "capacitors makes, from runs without mismatch")
    parser.add_argument("--corners", nargs="+", default=["tt", "ff_hot"])
    parser.add_argument("--ranges", nargs="+", type=int, default=[0, 1])
    parser.add_argument("--core", default=runenv.EXTRACTED)
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "coupling"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--by-net", action="store_true", help="leave out one hold-gate control line to one node "
                                                             "of VY, HM, VOFF and VA at a time")
    args = parser.parse_args()
    cases = net_cases() if args.by_net else CASES
    if not os.path.exists(args.core):
        raise SystemExit(f"{args.core} is missing; extract the core first (make extract)")
    folder = os.path.abspath(args.folder)
    jobs = [(name, first, second, corner, fast, args.core, folder)
            for corner in args.corners for fast in args.ranges
            for name, first, second in [("extracted", None, None)] + cases]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(case, *zip(*jobs)))
    found = {(name, corner, fast): values for name, corner, fast, values in results}

    # TABLE
    for corner in args.corners:
        for fast in args.ranges:
            base = found[("extracted", corner, fast)]
            print(f"\n{corner}, {'fast' if fast else 'LP'} range: residual without mismatch, mV at the input")
            print(f"{'capacitors left out':28}" + "".join(f"{label:>12}" for label in LABELS) + "   change of bit 0")
            print(f"{'none (extracted core)':28}" + "".join(f"{base[label] * 1e3:12.4f}" for label in LABELS))
            for name, _, _ in cases:
                values = found[(name, corner, fast)]
                print(f"{name:28}" + "".join(f"{values[label] * 1e3:12.4f}" for label in LABELS)
                      + f"{(values['bit0'] - base['bit0']) * 1e3:+12.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
