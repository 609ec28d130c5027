import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "layout_core.sp")
spec = importlib.util.spec_from_file_location("puf_core_layout", os.path.join(ROOT, "layout", "puf_core.py"))
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def device(name, nets=("D", "G", "S", "VSS"), model="sky130_fd_pr__nfet_01v8", w=1.0, l=1.0):
    kind = "cap" if "cap" in model else "pfet" if "pfet" in model else "nfet"
    return {"name": name, "model": model, "kind": kind, "nets": list(nets), "w": w, "l": l}


def test_reads_only_the_core_with_sizes_models_and_nets():
    ports, devices = layout.read_netlist(CASE)
    assert ports == ["VDD", "VSS", "X1", "X2", "VOFF", "VY", "COMP"]
    found = {d["name"]: d for d in devices}
    assert list(found) == ["XNM1", "XNM2", "XNM1X", "XNM2X", "XHP", "XCH"]
    assert found["XNM2"]["w"] == 0.5 and found["XNM2"]["l"] == 20.0
    assert found["XNM1X"]["w"] == 4.5 and found["XNM1X"]["l"] == 20.0
    assert found["XHP"]["nets"] == ["VY", "COMP", "VOFF", "VDD"]
    assert found["XHP"]["kind"] == "pfet" and found["XHP"]["model"] == "sky130_fd_pr__pfet_01v8_lvt"
    assert found["XCH"]["kind"] == "cap" and found["XCH"]["nets"] == ["VOFF", "VSS"]


def test_missing_subcircuit_or_model_fails(tmp_path):
    with pytest.raises(SystemExit):
        layout.read_netlist(CASE, name="nokit_core")
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt puf_core A B\nX1 A B A A somecell w=1 l=1\n.ends\n")
    with pytest.raises(SystemExit, match="X1"):
        layout.read_netlist(broken)
    missing = tmp_path / "missing.sp"
    missing.write_text(".subckt puf_core A B\nX1 A B A A sky130_fd_pr__nfet_01v8 w=1\n.ends\n")
    with pytest.raises(SystemExit, match="no w or l"):
        layout.read_netlist(missing)


def test_every_device_finds_its_row_or_the_script_stops():
    rows = layout.assign_rows([device("XNM1"), device("XPS2X3", model="sky130_fd_pr__pfet_01v8")])
    names = [[d["name"] for d in members] for members in rows]
    assert ["XNM1"] in names and ["XPS2X3"] in names
    with pytest.raises(SystemExit, match="XQQ1"):
        layout.assign_rows([device("XNM1"), device("XQQ1")])
    # a row pattern takes only its own kind of device
    with pytest.raises(SystemExit, match="XNM1"):
        layout.assign_rows([device("XNM1", model="sky130_fd_pr__pfet_01v8")])


def test_common_centroid_and_interdigitated_orders():
    devices = [dict(device(f"XSP{side}{section}"), side=str(side)) for side in (1, 2) for section in "ABCD"]
    order = [d["name"] for d in layout.order_row(devices, "centroid")]
    assert order == ["XSP1A", "XSP2A", "XSP2B", "XSP1B", "XSP1C", "XSP2C", "XSP2D", "XSP1D"]
    for side in "12":
        assert sum(i for i, name in enumerate(order) if name[3] == side) == 14
    order = [d["name"] for d in layout.order_row(devices[::-1], "interdigitated")]
    assert order == ["XSP1A", "XSP2A", "XSP1B", "XSP2B", "XSP1C", "XSP2C", "XSP1D", "XSP2D"]
    with pytest.raises(SystemExit):
        layout.order_row(devices[:-1], "centroid")


def test_core_is_drawn_with_every_device_and_labelled_ports(tmp_path):
    gds = tmp_path / "puf_core.gds"
    layout.main(os.path.join(ROOT, "spice", "puf_core.sp"), str(gds))
    import gdstk
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    ports, devices = layout.read_netlist(os.path.join(ROOT, "spice", "puf_core.sp"))
    assert {label.text for label in cell.labels} == set(ports) | set(layout.NAMED)
    poly = [p for p in cell.polygons if (p.layer, p.datatype) == layout.POLY]
    diff = [p for p in cell.polygons if (p.layer, p.datatype) == layout.DIFF]
    gates = gdstk.boolean(poly, diff, "and")
    dummies = 2 * sum(1 for _, _, _, _, dummy in layout.ROWS if dummy)
    assert len(gates) == sum(d["kind"] != "cap" for d in devices) + dummies


def test_partner_names_the_other_side():
    assert layout.partner("X1") == "X2" and layout.partner("X2") == "X1"
    assert layout.partner("SD1X") == "SD2X" and layout.partner("SP2_3") == "SP1_3"
    assert not layout.partner("VREF")


def test_pairs_sit_side_by_side_between_vss_tracks():
    order = layout.paired(["SD1", "SD2", "VBS", "X1", "X2"], closed=False)
    assert order == ["VBS", "VSS", "SD1", "SD2", "VSS", "X1", "X2", "VSS"]
    # a VSS track that follows anyway is not doubled
    assert layout.paired(["X2", "X1"], closed=True) == ["VSS", "X1", "X2"]
    assert layout.paired(["VREF", "AS"], closed=False) == ["VREF", "AS"]
