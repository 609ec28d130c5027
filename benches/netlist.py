import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "puf16.sp")

# first reset, compensation and comparison counts of puf_seq, in clock cycles
PERIOD = {1: 1e-6, 0: 1 / 32768}
FIRST_BIT = {1: (16, 24, 8), 0: (2, 4, 2)}
LATER_BIT = {1: (1, 12, 8), 0: (1, 4, 2)}
BENCH_NODES = {"VDD": "vdd", "VSS": "0", "IBIAS": "ibias", "EN": "en", "RNG": "rng", "SPLIT": "split",
               "CHOP": "chop", "YRST": "yrst", "COMP": "comp", "STROBE": "strobe", "BIT": "bit"}


def top_instances(path=TOP):
    """Ports and instance lines of the puf16 subcircuit."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+puf16\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"{path}: no puf16 subcircuit")
    ports = match.group(1).split()
    instances = [line.split() for line in match.group(2).splitlines()
                 if line.strip() and not line.lstrip().startswith("*")]
    if not instances or any(not words[0].upper().startswith("X") for words in instances):
        raise ValueError(f"{path}: puf16 holds something other than instances")
    return ports, instances


def bench_netlist(replace=None, path=TOP):
    """puf16's instances in their own order, ports renamed to bench nodes.

    REPLACE maps an instance name to a function that returns its new node list.
    """
    ports, instances = top_instances(path)
    rename = {port: BENCH_NODES.get(port, port.lower()) for port in ports}
    replace = dict(replace or {})
    lines = []
    for words in instances:
        name, nodes, cell = words[0], words[1:-1], words[-1]
        nodes = [rename.get(node, node) for node in nodes]
        if name in replace:
            nodes = replace.pop(name)(nodes)
        lines.append(" ".join([name] + nodes + [cell]))
    if replace:
        raise ValueError(f"no instance named {sorted(replace)} in {path}")
    return "\n".join(lines) + "\n"


def control_source(name, node, level, edges, rise=2e-9, resistance="1k"):
    """A logic control from the bench: PWL with real edges through a source resistance.

    EDGES lists (time, high) pairs in order. The line starts low, or high where the first edge is at 0.
    """
    state = 1 if edges and edges[0][0] <= 0 and edges[0][1] else 0
    points = [f"0 {level if state else 0}"]
    for time, high in edges:
        if high == state:
            continue
        start, end = (0, level) if high else (level, 0)
        points.append(f"{time:.9g} {start}")
        points.append(f"{time + rise:.9g} {end}")
        state = high
    return (f"V{name} {name}_src 0 pwl({' '.join(points)})\n"
            f"R{name} {name}_src {node} {resistance}\n")


def read_controls(bits, level):
    """Control sources of a read's first bits from EN, with pair k selected in bit k."""
    lines = [control_source("en", "en", level, [(bits[0]["reset"], 1)])]
    yrst, comp, split, chop, strobe = [], [], [], [], []
    for index, bit in enumerate(bits):
        yrst += [(bit["reset"], 1), (bit["yrst_end"], 0)]
        # COMP presets VOFF through the first reset only
        comp += [(bit["reset"] if index == 0 else bit["yrst_end"], 1), (bit["comp_end"], 0)]
        split += [(bit["reset"], 1), (bit["select"], 0)]
        chop += [(bit["chop"], 1), (bit["select"], 0)]
        strobe += [(bit["strobe"], 1), (bit["capture"], 0)]
        lines.append(control_source(f"sel{index}", f"sel{index}", level, [(bit["select"], 1), (bit["capture"], 0)]))
    for name, edges in (("yrst", yrst), ("comp", comp), ("split", split), ("chop", chop), ("strobe", strobe)):
        lines.append(control_source(name, name, level, edges))
    lines += [f"Vsel{k} sel{k} 0 0" for k in range(len(bits), 16)]
    return "".join(line if line.endswith("\n") else line + "\n" for line in lines)


def bit_times(fast, start, count=1):
    """Edge times of the first COUNT bits of a read whose EN rises at START, one dict per bit."""
    period = PERIOD[fast]
    bits = []
    begin = start
    for index in range(count):
        reset, compensation, comparison = (FIRST_BIT if index == 0 else LATER_BIT)[fast]
        select = begin + (reset + compensation + 1) * period
        bits.append({
            "reset": begin,
            "yrst_end": begin + reset * period,
            "chop": begin + (reset + compensation // 2) * period,
            "comp_end": begin + (reset + compensation + 0.5) * period,
            "select": select,
            "strobe": select + (comparison - 0.5) * period,
            "capture": select + comparison * period,
            "period": period,
        })
        begin = select + comparison * period
    return bits


def first_bit_times(fast, start):
    """Edge times of the first bit from EN rising at START."""
    times = dict(bit_times(fast, start)[0])
    times["en"] = start
    return times
