import pytest

from slicetile.kit import KitError, RuleError, load_kit
from slicetile.primitives.polyres import polyres, res_xhigh_length, res_xhigh_ohms
from slicetile.spice import netlist_text

KIT = load_kit("sky130")


def layer_boxes(cell, layer):
    dbu = cell.kit.dbu
    return [
        [value * dbu for value in (shape.box.left, shape.box.bottom, shape.box.right, shape.box.top)]
        for shape in cell.cell.shapes(cell.layer_index(layer)).each()
    ]


# limits

def test_length_below_minimum_fails():
    with pytest.raises(RuleError, match="res_min_length"):
        polyres(KIT, 0.495)


def test_length_at_minimum_passes():
    assert polyres(KIT, 0.5).devices[0].params == {"l": 0.5}


@pytest.mark.parametrize("length", [0, -3.0])
def test_length_not_positive_fails(length):
    with pytest.raises(RuleError, match="positive"):
        polyres(KIT, length)


def test_length_off_grid_fails():
    with pytest.raises(RuleError, match="grid"):
        polyres(KIT, 2.742)


def test_unknown_kind_fails():
    with pytest.raises(RuleError, match="res_high"):
        polyres(KIT, 2.0, kind="res_high")


def test_garbled_inputs():
    with pytest.raises(RuleError, match="length in um"):
        polyres(KIT, None)
    with pytest.raises(RuleError, match="number in ohm"):
        res_xhigh_length(KIT, "20k")


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        polyres("nokit", 2.0)


# resistance

def test_length_for_20k():
    length = res_xhigh_length(KIT, 20000)
    assert length == pytest.approx(2.74)
    step = res_xhigh_ohms(KIT, length + KIT.grid) - res_xhigh_ohms(KIT, length)
    assert abs(res_xhigh_ohms(KIT, length) - 20000) <= step / 2 + 1e-6


@pytest.mark.parametrize("ohms", [5000, 20000, 100000])
def test_length_within_half_a_grid_step(ohms):
    length = res_xhigh_length(KIT, ohms)
    step = res_xhigh_ohms(KIT, length + KIT.grid) - res_xhigh_ohms(KIT, length)
    assert abs(res_xhigh_ohms(KIT, length) - ohms) <= step / 2 + 1e-6


def test_resistance_too_small_fails():
    shortest = res_xhigh_ohms(KIT, 0.5)
    assert res_xhigh_length(KIT, shortest) == pytest.approx(0.5)
    with pytest.raises(RuleError, match="res_min_length"):
        res_xhigh_length(KIT, shortest - 40)
    with pytest.raises(RuleError, match="positive"):
        res_xhigh_length(KIT, 0)


# netlist

def test_netlist_line():
    cell = polyres(KIT, 2.74, name="res_a")
    assert cell.ports == ["r0", "r1", "b"]
    lines = netlist_text(cell).splitlines()
    assert ".subckt res_a r0 r1 b" in lines
    assert "Xres r0 r1 b sky130_fd_pr__res_xhigh_po_0p35 l=2.74" in lines


# layout

def test_pins_on_met2():
    cell = polyres(KIT, 2.74)
    assert sorted(cell.pins) == ["r0", "r1"]
    for pins in cell.pins.values():
        assert [pin.layer for pin in pins] == ["met2"]
        box = pins[0].box
        sides = sorted([box.width() * KIT.dbu, box.height() * KIT.dbu])
        assert sides[0] >= 0.3 and sides[1] >= 0.6


def test_body_marker_is_the_length():
    cell = polyres(KIT, 7.5)
    (body,) = layer_boxes(cell, "poly_res")
    assert body[2] - body[0] == pytest.approx(0.35)
    assert body[3] - body[1] == pytest.approx(7.5)
    assert len(layer_boxes(cell, "licon")) == 2
