#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "seq_bench.sv")
RTL = os.path.join(ROOT, "rtl", "puf_seq.sv")
MODEL = os.path.join(ROOT, "model", "puf_model.sv")

MARKER = "seq_bench finished"
FIGURES = ("failures", "checks", "reads", "read_fast_us", "first_bit_lp_us", "bit_lp_us")
COUNTS = ("failures", "checks", "reads")

FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


class BenchError(Exception):
    pass


# OUTPUT PARSING
def parse_output(text, marker, names):
    """Figures and failure lines of a bench log that must end with MARKER and print every one of NAMES.

    Every other line, a figure printed twice or anything after the marker raises BenchError.
    """
    figures = {}
    failed = []
    finished = False
    for line in text.splitlines():
        if not line.strip():
            continue
        if finished:
            raise BenchError(f"output after the end of the bench: {line!r}")
        if line == marker:
            finished = True
            continue
        if line.startswith("FAIL "):
            failed.append(line)
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise BenchError(f"unparsed line: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        figures[name] = float(value)
    if not finished:
        raise BenchError("the bench stopped before its end")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return figures, failed


def counts(figures, names):
    for name in names:
        value = figures[name]
        if value != int(value) or value < 0:
            raise BenchError(f"{name} is not a count: {value}")
        figures[name] = int(value)


def bench_figures(text):
    figures, failed = parse_output(text, MARKER, FIGURES)
    counts(figures, COUNTS)
    if figures["checks"] == 0:
        raise BenchError("no check ran")
    if figures["failures"] > figures["checks"]:
        raise BenchError("more failures than checks")
    if len(failed) > figures["failures"] or (figures["failures"] > 0) != bool(failed):
        raise BenchError(f"{len(failed)} failure lines against failures = {figures['failures']}")
    return figures, failed


# BUILD AND RUN
def build_and_run(sources, folder, name):
    """Compile SOURCES with Icarus into FOLDER and return what the simulation printed."""
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"missing source {path}")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, name + ".vvp")
    if os.path.exists(binary):
        os.remove(binary)

    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", binary, *sources],
                           capture_output=True, text=True)
    if built.stderr:
        sys.stderr.write(built.stderr)
    if built.returncode != 0 or not os.path.isfile(binary):
        raise BenchError(f"iverilog failed with exit status {built.returncode}")

    run = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with status {run.returncode}: {run.stderr.strip()[-500:]}")
    if run.stderr.strip():
        raise BenchError("vvp wrote to stderr: " + run.stderr.strip()[-500:])
    return run.stdout


def default_folder(name):
    return os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", name)


def print_figures(figures, names, failed):
    for line in failed:
        print(line, file=sys.stderr)
    for name in names:
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking sequencer bench around the macro model, in Icarus.")
    parser.add_argument("--folder", default=default_folder("seq_bench"), help="build and run folder")
    parser.add_argument("--rtl", default=RTL, help="sequencer source")
    args = parser.parse_args(argv)
    try:
        text = build_and_run([BENCH, args.rtl, MODEL], args.folder, "seq_bench")
        figures, failed = bench_figures(text)
    except (BenchError, OSError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures, FIGURES, failed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
