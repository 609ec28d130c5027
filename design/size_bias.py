#!/usr/bin/env python3
"""Sizes of puf_bias from the gm/ID tables, with the reason for each."""

import numpy as np

from gmid import load

CORNERS = ["tt", "ss_cold", "ff_hot"]
VDD = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98}
BOOST_S = 15e-6


def point(device, corner, length, width, current):
    """VGS, gm/ID and VDsat of a device of WIDTH x LENGTH at CURRENT (the table is for W = 1 um)."""
    table = load(device, corner)
    pick = np.isclose(table["l"], length)
    if not pick.any():
        raise ValueError(f"{device}: no table at L = {length} um")
    density = current / width
    order = np.argsort(table["id_w"][pick])
    xs = np.log(table["id_w"][pick][order])
    if not xs[0] <= np.log(density) <= xs[-1]:
        raise ValueError(f"{device} L={length}: {density:.3g} A/um outside the table")
    return {name: float(np.interp(np.log(density), xs, table[name][pick][order]))
            for name in ("vgs", "gm_id", "vdsat", "cgg_w")}


def stacked(device, corner, sections, length, width, current):
    """A stack of SECTIONS equal devices with one gate, taken as one device of the same W/L at the table's L."""
    return point(device, corner, length, width / sections, current)


def line(name, text):
    print(f"{name:8s} {text}")


def main():
    for corner in CORNERS:
        vdd = VDD[corner]
        print(f"\nCORNER {corner} (VDD {vdd} V)")

        vbn = point("nfet_01v8", corner, 8, 0.42, 50e-9)
        line("XNI1", f"nfet 0.42/8 at 50 nA: gm/ID {vbn['gm_id']:.1f}, VGS {vbn['vgs']:.3f} V, VDsat {vbn['vdsat']:.3f} V;"
             " the VBN unit, also the tail and sink unit")

        shift = point("nfet_01v8_lvt", corner, 2, 0.84, 100e-9)
        line("XNF0", f"lvt 0.84/2 at 100 nA: VGS {shift['vgs']:.3f} V, so IBIAS sits at {vbn['vgs'] + shift['vgs']:.2f} V;"
             f" gm/ID {shift['gm_id']:.1f} gives the follower XNF (half width, 50 nA) a strong start")

        source = point("pfet_01v8", corner, 20, 1.0, 75e-9)
        line("XPD0", f"pfet 1/20 at 75 nA: gm/ID {source['gm_id']:.1f}, VSG {source['vgs']:.3f} V, VBP {vdd - source['vgs']:.3f} V,"
             f" VSDsat {source['vdsat']:.3f} V; the folded source unit")

        cascode = point("pfet_01v8", corner, 2, 1.0, 50e-9)
        diode = stacked("pfet_01v8", corner, 2, 20, 0.5, 50e-9)
        x_node = vdd - diode["vgs"] + cascode["vgs"]
        line("XDPCA", f"pfet 0.5 x 2L20 at 50 nA: VSG {diode['vgs']:.3f} V against the cascode's {cascode['vgs']:.3f} V,"
             f" so X1 = VDD - {vdd - x_node:.3f} V (source needs {source['vdsat']:.3f} V)")

        ncascode = point("nfet_01v8", corner, 2, 0.42, 50e-9)
        ndiode = stacked("nfet_01v8", corner, 64 / 20, 20, 0.42, 50e-9)
        line("XDNCA", f"nfet 0.42 x 4L16 at 50 nA: VGS {ndiode['vgs']:.3f} V against the cascode's {ncascode['vgs']:.3f} V,"
             f" so the mirror drain sits {ndiode['vgs'] - ncascode['vgs']:.3f} V")

        follower = point("nfet_01v8", corner, 2, 0.42, 25e-9)
        tail = ndiode["vgs"] - follower["vgs"]
        line("XTRF", f"nfet 0.42/2 at 25 nA: VGS {follower['vgs']:.3f} V, replica tail TR near {tail:.3f} V")

        pair = point("nfet_01v8", corner, 0.15, 0.42, 25e-9)
        line("XMR", f"pair device 0.42/0.15 at 25 nA: VGS {pair['vgs']:.3f} V without body effect, VCM near {tail + pair['vgs']:.2f} V")

        split = stacked("nfet_01v8", corner, 4, 20, 0.5, 25e-9)
        shift_s = point("nfet_01v8_lvt", corner, 0.5, 2.0, 25e-9)
        vbs = tail + split["vgs"]
        line("XSRA", f"splitter unit 0.5 x 4L20 at 25 nA: VGS {split['vgs']:.3f} V without body effect, VBS near {vbs:.2f} V")
        line("XSF0", f"lvt 2/0.5 at 25 nA, body on source: VGS {shift_s['vgs']:.3f} V, so XPBSB keeps {vdd - vbs - shift_s['vgs']:.2f} V")
        line("XSF", "lvt 4/0.5 at 50 nA, the VBN unit XSOL as its load: the density of XSF0, so VBS follows VBSI")

        half = stacked("pfet_01v8_lvt", corner, 4, 20, 0.42, 25e-9)
        line("XRTA", f"lvt pfet 4 legs of 0.42 x 4L20 diode: VSG {half['vgs']:.3f} V at 25 nA a leg against VDD/2 = {vdd / 2:.3f} V;"
             f" gm/ID {half['gm_id']:.1f}, six more legs in the fast range, thirty in the start-up boost")

        timer = 50e-9 * BOOST_S / (vdd / 2)
        line("XCTD", f"{timer * 1e12:.2f} pF takes the timer from VDD to VDD/2 in {BOOST_S * 1e6:.0f} us at the 50 nA unit"
             f" (drawn as 0.83 pF)")


if __name__ == "__main__":
    main()
