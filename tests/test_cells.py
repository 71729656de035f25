# Cell descriptions, netlists and layout plans
import json
import re
from pathlib import Path

import pytest

from walkchargesizer import cells, kits, layout, netlist
from walkchargesizer.errors import ToolError


NATIVE_DIODE = {"w": 100.0, "l": 20.0, "nf": 10, "model": "nfet_05v0_nvt", "body": "substrate", "polarity": 1}
PMOS_DIODE = {"w": 400.0, "l": 1.0, "nf": 40, "model": "pfet_01v8_lvt", "body": "gate", "polarity": -1}


@pytest.fixture(scope="module")
def sizes():
    path = Path(__file__).resolve().parent.parent / "build" / "sky130" / "sizes.json"
    if not path.is_file():
        pytest.fail(f"no sizes at {path}: run make sizes first")
    found = json.loads(path.read_text())
    found["quadrupler"] = {"way": "native_folded", "devices": {"diode": NATIVE_DIODE}}
    return found


def test_one_net_taps_the_substrate(sizes):
    for make in cells.CELLS.values():
        cell = make(sizes)
        nmos_bodies = {d.b for d in cell.devices() if kits.SKY130.part_of(d).polarity > 0}
        rings = {g.ring for g in cell.groups()} | ({cell.ring} if cell.ring else set())
        print(cell.name, nmos_bodies, rings)
        assert nmos_bodies <= {"VSSQ"} and rings <= {"VSSQ"}
        assert "VSSQ" in cell.ports


def test_quadrupler_diodes_point_from_gnd_to_vddq_and_from_vssq_to_gnd(sizes):
    by_name = {device.name: device for device in cells.quadrupler(sizes).devices()}
    # NMOS diode: anode on gate and drain, cathode on the source, body on the substrate
    assert (by_name["MD1"].g, by_name["MD1"].d, by_name["MD1"].s) == ("GND", "GND", "FLYP")
    assert (by_name["MD2"].d, by_name["MD2"].s) == ("FLYP", "VDDQ")
    assert (by_name["MD4"].d, by_name["MD4"].s, by_name["MD4"].b) == ("VSSQ", "FLYN", "VSSQ")

    # PMOS diode: anode on the source, cathode on gate, drain and its own n-well
    pmos = dict(sizes, quadrupler={"devices": {"diode": PMOS_DIODE}})
    by_name = {device.name: device for device in cells.quadrupler(pmos).devices()}
    assert (by_name["MD1"].s, by_name["MD1"].g, by_name["MD1"].d, by_name["MD1"].b) == ("GND", "FLYP", "FLYP", "FLYP")
    assert (by_name["MD2"].s, by_name["MD2"].b) == ("FLYP", "VDDQ")
    assert (by_name["MD3"].s, by_name["MD3"].b) == ("FLYN", "GND")
    assert (by_name["MD4"].s, by_name["MD4"].b) == ("VSSQ", "FLYN")


def test_sg13g2_netlist_uses_units_and_ng(sizes):
    pmos = dict(sizes, quadrupler={"devices": {"diode": dict(PMOS_DIODE, model="sg13_lv_pmos", l=0.3)}})
    text = netlist.spice(cells.quadrupler(pmos), "sizes.json", kits.SG13G2)
    assert "XMD1 FLYP FLYP GND FLYP sg13_lv_pmos w=400.0u l=0.3u ng=40" in text
    assert "sky130" not in text


def test_comp2_pair_is_a_guarded_subcell(sizes):
    group, = cells.comp2(sizes).groups()
    assert group.name == "comp2_pair" and group.ring == "VSSQ"
    assert {d.g for d in group.devices} == {"IN", "VOUTN"} and {d.s for d in group.devices} == {"TAIL"}


def test_switch_n_body_on_the_substrate_in_a_ring(sizes):
    cell = cells.switch_n(sizes)
    device, = cell.devices()
    assert (device.d, device.g, device.s, device.b) == ("VOUTN", "GN", "IN", "VSSQ") and cell.ring == "VSSQ"


def test_switch_p_well_on_voutp(sizes):
    device, = cells.switch_p(sizes).devices()
    assert device.b == "VOUTP" and device.d == "VOUTP" and device.s == "IN"


def test_comp1_pair_is_a_guarded_subcell(sizes):
    group, = cells.comp1(sizes).groups()
    assert group.name == "comp1_pair" and group.ring == "VSSQ"
    assert {d.g for d in group.devices} == {"IN", "VOUTP"} and {d.s for d in group.devices} == {"TAIL"}


def test_netlist_carries_the_sizes_and_no_multiplier(sizes):
    text = netlist.spice(cells.comp1(sizes), "sizes.json", kits.SKY130)
    assert not re.search(r"\bm\s*=", text, re.I)
    source = sizes["comp1"]["devices"]["source"]
    assert f"XMP1 F1 PB VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 W={source['w']} L={source['l']}" in text
    assert ".subckt comp1_pair" in text and "Xcomp1_pair" in text


def footprint():
    return layout.Footprint(layout.Rect(-2, -3, 2, 3), [layout.Rect(-1.5, -2, -1.27, 2), layout.Rect(1.27, -2, 1.5, 2)],
                            [layout.Rect(-1, 2.2, 1, 2.43)], layout.Rect(-1.8, -2.9, 1.8, -2.67))


