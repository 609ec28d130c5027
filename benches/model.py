#!/usr/bin/env python3
import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import residual  # noqa: E402
import runenv  # noqa: E402

LABELS = ("bit0", "after_high", "after_low")
# input step of the DC gain runs, and of the comparison that sets the integration gain
DC_STEP = 1e-3
GAIN_STEP = 0.2e-3
# threshold step on one half of the splitter, which sets the two hold capacitors apart for the share
SPLIT_STEP = 5e-3
# COMP falls this long after the hold bench starts
HOLD_EDGE = 200e-9
# sample terms printed, with their unit and scale
BLOCK_PRINTS = (("v_load", "mv", 1e3), ("v_aux", "mv", 1e3), ("balance_straight", "mv", 1e3),
                ("balance_crossed", "mv", 1e3), ("v_splitter", "mv", 1e3), ("op0", "mv", 1e3), ("op1", "mv", 1e3),
                ("c_hold", "pf", 1e12), ("c_second", "pf", 1e12))
PAIR_DEVICE = "@m.xpair{}.xm{}.msky130_fd_pr__nfet_01v8"
MODEL_FILES = [os.path.join(runenv.ROOT, "benches", "model_tb.sv"), os.path.join(runenv.ROOT, "model", "puf_model.sv"),
               os.path.join(runenv.ROOT, "rtl", "puf_seq.sv")]
SOURCES = MODEL_FILES + [os.path.join(runenv.ROOT, "benches", name + ".py")
                         for name in ("model", "residual", "netlist", "ngshared", "ngpipe", "measure", "runenv")]


def core_lines(path):
    """Device lines of the puf_core subcircuit in the netlist at PATH, continuation lines joined."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    match = re.search(r"^\.subckt\s+puf_core\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise measure.MeasureError(f"{path}: no puf_core subcircuit")
    return [line.split() for line in match.group(1).splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def aux_devices(path, gate="VOFF"):
    """Instance names of the aux pair's GATE side, found by their nodes, so the extracted core serves too."""
    names = [words[0].lower() for words in core_lines(path)
             if len(words) > 5 and words[0][0] in "xX" and words[2].upper() == gate
             and words[1].upper() in ("X1", "X2") and words[5].lower() == "sky130_fd_pr__nfet_01v8_lvt"]
    if not names:
        raise measure.MeasureError(f"{path}: no aux device with its gate on {gate}")
    return names


def reset_switch(path):
    """Instance names and models of the VY reset switch: every transistor between VY and VRST."""
    found = [(words[0].lower(), words[5].lower()) for words in core_lines(path)
             if len(words) > 5 and words[0][0] in "xX" and words[5].lower().startswith("sky130_fd_pr__")
             and {words[1].upper(), words[3].upper()} == {"VY", "VRST"}]
    if not found:
        raise measure.MeasureError(f"{path}: no transistor between VY and VRST")
    return found


def splitter_half(path):
    """Instance names and models of one half of the splitter's always-on unit, found from the source switch on SPLIT.

    The half is every long device that conducts between that switch and the drain switches.
    """
    lines = [words for words in core_lines(path) if words[0][0] in "xX" and len(words) > 5
             and words[5].lower().startswith("sky130_fd_pr__") and "cap_" not in words[5].lower()]
    starts = sorted(words[3] if words[1].upper() == "TAIL" else words[1] for words in lines
                    if words[2].upper() == "SPLIT" and "TAIL" in (words[1].upper(), words[3].upper()))
    if not starts:
        raise measure.MeasureError(f"{path}: no source switch on SPLIT")

    def length(words):
        return float(dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)["l"])
    nets, half, grown = {starts[0]}, [], True
    while grown:
        grown = False
        for words in lines:
            ends = {words[1], words[3]}
            if words not in half and ends & nets and length(words) >= 1.0:
                half.append(words)
                nets |= ends
                grown = True
    if not half:
        raise measure.MeasureError(f"{path}: no long device behind the source switch on {starts[0]}")
    return [(words[0].lower(), words[5].lower()) for words in half]


