#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from gmid import load  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

UNIT_CURRENT = 50e-9
UNIT = {"w": 0.42, "l": 8}
FOLLOWER = {"device": "nfet_01v8_lvt", "w": 16.0, "l": 0.15}
PAIR = {"device": "pfet_01v8_lvt", "w": 1.0, "l": 0.35}
TAIL = {"device": "pfet_01v8", "w": 2.0, "l": 0.15}
VY_SWING = 0.25
VY_CAP = 50e-15
MIM_DENSITY = 2e-15
KICK_LIMIT = 0.025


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


def follower_headroom(corner):
    """FY and the sink's margin above VDsat with VY at VREF - VY_SWING, from an operating point of puf_latch."""
    spec = {**kit.CORNERS, **kit.CROSSINGS}[corner]
    probe = "@m.xdut.xby.msky130_fd_pr__nfet_01v8"
    deck = f"""* follower headroom of puf_latch at {corner}
{kit.corner_header(corner)}
.include {os.path.join(ROOT, "spice", "puf_latch.sp")}
Vdd vdd 0 {{vdd}}
Ibn 0 vbn 50n
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vy vy 0 {{vdd/2 - {VY_SWING}}}
Voff voff 0 {{vdd/2 - {VY_SWING}}}
Vstrobe strobe 0 0
Vrng rng 0 0
Ven en 0 {{vdd}}
XDUT vdd 0 vy voff strobe rng vbn en bit puf_latch
.control
set num_threads=1
op
print v(xdut.fy) {probe}[vdsat] {probe}[id]
alter vy = {spec['vdd'] / 2}
op
print {probe}[id]
.endc
.end
"""
    with tempfile.TemporaryDirectory() as work:
        path = os.path.join(work, "headroom.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        kit.write_spice_init(work)
        result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True, timeout=300)
    values = re.findall(r"^\S+\s*=\s*(\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(values) != 4:
        raise RuntimeError(f"headroom run failed at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    fy, vdsat, low, mid = (float(v) for v in values)
    return fy, fy - vdsat, low / mid


def main():
    print("# FOLLOWER BIAS UNIT")
    sinks = {}
    for corner in kit.CORNERS:
        unit = at_density("nfet_01v8", corner, UNIT["l"], UNIT_CURRENT / UNIT["w"])
        sinks[corner] = unit
        print(f"{corner:8s} nfet_01v8 {UNIT['w']}/{UNIT['l']} at 50 nA: VGS {unit['vgs']:.3f} V, "
              f"gm/ID {unit['gm_id']:.1f}, VDsat {unit['vdsat'] * 1e3:.0f} mV")
    print("reason: the same device as the VBN diode, so each unit copies 50 nA; FY must stay above VDsat.\n"
          "        One unit a side in both ranges, because ten units in the fast range put the follower\n"
          "        in moderate inversion and its output near ground.\n")

    print("# SOURCE FOLLOWERS")
    device, width, length = FOLLOWER["device"], FOLLOWER["w"], FOLLOWER["l"]
    for corner, spec in kit.CORNERS.items():
        vref = spec["vdd"] / 2
        point = at_density(device, corner, length, UNIT_CURRENT / width)
        low = vref - VY_SWING - point["vgs"]
        high = vref + VY_SWING - point["vgs"]
        margin = low - sinks[corner]["vdsat"]
        print(f"{corner:8s} {device} {width}/{length}: VGS {point['vgs']:.3f} V, gm/ID {point['gm_id']:.1f}, "
              f"FY {low:.2f}..{high:.2f} V, sink {margin * 1e3:.0f} mV above VDsat at VREF - {VY_SWING} V")
    print(f"The tables are taken at VDS 0.6 V. The follower sees about 1.5 V, and at L 0.15 its threshold is lower\n"
          f"there, so operating points of puf_latch at VY = VOFF = VREF - {VY_SWING} V give the real margin:")
    for corner in {**kit.CORNERS, **kit.CROSSINGS}:
        fy, margin, ratio = follower_headroom(corner)
        print(f"{corner:15s} FY {fy * 1e3:4.0f} mV, sink {margin * 1e3:4.0f} mV above VDsat, "
              f"{100 * ratio:.1f}% of its current at VREF")
    gate = at_density(device, "tt", length, UNIT_CURRENT / width)["cgg_w"] * width
    print(f"reason: weak inversion at 50 nA keeps the sinks saturated across VREF +- {VY_SWING} V at every corner;\n"
          f"        gate {gate * 1e15:.1f} fF on VY's 50 fF, mostly bootstrapped by the follower.\n")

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
          f"a cap_mim_m3_1 about {side:.1f} um square; 7 x 7 um is used")
    print("reason: the charge lands on FY and FOFF alike, but the wide follower passes part of it to VY (50 fF)\n"
          "        and only a little to VOFF (1 pF), so a stiffer FY keeps the latch's offset and the VY kick low.\n")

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
