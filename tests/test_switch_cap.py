import klayout.db as db
import pytest

from slicetile.gds import write_gds
from slicetile.kit import KitError, RuleError, load_kit
from slicetile.primitives.mimcap import mim_capacitance
from slicetile.primitives.switch_cap import switch_cap
from slicetile.spice import netlist_text

KIT = load_kit("sky130")


def instance(cell, name):
    (found,) = [item for item in cell.instances if item.name == name]
    return found


# limits

def test_dummy_half_width_below_minimum_fails():
    with pytest.raises(RuleError, match="diff_width_mos"):
        switch_cap(KIT, 0.83, 0.35, 100, dummy=True)


def test_dummy_half_width_at_minimum_passes():
    cell = switch_cap(KIT, 0.84, 0.35, 100, dummy=True)
    assert instance(cell, "dum").cell.devices[0].params["w"] == 0.42


def test_dummy_half_width_off_grid_fails():
    with pytest.raises(RuleError, match="grid"):
        switch_cap(KIT, 0.845, 0.35, 100, dummy=True)


def test_switch_width_limit_without_dummy():
    with pytest.raises(RuleError, match="diff_width_mos"):
        switch_cap(KIT, 0.415, 0.35, 100)
    assert switch_cap(KIT, 0.42, 0.35, 100).instances[0].cell.devices[0].params["w"] == 0.42


def test_switch_length_limit():
    with pytest.raises(RuleError, match="pfet_lvt_length"):
        switch_cap(KIT, 1.0, 0.345, 100, dummy=True)
    switch_cap(KIT, 1.0, 0.35, 100, dummy=True)


def test_capacitance_limit():
    smallest = mim_capacitance(KIT, 2.0, 2.0)
    with pytest.raises(RuleError, match="min_side"):
        switch_cap(KIT, 1.0, 0.35, smallest - 0.05)
    switch_cap(KIT, 1.0, 0.35, smallest)


def test_bad_arguments():
    with pytest.raises(RuleError, match="True or False"):
        switch_cap(KIT, 1.0, 0.35, 100, dummy="yes")
    with pytest.raises(RuleError, match="positive"):
        switch_cap(KIT, -1.0, 0.35, 100, dummy=True)
    with pytest.raises(RuleError, match="number in fF"):
        switch_cap(KIT, 1.0, 0.35, None)
    with pytest.raises(KitError, match="nokit"):
        switch_cap("nokit", 1.0, 0.35, 100)


# netlist

def test_netlist_with_dummy():
    cell = switch_cap(KIT, 1.0, 0.35, 100, dummy=True, name="sample")
    assert cell.ports == ["in", "top", "bot", "clk_n", "clk", "vdd"]
    lines = netlist_text(cell).splitlines()
    assert ".subckt sample in top bot clk_n clk vdd" in lines
    assert "Xsw top clk_n in vdd pmos_lvt_w0p5_l0p35_f2" in lines
    assert "Xdum top clk top vdd pmos_lvt_w0p5_l0p35_f1" in lines
    assert "Xcap top bot mimcap_6p925x6p925" in lines
    assert "Xm0 d g s b sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 m=2" in lines
    assert "Xm0 d g s b sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 m=1" in lines


def test_netlist_without_dummy():
    cell = switch_cap(KIT, 1.0, 0.35, 100, name="plain")
    assert cell.ports == ["in", "top", "bot", "clk_n", "vdd"]
    lines = netlist_text(cell).splitlines()
    assert "Xsw top clk_n in vdd pmos_lvt_w1_l0p35_f1" in lines
    assert not any(line.startswith("Xdum") for line in lines)


def test_dummy_holds_half_the_gate():
    cell = switch_cap(KIT, 2.0, 0.5, 50, dummy=True)
    switch = instance(cell, "sw").cell.devices[0].params
    dummy = instance(cell, "dum").cell.devices[0].params
    assert dummy["l"] == switch["l"]
    assert 2 * dummy["w"] * dummy["m"] == pytest.approx(switch["w"] * switch["m"])


@pytest.mark.parametrize("request_ff", [30, 100, 250])
def test_capacitance_within_one_grid_step(request_ff):
    cap = instance(switch_cap(KIT, 1.0, 0.35, request_ff), "cap").cell.devices[0].params
    value = mim_capacitance(KIT, cap["w"], cap["l"])
    step = value - mim_capacitance(KIT, cap["w"] - KIT.grid, cap["l"] - KIT.grid)
    assert 0 <= value - request_ff <= step


# pins