def hold_capacitors(path):
    """Instance names of C_hold (the MIM capacitor on VOFF) and of the second hold capacitor, with its node.

    The second capacitor is the other MIM capacitor whose top plate a switch joins to VOFF.
    """
    lines = core_lines(path)
    mim = [words for words in lines if len(words) > 3 and words[3].lower() == "sky130_fd_pr__cap_mim_m3_1"]
    hold = [words[0].lower() for words in mim if words[1].upper() == "VOFF"]
    joined = {node.lower() for words in lines if words[0][0] in "xX" and len(words) > 5
              and "VOFF" in (words[1].upper(), words[3].upper()) for node in (words[1], words[3])}
    second = [(words[0].lower(), words[1].lower()) for words in mim
              if words[1].upper() != "VOFF" and words[1].lower() in joined]
    if len(hold) != 1 or len(second) != 1:
        raise measure.MeasureError(f"{path}: expected one MIM capacitor on VOFF and one switched to it, "
                                   f"found {hold} and {second}")
    return hold[0], second[0][0], second[0][1]


def core_netlist(run):
    """The netlist that holds this run's puf_core: signoff's, or the schematic."""
    return run.netlist if "puf_core" in runenv.defined_cells(run.netlist) else os.path.join(runenv.ROOT, "spice",
                                                                                            "puf_core.sp")


class Devices:
    """The core's devices that the block benches read, as ngspice vectors of the bench's instance xcore."""

    def __init__(self, path):
        def transistor(name, model):
            return f"@m.xcore.{name}.m{model}"
        lvt = "sky130_fd_pr__nfet_01v8_lvt"
        self.reset = [transistor(name, model) for name, model in reset_switch(path)]
        self.aux_off = [transistor(name, lvt) for name in aux_devices(path, "VOFF")]
        self.aux_ref = [transistor(name, lvt) for name in aux_devices(path, "VREF")]
        self.splitter_half = [transistor(name, model) for name, model in splitter_half(path)]
        hold, second, node = hold_capacitors(path)
        self.c_hold = f"@c.xcore.{hold}.c1[capacitance]"
        self.c_second = f"@c.xcore.{second}.c1[capacitance]"
        self.second_node = f"v(xcore.{node})"


def balance(session):
    """Pairs 0 and 1 with both devices at their mean threshold shift, before any analysis."""
    for pair in (0, 1):
        first, second = PAIR_DEVICE.format(pair, 1) + "[delvto]", PAIR_DEVICE.format(pair, 2) + "[delvto]"
        drawn = session.values(f"print {first} {second}", [first, second])
        mean = (drawn[first] + drawn[second]) / 2
        session.command(f"alter {first} = {mean:.15g}\nalter {second} = {mean:.15g}")


def read(session, expressions):
    """EXPRESSIONS of the present operating point, by name."""
    names = {name: f"model_{index}" for index, name in enumerate(expressions)}
    lines = [f"let {names[name]} = {expression}" for name, expression in expressions.items()]
    lines.append("print " + " ".join(names.values()))
    found = session.values("\n".join(lines), list(names.values()))
    return {name: found[names[name]] for name in expressions}


# DC BLOCK BENCHES
# controls held at DC levels in the residual deck's own circuit, so the sample keeps its draws
CONTROLS = ("en", "yrst", "comp", "split", "chop", "strobe", "sel0", "sel1")
STATES = {
    "open": {"en", "yrst", "comp", "split"},
    "straight": {"en", "comp", "split"},
    "crossed": {"en", "comp", "split", "chop"},
    "pair0": {"en", "comp", "sel0"},
    "pair1": {"en", "comp", "sel1"},
    "open_pair0": {"en", "yrst", "comp", "sel0"},
}


def hold_levels(session, vdd, high, edges=None):
    """Every control of CONTROLS at VDD when in HIGH, else 0; EDGES maps a control to its own PWL points."""
    lines = []
    for name in CONTROLS:
        level = vdd if name in high else 0.0
        points = (edges or {}).get(name, f"0 {level:.6g} 1 {level:.6g}")
        lines.append(f"alter @v{name}[pwl] = [ {points} ]")
    session.command("\n".join(lines))


def gate_drive(session, pair, vd):
    for name, value in ((f"vgp{pair}", vd / 2), (f"vgn{pair}", -vd / 2)):
        session.command(f"alter @{name}[pwl] = [ 0 {value:.12g} 1 {value:.12g} ]")


