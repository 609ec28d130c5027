import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
import coupling_budget  # noqa: E402

NETLIST = """.subckt puf_core X1 X2 VY COMP VSS
X0 X1 COMP VY VSS sky130_fd_pr__nfet_01v8 w=1 l=1
C0 X1 COMP 1f
C1 COMP X2 2f
C2 X1 VSS 3f
c3 VY X2 4f
.ends
"""


def capacitors(text):
    return [line.split()[0] for line in text.splitlines() if line[:1] in "cC"]


def test_group_to_group_in_either_order():
    text = coupling_budget.without(NETLIST, ["X1", "X2"], ["COMP"])
    assert capacitors(text) == ["C2", "c3"]
    assert coupling_budget.without(NETLIST, ["COMP"], ["X1", "X2"]) == text


def test_group_to_any_net_and_every_capacitor():
    assert capacitors(coupling_budget.without(NETLIST, ["X2"], None)) == ["C0", "C2"]
    text = coupling_budget.without(NETLIST, None, None)
    assert capacitors(text) == []
    assert "X0 X1 COMP VY VSS" in text and text.endswith(".ends\n")


def test_unknown_group_leaves_the_netlist_alone():
    assert coupling_budget.without(NETLIST, ["nothere"], None) == NETLIST


def test_net_cases_leave_out_one_line_to_one_node():
    cases = coupling_budget.net_cases()
    assert len(cases) == len(coupling_budget.HOLD_CONTROLS) * 4
    assert ("compb to hm", ("compb",), ("hm",)) in cases
    text = coupling_budget.without(NETLIST, ("COMP",), ("X2",))
    assert capacitors(text) == ["C0", "C2", "c3"]
