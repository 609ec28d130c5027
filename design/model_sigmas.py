#!/usr/bin/env python3
import argparse
import glob
import math
import os
import re
import statistics
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
OUTPUT = os.path.join(ROOT, "benches", "model_sigmas.toml")
# printed figure of the model bench, key in the table
TERMS = {"v_load_mv": "v_load_mv", "v_aux_mv": "v_aux_mv", "v_splitter_mv": "v_splitter_mv",
         "model_q_inj_fc": "q_inj_fc"}
MIN_SAMPLES = 10


def sample_figures(folder):
    """Printed figures of each mismatch sample of the model bench in a signoff sim output FOLDER."""
    logs = sorted(glob.glob(os.path.join(folder, "spec", "model", "*_sample_*", "command.log")))
    if not logs:
        raise ValueError(f"{folder}: no model sample logs under spec/model")
    samples = []
    for path in logs:
        with open(path) as handle:
            found = dict(re.findall(r"^(\w+) = (\S+)$", handle.read(), re.M))
        needed = list(TERMS) + ["op0_mv", "op1_mv", "agreement_mv"]
        missing = [name for name in needed if name not in found]
        if missing:
            raise ValueError(f"{path}: no {', '.join(missing)}; the run did not finish")
        samples.append({name: float(found[name]) for name in needed})
    return samples


def sigmas(samples):
    """Sample sigma of each block term, and the operating-point term split into a common part and a pair's own.

    The difference of pairs 0 and 1 carries twice a pair's own variance, and their mean the common
    variance plus half of it.
    """
    if len(samples) < MIN_SAMPLES:
        raise ValueError(f"{len(samples)} samples, at least {MIN_SAMPLES} needed")
    found = {key: statistics.stdev(sample[name] for sample in samples) for name, key in TERMS.items()}
    own = statistics.variance(sample["op0_mv"] - sample["op1_mv"] for sample in samples) / 2
    mean = statistics.variance((sample["op0_mv"] + sample["op1_mv"]) / 2 for sample in samples)
    found["op_pair_mv"] = math.sqrt(own)
    found["op_common_mv"] = math.sqrt(max(mean - own / 2, 0.0))
    return found


def table(sections, run):
    lines = [f"# written by design/model_sigmas.py from the model bench's samples of {run}"]
    for name, (count, values) in sections.items():
        lines += ["", f"[{name}]", f"samples = {count}"]
        lines += [f"{key} = {value:.6g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Sigmas of the model's block terms from the model bench's samples")
    parser.add_argument("--fast", required=True, help="signoff sim output of the model bench at fast_range=1")
    parser.add_argument("--lp", required=True, help="signoff sim output of the model bench at fast_range=0")
    parser.add_argument("--run", required=True, help="the run that made them, for the table's first line")
    parser.add_argument("--out", default=OUTPUT)
    args = parser.parse_args()
    sections = {}
    for name, folder in (("fast", args.fast), ("lp", args.lp)):
        samples = sample_figures(folder)
        sections[name] = (len(samples), sigmas(samples))
    with open(args.out, "w") as handle:
        handle.write(table(sections, args.run))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