def test_plan_labels_every_port_once(sizes):
    cell = cells.switch_p(sizes)
    plan = layout.Plan(cell, {layout.cell_name(d, kits.SKY130): footprint() for d in cell.devices()},
                       {d.name: layout.cell_name(d, kits.SKY130) for d in cell.devices()})
    assert sorted(net for net, _ in plan.labels) == sorted(cell.ports)
    assert len(set(plan.track_y.values())) == len(plan.track_y)


def test_plan_refuses_a_port_that_reaches_no_device(sizes):
    cell = cells.Cell("lonely", ("IN", "NOWHERE"), cells.switch_p(sizes).items)
    with pytest.raises(ToolError, match="NOWHERE"):
        layout.Plan(cell, {layout.cell_name(d, kits.SKY130): footprint() for d in cell.devices()},
                       {d.name: layout.cell_name(d, kits.SKY130) for d in cell.devices()})


def test_footprint_of_a_garbled_gds(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a stream file")
    with pytest.raises(ToolError, match="cannot read"):
        layout.footprint(bad)
    with pytest.raises(ToolError, match="cannot read"):
        layout.footprint(tmp_path / "missing.gds")


def test_unknown_kit_in_the_library():
    with pytest.raises(ToolError, match="nokit"):
        kits.kit("nokit")


def write_device_gds(path, metal1):
    import klayout.db as db
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell("device")
    layer = out.layer(68, 20)
    for x1, y1, x2, y2 in metal1:
        top.shapes(layer).insert(db.Box(int(x1 * 1000), int(y1 * 1000), int(x2 * 1000), int(y2 * 1000)))
    out.write(str(path))


@pytest.mark.parametrize("order", [1, -1])
def test_footprint_picks_the_lowest_bar_as_the_guard_in_either_order(tmp_path, order):
    strips = [(-1.5, -2, -1.27, 2), (1.27, -2, 1.5, 2)]
    gate = (-1, 2.2, 1, 2.43)
    guard = (-1.8, -2.9, 1.8, -2.67)
    decoy = (-1.8, 2.9, 1.8, 3.13)
    shapes = (strips + [gate, guard, decoy])[::order]
    write_device_gds(tmp_path / "device.gds", shapes)
    found = layout.footprint(tmp_path / "device.gds")
    assert (found.guard_bottom.y1, found.guard_bottom.y2) == (-2.9, -2.67)
    assert [s.x1 for s in found.strips] == [-1.5, 1.27]
    assert gate[1] in [g.y1 for g in found.gates]


def test_footprint_without_a_gate_contact_fails(tmp_path):
    write_device_gds(tmp_path / "device.gds", [(-1.5, -2, -1.27, 2), (-1.8, -2.9, 1.8, -2.67)])
    with pytest.raises(ToolError, match="gate"):
        layout.footprint(tmp_path / "device.gds")


def sg13g2_sizes():
    path = Path(__file__).resolve().parent.parent / "build" / "sg13g2" / "sizes.json"
    if not path.is_file():
        pytest.fail(f"no sizes at {path}: run make sizes KIT=sg13g2 first")
    return json.loads(path.read_text())


def test_comp2_pullup_passes_a_bias_source_on_a_kit_without_hysteresis(sizes):
    # SKY130: VDDC, MPS on the PMOS bias, MPG gated by IN, the narrow MPO3, then GN
    by_name = {device.name: device for device in cells.comp2(sizes).devices()}
    limit, gated, driver = by_name["MPS"], by_name["MPG"], by_name["MPO3"]
    assert (limit.s, limit.g, limit.d) == ("VDDC", "PB", "GS")
    assert (gated.s, gated.g, gated.d) == ("GS", "IN", "GX")
    assert (driver.s, driver.d, driver.w, driver.l) == ("GX", "GN", 1.2, 10.0)
    source = sizes["comp2"]["devices"]["source"]
    assert (limit.w, limit.l) == (source["w"], source["l"] / 4)


def test_comp2_pullup_on_a_kit_with_hysteresis_has_no_source():
    by_name = {device.name: device for device in cells.comp2(sg13g2_sizes()).devices()}
    assert "MPS" not in by_name
    assert (by_name["MPG"].s, by_name["MPG"].d) == ("VDDC", "GX")
    assert (by_name["MPO3"].w, by_name["MPO3"].l) == (1.2, 10.0)


def test_hysteresis_fingers_follow_the_switch_gates():
    # The finger stays in while the switch is open: comp1's NMOS switch conducts with GP high,
    # comp2's PMOS switch with GN low
    sizes = sg13g2_sizes()
    comp1 = {device.name: device for device in cells.comp1(sizes).devices()}
    comp2 = {device.name: device for device in cells.comp2(sizes).devices()}
    assert (comp1["MNH"].g, comp1["MNH"].d, comp1["MNH"].s) == ("GP", "D2", "DH")
    assert (comp2["MPH"].g, comp2["MPH"].d, comp2["MPH"].s) == ("GN", "D2", "DH")