def operating_point(session, vdd, state, expressions):
    hold_levels(session, vdd, STATES[state])
    session.command("op")
    return read(session, expressions)


def block_bench(session, run, devices, gains=False):
    """The load's, splitter's, aux pair's and hold gate's own figures, from a circuit not yet analysed.

    Every state is a DC operating point with pairs 0 and 1 set equal, but the hold step, which is a
    short transient from the crossed state in which COMP falls. GAINS adds the DC gains of the loop
    with the loop open and closed, for the run without mismatch.
    """
    vdd = run.vdd
    # every state needs gmin stepping, so the direct attempt is skipped
    session.command("option noopiter")
    balance(session)
    current = lambda names: " + ".join(f"abs({name}[id])" for name in names)  # noqa: E731
    open_terms = {"voff": "v(voff)", "vy": "v(vy)", "vrst": "v(vrst)", "i_reset": current(devices.reset),
                  "i_aux_off": current(devices.aux_off), "i_aux_ref": current(devices.aux_ref),
                  "gm_aux_off": " + ".join(f"{name}[gm]" for name in devices.aux_off),
                  "c_hold": devices.c_hold, "c_second": devices.c_second}
    found = {"open": operating_point(session, vdd, "open", open_terms)}
    for state in ("straight", "pair0", "pair1"):
        found[state] = operating_point(session, vdd, state, {"voff": "v(voff)"})
    if gains:
        reset = {"vy": "v(vy)", "vrst": "v(vrst)", "i_reset": current(devices.reset)}
        found["open_pair0"] = operating_point(session, vdd, "open_pair0", reset)
        gate_drive(session, 0, DC_STEP)
        found["open_pair0_step"] = operating_point(session, vdd, "open_pair0", reset)
        found["pair0_step"] = operating_point(session, vdd, "pair0", {"voff": "v(voff)"})
        gate_drive(session, 0, 0.0)

    found.update(hold_step(session, vdd))
    return found


def hold_step(session, vdd):
    """VOFF before and after COMP falls from the crossed state, as at the end of the compensation."""
    fall = f"0 {vdd:.6g} {HOLD_EDGE:.9g} {vdd:.6g} {HOLD_EDGE + 2e-9:.9g} 0"
    hold_levels(session, vdd, STATES["crossed"], {"comp": fall})
    session.command("save v(voff)")
    session.run_to(HOLD_EDGE - 50e-9, f"tran 1n {HOLD_EDGE + 200e-9:.9g} 0 5n")
    return {"crossed": session.values_at(HOLD_EDGE - 20e-9, {"voff": "v(voff)"}),
            "opened": session.values_at(HOLD_EDGE + 100e-9, {"voff": "v(voff)"})}


def loop_gains(found):
    """Input transconductance into VY with the loop open, and r = gm_aux / gm_in from the closed loop."""
    def load_current(point):
        # a transistor reports its channel current without a sign in either direction
        return math.copysign(point["i_reset"], point["vy"] - point["vrst"])
    gm_in = (load_current(found["open_pair0_step"]) - load_current(found["open_pair0"])) / DC_STEP
    moved = found["pair0_step"]["voff"] - found["pair0"]["voff"]
    if not gm_in > 0 or not moved > 0:
        raise measure.MeasureError(f"the loop gains have the wrong sign: {gm_in:.4g} S, VOFF moved {moved:.4g} V")
    return gm_in, DC_STEP / moved, found["open"]["gm_aux_off"]


def block_terms(found, gm_in, r_aux, gm_aux_side):
    """The model's sample terms from a block bench's figures, at the input unless named otherwise."""
    point = found["open"]
    load = math.copysign(point["i_reset"], point["vy"] - point["vrst"]) / gm_in
    aux = -(point["i_aux_off"] - point["i_aux_ref"]) / gm_aux_side
    straight, crossed = (found[state]["voff"] - point["voff"] for state in ("straight", "crossed"))
    average = (straight + crossed) / 2
    return {
        "V_LOAD": load - r_aux * aux,
        "V_AUX": aux,
        "V_SPLITTER": r_aux * (straight - crossed) / 2,
        "BALANCE_STRAIGHT": r_aux * straight,
        "BALANCE_CROSSED": r_aux * crossed,
        "OP0": r_aux * (found["pair0"]["voff"] - point["voff"] - average),
        "OP1": r_aux * (found["pair1"]["voff"] - point["voff"] - average),
        "Q_INJ": point["c_hold"] * (found["opened"]["voff"] - found["crossed"]["voff"]),
        "C_HOLD": point["c_hold"],
        "C_SECOND": point["c_second"],
    }


