#!/usr/bin/env python3
import glob
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import kit  # noqa: E402
import netlist  # noqa: E402

VDD = 1.62
SWING = 0.25
CASES = [(process, temp) for temp in (-40, 85) for process in ("ss", "tt", "ff")]
CASCODE_P = "@m.xcore.xpc2.msky130_fd_pr__pfet_01v8[vdsat]"
CASCODE_N = "@m.xcore.xnc2.msky130_fd_pr__nfet_01v8[vdsat]"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def deck(process, temp, fast):
    rc = {"ss": "high", "tt": "typical", "ff": "low"}[process]
    lines = [f"* VY window, {process} {temp} C {VDD} V, fast range {fast}",
             kit.header(process, rc), f".temp {temp}", f".param vdd={VDD}"]
    lines += [f".include {cell}" for cell in sorted(glob.glob(os.path.join(ROOT, "spice", "puf_*.sp")))]
    lines += [f"Vdd vdd 0 {VDD}", "Iref vdd ibias 100n", f"Ven en 0 {VDD}", f"Vrng rng 0 {fast * VDD}",
              f"Vsplit split 0 {VDD}", "Vchop chop 0 0", f"Vcomp comp 0 {VDD}", "Vyrst yrst 0 0", "Vstrobe strobe 0 0"]
    lines += [f"Vsel{k} sel{k} 0 0" for k in range(16)]
    lines.append(netlist.bench_netlist())
    lines += [".control", "set num_threads=1", "op",
              f"let low = v(xcore.nb2) + {CASCODE_N}",
              f"let high = v(x2) - {CASCODE_P}",
              "print low high v(vref) v(tail)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window(process, temp, fast, folder):
    path = os.path.join(folder, f"window_{process}_{temp}_{fast}.sp")
    with open(path, "w") as handle:
        handle.write(deck(process, temp, fast))
    kit.write_spice_init(folder)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder, timeout=300)
    values = {}
    for name in ("low", "high", "v(vref)", "v(tail)"):
        match = re.search(rf"^{re.escape(name)}\s*=\s*({NUMBER})", result.stdout, re.M)
        if not match:
            raise RuntimeError(f"{path}: {name} not printed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        values[name] = float(match.group(1))
    return values


def main():
    folder = os.path.join(ROOT, "build", "window")
    os.makedirs(folder, exist_ok=True)
    print("VY window at 1.62 V in compensation, in volts: the lowest and highest VY that keep both cascodes")
    print("saturated, VREF, and the tail node's headroom; the window must cover VREF +- 0.25 V")
    print(f"{'process':8} {'temp C':>6} {'range':>5} {'VY low':>7} {'VY high':>7} {'VREF':>7} {'TAIL':>7}  covers")
    misses = 0
    for fast in (0, 1):
        for process, temp in CASES:
            values = window(process, temp, fast, folder)
            vref = values["v(vref)"]
            covers = values["low"] <= vref - SWING and values["high"] >= vref + SWING
            misses += not covers
            print(f"{process:8} {temp:6d} {('fast' if fast else 'lp'):>5} {values['low']:7.3f} {values['high']:7.3f} "
                  f"{vref:7.3f} {values['v(tail)']:7.3f}  {'yes' if covers else 'NO'}")
    print(f"window_misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
