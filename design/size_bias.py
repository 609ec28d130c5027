#!/usr/bin/env python3
import numpy as np

from gmid import load

CORNERS = ["tt", "ss_cold", "ff_hot"]
VDD = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98}
TEMP = {"tt": 27, "ss_cold": -40, "ff_hot": 85}
# the bias bench reads the boost's end 1 to 3 us later than this estimate, 7.4 to 9.4 us at the three corners
TIMER_CAP = 0.62e-12
TIMER_CURRENT = 100e-9
FIRST_RESET = 16e-6
# TAIL park: the delay capacitor on TPK and the splitter charge it must absorb at EN's rise
PARK_CAP = 32e-15
PARK_WIDTH = 1.68
# the replica's source sits on TR with its body on VSS; an operating point of puf_bias puts VBSI 50 to 60 mV
# above the table's VGS, which is taken at VSB = 0
REPLICA_BODY_V = 0.06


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


def trip(corner, vdd):
    """Input level at which the timer's L 1 inverter switches, from the two tables at VDS 0.6 V."""
    levels = np.linspace(0.2, vdd - 0.2, 200)
    balance = []
    for level in levels:
        pull_down = point_at_vgs("nfet_01v8", corner, 1, level)
        pull_up = point_at_vgs("pfet_01v8", corner, 1, vdd - level)
        balance.append(np.log(pull_down / pull_up))
    return float(np.interp(0.0, balance, levels))


def point_at_vgs(device, corner, length, vgs):
    """Current per um width at VGS, from the table at LENGTH."""
    table = load(device, corner)
    pick = np.isclose(table["l"], length)
    order = np.argsort(table["vgs"][pick])
    return float(np.exp(np.interp(vgs, table["vgs"][pick][order], np.log(table["id_w"][pick][order]))))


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
        vbs = tail + split["vgs"] + REPLICA_BODY_V
        line("XSRA", f"splitter unit 0.5 x 4L20 at 25 nA: VGS {split['vgs']:.3f} V and {REPLICA_BODY_V:.2f} V of body effect,"
             f" VBS near {vbs:.2f} V")

        level_shift = point("nfet_01v8_lvt", corner, 0.5, 4.0, 25e-9)
        source = point("pfet_01v8", corner, 2, 1.0, 25e-9)
        headroom = vdd - vbs - level_shift["vgs"]
        knee = 4 * 8.617e-5 * (TEMP[corner] + 273.15)
        line("XSF0", f"lvt 4/0.5 at 25 nA, body on source: VGS {level_shift['vgs']:.3f} V, so XPBS keeps {headroom:.2f} V")
        line("XPBS", f"pfet 1/2 at 25 nA from the XDBS pair: gm/ID {source['gm_id']:.1f}, VSG {source['vgs']:.3f} V,"
             f" knee near 4 kT/q = {knee:.3f} V{'' if headroom > knee else ', OUT OF SATURATION'}")
        line("XSF", "lvt 8/0.5 at 50 nA, the VBN unit XSOL as its load: the density of XSF0, so VBS follows VBSI")

        half = stacked("pfet_01v8_lvt", corner, 4, 20, 0.42, 25e-9)
        line("XRTA", f"lvt pfet 4 legs of 0.42 x 4L20 diode: VSG {half['vgs']:.3f} V at 25 nA a leg against VDD/2 = {vdd / 2:.3f} V;"
             f" gm/ID {half['gm_id']:.1f}, six more legs in the fast range")
        line("XRSTA", "VRST copies the four VREF legs; the fast range adds XRSTX, one 2.52/4 leg pair, and the boost"
             " puts 2.52/4 on VRST and 0.84/4 on VREF")

        leak = point_at_vgs("nfet_01v8", corner, 0.15, 0.0) * PARK_WIDTH
        closed = point_at_vgs("nfet_01v8", corner, 0.15, min(vdd, 1.5)) * PARK_WIDTH
        park_vth = point("nfet_01v8", corner, 0.15, PARK_WIDTH, 1e-7)["vgs"]
        release = PARK_CAP * (vdd - park_vth) / (0.5 * TIMER_CURRENT)
        line("XPKT", f"nfet {PARK_WIDTH}/0.15: {leak * 1e12:.2g} pA open at VDS 0.6 V against the 50 nA LP tail,"
             f" {closed * 1e6:.0f} uA closed at VGS {min(vdd, 1.5):.2f} V")
        line("XCTP", f"{PARK_CAP * 1e15:.0f} fF from VDD to XPKT's {park_vth:.2f} V on one 50 nA unit:"
             f" the park opens {release * 1e6:.2f} us after EN rises, as VBS returns")
        line("XDNCXA", "the boost adds three VBP units (XPNCX) and a diode stack of three times the W/L to VBNC,"
             " so the line keeps its level and charges four times as fast")
        line("XDPCX", "the boost adds four VBN units (XKPCB) and a diode of four times the W/L to VBPC, likewise")
        line("XNFR1", "the fast range adds two followers and two VBN units to the VBN line, which carries ten"
             " times the gate load")

        threshold = trip(corner, vdd)
        boost = TIMER_CAP * (vdd - threshold) / TIMER_CURRENT
        line("XCTD", f"{TIMER_CAP * 1e12:.2f} pF at {TIMER_CURRENT * 1e9:.0f} nA from VDD to the inverter's {threshold:.2f} V:"
             f" the boost ends {boost * 1e6:.1f} us after EN, {(FIRST_RESET - boost) * 1e6:.1f} us before the first fast"
             " reset ends")


if __name__ == "__main__":
    main()
