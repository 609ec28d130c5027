import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model  # noqa: E402

CORE = os.path.join(ROOT, "tests", "cases", "model_core.sp")
PERIOD = 1e-6


# NETLIST READING
def test_aux_devices_found_by_their_nodes():
    assert model.aux_devices(CORE) == ["x34", "x106"]
    assert model.aux_devices(CORE, "VREF") == ["x33"]


def test_reset_switch_found_in_either_orientation():
    assert model.reset_switch(CORE) == [("x9", "sky130_fd_pr__nfet_01v8_lvt"), ("x63", "sky130_fd_pr__pfet_01v8_lvt")]


def test_splitter_half_follows_the_first_switch_on_split():
    assert model.splitter_half(CORE) == [("x40", "sky130_fd_pr__nfet_01v8"), ("x41", "sky130_fd_pr__nfet_01v8")]


def test_hold_capacitors_are_the_mim_on_voff_and_the_one_switched_to_it():
    assert model.hold_capacitors(CORE) == ("x200", "x201", "va")


def test_schematic_core_serves_too():
    path = os.path.join(ROOT, "spice", "puf_core.sp")
    assert model.aux_devices(path) == ["xax2", "xax2x"]
    assert model.hold_capacitors(path) == ("xch", "xca", "va")
    assert {name for name, _ in model.reset_switch(path)} == {"xrn", "xrp"}
    assert sorted(name for name, _ in model.splitter_half(path)) == ["xsp1a", "xsp1b", "xsp1c", "xsp1d"]