# RUN WITHOUT MISMATCH
def no_mismatch_header(text):
    """A sample's header with MC_MM_SWITCH=0 and without its title line.

    With process variation off as well, the seed draws nothing, so it is set to 1 and every sample of a
    corner gets the same header.
    """
    header, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=0", text, flags=re.M | re.I)
    if count != 1:
        raise measure.MeasureError(f"{count} MC_MM_SWITCH lines in the header, expected one")
    header = "".join(line for line in header.splitlines(True) if not line.startswith("*"))
    if re.search(r"^\.param\s+MC_PR_SWITCH\s*=\s*0\s*$", header, re.M | re.I):
        header = re.sub(r"^\.option\s+seed\s*=\s*\S+\s*$", ".option seed=1", header, flags=re.M | re.I)
    return header


def typical_key(run, header):
    """Digest of everything that the run without mismatch reads: header, cells, range and sources."""
    digest = hashlib.sha256(header.encode())
    paths = [run.netlist, run.top] + [os.path.join(runenv.ROOT, "spice", cell + ".sp") for cell in runenv.CELLS
                                      if cell not in runenv.defined_cells(run.netlist)]
    paths += SOURCES
    for path in paths:
        with open(path, "rb") as handle:
            digest.update(b"\0" + handle.read())
    digest.update(f"{run.fast} {run.vdd} {run.temp}".encode())
    return digest.hexdigest()[:16]


def typical_run(run):
    """The same netlist, corner and range with MC_MM_SWITCH=0, in a folder that every sample of the corner shares.

    The folder sits beside the run's own, so the samples of one sign-off run share it and a new run starts
    without it.
    """
    with open(run.header) as handle:
        header = no_mismatch_header(handle.read())
    folder = os.path.join(os.path.dirname(os.path.abspath(run.folder)), "no_mismatch_" + typical_key(run, header))
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    if not os.path.exists(path):
        with open(path + ".part", "w") as handle:
            handle.write(header)
        os.replace(path + ".part", path)
    return runenv.Run(folder, path, run.netlist, run.corner, run.vdd, run.temp, None, run.fast,
                      os.path.dirname(run.top))


