#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import kit  # noqa: E402
import runenv  # noqa: E402

# ngspice runs on past a code model that fails to load, so its messages are looked for in the log
PROBLEM = re.compile(r"^\s*(error\b|fatal\b|instance: .*message: |cannot open\b)|\bfailed\b", re.I)
SHOWN = 8
COSIM = os.path.join(ROOT, "build", "cosim", "puf_seq_cosim.so")


def problems(log):
    """Lines of an ngspice log that report an error, a failed measure or a code model's message."""
    return [line.strip() for line in log.splitlines() if PROBLEM.search(line)]


def report(lines, log_path):
    for line in lines[:SHOWN]:
        print(f"  {line}", file=sys.stderr)
    if len(lines) > SHOWN:
        print(f"  ... {len(lines) - SHOWN} more", file=sys.stderr)
    print(f"full log: {log_path}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Read the key of one mismatch sample with the whole macro at tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--range", choices=["fast", "lp"], default="fast")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "read_key"))
    args = parser.parse_args()
    fast = 1 if args.range == "fast" else 0
    # the read bench loads this library in d_cosim
    if not os.path.exists(COSIM):
        print(f"the sequencer's co-simulation library {COSIM} is missing; build it with make cosim", file=sys.stderr)
        return 1
    work = os.path.abspath(os.path.join(args.folder, f"{args.range}_seed{args.seed}"))
    os.makedirs(work, exist_ok=True)

    # the read bench without its planted key, on the drawn mismatch of this seed
    header = kit.corner_header("tt", mismatch=True, seed=args.seed)
    with open(os.path.join(work, "read.sp"), "w") as handle:
        handle.write(runenv.local_deck("benches/read.sp", header, fast, runenv.EXTRACTED, {"plant": 0}))
    print(f"# reading twice at tt, {args.range} range, mismatch seed {args.seed}, in {work}", flush=True)
    kit.write_spice_init(work)
    simulation = subprocess.run(["ngspice", "-b", "read.sp"], cwd=work, capture_output=True, text=True)
    log_path = os.path.join(work, "ngspice.log")
    log = simulation.stdout + simulation.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    found = problems(log)
    if simulation.returncode or found:
        print(f"the read failed: ngspice exited with {simulation.returncode} and reported", file=sys.stderr)
        report(found or ["no message"], log_path)
        return 1
    figures = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "read_figures.py"),
                              os.path.join(work, "read.txt"), "--vdd", str(kit.CORNERS["tt"]["vdd"]),
                              "--range", args.range, "--reads", "2", "--planted", "none"],
                             capture_output=True, text=True)
    sys.stderr.write(figures.stderr)
    values = dict(re.findall(r"^(\w+) = (\S+)$", figures.stdout, re.M))
    if figures.returncode or "key1" not in values:
        print("the read gave no key", file=sys.stderr)
        return 1
    print(f"KEY = {values['key1']} (second read {values['key2']})")
    print(f"read time = {float(values['t_read_us']):.1f} us")
    print(f"supply current = {float(values['i_avg_ua']):.3f} uA, VDD and IBIAS, without the sequencer")
    print(f"read errors = {values['read_errors']}")
    return 0 if values["read_errors"] == "0" else 1


if __name__ == "__main__":
    sys.exit(main())
