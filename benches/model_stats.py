#!/usr/bin/env python3
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model  # noqa: E402
import netlist  # noqa: E402
import residual  # noqa: E402
import runenv  # noqa: E402

sys.path.insert(0, os.path.join(runenv.ROOT, "design"))
import residual_budget  # noqa: E402

KEYS = 2000
KEY_SEED = 7
GAIN_STEP = 0.2e-3
PAIR_GEOMETRY = ("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
# flicker noise is counted down to 1 Hz, for re-reads within about a second of each other
NOISE_LOW_HZ = 1.0
NOISE_HIGH_HZ = 1e8
STATS_FILES = [os.path.join(runenv.ROOT, "benches", "model_stats_tb.sv")] + model.MODEL_FILES[1:]


def noise_deck(run):
    """puf16 held in compensation with pair 0 selected, its gate driven by the noise input VGP."""
    vdd = run.vdd

    def gates(words):
        vdd_node, vss, _, _, *rest = words
        return [vdd_node, vss, "gp0", "vcm"] + rest
    lines = ["* input noise of the selected pair and the load", run.preamble(),
             f"Vdd vdd 0 {vdd}", "Iref vdd ibias 100n", f"Vrng rng 0 {run.fast * vdd}", f"Ven en 0 {vdd}",
             f"Vcomp comp 0 {vdd}", "Vsplit split 0 0", "Vchop chop 0 0", "Vyrst yrst 0 0", "Vstrobe strobe 0 0",
             f"Vsel0 sel0 0 {vdd}"] + [f"Vsel{k} sel{k} 0 0" for k in range(1, 16)]
    lines += ["Vgp gp0 vcm dc 0 ac 1", netlist.bench_netlist({"XPAIR0": gates}, path=run.top).rstrip("\n"),
              ".control", "set num_threads=1", "op",
              f"noise v(vy) vgp dec 20 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}", "setplot noise1",
              "wrdata input_noise.txt inoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spectrum(path):
    """Frequencies and input noise densities (V/rtHz) from ngspice's wrdata table."""
    if not os.path.exists(path):
        raise measure.MeasureError(f"no noise table {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if len(values) != 2 or not all(numpy.isfinite(values)) or values[1] < 0:
                raise measure.MeasureError(f"{path}:{number}: expected frequency and density, got {line.strip()!r}")
            rows.append(values)
    if len(rows) < 10:
        raise measure.MeasureError(f"{path}: {len(rows)} points")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise measure.MeasureError(f"{path}: frequencies do not rise")
    return table[:, 0], table[:, 1]


def integrated_noise(frequencies, density, integration):
    """RMS input noise of a comparison that integrates for INTEGRATION seconds: S(f) sinc^2(f t) over f."""
    weight = numpy.sinc(frequencies * integration) ** 2
    power = density ** 2 * weight
    return float(numpy.sqrt(numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(frequencies))))


def key_statistics(keys):
    """Ones fraction and mean fractional Hamming distance between every two of KEYS (16-bit integers)."""
    if len(keys) < 2:
        raise measure.MeasureError("fewer than two keys")
    bits = numpy.array([[(key >> k) & 1 for k in range(16)] for key in keys], dtype=float)
    differences = bits @ (1 - bits).T + (1 - bits) @ bits.T
    count = len(keys)
    uniqueness = numpy.sum(numpy.triu(differences, 1)) / (count * (count - 1) / 2) / 16
    return float(bits.mean()), float(uniqueness)


def run_keys(folder, parameters, sigma_pair, noise):
    binary = os.path.join(folder, "model_stats_tb.vvp")
    overrides = [f"-Pmodel_stats_tb.{name}={value:.12g}" for name, value in parameters.items()]
    overrides += [f"-Pmodel_stats_tb.KEYS={KEYS}", f"-Pmodel_stats_tb.SEED={KEY_SEED}",
                  f"-Pmodel_stats_tb.SIGMA_PAIR={sigma_pair:.12g}", f"-Pmodel_stats_tb.NOISE_RMS={noise:.12g}"]
    build = subprocess.run(["iverilog", "-g2012", "-s", "model_stats_tb", "-o", binary] + overrides + STATS_FILES,
                           capture_output=True, text=True)
    if build.returncode or not os.path.exists(binary):
        raise measure.MeasureError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    simulation = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=folder)
    keys = [int(value, 16) for value in re.findall(r"^key = ([0-9a-f]{4})$", simulation.stdout, re.M)]
    counts = dict(re.findall(r"^(bits|near_bits) = (\d+)$", simulation.stdout, re.M))
    if simulation.returncode or len(keys) != KEYS or len(counts) != 2 or int(counts["bits"]) != 16 * KEYS:
        raise measure.MeasureError(f"the model's key run failed:\n{simulation.stdout[-2000:]}{simulation.stderr}")
    return keys, int(counts["near_bits"])


def main():
    run = runenv.from_environment("Key statistics of the model, with the input noise from .noise")
    first, _ = netlist.bit_times(run.fast, start=1e-6, count=2)
    integration = first["strobe"] - first["select"]

    # NOISE
    deck = os.path.join(run.folder, "input_noise.sp")
    with open(deck, "w") as handle:
        handle.write(noise_deck(run))
    runenv.kit.write_spice_init(run.folder)
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=run.folder)
    with open(os.path.join(run.folder, "input_noise.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode or re.search(r"^\s*error", result.stdout, re.M | re.I):
        raise measure.MeasureError(f"the noise run failed, see {run.folder}/input_noise.log")
    frequencies, density = read_spectrum(os.path.join(run.folder, "input_noise.txt"))
    noise = integrated_noise(frequencies, density, integration)

    # MODEL PARAMETERS
    aux = model.aux_devices(model.core_netlist(run))
    session, times = residual.session_for(run)
    with session:
        parameters, zero_dvy = session.branch(lambda branch: model.characterise(branch, times, run, aux, GAIN_STEP))
    parameters["V_SPLIT"] = 0.0
    calibration = model.build_model(os.path.join(run.folder, "model_calibration"), run.fast, parameters, 0.0)
    parameters["V_SPLIT"] = zero_dvy / parameters["GAIN"] - model.run_model(calibration, "zero")[0]

    # KEYS
    sigma_vth = residual_budget.kit_sigmas({PAIR_GEOMETRY}, run.folder)[PAIR_GEOMETRY]
    sigma_pair = sigma_vth * 2 ** 0.5
    keys, near = run_keys(run.folder, parameters, sigma_pair, noise)
    ones, uniqueness = key_statistics(keys)

    print(f"noise_density_1khz_nv = {numpy.interp(1e3, frequencies, density) * 1e9:.3f}")
    print(f"noise_rms_uv = {noise * 1e6:.3f}")
    print(f"sigma_pair_mv = {sigma_pair * 1e3:.3f}")
    print(f"model_residual_mv = {parameters['V_SPLIT'] * 1e3:.6f}")
    print(f"keys = {len(keys)}")
    print(f"ones_fraction = {ones:.6f}")
    print(f"uniqueness_pct = {uniqueness * 100:.4f}")
    print(f"instability_pct = {near / (16 * KEYS) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