def shared(folder, compute):
    """COMPUTE()'s JSON result, kept in FOLDER: the first caller computes it while later ones wait on a lock."""
    path = os.path.join(folder, "systematic.json")
    with open(os.path.join(folder, "lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(path):
            with open(path) as handle:
                try:
                    return json.load(handle), True
                except json.JSONDecodeError as error:
                    raise measure.MeasureError(f"{path}: {error}") from None
        result = compute()
        with open(path + ".part", "w") as handle:
            json.dump(result, handle)
        os.replace(path + ".part", path)
        return result, False


def systematic(session, times, run, devices, c_hold):
    """Held, leakage, handover and gain terms, and the static residuals, from the run without mismatch.

    Pair 0 reads at zero input and GAIN_STEP towards its root, and it sends VY to each rail before pair 1
    reads at zero input.
    """
    first, later = times
    period = first["period"]
    fork0 = first["select"] - period / 4
    fork1 = later["select"] - period / 4
    gm_aux = " + ".join(f"{name}[gm]" for name in devices.aux_off)
    session.command("set numdgt=12\nsave v(vy) v(voff) v(vref) " + devices.second_node + " "
                    + " ".join(f"{name}[gm]" for name in devices.aux_off))
    balance(session)
    points = {"held": first["comp_end"] - 20e-9, "before_share": first["select"] - 20e-9,
              "shared": first["select"] + 0.1 * period, "strobe": first["strobe"]}
    expressions = {"dvy": "v(vy) - v(voff)", "voff": "v(voff)", "vref": "v(vref)", "vy": "v(vy)",
                   "second": devices.second_node, "gm_aux": gm_aux}

    def trace(branch, drive):
        if drive:
            residual.drive(branch, 0, drive, fork0)
        found = {name: branch.values_at(time, expressions) for name, time in sorted(points.items(), key=lambda p: p[1])}
        if abs(drive) > GAIN_STEP:
            found["reset_before"] = branch.values_at(later["reset"] - 20e-9, expressions)
            found["reset_after"] = branch.values_at(later["yrst_end"] - 20e-9, expressions)
            branch.run_to(fork1)
            found["later"] = branch.values_at(later["strobe"], expressions)
        return found

    # the loop settles from the preset with both capacitors, and from the straight balance on C_hold alone
    half = first["comp_end"] - 0.5 * period - first["chop"]
    settling = {"straight_1": first["yrst_end"] + half / 6, "straight_2": first["yrst_end"] + half / 3,
                "straight": first["chop"] - 20e-9, "crossed_1": first["chop"] + half / 12,
                "crossed_2": first["chop"] + half / 6, "crossed": points["held"],
                "before_share": points["before_share"], "shared": points["shared"]}

    def split_apart(branch):
        # one splitter half stepped from the start moves the straight and crossed balances apart
        for name in devices.splitter_half:
            vector = f"{name}[delvto]"
            drawn = branch.values(f"print {vector}", [vector])[vector]
            branch.command(f"alter {vector} = {drawn + SPLIT_STEP:.15g}")
        branch.command("op")
        branch.run_to(first["yrst_end"], analysis)
        nodes = {"voff": "v(voff)", "second": devices.second_node}
        return {name: branch.values_at(time, nodes) for name, time in sorted(settling.items(), key=lambda p: p[1])}

    analysis = f"tran {period / 50:.4g} {later['strobe'] + 4e-9:.6g} 0 {residual.MAX_STEP[run.fast]:.4g}"
    apart = session.branch(split_apart)
    session.command("op")
    session.run_to(first["comp_end"] - 50e-9, analysis)
    zero = session.branch(lambda branch: trace(branch, 0.0))
    # the step goes towards the root, so the static residual is read between two points
    step = -math.copysign(GAIN_STEP, zero["strobe"]["dvy"])
    stepped = session.branch(lambda branch: trace(branch, step))
    rails = [session.branch(lambda branch: trace(branch, sign * residual.RAIL_DRIVE)) for sign in (1, -1)]
    gain = (stepped["strobe"]["dvy"] - zero["strobe"]["dvy"]) / step

    hold_time = points["strobe"] - points["shared"]
    return systematic_terms(zero, gain, apart, settling, rails, c_hold, hold_time)


def systematic_terms(zero, gain, apart, settling, rails, c_hold, hold_time):
    """Systematic parameters and static residuals from the traces of the run without mismatch.

    ZERO is bit 0's trace at zero input, APART the bit-0 trace with one splitter half stepped (read at the
    times SETTLING), and RAILS the traces with pair 0 sending VY to each rail.
    """
    # SHARE
    # VOFF after the share is (1 - w) VOFF + w VA before it, plus the switches' charge
    moved = {name: {node: apart[name][node] - zero[name][node] for node in ("voff", "second")}
             for name in ("before_share", "shared")}
    spread = moved["before_share"]["second"] - moved["before_share"]["voff"]
    if abs(spread) < 0.1 * SPLIT_STEP:
        raise measure.MeasureError(f"the stepped splitter set the hold capacitors only {spread:.3g} V apart")
    weight = (moved["shared"]["voff"] - moved["before_share"]["voff"]) / spread

    # SETTLING
    def time_constant(phase):
        late = [apart[f"{phase}_{k}"]["voff"] - apart[phase]["voff"] for k in (1, 2)]
        if late[0] * late[1] <= 0 or abs(late[1]) >= abs(late[0]):
            raise measure.MeasureError(f"VOFF does not settle in the {phase} half: {late}")
        return (settling[f"{phase}_2"] - settling[f"{phase}_1"]) / math.log(late[0] / late[1])

    before = zero["before_share"]
    parameters = {
        "GAIN": gain,
        "GM_AUX": zero["held"]["gm_aux"],
        "W_SHARE": weight,
        "TAU_LOOP": time_constant("crossed"),
        "TAU_STRAIGHT": time_constant("straight"),
        "V_SHARE": zero["shared"]["voff"] - (1 - weight) * before["voff"] - weight * before["second"],
        "VREF_MOVE": zero["strobe"]["vref"] - zero["held"]["vref"],
        "V_KICK": zero["shared"]["dvy"] - zero["before_share"]["dvy"],
    }

    # RAILS
    statics = {"bit0": zero["strobe"]["dvy"] / gain}
    resets, swings = [], []
    for found in rails:
        swing = found["strobe"]["vy"] - found["strobe"]["vref"]
        label = "after_high" if swing > 0 else "after_low"
        parameters["I_LEAK_UP" if swing > 0 else "I_LEAK_DOWN"] = (
            c_hold * (found["strobe"]["voff"] - found["shared"]["voff"]) / hold_time)
        step = found["reset_after"]["vy"] - found["reset_before"]["vy"]
        resets.append((found["reset_after"]["voff"] - found["reset_before"]["voff"]) / step if step else 0.0)
        swings.append(abs(swing))
        statics[label] = found["later"]["dvy"] / gain
    if set(statics) != set(LABELS):
        raise measure.MeasureError("both rail drives left VY on the same side")
    parameters["K_RESET"] = sum(resets) / 2
    parameters["V_RAIL"] = sum(swings) / 2
    return parameters, statics


# REAL-NUMBER MODEL
def build_model(folder, fast, parameters):
    """puf_seq around puf_model in Icarus, with PARAMETERS."""
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "model_tb.vvp")
    overrides = [f"-Pmodel_tb.FAST={fast}"]
    overrides += [f"-Pmodel_tb.{name}={value:.12g}" for name, value in parameters.items()]
    build = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", binary] + overrides + MODEL_FILES,
                           capture_output=True, text=True)
    if build.returncode or not os.path.exists(binary):
        raise measure.MeasureError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return binary


