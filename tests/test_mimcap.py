import pytest

from slicetile.kit import KitError, RuleError, load_kit
from slicetile.primitives.mimcap import mim_capacitance, mimcap
from slicetile.spice import netlist_text

KIT = load_kit("sky130")


def um(cell, box):
    return [value * cell.kit.dbu for value in (box.left, box.bottom, box.right, box.top)]


def layer_boxes(cell, layer):
    return [um(cell, shape.box) for shape in cell.cell.shapes(cell.layer_index(layer)).each()]


# limits on a side

@pytest.mark.parametrize("w, rule", [(0.995, "capm.1"), (1.0, "min_side"), (1.995, "min_side"), (30.005, "max_side")])
def test_side_past_limit_fails(w, rule):
    with pytest.raises(RuleError, match=rule):
        mimcap(KIT, w=w, l=5)


@pytest.mark.parametrize("w", [2.0, 30.0])
def test_side_at_limit_passes(w):
    assert mimcap(KIT, w=5, l=w).devices[0].params["l"] == w


@pytest.mark.parametrize("w", [0, -2.0])
def test_side_not_positive_fails(w):
    with pytest.raises(RuleError, match="positive"):
        mimcap(KIT, w=w, l=5)


def test_side_off_grid_fails():
    with pytest.raises(RuleError, match="grid"):
        mimcap(KIT, w=5.002, l=5)


def test_capacitance_limits():
    smallest = mim_capacitance(KIT, 2.0, 2.0)
    largest = mim_capacitance(KIT, 30.0, 30.0)
    assert mimcap(KIT, capacitance=smallest).devices[0].params["w"] == pytest.approx(2.0)
    assert mimcap(KIT, capacitance=largest).devices[0].params["w"] == pytest.approx(30.0)
    with pytest.raises(RuleError, match="min_side"):
        mimcap(KIT, capacitance=smallest - 0.05)
    with pytest.raises(RuleError, match="capm.1"):
        mimcap(KIT, capacitance=mim_capacitance(KIT, 0.9, 0.9))
    with pytest.raises(RuleError, match="max_side"):
        mimcap(KIT, capacitance=largest + 0.05)
    with pytest.raises(RuleError, match="positive"):
        mimcap(KIT, capacitance=0)


def test_size_arguments():
    with pytest.raises(RuleError, match="not both"):
        mimcap(KIT, w=5, l=5, capacitance=50)
    with pytest.raises(RuleError, match="both w and l"):
        mimcap(KIT, w=5)
    with pytest.raises(RuleError, match="both w and l"):
        mimcap(KIT)


def test_garbled_sizes():
    with pytest.raises(RuleError, match="length in um"):
        mimcap(KIT, w="5", l=5)
    with pytest.raises(RuleError, match="number in fF"):
        mimcap(KIT, capacitance="200f")


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        mimcap("nokit", w=5, l=5)


# sizing from a capacitance

@pytest.mark.parametrize("request_ff", [9.3, 50, 100, 200, 333.3, 1500])
def test_capacitance_within_one_grid_step(request_ff):
    cell = mimcap(KIT, capacitance=request_ff)
    side = cell.devices[0].params["w"]
    assert cell.devices[0].params["l"] == side
    value = mim_capacitance(KIT, side, side)
    step = value - mim_capacitance(KIT, side - KIT.grid, side - KIT.grid)
    assert request_ff <= value + 1e-9
    assert value - request_ff <= step


def test_200ff_is_9p85_square():
    assert mimcap(KIT, capacitance=200).devices[0].params == {"w": 9.85, "l": 9.85}


# netlist

def test_netlist_line():
    cell = mimcap(KIT, w=10, l=4, name="cap_a")
    assert cell.ports == ["c0", "c1"]
    lines = netlist_text(cell).splitlines()
    assert ".subckt cap_a c0 c1" in lines
    assert "Xcap c0 c1 sky130_fd_pr__cap_mim_m3_1 w=10 l=4" in lines


# layout

def test_pins():
    cell = mimcap(KIT, w=10, l=4)
    assert [pin.layer for pin in cell.pins["c0"]] == ["met4"]
    assert [pin.layer for pin in cell.pins["c1"]] == ["met3"]
    for pins in cell.pins.values():
        for pin in pins:
            sides = sorted([pin.box.width() * KIT.dbu, pin.box.height() * KIT.dbu])
            assert sides[0] >= 0.3 and sides[1] >= 0.6

    # top pin over the plate, bottom pin clear of capm by capm.11
    (capm,) = layer_boxes(cell, "capm")
    top = um(cell, cell.pins["c0"][0].box)
    bottom = um(cell, cell.pins["c1"][0].box)
    assert top[0] >= capm[0] and top[2] <= capm[2] and top[1] >= capm[1] and top[3] <= capm[3]
    assert bottom[0] - capm[2] >= KIT.rule("capm_space_met3") - 1e-9


def test_plate_and_cuts():
    cell = mimcap(KIT, w=10, l=4)
    (capm,) = layer_boxes(cell, "capm")
    assert capm[2] - capm[0] == pytest.approx(10) and capm[3] - capm[1] == pytest.approx(4)
    enclosure = KIT.rule("capm_enc_via3")
    cuts = layer_boxes(cell, "via3")
    assert cuts
    for cut in cuts:
        assert cut[0] - capm[0] >= enclosure - 1e-9 and capm[2] - cut[2] >= enclosure - 1e-9
        assert cut[1] - capm[1] >= enclosure - 1e-9 and capm[3] - cut[3] >= enclosure - 1e-9
