import math
import re
import sys
from pathlib import Path

import gdstk

# LAYERS
NWELL, DIFF, TAP, POLY, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (95, 20)
LICON, LI, MCON, MET1, VIA1 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)

# ROWS, BOTTOM TO TOP
# A device goes to the first row whose pattern matches the start of its name and whose
# kind matches its model. The named group "side" splits a matched group into its halves.
ROWS = [
    # name, pattern, kind, order, dummies at the ends
    ("switches n", r"X(I|NSR|T|C|ST|PK(?!Y))", "nfet", "plain", False),
    ("switches p", r"X(I|NSR|T|C|ST|PK(?!Y))", "pfet", "plain", False),
    ("splitter source switches", r"XSN(?P<side>\d)", "nfet", "centroid", False),
    ("splitter switches", r"XS[SC](?P<side>\d)", "pfet", "centroid", False),
    ("splitter fast", r"XSP(?P<side>\d)X", "nfet", "centroid", True),
    ("splitter", r"XSP(?P<side>\d)", "nfet", "centroid", True),
    ("aux tail", r"XAT", "nfet", "plain", True),
    ("mirror", r"XNM(?P<side>\d)", "nfet", "centroid", True),
    ("nmos cascodes", r"XNC(?P<side>\d)", "nfet", "centroid", True),
    ("pmos cascodes", r"XPC(?P<side>\d)", "pfet", "centroid", True),
    ("sources", r"XPS(?P<side>\d)", "pfet", "interdigitated", True),
    ("aux pair", r"XAX(?P<side>\d)", "nfet", "centroid", True),
    ("hold gate n", r"X(H|R|AN|AD)", "nfet", "plain", False),
    ("hold gate p", r"X(H|R|AP|AD|PKY)", "pfet", "plain", False),
    ("hold capacitors", r"XC(H|A)", "cap", "plain", False),
]

# VY swings from rail to rail, so its trunk and tracks run between the two rails. Control
# lines (the gates of every short device) are kept apart from the analog nets by a VSS line.
RAILS = ["VSS", "VY", "VDD"]
SHIELDED = "VOFF"
# The trunks of matched pairs form one block, mirrored about its middle, between the VDD trunk and a
# second VSS trunk, so each half of a pair has the same neighbours.
SHIELD = "VSS shield"
# inner nets that keep their names through extraction, for the benches' initial guesses and probes
NAMED = ["MIR", "NB1", "NB2", "SD1", "SD2"]

END = 0.29            # diffusion beyond the gate, room for one contact
TRACK_PITCH = 0.6
TRUNK_PITCH = 0.6


# NETLIST
def value(text):
    return float(text.lower().removesuffix("u"))


