import argparse
import glob
import re
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "design"))
import kit  # noqa: E402


CELLS = ("puf_bias", "puf_pair", "puf_core", "puf_latch")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "puf_core.spice")


def cell_files(spice=None, core=None):
    """The cells' netlists for a local run, with CORE in place of the schematic of puf_core."""
    spice = spice or os.path.join(ROOT, "spice")
    paths = [core if cell == "puf_core" and core else os.path.join(spice, cell + ".sp") for cell in CELLS]
    for path in paths:
        if not os.path.exists(path):
            raise FileNotFoundError(path)
    if core and os.path.getmtime(core) < os.path.getmtime(os.path.join(spice, "puf_core.sp")):
        raise RuntimeError(f"{core} is older than the schematic of puf_core; extract it again (make extract)")
    return paths


def local_deck(path, header, fast, core=None, params=None):
    """A sign-off deck made runnable outside signoff: HEADER, the range, the cells and the deck's body.

    PARAMS replaces the value of each named .param line of the deck.
    """
    with open(os.path.join(ROOT, path)) as handle:
        title, *body = handle.read().splitlines()
    lines = [title, header.rstrip("\n"), f".param fast_range={fast}"]
    lines += [f".include {cell}" for cell in cell_files(core=core)]
    for line in body:
        # the cells come from the lines above, and puf16.sp, which only wires them, stays
        match = re.match(r"\.include\s+\$ROOT/spice/(\w+)\.sp", line, re.I)
        if match and match.group(1) in CELLS:
            continue
        match = re.match(r"\.param\s+(\w+)\s*=", line, re.I)
        if match and params and match.group(1) in params:
            line = f".param {match.group(1)} = {params[match.group(1)]}"
        lines.append(line.replace("$ROOT", ROOT))
    return "\n".join(lines) + "\n"


def defined_cells(path):
    names = set()
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                names.add(words[1].lower())
    return names


def range_flag(text):
    """fast_range as signoff passes it, "1" or "1.0" alike."""
    value = float(text)
    if value not in (0.0, 1.0):
        raise ValueError(f"fast_range {text!r} is neither 0 nor 1")
    return int(value)


class Run:
    def __init__(self, folder, header, netlist, corner, vdd, temp, seed, fast, spice=None):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.top = os.path.join(spice or os.path.join(ROOT, "spice"), "puf16.sp")
        self.corner, self.vdd, self.temp, self.seed, self.fast = corner, vdd, temp, seed, fast

    def cells(self):
        """signoff's netlist holds only the bench's own cell, so the other blocks come from spice/."""
        lines = [f".include {self.netlist}"]
        defined = defined_cells(self.netlist)
        for cell in CELLS:
            if cell not in defined:
                lines.append(f".include {os.path.join(ROOT, 'spice', cell + '.sp')}")
        return "\n".join(lines) + "\n"

    def preamble(self):
        return f".include {self.header}\n" + self.cells()


def from_environment(description):
    """The run that signoff describes, or with --corner the same for a designer's own run."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", choices=sorted({**kit.CORNERS, **kit.CROSSINGS}),
                        help="local run without signoff")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--fast", type=int, choices=[0, 1], default=1)
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "local"))
    parser.add_argument("--spice", default=os.path.join(ROOT, "spice"), help="folder of the cells for a local run")
    parser.add_argument("--core", default=None,
                        help=f"puf_core netlist for a local run, for example {EXTRACTED} (default: the schematic)")
    args = parser.parse_args()
    if args.corner is None:
        try:
            env = os.environ
            run = Run(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_CORNER"],
                      float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]), int(env.get("SIGNOFF_SEED") or 0),
                      range_flag(env["SIGNOFF_FAST_RANGE"]))
        except KeyError as missing:
            parser.error(f"signoff variable {missing} is not set; give --corner for a local run")
        for path in (run.header, run.netlist):
            if not os.path.exists(path):
                raise FileNotFoundError(path)
        return run
    folder = os.path.join(os.path.abspath(args.folder), f"{args.corner}_fast{args.fast}_seed{args.seed}")
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(kit.corner_header(args.corner, mismatch=True, seed=args.seed))
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for path in cell_files(args.spice, args.core):
            with open(path) as source:
                handle.write(source.read())
    spec = {**kit.CORNERS, **kit.CROSSINGS}[args.corner]
    return Run(folder, header, netlist, args.corner, spec["vdd"], spec["temp"], args.seed, args.fast, args.spice)