def run_model(binary, pair0, pair1=0.0):
    """Residuals of bit 0 and bit 1 with pairs 0 and 1 at offsets PAIR0 and PAIR1 (V)."""
    simulation = subprocess.run(["vvp", "-n", binary, f"+pair0={pair0:.12g}", f"+pair1={pair1:.12g}"],
                                capture_output=True, text=True, cwd=os.path.dirname(binary))
    found = dict(re.findall(r"^(residual_bit\d|bit\d) = (\S+)$", simulation.stdout, re.M))
    if simulation.returncode or len(found) != 4:
        raise measure.MeasureError(f"the model run failed:\n{simulation.stdout}{simulation.stderr}")
    return float(found["residual_bit0"]), float(found["residual_bit1"]), int(found["bit0"])


def read_offsets(binary, later_at_zero=False):
    """Model residuals at the transistor search's roots: bit 0 at its balance, and bit 1 at its balance
    after pair 0 sent VY to each rail. LATER_AT_ZERO reads bit 1 at zero input instead, as the run without
    mismatch does.
    """
    # the residual itself sets VY's swing, so each balance is found in two passes
    found = {"bit0": run_model(binary, run_model(binary, 0.0)[0])[0]}
    for label, pair0 in (("after_high", -residual.RAIL_DRIVE), ("after_low", residual.RAIL_DRIVE)):
        pair1 = 0.0 if later_at_zero else run_model(binary, pair0)[1]
        _, later, bit = run_model(binary, pair0, pair1)
        if bit != (1 if label == "after_high" else 0):
            raise measure.MeasureError(f"pair 0 did not send the model's VY {label[6:]}")
        found[label] = later
    return found


def agreement(model, transistors):
    """Largest difference between model and transistor residuals over the labels that both hold."""
    if set(model) != set(transistors) or not model:
        raise measure.MeasureError(f"labels differ: {sorted(model)} against {sorted(transistors)}")
    return max(abs(model[label] - transistors[label]) for label in model)


def model_parameters(fixed, own):
    """The model's parameters: the systematic ones FIXED and the sample's OWN, without the printed-only terms."""
    merged = {**fixed, **own}
    for name in ("GM_AUX", "BALANCE_STRAIGHT", "BALANCE_CROSSED", "GM_IN", "GM_AUX_SIDE", "C_SECOND"):
        merged.pop(name, None)
    return merged


