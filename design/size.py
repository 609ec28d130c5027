#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

THERMAL_VOLTAGE = 0.02585
SLOPE = 1.4
C_HOLD = 1e-12
# kit mismatch coefficients, threshold only, mV um
AVT = {"nfet_01v8": 3.356, "nfet_01v8_lvt": 3.356, "pfet_01v8": 5.856, "pfet_01v8_lvt": 5.856}

# device, width, length per section, sections, current per unit (LP), reason
DEVICES = [
    ("pair", "nfet_01v8", 0.42, 0.15, 1, 25e-9, "minimum size, the key is its own mismatch"),
    ("splitter", "nfet_01v8", 0.5, 20, 4, 25e-9, "strong split match (40 um2) at the pair's TAIL voltage"),
    ("folded source", "pfet_01v8", 1.0, 20, 1, 75e-9, "1.5 I_T so no branch starves, 20 um2 for the load offset"),
    ("pmos cascode", "pfet_01v8", 1.0, 2, 1, 50e-9, "moderate inversion keeps X1 and X2 high"),
    ("nmos cascode", "nfet_01v8", 0.42, 2, 1, 50e-9, "low VDsat leaves VY its window"),
    ("mirror", "nfet_01v8", 0.5, 20, 1, 50e-9, "10 um2 for matching, W 0.5 because the 0.42 bin fails in ss"),
    ("aux pair", "nfet_01v8_lvt", 0.42, 20, 1, 6e-9, "low VGS keeps the aux tail saturated"),
    ("aux tail", "nfet_01v8", 0.5, 20, 2, 12e-9, "a quarter of the VBN unit's W/L"),
]


def operating_point(device, corner, width, length, sections, current):
    """gm/ID, VGS and VDsat at a drain current, from the table of the nearest length."""
    table = gmid.load(device, corner)
    lengths = np.unique(table["l"])
    section = lengths[np.argmin(abs(lengths - length))]
    pick = np.isclose(table["l"], section)
    # a stack of equal sections carries the current density of one section sections times longer
    density = current / width * sections * section / length if length != section else current / width * sections
    order = np.argsort(table["id_w"][pick])
    id_w = table["id_w"][pick][order]
    if not id_w[0] <= density <= id_w[-1]:
        raise ValueError(f"{device}: {density:.3g} A/um lies outside the table")
    values = {name: float(np.interp(density, id_w, table[name][pick][order])) for name in ("gm_id", "vgs", "vdsat")}
    values["gm"] = values["gm_id"] * current
    return values


def main():
    parser = argparse.ArgumentParser(description='Operating points of the pair and core devices from the gm/ID tables, with the budgets they serve')
    parser.add_argument("--corner", default="tt", choices=["tt", "ss_cold", "ff_hot"])
    args = parser.parse_args()
    points = {}
    print(f"{'device':14} {'W':>5} {'L':>6} {'I nA':>6} {'gm/ID':>6} {'VGS':>6} {'VDsat':>6}  reason")
    for name, device, width, length, sections, current, reason in DEVICES:
        point = operating_point(device, args.corner, width, length * sections, sections, current)
        points[name] = point
        print(f"{name:14} {width:5.2f} {length * sections:6.2f} {current * 1e9:6.1f} {point['gm_id']:6.1f} "
              f"{point['vgs']:6.3f} {point['vdsat']:6.3f}  {reason}")

    # BUDGETS
    gm_in = points["pair"]["gm"]
    gm_aux = points["aux pair"]["gm"]
    ratio = gm_aux / gm_in
    sigma = {name: AVT[device] / math.sqrt(width * length * sections)
             for name, device, width, length, sections, _, _ in DEVICES}
    load = math.sqrt(sum((points[name]["gm"] / gm_in * sigma[name] * math.sqrt(2)) ** 2
                         for name in ("folded source", "mirror")))
    split = sigma["splitter"] * math.sqrt(2) * points["splitter"]["gm_id"] / points["pair"]["gm_id"]
    print()
    print(f"gm_in {gm_in * 1e6:.3f} uS, gm_aux {gm_aux * 1e6:.3f} uS, r = {ratio:.3f}")
    print(f"loop time constant C_hold / gm_aux = {C_HOLD / gm_aux * 1e6:.1f} us (LP units)")
    print(f"raw load offset at the input {load:.2f} mV sigma (sources and mirror)")
    print(f"splitter split error at the input {split:.3f} mV sigma")
    print(f"kT/C on the hold node at the input {ratio * math.sqrt(1.380649e-23 * 300 / C_HOLD) * 1e6:.2f} uV rms")


if __name__ == "__main__":
    main()