def test_pin_layers():
    cell = switch_cap(KIT, 1.0, 0.35, 100, dummy=True)
    layers = {port: sorted({pin.layer for pin in pins}) for port, pins in cell.pins.items()}
    assert layers == {
        "in": ["met2"], "clk_n": ["met2"], "clk": ["met2"], "vdd": ["met2"], "top": ["met4"], "bot": ["met3"],
    }
    for pins in cell.pins.values():
        for pin in pins:
            sides = sorted([pin.box.width() * KIT.dbu, pin.box.height() * KIT.dbu])
            assert sides[0] >= 0.3 - 1e-9 and sides[1] >= 0.6 - 1e-9


# ihp-sg13g2: sg13_lv_pmos switch, plate reached through a TopMetal1 bridge

IHP = load_kit("ihp-sg13g2")


def test_ihp_dummy_half_width_below_minimum_fails():
    with pytest.raises(RuleError, match="Act.a"):
        switch_cap(IHP, 0.29, 0.13, 100, dummy=True)


def test_ihp_dummy_half_width_at_minimum_passes():
    assert instance(switch_cap(IHP, 0.3, 0.13, 100, dummy=True), "dum").cell.devices[0].params["w"] == 0.15


def test_ihp_switch_length_limit():
    with pytest.raises(RuleError, match="Gat.a"):
        switch_cap(IHP, 1.0, 0.125, 100)
    switch_cap(IHP, 1.0, 0.13, 100)


def test_ihp_capacitance_limits():
    with pytest.raises(RuleError, match="MIM.f"):
        switch_cap(IHP, 1.0, 0.13, mim_capacitance(IHP, 1.14, 1.14))
    switch_cap(IHP, 1.0, 0.13, mim_capacitance(IHP, 1.145, 1.145))
    with pytest.raises(RuleError, match="MIM.g"):
        switch_cap(IHP, 1.0, 0.13, mim_capacitance(IHP, 75, 75) + 1)
    with pytest.raises(RuleError, match="number in fF"):
        switch_cap(IHP, 1.0, 0.13, "1p")


def test_ihp_netlist():
    cell = switch_cap(IHP, 1.0, 0.13, 100, dummy=True, name="sample_b")
    lines = netlist_text(cell).splitlines()
    assert "Xsw top clk_n in vdd pmos_w0p5_l0p13_f2" in lines
    assert "Xm0 d g s b sg13_lv_pmos w=0.5u l=0.13u m=2" in lines
    assert "Xcap top bot mimcap_8p115x8p115" in lines


def test_ihp_plate_reached_on_top_metal():
    cell = switch_cap(IHP, 1.0, 0.13, 100, dummy=True)
    layers = {port: sorted({pin.layer for pin in pins}) for port, pins in cell.pins.items()}
    assert layers["top"] == ["met5"] and layers["bot"] == ["met4"]
    land = instance(cell, "land")
    assert land.cell.name.startswith("via_met4_met5_1p64x1p64")
    dbu = IHP.dbu
    bridges = [shape.box for shape in cell.cell.shapes(cell.layer_index("met5")).each()]
    (_, plate), = cell.child_pin_boxes(instance(cell, "cap"), "c0")
    assert any(box.left == land.trans.disp.x and box.right == plate.left for box in bridges)
    assert all(box.height() * dbu >= IHP.rule("met5_width") - 1e-9 for box in bridges)


def test_ihp_same_gds_twice(tmp_path):
    images = []
    for index in range(2):
        path = tmp_path / f"switch_{index}.gds"
        write_gds(switch_cap(IHP, 2.0, 0.5, 300, dummy=True, name="sample_c"), path)
        images.append(path.read_bytes())
    assert images[0] == images[1]


@pytest.mark.parametrize("dummy", [False, True])
def test_ihp_devices_lie_in_the_ring_by_their_outlines(dummy):
    cell = switch_cap(IHP, 1.0, 0.13, 100, dummy=dummy)
    (record,) = instance(cell, "ring").cell.intent.guarded
    box = db.Box(*[round(value / IHP.dbu) for value in record["box"]])
    names = ["sw", "dum"] if dummy else ["sw"]
    outlines = [instance(cell, name).cell.outline.transformed(instance(cell, name).trans) for name in names]
    assert all(outline.inside(box) for outline in outlines), (outlines, box)
    if dummy:
        gap = max(IHP.rule("implant_space"), IHP.rule("diff_space"))
        assert outlines[1].left - outlines[0].right >= round(gap / IHP.dbu)
