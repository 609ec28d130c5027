#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import kit  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import runenv  # noqa: E402

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)

# SHORTEST BENCH OF EACH BLOCK
# deck benches with their post script, and command benches that take a corner and a seed
DECKS = {"bias": ("benches/bias.sp", "benches/settle.py"), "loop": ("benches/loop.sp", "benches/loop_margin.py"),
         "hold": ("benches/hold.sp", None), "latch": ("benches/latch.sp", None)}
COMMANDS = {"residual": "benches/residual.py", "key": "benches/key.py"}
SEED = 1


def run_case(bench, corner, fast, folder):
    """Figures of one bench at one crossing and range, or the reason why it gave none."""
    work = os.path.join(folder, f"{bench}_{corner}_fast{fast}")
    os.makedirs(work, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=work)
    if bench in DECKS:
        deck, post = DECKS[bench]
        with open(os.path.join(work, "deck.sp"), "w") as handle:
            handle.write(runenv.local_deck(deck, kit.corner_header(corner), fast, runenv.EXTRACTED))
        kit.write_spice_init(work)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
        output = result.stdout
        if result.returncode == 0 and post:
            posted = subprocess.run([sys.executable, os.path.join(ROOT, post)], cwd=work, env=environment,
                                    capture_output=True, text=True)
            output += posted.stdout
            result = posted if posted.returncode else result
    else:
        result = subprocess.run([sys.executable, os.path.join(ROOT, COMMANDS[bench]), "--corner", corner,
                                 "--fast", str(fast), "--seed", str(SEED), "--folder", work,
                                 "--core", runenv.EXTRACTED],
                                cwd=ROOT, capture_output=True, text=True)
        output = result.stdout
    with open(os.path.join(work, "figures.log"), "w") as handle:
        handle.write(output + result.stderr)
    figures = {name: float(number) for name, number in FIGURE.findall(output)}
    failure = None
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        failure = (result.stderr.strip().splitlines() or ["failed"])[-1]
    elif not figures:
        failure = "no figure printed"
    return bench, corner, fast, figures, failure


def main():
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the crossings outside CI")
    parser.add_argument("--crossings", nargs="+", default=sorted(kit.CROSSINGS))
    parser.add_argument("--benches", nargs="+", default=list(DECKS) + list(COMMANDS))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    cases = [(bench, corner, fast, os.path.abspath(args.folder))
             for corner in args.crossings for fast in (0, 1) for bench in args.benches]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_case, *zip(*cases)))
    failed = 0
    for bench, corner, fast, figures, failure in results:
        shown = " ".join(f"{name}={value:.4g}" for name, value in figures.items())
        print(f"{corner:16} {'fast' if fast else 'LP':4} {bench:9} {'FAILED ' + failure if failure else shown}")
        failed += failure is not None
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
