#!/usr/bin/env python3
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import residual  # noqa: E402
import runenv  # noqa: E402

# kit's cap_mim_m3_1 area capacitance, F per um2
MIM_DENSITY = 2.0e-15
LABELS = ("bit0", "after_high", "after_low")
PAIR_DEVICE = "@m.xpair{}.xm{}.msky130_fd_pr__nfet_01v8"
MODEL_FILES = [os.path.join(runenv.ROOT, "benches", "model_tb.sv"), os.path.join(runenv.ROOT, "model", "puf_model.sv"),
               os.path.join(runenv.ROOT, "rtl", "puf_seq.sv")]


def core_lines(path):
    """Device lines of the puf_core subcircuit in the netlist at PATH, continuation lines joined."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    match = re.search(r"^\.subckt\s+puf_core\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise measure.MeasureError(f"{path}: no puf_core subcircuit")
    return [line.split() for line in match.group(1).splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def aux_devices(path):
    """Instance names of the aux pair's VOFF side, found by their nodes, so the extracted core serves too."""
    names = [words[0].lower() for words in core_lines(path)
             if len(words) > 5 and words[0][0] in "xX" and words[2].upper() == "VOFF"
             and words[1].upper() in ("X1", "X2") and words[5].lower() == "sky130_fd_pr__nfet_01v8_lvt"]
    if not names:
        raise measure.MeasureError(f"{path}: no aux device with its gate on VOFF")
    return names