class Systematic:
    """The run without mismatch: its gains, its own block terms, and the systematic model parameters."""

    def __init__(self, run, devices):
        self.run = typical_run(run)
        found, reused = shared(self.run.folder, lambda: self.compute(devices))
        print(f"# run without mismatch: {'read from' if reused else 'made in'} {self.run.folder}")
        self.found, self.terms = found["found"], found["terms"]
        self.gm_in, self.r_aux, self.gm_aux_side = found["gains"]
        self.parameters, self.statics = found["parameters"], found["statics"]

    def compute(self, devices):
        run = self.run
        session, times = residual.session_for(run)
        with session:
            found = session.branch(lambda branch: block_bench(branch, run, devices, gains=True))
            gains = loop_gains(found)
            terms = block_terms(found, *gains)
            parameters, statics = session.branch(lambda branch: systematic(branch, times, run, devices,
                                                                           terms["C_HOLD"]))
        parameters.update({"R_AUX": gains[1], "GM_IN": gains[0], "GM_AUX_SIDE": gains[2]})

        # STATIC TERMS
        # what the run without mismatch leaves beside its own block terms, for bit 0 and the later bits
        calibration = build_model(os.path.join(run.folder, "model_calibration"), run.fast,
                                  model_parameters(parameters, terms))
        bare = read_offsets(calibration, later_at_zero=True)
        parameters["V_SPLIT"] = statics["bit0"] - bare["bit0"]
        parameters["V_LATER"] = (sum(statics[label] - bare[label] for label in LABELS[1:]) / 2
                                 - parameters["V_SPLIT"])
        return {"found": found, "gains": list(gains), "terms": terms, "parameters": parameters, "statics": statics}

    def gains(self):
        return self.gm_in, self.r_aux, self.gm_aux_side


def main():
    run = runenv.from_environment("Model residual against the transistors' residual of the same sample")
    devices = Devices(core_netlist(run))
    typical = Systematic(run, devices)

    # SAMPLE
    session, times = residual.session_for(run)
    with session:
        drawn, dvth_drawn, _, count_drawn, _, slope = session.branch(
            lambda branch: residual.search_roots(branch, times, run, False, {}))
        residual.report("drawn", drawn, count_drawn)
        swapped, dvth_swapped, _, count_swapped, _, _ = session.branch(
            lambda branch: residual.search_roots(branch, times, run, True, residual.swapped_starts(drawn),
                                                 slope=slope))
        residual.report("swapped", swapped, count_swapped)
        found = session.branch(lambda branch: block_bench(branch, run, devices))
    for pair in (0, 1):
        print(f"dvth{pair}_drawn_mv = {dvth_drawn[f'dvth{pair}'] * 1e3:.6f}")
        print(f"dvth{pair}_swapped_mv = {dvth_swapped[f'dvth{pair}'] * 1e3:.6f}")
    if any(abs(dvth_drawn[key] + dvth_swapped[key]) > residual.SAME_DRAW for key in dvth_drawn):
        print("the exchanged pairs do not carry the drawn threshold shifts", file=sys.stderr)
        return 1
    transistors = residual.offsets(drawn, swapped)[0]
    sample_terms = block_terms(found, *typical.gains())
    binary = build_model(os.path.join(run.folder, "model"), run.fast,
                         model_parameters(typical.parameters, sample_terms))
    model = read_offsets(binary)

    for name, value in sorted(typical.parameters.items()):
        print(f"model_{name.lower()} = {value:.9g}")
    for label in LABELS:
        print(f"typical_offset_{label}_mv = {typical.statics[label] * 1e3:.6f}")
    for name, unit, scale in BLOCK_PRINTS:
        print(f"{name}_{unit} = {sample_terms[name.upper()] * scale:.6f}")
    print(f"model_q_inj_fc = {sample_terms['Q_INJ'] * 1e15:.6f}")
    for label in LABELS:
        print(f"offset_{label}_mv = {transistors[label] * 1e3:.6f}")
        print(f"model_offset_{label}_mv = {model[label] * 1e3:.6f}")
    print(f"offset_mv = {measure.worst(transistors.values()) * 1e3:.6f}")
    print(f"model_offset_mv = {measure.worst(model.values()) * 1e3:.6f}")
    print(f"agreement_mv = {agreement(model, transistors) * 1e3:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
