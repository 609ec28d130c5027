#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tomllib

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model  # noqa: E402
import netlist  # noqa: E402
import runenv  # noqa: E402

sys.path.insert(0, os.path.join(runenv.ROOT, "design"))
import residual_budget  # noqa: E402

KEYS = 2000
KEY_SEED = 7
PAIR_GEOMETRY = ("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
SIGMAS = os.path.join(runenv.ROOT, "benches", "model_sigmas.toml")
# order of a sample's terms in keys.txt
SAMPLE_TERMS = ("V_LOAD", "V_AUX", "V_SPLITTER", "Q_INJ")
SIGMA_KEYS = {"V_LOAD": ("v_load_mv", 1e-3), "V_AUX": ("v_aux_mv", 1e-3), "V_SPLITTER": ("v_splitter_mv", 1e-3),
              "Q_INJ": ("q_inj_fc", 1e-15), "OP_COMMON": ("op_common_mv", 1e-3), "OP_PAIR": ("op_pair_mv", 1e-3)}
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


# BLOCK TERM SPREAD
def read_sigmas(path, fast):
    """The block terms' sigmas (V, and C for Q_INJ) of one range from the generated table at PATH."""
    if not os.path.exists(path):
        raise measure.MeasureError(f"no table of block sigmas {path}")
    with open(path, "rb") as handle:
        try:
            table = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise measure.MeasureError(f"{path}: {error}") from None
    section = table.get("fast" if fast else "lp")
    if not isinstance(section, dict):
        raise measure.MeasureError(f"{path}: no section for fast_range={fast}")
    sigmas = {}
    for name, (key, scale) in SIGMA_KEYS.items():
        value = section.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 <= value < 100:
            raise measure.MeasureError(f"{path}: {key} is {value!r}, not a sigma")
        sigmas[name] = value * scale
    return sigmas


def draw_keys(terms, sigmas, sigma_pair, count, seed):
    """COUNT samples: block terms about the run without mismatch, and each pair's offset and own term.

    Every term is drawn alone with its measured sigma. A pair's operating-point term is the sample's
    common part plus the pair's own.
    """
    rng = numpy.random.default_rng(seed)
    base_op = (terms["OP0"] + terms["OP1"]) / 2
    keys = []
    for _ in range(count):
        drawn = {name: terms[name] + sigmas[name] * rng.standard_normal() for name in SAMPLE_TERMS}
        common = sigmas["OP_COMMON"] * rng.standard_normal()
        pairs = [(sigma_pair * rng.standard_normal(), base_op + common + sigmas["OP_PAIR"] * rng.standard_normal())
                 for _ in range(16)]
        keys.append((drawn, pairs))
    return keys


def write_keys(path, keys):
    with open(path, "w") as handle:
        for terms, pairs in keys:
            handle.write(" ".join(f"{terms[name]:.9e}" for name in SAMPLE_TERMS))
            handle.write("".join(f" {offset:.9e} {term:.9e}" for offset, term in pairs) + "\n")


def run_keys(folder, parameters, noise, count):
    binary = os.path.join(folder, "model_stats_tb.vvp")
    overrides = [f"-Pmodel_stats_tb.{name}={value:.12g}" for name, value in parameters.items()]
    overrides += [f"-Pmodel_stats_tb.KEYS={count}", f"-Pmodel_stats_tb.SEED={KEY_SEED}",
                  f"-Pmodel_stats_tb.NOISE_RMS={noise:.12g}"]
    build = subprocess.run(["iverilog", "-g2012", "-s", "model_stats_tb", "-o", binary] + overrides + STATS_FILES,
                           capture_output=True, text=True)
    if build.returncode or not os.path.exists(binary):
        raise measure.MeasureError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    simulation = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=folder)
    keys = [int(value, 16) for value in re.findall(r"^key = ([0-9a-f]{4})$", simulation.stdout, re.M)]
    counts = dict(re.findall(r"^(bits|near_bits) = (\d+)$", simulation.stdout, re.M))
    if simulation.returncode or len(keys) != count or len(counts) != 2 or int(counts["bits"]) != 16 * count:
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
    devices = model.Devices(model.core_netlist(run))
    typical = model.Systematic(run, devices)

    # KEYS
    sigmas = read_sigmas(SIGMAS, run.fast)
    sigma_pair = residual_budget.kit_sigmas({PAIR_GEOMETRY}, run.folder)[PAIR_GEOMETRY] * 2 ** 0.5
    keys = draw_keys(typical.terms, sigmas, sigma_pair, KEYS, KEY_SEED)
    write_keys(os.path.join(run.folder, "keys.txt"), keys)
    parameters = {name: value for name, value in model.model_parameters(typical.parameters, typical.terms).items()
                  if name not in SAMPLE_TERMS + ("OP0", "OP1")}
    found, near = run_keys(run.folder, parameters, noise, KEYS)
    ones, uniqueness = key_statistics(found)

    print(f"noise_density_1khz_nv = {numpy.interp(1e3, frequencies, density) * 1e9:.3f}")
    print(f"noise_rms_uv = {noise * 1e6:.3f}")
    print(f"sigma_pair_mv = {sigma_pair * 1e3:.3f}")
    for name, (key, scale) in SIGMA_KEYS.items():
        print(f"sigma_{key} = {sigmas[name] / scale:.6f}")
    print(f"model_residual_mv = {typical.statics['bit0'] * 1e3:.6f}")
    print(f"keys = {len(found)}")
    print(f"ones_fraction = {ones:.6f}")
    print(f"uniqueness_pct = {uniqueness * 100:.4f}")
    print(f"instability_pct = {near / (16 * KEYS) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