def hold_capacitance(path):
    """C_hold from its drawn size: the MIM capacitor on VOFF."""
    for words in core_lines(path):
        if len(words) > 3 and words[1].upper() == "VOFF" and words[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            return float(size["w"]) * float(size["l"]) * MIM_DENSITY
    raise measure.MeasureError(f"{path}: no MIM capacitor on VOFF")


def core_netlist(run):
    """The netlist that holds this run's puf_core: signoff's, or the schematic."""
    return run.netlist if "puf_core" in runenv.defined_cells(run.netlist) else os.path.join(runenv.ROOT, "spice",
                                                                                            "puf_core.sp")


def balance(session):
    """Pairs 0 and 1 with both devices at their mean threshold shift, before any analysis."""
    for pair in (0, 1):
        first, second = PAIR_DEVICE.format(pair, 1) + "[delvto]", PAIR_DEVICE.format(pair, 2) + "[delvto]"
        drawn = session.values(f"print {first} {second}", [first, second])
        mean = (drawn[first] + drawn[second]) / 2
        session.command(f"alter {first} = {mean:.15g}\nalter {second} = {mean:.15g}")


def characterise(session, times, run, aux, gain_step=None):
    """Model parameters from balanced pairs: one comparison at zero input, and one with VY sent to each rail.

    GAIN_STEP, where given, adds a comparison at that input, whose difference from zero sets GAIN.
    """
    first, later = times
    period = first["period"]
    fork0 = first["select"] - period / 4
    gm_aux = " + ".join(f"@m.xcore.{name}.msky130_fd_pr__nfet_01v8_lvt[gm]" for name in aux)
    gm_in = PAIR_DEVICE.format(0, 1) + "[gm]"
    session.command("set numdgt=12\nsave v(vy) v(voff) v(vref) v(vrst) " + gm_in + " "
                    + " ".join(f"@m.xcore.{name}.msky130_fd_pr__nfet_01v8_lvt[gm]" for name in aux))
    balance(session)
    session.command("op")
    # the branches pause first before COMP falls, and drive pair 0 from fork0 on
    session.run_to(first["comp_end"] - 50e-9, f"tran {period / 50:.4g} {later['yrst_end'] + period:.6g} 0 "
                          f"{residual.MAX_STEP[run.fast]:.4g}")
    points = {"held": first["comp_end"] - 20e-9, "opened": first["comp_end"] + 100e-9,
              "before_share": first["select"] - 20e-9, "shared": first["select"] + 0.1 * period,
              "strobe": first["strobe"]}
    expressions = {"dvy": "v(vy) - v(voff)", "voff": "v(voff)", "vref": "v(vref)", "vy": "v(vy)",
                   "gm_aux": gm_aux, "gm_in": gm_in}

    def trace(branch, drive):
        if drive:
            residual.drive(branch, 0, drive, fork0)
        found = {name: branch.values_at(time, expressions) for name, time in sorted(points.items(), key=lambda p: p[1])}
        if drive:
            found["reset_before"] = branch.values_at(later["reset"] - 20e-9, expressions)
            found["reset_after"] = branch.values_at(later["yrst_end"] - 20e-9, expressions)
        return found

    zero = session.branch(lambda branch: trace(branch, 0.0))
    stepped = session.branch(lambda branch: trace(branch, gain_step)) if gain_step else None
    rails = [session.branch(lambda branch: trace(branch, sign * residual.RAIL_DRIVE)) for sign in (1, -1)]
    c_hold = hold_capacitance(core_netlist(run))
    hold_time = points["strobe"] - points["shared"]
    parameters = {
        "C_HOLD": c_hold,
        "R_AUX": zero["held"]["gm_aux"] / zero["strobe"]["gm_in"],
        "TAU_LOOP": c_hold / zero["held"]["gm_aux"],
        "Q_INJ": c_hold * (zero["opened"]["voff"] - zero["held"]["voff"]),
        "V_SHARE": zero["shared"]["voff"] - zero["before_share"]["voff"],
        "VREF_MOVE": zero["strobe"]["vref"] - zero["held"]["vref"],
        "V_KICK": zero["shared"]["dvy"] - zero["before_share"]["dvy"],
    }
    for trace_of_rail in rails:
        swing = trace_of_rail["strobe"]["vy"] - trace_of_rail["strobe"]["vref"]
        leak = c_hold * (trace_of_rail["strobe"]["voff"] - trace_of_rail["shared"]["voff"]) / hold_time
        parameters["I_LEAK_UP" if swing > 0 else "I_LEAK_DOWN"] = leak
        step = trace_of_rail["reset_after"]["vy"] - trace_of_rail["reset_before"]["vy"]
        moved = trace_of_rail["reset_after"]["voff"] - trace_of_rail["reset_before"]["voff"]
        parameters.setdefault("K_RESET_SET", []).append(moved / step if step else 0.0)
        parameters.setdefault("V_RAIL_SET", []).append(abs(swing))
    if "I_LEAK_UP" not in parameters or "I_LEAK_DOWN" not in parameters:
        raise measure.MeasureError("both rail drives left VY on the same side")
    if stepped:
        parameters["GAIN"] = (stepped["strobe"]["dvy"] - zero["strobe"]["dvy"]) / gain_step
    parameters["K_RESET"] = sum(parameters.pop("K_RESET_SET")) / 2
    parameters["V_RAIL"] = sum(parameters.pop("V_RAIL_SET")) / 2
    return parameters, zero["strobe"]["dvy"]


def build_model(folder, fast, parameters, pair1):
    """puf_seq around puf_model in Icarus, with PARAMETERS and pair 1's offset PAIR1."""
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "model_tb.vvp")
    overrides = [f"-Pmodel_tb.FAST={fast}", f"-Pmodel_tb.PAIR1={pair1:.12g}"]
    overrides += [f"-Pmodel_tb.{name}={value:.12g}" for name, value in parameters.items()]
    build = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", binary] + overrides + MODEL_FILES,
                           capture_output=True, text=True)
    if build.returncode or not os.path.exists(binary):
        raise measure.MeasureError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return binary