def read_netlist(path, name="puf_core"):
    lines, inside, ports, devices = [], False, None, []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, [w for w in words[2:] if "=" not in w]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            models = [i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")]
            if not models:
                raise SystemExit(f"{words[0]}: no sky130_fd_pr__ model")
            at = models[0]
            model = words[at]
            kind = "cap" if "cap_mim" in model else "pfet" if "pfet" in model else "nfet" if "nfet" in model else None
            if kind is None:
                raise SystemExit(f"{words[0]}: model {model} cannot be drawn")
            sizes = dict(w.lower().split("=", 1) for w in words[at + 1:] if "=" in w)
            if "w" not in sizes or "l" not in sizes:
                raise SystemExit(f"{words[0]}: no w or l")
            devices.append({"name": words[0], "model": model, "kind": kind, "nets": words[1:at],
                            "w": value(sizes["w"]), "l": value(sizes["l"])})
    if ports is None:
        raise SystemExit(f"{path}: no .subckt {name}")
    return ports, devices


def assign_rows(devices):
    rows = [[] for _ in ROWS]
    for device in devices:
        for index, (_, pattern, kind, _, _) in enumerate(ROWS):
            match = re.match(pattern, device["name"])
            if match and kind == device["kind"]:
                device["side"] = match.groupdict().get("side")
                rows[index].append(device)
                break
        else:
            raise SystemExit(f"{device['name']}: no row of the layout takes this device")
    return rows


def order_row(devices, order):
    ordered = sorted(devices, key=lambda d: d["name"])
    sides = sorted({d["side"] for d in ordered if d["side"] is not None})
    if order == "plain" or not sides:
        return ordered
    if len(sides) != 2:
        raise SystemExit(f"{ordered[0]['name']}: a matched row needs exactly two sides, found {sides}")
    first = [d for d in ordered if d["side"] == sides[0]]
    second = [d for d in ordered if d["side"] == sides[1]]
    middle = [d for d in ordered if d["side"] is None]
    if len(first) != len(second):
        raise SystemExit(f"{ordered[0]['name']}: the two sides differ in count")
    pairs = []
    for i, pair in enumerate(zip(first, second)):
        pairs += list(pair) if order == "interdigitated" or i % 2 == 0 else list(pair[::-1])
    half = len(pairs) // 2
    if half % 2:
        half += 1
    return pairs[:half] + middle + pairs[half:]


# SHAPES
def snap(x):
    return round(x / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    square(cell, MET1, x, y, 0.32)
    square(cell, MET2, x, y, 0.32)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    square(cell, MET2, x, y, 0.37)
    square(cell, MET3, x, y, 0.38)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    square(cell, MET3, x, y, 0.38)
    square(cell, MET4, x, y, 0.38)


def contacts(cell, x0, x1, y):
    count = max(1, int((x1 - x0 - 0.12 + 0.17) / 0.34))
    start = (x0 + x1) / 2 - (count * 0.34 - 0.17) / 2
    for i in range(count):
        box(cell, LICON, start + i * 0.34, y, start + i * 0.34 + 0.17, y + 0.17)
    return start, start + count * 0.34 - 0.17


# DEVICES
def mos(cell, device, x0, y0):
    """Draws one transistor with its source at the bottom and returns its terminal stubs."""
    w, l = device["w"], device["l"]
    drain, gate, source = device["nets"][:3]
    if source == SHIELDED:
        drain, source = source, drain
    xd, top = x0 + 0.6, y0 + 2 * END + l
    box(cell, DIFF, xd, y0, xd + w, top)
    box(cell, POLY, x0 + 0.3, y0 + END, xd + w + 0.13, y0 + END + l)
    if device["model"].endswith("_lvt"):
        box(cell, LVTN, x0, y0, x0 + device["pitch"], top)

    # source along the bottom, brought out to the right
    xs = xd + w + 0.25
    left, _ = contacts(cell, xd, xd + w, y0 + 0.06)
    box(cell, LI, left - 0.08, y0 + 0.06, xs + 0.085, y0 + 0.23)
    square(cell, MCON, xs, y0 + 0.145, 0.17)

    # drain along the top
    left, right = contacts(cell, xd, xd + w, top - 0.23)
    box(cell, LI, left - 0.08, top - 0.23, right + 0.08, top)
    square(cell, MCON, xd + w / 2, top - 0.145, 0.17)

    # gate pad on the left, near the drain end of a long gate
    yc = y0 + END + l - 0.165 if l >= 0.33 else y0 + END + l / 2
    box(cell, POLY, x0, yc - 0.165, x0 + 0.37, yc + 0.165)
    box(cell, NPC, x0, yc - 0.185, x0 + 0.37, yc + 0.185)
    square(cell, LICON, x0 + 0.185, yc, 0.17)
    box(cell, LI, x0 + 0.02, yc - 0.1, x0 + 0.35, yc + 0.1)
    square(cell, MCON, x0 + 0.185, yc, 0.17)
    return top, [(xs, y0, source), (xd + w / 2, top - 0.29, drain), (x0 + 0.185, yc - 0.145, gate)]


def mim(cell, device, x0, y0):
    """Draws the MIM capacitor and returns its plate tabs; the bottom plate is on metal 3."""
    w, l = device["w"], device["l"]
    top_plate, bottom_plate = device["nets"][:2]
    box(cell, MET3, x0, y0, x0 + w + 0.28, y0 + l + 0.28)
    box(cell, CAPM, x0 + 0.14, y0 + 0.14, x0 + 0.14 + w, y0 + 0.14 + l)
    box(cell, MET4, x0 + 0.14, y0 + 0.14, x0 + 0.14 + w, y0 + 0.14 + l)
    for i in range(1, int(w / 2)):
        for j in range(1, int(l / 2)):
            square(cell, VIA3, x0 + 0.14 + 2 * i, y0 + 0.14 + 2 * j, 0.2)
    top = y0 + l + 0.28
    stubs = [(x0 + 1.0, top - 0.5, bottom_plate, "met3")]
    if top_plate == SHIELDED:
        return top, x0 + w + 4.0, stubs + [(x0 + 1.0, y0 + l / 2, top_plate, "strap")]

    # any other top plate leaves on a metal 4 tab to a metal 3 island clear of the bottom plate
    island = x0 + w + 2.0
    box(cell, MET4, x0 + w, y0 + l / 2 - 0.5, island + 0.25, y0 + l / 2 + 0.5)
    via3(cell, island, y0 + l / 2)
    return top, island + 2.0, stubs + [(island, y0 + l / 2, top_plate, "met3")]


def row(cell, devices, kind, x_left, y0, pitch):
    """Places a row of devices on one pitch above its body tap strip; returns its top and stubs."""
    if kind == "cap":
        tops, stubs, x = [], [], x_left + 2.0
        # the hold capacitor comes first, so its strap from the VOFF trunk crosses no other plate
        for device in sorted(devices, key=lambda d: d["nets"][0] != SHIELDED):
            top, x, terminals = mim(cell, device, x, y0)
            tops.append(top)
            stubs += terminals
        return max(tops), x, stubs
    stubs, tops, x = [], [], x_left + 0.6
    for device in devices:
        device["pitch"] = pitch
        top, terminals = mos(cell, device, x, y0)
        tops.append(top)
        stubs += [(sx, sy, net, "met1") for sx, sy, net in terminals]
        x += pitch
    right, top = x, max(tops)

    # body tap strips under and over the row, so no diffusion is far from a tap
    rail = "VSS" if kind == "nfet" else "VDD"
    for bottom in (y0 - 0.75, top + 0.34):
        box(cell, TAP, x_left, bottom, right, bottom + 0.41)
        for i in range(int((right - x_left - 0.41) / 0.5) + 1):
            box(cell, LICON, x_left + 0.12 + 0.5 * i, bottom + 0.12, x_left + 0.29 + 0.5 * i, bottom + 0.29)
        box(cell, LI, x_left + 0.04, bottom + 0.12, right - 0.04, bottom + 0.29)
        square(cell, MCON, x_left + 0.2, bottom + 0.205, 0.17)
    stubs.append((x_left + 0.2, y0 - 0.69, rail, "met1"))

    implant, tap_implant = (NSDM, PSDM) if kind == "nfet" else (PSDM, NSDM)
    box(cell, implant, x_left, y0 - 0.17, right, top + 0.17)
    box(cell, tap_implant, x_left - 0.13, y0 - 0.88, right + 0.13, y0 - 0.17)
    box(cell, tap_implant, x_left - 0.13, top + 0.17, right + 0.13, top + 0.88)
    if kind == "pfet":
        box(cell, NWELL, x_left - 0.2, y0 - 0.95, right + 0.2, top + 0.95)
    return top, right, stubs


def partner(net):
    """The other side's net of a matched pair (X1 and X2, SD1X and SD2X), or None."""
    match = re.match(r"([A-Z]+)([12])(.*)$", net)
    return match and match.group(1) + {"1": "2", "2": "1"}[match.group(2)] + match.group(3)


def paired(nets, closed):
    """Channel tracks with each matched pair side by side between VSS tracks, above the other nets.

    Every stub of a pair then crosses the same tracks as its partner's, and both halves of a pair see
    the same neighbours. CLOSED says that a VSS track follows the channel anyway.
    """
    firsts = [n for n in nets if partner(n) in nets and n < partner(n)]
    others = [n for n in nets if n not in firsts and partner(n) not in firsts]
    order = list(others)
    for net in firsts:
        order += ["VSS", net, partner(net)]
    return order + (["VSS"] if firsts and not closed else [])


def with_dummies(devices, kind):
    rail = "VSS" if kind == "nfet" else "VDD"
    ends = [dict(devices[0]), dict(devices[-1])]
    for end in ends:
        end.update(name=end["name"] + "_DUMMY", nets=[rail] * 4, side=None)
    return [ends[0]] + devices + [ends[1]]


# TOP CELL
def draw(ports, devices):
    rows = []
    for (name, _, kind, order, dummies), members in zip(ROWS, assign_rows(devices)):
        if members:
            members = order_row(members, order)
            rows.append((kind, with_dummies(members, kind) if dummies else members))

    # nets of each channel, and which of them need a trunk on the left
    def nets_of(kind, members):
        if kind == "cap":
            return {d["nets"][1] for d in members} | {d["nets"][0] for d in members} - {SHIELDED}
        nets = {n for d in members for n in d["nets"][:3]} | {"VSS" if kind == "nfet" else "VDD"}
        nets |= {"VSS", "VDD"} if "VY" in nets else set()
        return nets | {"VSS"} if SHIELDED in nets else nets
    channels = [nets_of(kind, members) for kind, members in rows]
    controls = {d["nets"][1] for d in devices if d["kind"] != "cap" and d["l"] < 1} - set(RAILS)
    count = {net: sum(net in c for c in channels) for c in channels for net in c}
    shared = [n for n in ports + sorted(count) if n in ports or count[n] > 1]
    analog = [n for n in dict.fromkeys(shared) if n not in controls and n not in RAILS and n != SHIELDED]
    firsts = [n for n in analog if partner(n) in analog and n < partner(n)]
    block = firsts + [partner(n) for n in reversed(firsts)]
    rest = [n for n in analog if n not in block]
    trunks = sorted(n for n in set(shared) & controls) + RAILS + block + [SHIELD] + rest
    trunk_x = {net: 0.4 + i * TRUNK_PITCH for i, net in enumerate(trunks)}
    trunk_x[SHIELDED] = 0.4 + len(trunks) * TRUNK_PITCH + 0.6
    x_left = trunk_x[SHIELDED] + 1.1 + 0.6

    cell = gdstk.Cell("puf_core")
    tracks, shield_rungs, straps = {}, [], []
    y = 1.0
    for (kind, members), nets in zip(rows, channels):
        pitch = math.ceil((max(d["w"] for d in members) + 1.15) / 0.05 - 1e-6) * 0.05
        top, right, stubs = row(cell, members, kind, x_left, y, pitch)

        # channel above the row, one track a net
        analog = sorted(nets - controls - set(RAILS) - {SHIELDED}, key=lambda n: (n not in trunk_x, n))
        order = [n for n in [SHIELDED] + RAILS if n in nets] + paired(analog, bool(nets & controls))
        order += ["VSS"] + sorted(nets & controls) if nets & controls else []
        first = top + (2.0 if kind == "cap" else 0.6)
        track_y = {}
        for i, net in enumerate(order):
            tracks[(net, first + i * TRACK_PITCH)] = [x_left, right] if net in track_y else []
            track_y.setdefault(net, first + i * TRACK_PITCH)
        if SHIELDED in nets:
            shield_rungs.append((track_y[SHIELDED], track_y["VSS"]))
            tracks[("VSS", track_y["VSS"])].append(trunk_x[SHIELDED] + 0.8)
        for x, y_start, net, layer in stubs:
            if layer == "strap":
                straps.append((x, y_start, y))
                continue
            ty = track_y[net]
            if layer == "met1":
                box(cell, MET1, x - 0.13, y_start, x + 0.13, ty)
                via1(cell, x, ty)
            else:
                box(cell, MET3, x - 0.3, y_start, x + 0.3, ty + 0.19)
                via2(cell, x, ty)
            tracks[(net, ty)].append(x)
        y = max(first + len(order) * TRACK_PITCH + 0.4, top + 3.0) + 1.05

    # tracks and metal 1 trunks
    spans = {}
    for (net, ty), xs in tracks.items():
        if net in trunk_x:
            xs = xs + [trunk_x[net]]
            if net != SHIELDED:
                via1(cell, trunk_x[net], ty)
            spans.setdefault(net, []).append(ty)
        if net == "VSS" and min(xs) < trunk_x[SHIELD] < max(xs):
            via1(cell, trunk_x[SHIELD], ty)
            spans.setdefault(SHIELD, []).append(ty)
        box(cell, MET2, min(xs) - 0.2, ty - 0.13, max(xs) + 0.2, ty + 0.13)
    for net, x in trunk_x.items():
        if net != SHIELDED:
            low, high = min(spans[net]) - 0.3, max(spans[net]) + 0.3
            label(cell, net, ports + NAMED, MET1, x, low - 0.8)
            box(cell, MET1, x - 0.13, low - (0.8 if net in ports + NAMED else 0), x + 0.13, high)

    # VOFF trunk on metal 4 over a grounded metal 3 shield, joined to the hold capacitor's top plate
    x = trunk_x[SHIELDED]
    ceilings = [r[0] - 0.55 for r in shield_rungs[1:]] + [min(s[2] for s in straps) - 1.2]
    for (ty, vss_y), ceiling in zip(shield_rungs, ceilings):
        square(cell, MET3, x, ty, 0.5)
        via2(cell, x, ty)
        via3(cell, x, ty)
        box(cell, MET3, x - 1.1, ty + 0.55, x + 1.1, ceiling)
        via2(cell, x + 0.8, vss_y)
    for plate_x, strap_y, _ in straps:
        box(cell, MET4, x - 0.25, strap_y - 0.5, plate_x, strap_y + 0.5)
    ends = [r[0] for r in shield_rungs] + [s[1] for s in straps]
    low, high = min(ends) - 0.3, max(ends) + 0.3
    label(cell, SHIELDED, ports, MET4, x, low - 0.8)
    box(cell, MET4, x - 0.25, low - 0.8, x + 0.25, high)
    return cell


def label(cell, net, ports, layer, x, y):
    if net in ports:
        box(cell, (layer[0], 16), x - 0.13, y, x + 0.13, y + 0.6)
        cell.add(gdstk.Label(net, (x, y + 0.3), layer=layer[0], texttype=5))


def main(netlist, gds):
    ports, devices = read_netlist(netlist)
    cell = draw(ports, devices)
    library = gdstk.Library("puf_core", unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(gds)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"puf_core: {len(devices)} devices, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main(*sys.argv[1:3])
