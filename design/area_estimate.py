#!/usr/bin/env python3
import argparse
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = "spice/puf_core.sp"

# A MIM plate takes about twice its own area once its enclosure and the space to its
# neighbours are drawn, as the two 22.4 um plates of the drawn core do.
MIM_FACTOR = 2.0

# BLOCKS LEFT TO DRAW
# file and number of instances in the macro
BLOCKS = (("puf_bias", "spice/puf_bias.sp", 1), ("puf_pair", "spice/puf_pair.sp", 16),
          ("puf_latch", "spice/puf_latch.sp", 1))


class AreaError(Exception):
    pass


def device_area(path):
    """Sum of W x L over the kit's transistors and of the MIM plates in one netlist, in um2."""
    if not os.path.isfile(path):
        raise AreaError(f"no netlist {path}")
    transistors = plates = 0.0
    count = 0
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("$")[0].split()
            if not fields or fields[0][0] not in "Xx":
                continue
            models = [field for field in fields if field.startswith("sky130_fd_pr__")]
            if not models:
                continue
            sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            if "m" in sizes or "nf" in sizes:
                raise AreaError(f"{path}:{number}: m or nf is not counted here")
            try:
                area = float(sizes["w"]) * float(sizes["l"])
            except (KeyError, ValueError):
                raise AreaError(f"{path}:{number}: no readable w and l") from None
            if "cap_mim" in models[0]:
                plates += area
            elif "fet" in models[0]:
                transistors += area
                count += 1
            else:
                raise AreaError(f"{path}:{number}: {models[0]} is not counted here")
    if count == 0:
        raise AreaError(f"{path}: no transistor found")
    return transistors, plates, count


def layout_factor(core_area_um2, root=ROOT):
    """Drawn core area, less its MIM plates, over its own sum of W x L."""
    if not core_area_um2 > 0:
        raise AreaError("the drawn core's area must be positive")
    transistors, plates, _ = device_area(os.path.join(root, CORE))
    rest = core_area_um2 - MIM_FACTOR * plates
    if rest <= 0:
        raise AreaError("the drawn core is smaller than its MIM plates")
    return rest / transistors


def estimate(core_area_um2, root=ROOT):
    """Name, copies, W x L sum, MIM area and estimated layout area of each block still schematic."""
    factor = layout_factor(core_area_um2, root)
    rows = []
    for name, path, copies in BLOCKS:
        transistors, plates, _ = device_area(os.path.join(root, path))
        rows.append((name, copies, copies * transistors, copies * plates,
                     copies * (factor * transistors + MIM_FACTOR * plates)))
    return factor, rows


def core_area_from(folder):
    path = os.path.join(folder, "puf_core", "report.json")
    if not os.path.isfile(path):
        raise AreaError(f"no report {path}")
    with open(path) as handle:
        figures = json.load(handle).get("figures", {})
    if "puf_core.area_um2" not in figures:
        raise AreaError(f"{path} has no puf_core.area_um2")
    return float(figures["puf_core.area_um2"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Layout area of the blocks not yet drawn, scaled from the drawn core")
    parser.add_argument("--signoff", default=os.path.join(ROOT, "build", "signoff"),
                        help="sign-off output whose puf_core report gives the drawn area")
    parser.add_argument("--core-area", type=float, help="drawn core area in um2, in place of the report's")
    args = parser.parse_args(argv)
    try:
        core = args.core_area if args.core_area is not None else core_area_from(args.signoff)
        factor, rows = estimate(core)
    except AreaError as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        return 1
    print(f"core_area_um2 = {core:.1f}")
    print(f"layout_factor = {factor:.2f}")
    print(f"mim_factor = {MIM_FACTOR:.2f}")
    for name, copies, transistors, plates, area in rows:
        print(f"{name}_wl_um2 = {transistors:.1f}")
        print(f"{name}_mim_um2 = {plates:.1f}")
        print(f"{name}_area_um2 = {area:.0f}")
    print(f"rest_area_um2 = {sum(row[-1] for row in rows):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