def run_model(binary, after):
    """Residuals of bit 0 and bit 1, with pair 0 sending VY to the AFTER rail (high or low) or balanced (zero)."""
    if after not in ("high", "low", "zero"):
        raise measure.MeasureError(f"no rail named {after!r}")
    simulation = subprocess.run(["vvp", "-n", binary, f"+after_{after}"], capture_output=True, text=True,
                                cwd=os.path.dirname(binary))
    found = dict(re.findall(r"^(residual_bit\d|bit\d) = (\S+)$", simulation.stdout, re.M))
    if simulation.returncode or len(found) != 4:
        raise measure.MeasureError(f"the model run failed:\n{simulation.stdout}{simulation.stderr}")
    expected_bit0 = {"high": 1, "low": 0}.get(after)
    if expected_bit0 is not None and int(found["bit0"]) != expected_bit0:
        raise measure.MeasureError(f"pair 0 left the model's VY {'low' if expected_bit0 else 'high'}")
    return float(found["residual_bit0"]), float(found["residual_bit1"])


def agreement(model, transistors):
    """Largest difference between model and transistor residuals over the labels that both hold."""
    if set(model) != set(transistors) or not model:
        raise measure.MeasureError(f"labels differ: {sorted(model)} against {sorted(transistors)}")
    return max(abs(model[label] - transistors[label]) for label in model)


def main():
    run = runenv.from_environment("Model residual against the transistors' residual of the same sample")
    aux = aux_devices(core_netlist(run))
    session, times = residual.session_for(run)
    with session:
        drawn, dvth_drawn, _, count_drawn, _, slope = session.branch(
            lambda branch: residual.search_roots(branch, times, run, False, {}))
        residual.report("drawn", drawn, count_drawn)
        swapped, dvth_swapped, _, count_swapped, _, _ = session.branch(
            lambda branch: residual.search_roots(branch, times, run, True, residual.swapped_starts(drawn),
                                                 slope=slope))
        residual.report("swapped", swapped, count_swapped)
        parameters, zero_dvy = session.branch(lambda branch: characterise(branch, times, run, aux))
    for pair in (0, 1):
        print(f"dvth{pair}_drawn_mv = {dvth_drawn[f'dvth{pair}'] * 1e3:.6f}")
        print(f"dvth{pair}_swapped_mv = {dvth_swapped[f'dvth{pair}'] * 1e3:.6f}")
    if any(abs(dvth_drawn[key] + dvth_swapped[key]) > residual.SAME_DRAW for key in dvth_drawn):
        print("the exchanged pairs do not carry the drawn threshold shifts", file=sys.stderr)
        return 1
    transistors = residual.offsets(drawn, swapped)[0]

    # GAIN AND STATIC TERM
    # the search's slope is the integration gain; the static term is what the zero-input comparison
    # leaves once the model's held and handover terms are taken out
    parameters["GAIN"] = slope
    parameters["V_SPLIT"] = 0.0
    calibration = build_model(os.path.join(run.folder, "model_calibration"), run.fast, parameters, 0.0)
    parameters["V_SPLIT"] = zero_dvy / slope - run_model(calibration, "zero")[0]

    # the transistors' residual is read with pair 1 at its balance, where VY stays near VREF, so the
    # model's pair 1 sits at its static term
    binary = build_model(os.path.join(run.folder, "model"), run.fast, parameters, parameters["V_SPLIT"])
    high, low = run_model(binary, "high"), run_model(binary, "low")
    model = {"bit0": (high[0] + low[0]) / 2, "after_high": high[1], "after_low": low[1]}

    for name, value in sorted(parameters.items()):
        print(f"model_{name.lower()} = {value:.9g}")
    print(f"model_q_inj_fc = {parameters['Q_INJ'] * 1e15:.6f}")
    for label in LABELS:
        print(f"offset_{label}_mv = {transistors[label] * 1e3:.6f}")
        print(f"model_offset_{label}_mv = {model[label] * 1e3:.6f}")
    print(f"offset_mv = {measure.worst(transistors.values()) * 1e3:.6f}")
    print(f"model_offset_mv = {measure.worst(model.values()) * 1e3:.6f}")
    print(f"agreement_mv = {agreement(model, transistors) * 1e3:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