def test_netlist_without_core_fails(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    for reader in (model.aux_devices, model.hold_capacitors, model.reset_switch,
                   model.splitter_half):
        with pytest.raises(measure.MeasureError):
            reader(str(path))


# RUN WITHOUT MISMATCH
SAMPLE_HEADER = ("* tt fast_range=1.0 sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n"
                 ".param mismatch_factor=1\n.option seed=3\n.temp 27\n")


class Sample:
    def __init__(self, folder, header, cells):
        self.folder, self.header, self.netlist = str(folder), str(header), str(cells)
        self.top = os.path.join(ROOT, "spice", "puf16.sp")
        self.corner, self.vdd, self.temp, self.fast = "tt", 1.8, 27, 1


def sample(tmp_path, name, header=SAMPLE_HEADER, core=CORE):
    folder = tmp_path / "model" / name
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(open(core).read())
    return Sample(folder, folder / "header.spice", folder / "cells.spice")


def test_header_without_mismatch_and_without_its_seed():
    text = model.no_mismatch_header(SAMPLE_HEADER)
    assert text == ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param mismatch_factor=1\n.option seed=1\n.temp 27\n"


def test_seed_stays_where_process_variation_is_on():
    text = model.no_mismatch_header(SAMPLE_HEADER.replace("MC_PR_SWITCH=0", "MC_PR_SWITCH=1"))
    assert ".option seed=3\n" in text and "MC_MM_SWITCH=0" in text


@pytest.mark.parametrize("header", [".param mismatch_factor=1\n", ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=1\n"])
def test_header_without_one_mismatch_switch_fails(header):
    with pytest.raises(measure.MeasureError):
        model.no_mismatch_header(header)


def test_samples_of_a_corner_share_the_run_without_mismatch(tmp_path):
    first = model.typical_run(sample(tmp_path, "tt_sample_1"))
    second = model.typical_run(sample(tmp_path, "tt_sample_2", SAMPLE_HEADER.replace("seed=3", "seed=4")))
    assert first.folder == second.folder and os.path.dirname(first.folder) == str(tmp_path / "model")
    assert first.seed is None and "MC_MM_SWITCH=0" in open(first.header).read()


def test_another_corner_or_netlist_gets_its_own_run(tmp_path):
    base = model.typical_run(sample(tmp_path, "tt"))
    hot = model.typical_run(sample(tmp_path, "hot", SAMPLE_HEADER.replace(".temp 27", ".temp 85")))
    changed = tmp_path / "core.sp"
    changed.write_text(open(CORE).read().replace("C1 VOFF VSS 1.2f", "C1 VOFF VSS 1.3f"))
    other = model.typical_run(sample(tmp_path, "other", core=str(changed)))
    assert len({base.folder, hot.folder, other.folder}) == 3


def test_shared_result_is_made_once(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return {"gain": 500.0}
    assert model.shared(str(tmp_path), compute) == ({"gain": 500.0}, False)
    assert model.shared(str(tmp_path), compute) == ({"gain": 500.0}, True)
    assert len(calls) == 1


def test_failed_computation_leaves_no_result(tmp_path):
    def compute():
        raise measure.MeasureError("no operating point")
    with pytest.raises(measure.MeasureError):
        model.shared(str(tmp_path), compute)
    assert not (tmp_path / "systematic.json").exists()


def test_garbled_shared_result_fails(tmp_path):
    (tmp_path / "systematic.json").write_text('{"gain": 5')
    with pytest.raises(measure.MeasureError):
        model.shared(str(tmp_path), lambda: {})


# BLOCK TERMS
def gain_runs(step_vy=0.9002, voff_step=4e-3):
    return {"open": {"gm_aux_off": 1.3e-6}, "open_pair0": {"vy": 0.9, "vrst": 0.9001, "i_reset": 1e-9},
            "open_pair0_step": {"vy": step_vy, "vrst": 0.9001, "i_reset": 6e-9},
            "pair0": {"voff": 0.9}, "pair0_step": {"voff": 0.9 + voff_step}}


def test_loop_gains_from_the_open_and_closed_loop():
    # the load current turns from -1 nA to +6 nA for 1 mV at the input, and VOFF follows by 4 mV
    gm_in, r_aux, gm_aux_side = model.loop_gains(gain_runs())
    assert gm_in == pytest.approx(7e-6)
    assert r_aux == pytest.approx(0.25)
    assert gm_aux_side == pytest.approx(1.3e-6)


@pytest.mark.parametrize("runs", [gain_runs(step_vy=0.9), gain_runs(voff_step=-4e-3)])
def test_loop_gains_of_the_wrong_sign_fail(runs):
    with pytest.raises(measure.MeasureError):
        model.loop_gains(runs)


def bench_figures(vy=0.9001):
    return {"open": {"voff": 0.9, "vy": vy, "vrst": 0.9, "i_reset": 2e-9, "i_aux_off": 10.2e-9,
                     "i_aux_ref": 10.0e-9, "c_hold": 1.02e-12, "c_second": 1.01e-12},
            "straight": {"voff": 0.902}, "crossed": {"voff": 0.901}, "pair0": {"voff": 0.9021},
            "pair1": {"voff": 0.9011}, "opened": {"voff": 0.8997}}


def test_block_terms_known_answer():
    terms = model.block_terms(bench_figures(), 5e-6, 0.25, 1e-6)
    # VY above VRST: the load drives 2 nA into the reset switch, 0.4 mV at the input
    assert terms["V_AUX"] == pytest.approx(-0.2e-3)
    assert terms["V_LOAD"] == pytest.approx(0.4e-3 + 0.25 * 0.2e-3)
    assert terms["V_SPLITTER"] == pytest.approx(0.25 * 0.5e-3)
    assert terms["BALANCE_STRAIGHT"] == pytest.approx(0.5e-3) and terms["BALANCE_CROSSED"] == pytest.approx(0.25e-3)
    assert terms["OP0"] == pytest.approx(0.25 * 0.6e-3) and terms["OP1"] == pytest.approx(-0.25 * 0.4e-3)
    assert terms["Q_INJ"] == pytest.approx(1.02e-12 * -1.3e-3)


def test_load_current_takes_its_sign_from_the_drop():
    assert model.block_terms(bench_figures(vy=0.8999), 5e-6, 0.25, 1e-6)["V_LOAD"] == pytest.approx(
        -0.4e-3 + 0.25 * 0.2e-3)


# SYSTEMATIC TERMS
SETTLING = {"straight_1": 10e-6, "straight_2": 20e-6, "straight": 40e-6, "crossed_1": 45e-6, "crossed_2": 50e-6,
            "crossed": 70e-6, "before_share": 80e-6, "shared": 81e-6}


def point(voff=0.9, second=0.9, dvy=0.0, vy=0.9, vref=0.9, gm_aux=1.3e-6):
    return {"voff": voff, "second": second, "dvy": dvy, "vy": vy, "vref": vref, "gm_aux": gm_aux}


def zero_trace():
    return {"held": point(vref=0.9), "before_share": point(voff=0.9, second=0.902, dvy=0.010),
            "shared": point(voff=0.9011, second=0.9011, dvy=0.035), "strobe": point(dvy=0.05, vref=0.9001)}


def apart_trace(tau_straight=5e-6, tau_crossed=2.5e-6):
    # the stepped run settles 4 mV from its end value in each half, and parts the capacitors by 2 mV more
    found = {}
    for phase, tau in (("straight", tau_straight), ("crossed", tau_crossed)):
        end = 0.91
        found[phase] = point(voff=end)
        for k in (1, 2):
            found[f"{phase}_{k}"] = point(voff=end + 4e-3 * math.exp(-SETTLING[f"{phase}_{k}"] / tau))
    found["before_share"] = point(voff=0.9, second=0.904)
    found["shared"] = point(voff=0.9022, second=0.9022)
    return found


def rail_trace(swing, leak_step, reset_move=0.5e-3):
    return {"shared": point(voff=0.9), "strobe": point(voff=0.9 + leak_step, vy=0.9 + swing, vref=0.9),
            "reset_before": point(vy=0.9 + swing, voff=0.9),
            "reset_after": point(vy=0.9, voff=0.9 - reset_move * swing),
            "later": point(dvy=0.02 if swing > 0 else 0.03)}


def terms(**changes):
    arguments = {"zero": zero_trace(), "gain": 500.0, "apart": apart_trace(), "settling": SETTLING,
                 "rails": [rail_trace(0.8, 1e-3), rail_trace(-0.8, -0.5e-3)], "c_hold": 1e-12, "hold_time": 7.5e-6}
    arguments.update(changes)
    return model.systematic_terms(**arguments)


def test_systematic_terms_known_answer():
    parameters, statics = terms()
    assert parameters["TAU_STRAIGHT"] == pytest.approx(5e-6) and parameters["TAU_LOOP"] == pytest.approx(2.5e-6)
    # the step moved VOFF 1.1 mV more across SEL with VA 2 mV further above it
    assert parameters["W_SHARE"] == pytest.approx(0.55)
    assert parameters["V_SHARE"] == pytest.approx(0.0011 - 0.55 * 0.002)
    assert parameters["V_KICK"] == pytest.approx(0.025) and parameters["VREF_MOVE"] == pytest.approx(0.1e-3)
    assert parameters["I_LEAK_UP"] == pytest.approx(1e-12 * 1e-3 / 7.5e-6)
    assert parameters["I_LEAK_DOWN"] == pytest.approx(-1e-12 * 0.5e-3 / 7.5e-6)
    assert parameters["K_RESET"] == pytest.approx(0.5e-3) and parameters["V_RAIL"] == pytest.approx(0.8)
    assert statics == {"bit0": pytest.approx(1e-4), "after_high": pytest.approx(4e-5), "after_low": pytest.approx(6e-5)}


def test_rails_in_either_order_give_the_same_terms():
    first = terms()
    second = terms(rails=[rail_trace(-0.8, -0.5e-3), rail_trace(0.8, 1e-3)])
    assert first == second


def test_rails_on_the_same_side_fail():
    with pytest.raises(measure.MeasureError):
        terms(rails=[rail_trace(0.8, 1e-3), rail_trace(0.7, 1e-3)])


def test_a_half_that_does_not_settle_fails():
    with pytest.raises(measure.MeasureError):
        terms(apart=apart_trace(tau_straight=-5e-6))


def test_capacitors_too_close_for_the_share_fail():
    apart = apart_trace()
    apart["before_share"]["second"] = 0.9022
    with pytest.raises(measure.MeasureError):
        terms(apart=apart)


# AGREEMENT
@pytest.mark.parametrize("transistors", [{"bit0": 0.1e-3, "after_high": 0.3e-3},
                                         {"bit0": 0.3e-3, "after_high": 0.1e-3}])
def test_agreement_is_the_largest_difference_in_either_order(transistors):
    found = model.agreement({"bit0": 0.2e-3, "after_high": 0.2e-3}, transistors)
    assert found == pytest.approx(0.1e-3)
    found = model.agreement({"bit0": 0.1e-3, "after_high": 0.5e-3}, transistors)
    assert found == pytest.approx(max(abs(0.1e-3 - transistors["bit0"]), abs(0.5e-3 - transistors["after_high"])))


def test_agreement_needs_the_same_bits():
    with pytest.raises(measure.MeasureError):
        model.agreement({"bit0": 0.0}, {"bit0": 0.0, "after_low": 0.0})


# MODEL EQUATIONS
def residuals(tmp_path, fast=1, pair0=-30e-3, **parameters):
    parameters.setdefault("TAU_LOOP", 1e-7)
    parameters.setdefault("TAU_STRAIGHT", 2e-7)
    binary = model.build_model(str(tmp_path / "model"), fast, parameters)
    return model.run_model(binary, pair0)


def test_static_term_passes_straight_through(tmp_path):
    assert residuals(tmp_path, V_SPLIT=0.1e-3)[0] == pytest.approx(0.1e-3, rel=1e-6)
    assert residuals(tmp_path, V_SPLIT=0.1e-3, V_LATER=0.05e-3)[1] == pytest.approx(0.15e-3, rel=1e-6)


def test_held_injection_is_weighted_by_the_hold_and_the_share(tmp_path):
    # COMP falls half a cycle before SEL, where the share halves the step, and the comparison integrates 7.5 cycles
    found = residuals(tmp_path, R_AUX=0.2, C_HOLD=1e-12, Q_INJ=-0.3e-15, W_SHARE=0.5)[0]
    assert found == pytest.approx(0.2 * (0.3e-3 * 0.5 + 0.15e-3 * 7.5) / 7.5, rel=1e-3)


def test_operating_point_term_of_each_pair_passes_through(tmp_path):
    found = residuals(tmp_path, OP0=0.1e-3, OP1=-0.05e-3)
    assert found[0] == pytest.approx(0.1e-3, rel=1e-3)
    assert found[1] == pytest.approx(-0.05e-3, rel=1e-3)


@pytest.mark.parametrize("weight, left", [(0.5, 0.0), (0.4, 0.2e-3), (0.6, -0.2e-3)])
def test_split_cancels_only_with_an_even_share(tmp_path, weight, left):
    found = residuals(tmp_path, V_SPLITTER=1e-3, R_AUX=0.2, W_SHARE=weight)[0]
    assert found == pytest.approx(left, abs=1e-9)


def test_unsettled_straight_half_leaves_its_error_on_the_second_capacitor(tmp_path):
    # LP: two cycles of both capacitors from the preset, so VA keeps exp(-61 us / tau) of the distance
    tau = 30.5e-6
    found = residuals(tmp_path, fast=0, V_LOAD=1e-3, R_AUX=0.2, W_SHARE=0.5, TAU_STRAIGHT=tau)[0]
    assert found == pytest.approx(0.2 * 0.5 * 5e-3 * math.exp(-2), rel=3e-3)


def test_handover_is_referred_through_the_gain(tmp_path):
    assert residuals(tmp_path, V_KICK=30e-3, GAIN=300.0)[1] == pytest.approx(0.1e-3, rel=1e-6)


def test_pair_zero_sends_the_model_to_each_rail(tmp_path):
    binary = model.build_model(str(tmp_path / "model"), 0, {})
    assert model.run_model(binary, 30e-3)[2] == 0
    assert model.run_model(binary, -30e-3)[2] == 1
    assert set(model.read_offsets(binary)) == set(model.LABELS)


def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL_FILES", model.MODEL_FILES + [str(tmp_path / "absent.sv")])
    with pytest.raises(measure.MeasureError):
        model.build_model(str(tmp_path / "model"), 1, {})
