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


def test_hold_capacitance_from_its_drawn_size():
    assert model.hold_capacitance(CORE) == pytest.approx(22.4 * 22.4 * 2e-15)


def test_schematic_core_serves_too():
    path = os.path.join(ROOT, "spice", "puf_core.sp")
    assert model.aux_devices(path) == ["xax2", "xax2x"]
    assert model.hold_capacitance(path) == pytest.approx(1.0035e-12, rel=1e-3)


def test_netlist_without_core_fails(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(measure.MeasureError):
        model.aux_devices(str(path))
    with pytest.raises(measure.MeasureError):
        model.hold_capacitance(str(path))


# AGREEMENT
@pytest.mark.parametrize("transistors", [{"bit0": 0.1e-3, "after_high": 0.3e-3}, {"bit0": 0.3e-3, "after_high": 0.1e-3}])
def test_agreement_is_the_largest_difference_in_either_order(transistors):
    found = model.agreement({"bit0": 0.2e-3, "after_high": 0.2e-3}, transistors)
    assert found == pytest.approx(0.1e-3)
    found = model.agreement({"bit0": 0.1e-3, "after_high": 0.5e-3}, transistors)
    assert found == pytest.approx(max(abs(0.1e-3 - transistors["bit0"]), abs(0.5e-3 - transistors["after_high"])))


def test_agreement_needs_the_same_bits():
    with pytest.raises(measure.MeasureError):
        model.agreement({"bit0": 0.0}, {"bit0": 0.0, "after_low": 0.0})


# MODEL EQUATIONS
def residuals(tmp_path, fast=1, **parameters):
    binary = model.build_model(str(tmp_path / "model"), fast, parameters, 0.0)
    return model.run_model(binary, "high")


def test_static_term_passes_straight_through(tmp_path):
    assert residuals(tmp_path, V_SPLIT=0.1e-3)[0] == pytest.approx(0.1e-3, rel=1e-6)


def test_held_injection_is_weighted_by_the_hold_over_the_integration(tmp_path):
    # COMP falls half a cycle before SEL and the fast comparison integrates 7.5 cycles
    found = residuals(tmp_path, R_AUX=0.2, C_HOLD=1e-12, Q_INJ=-0.3e-15)[0]
    assert found == pytest.approx(0.2 * 0.3e-3 * 8.0 / 7.5, rel=1e-3)


def test_handover_is_referred_through_the_gain(tmp_path):
    assert residuals(tmp_path, V_KICK=30e-3, GAIN=300.0)[1] == pytest.approx(0.1e-3, rel=1e-6)


def test_pair_zero_sends_the_model_to_each_rail(tmp_path):
    binary = model.build_model(str(tmp_path / "model"), 0, {}, 0.0)
    assert model.run_model(binary, "low") == model.run_model(binary, "high")
    with pytest.raises(measure.MeasureError):
        model.run_model(binary, "sideways")


def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL_FILES", model.MODEL_FILES + [str(tmp_path / "absent.sv")])
    with pytest.raises(measure.MeasureError):
        model.build_model(str(tmp_path / "model"), 1, {}, 0.0)
