#!/usr/bin/env python3
"""Sizes of puf_latch from the gm/ID tables, each printed with its reason."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from gmid import load  # noqa: E402

UNIT_CURRENT = 50e-9
FAST_UNITS = 10
UNIT = {"w": 0.42, "l": 8}
FOLLOWER = {"device": "nfet_01v8_lvt", "w": 1.0, "l": 0.3}
PAIR = {"device": "pfet_01v8_lvt", "w": 1.0, "l": 0.35}
TAIL = {"device": "pfet_01v8", "w": 2.0, "l": 0.15}
VY_SWING = 0.25
VY_CAP = 50e-15
MIM_DENSITY = 2e-15
KICK_LIMIT = 0.06


def at_density(device, corner, length, current_per_width):
    """Operating point of DEVICE at a given drain current per um of width (VDS 0.6 V, VBS 0)."""
    table = load(device, corner)
    pick = np.isclose(table["l"], length)
    if not pick.any():
        raise ValueError(f"{device}: no table at L = {length} um")
    order = np.argsort(table["id_w"][pick])
    currents = table["id_w"][pick][order]
    if not currents[0] <= current_per_width <= currents[-1]:
        raise ValueError(f"{device} L={length}: {current_per_width:.3g} A/um outside the table")
    return {name: float(np.interp(current_per_width, currents, values[pick][order]))
            for name, values in table.items()}


def at_gate(device, corner, length, vgs):
    table = load(device, corner)
    pick = np.isclose(table["l"], length)
    if not pick.any():
        raise ValueError(f"{device}: no table at L = {length} um")
    return {name: float(np.interp(vgs, table["vgs"][pick], values[pick])) for name, values in table.items()}


def main():
    print("# FOLLOWER BIAS UNIT")
    for corner in kit.CORNERS:
        unit = at_density("nfet_01v8", corner, UNIT["l"], UNIT_CURRENT / UNIT["w"])
        print(f"{corner:8s} nfet_01v8 {UNIT['w']}/{UNIT['l']} at 50 nA: VGS {unit['vgs']:.3f} V, "
              f"gm/ID {unit['gm_id']:.1f}, VDsat {unit['vdsat'] * 1e3:.0f} mV")
    print(f"reason: the same device as the VBN diode, so each unit copies 50 nA; FY must stay above VDsat.\n"
          f"        LP one unit a side (50 nA), fast {FAST_UNITS} units a side (500 nA), nine switched by gate.\n")

    print("# SOURCE FOLLOWERS")
    device, width, length = FOLLOWER["device"], FOLLOWER["w"], FOLLOWER["l"]
    for corner, spec in kit.CORNERS.items():
        vref = spec["vdd"] / 2
        for label, current in (("LP", UNIT_CURRENT), ("fast", FAST_UNITS * UNIT_CURRENT)):
            point = at_density(device, corner, length, current / width)
            low = vref - VY_SWING - point["vgs"]
            high = vref + VY_SWING - point["vgs"]
            print(f"{corner:8s} {label:4s} {device} {width}/{length}: VGS {point['vgs']:.3f} V, "
                  f"gm/ID {point['gm_id']:.1f}, FY {low:.2f}..{high:.2f} V before body effect")
    gate = at_density(device, "tt", length, UNIT_CURRENT / width)["cgg_w"] * width
    print(f"reason: low threshold keeps FY above ground at VY = VREF - 0.25 V; gate {gate * 1e15:.1f} fF "
          f"is {100 * gate / VY_CAP:.0f}% of VY's 50 fF. Body effect lowers FY by a further 0.05-0.1 V.\n")

    print("# STRONGARM INPUT PAIR")
    device, width, length = PAIR["device"], PAIR["w"], PAIR["l"]
    worst = kit.CORNERS["ss_cold"]
    follower = at_density(FOLLOWER["device"], "ss_cold", FOLLOWER["l"], UNIT_CURRENT / FOLLOWER["w"])
    fy_high = worst["vdd"] / 2 + VY_SWING - follower["vgs"]
    vsg = worst["vdd"] - fy_high
    point = at_gate(device, "ss_cold", length, vsg)
    print(f"ss_cold  {device} {width}/{length}: FY up to {fy_high:.2f} V leaves VSG {vsg:.2f} V, "
          f"{point['id_w'] * width * 1e6:.1f} uA, gm/ID {point['gm_id']:.1f}")
    charge = point["cgg_w"] * width * vsg
    cap = charge / KICK_LIMIT
    side = np.sqrt(cap / MIM_DENSITY)
    print(f"reason: pfet_01v8 would need VSG above 1.0 V there; area {width * length:.2f} um2 keeps the gate charge "
          f"near {charge * 1e15:.1f} fC at turn-on.\n")

    print("# KICK CAPACITORS ON FY AND FOFF")
    print(f"gate charge {charge * 1e15:.1f} fC into FY within {KICK_LIMIT * 1e3:.0f} mV needs {cap * 1e15:.0f} fF, "
          f"a cap_mim_m3_1 about {side:.1f} um square; 5 x 5 um is used")
    print("reason: the charge lands on FY and FOFF alike and the follower's small gate-source capacitance\n"
          "        passes only a little of it to VY, so a stiffer FY lowers the VY kick.\n")

    print("# TAIL SWITCH")
    device, width, length = TAIL["device"], TAIL["w"], TAIL["l"]
    for corner, spec in kit.CORNERS.items():
        point = at_gate(device, corner, length, spec["vdd"])
        print(f"{corner:8s} {device} {width}/{length} fully on: {point['id_w'] * width * 1e6:.0f} uA in saturation")
    print("reason: a switch well above the pair's current, so the pair sets the current.\n")

    print("# REGENERATION, SR LATCH AND LOGIC")
    print("cross-coupled pairs 0.84/0.15, resets 0.42/0.15, gates and inverters at logic size (pfet 0.84, nfet 0.42);")
    print("reason: node capacitance of a few fF gives regeneration in well under a nanosecond; the STROBE inverter")
    print("and the BIT buffer are twice logic size for the tail, four reset gates and the bridge.")


if __name__ == "__main__":
    main()
