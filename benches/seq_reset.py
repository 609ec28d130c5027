#!/usr/bin/env python3
import argparse
import os
import sys

from seq_bench import RTL, ROOT, BenchError, build_and_run, counts, default_folder, parse_output, print_figures

BENCH = os.path.join(ROOT, "benches", "seq_reset.sv")
MARKER = "seq_reset finished"
FIGURES = ("unknown_outputs", "samples")
OUTPUT_BITS = 41


def reset_figures(text):
    figures, failed = parse_output(text, MARKER, FIGURES)
    counts(figures, FIGURES)
    if figures["samples"] == 0:
        raise BenchError("no output was sampled")
    if figures["unknown_outputs"] > OUTPUT_BITS:
        raise BenchError(f"unknown_outputs {figures['unknown_outputs']} exceeds the {OUTPUT_BITS} output bits")
    if len(failed) != figures["unknown_outputs"]:
        raise BenchError(f"{len(failed)} failure lines against unknown_outputs = {figures['unknown_outputs']}")
    return figures, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reset test of the sequencer in Icarus.")
    parser.add_argument("--folder", default=default_folder("seq_reset"), help="build and run folder")
    parser.add_argument("--rtl", default=RTL, help="sequencer source")
    args = parser.parse_args(argv)
    try:
        text = build_and_run([BENCH, args.rtl], args.folder, "seq_reset")
        figures, failed = reset_figures(text)
    except (BenchError, OSError) as error:
        print(f"seq_reset: {error}", file=sys.stderr)
        return 1
    print_figures(figures, FIGURES, failed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
