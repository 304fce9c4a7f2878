import pytest

from slicetile.gds import write_gds
from slicetile.kit import KitError, RuleError, load_kit
from slicetile.primitives.polyres import polyres, res_high_length, res_high_ohms, res_xhigh_length, res_xhigh_ohms
from test_mimcap import run_ngspice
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


# ihp-sg13g2: rhigh

IHP = load_kit("ihp-sg13g2")


@pytest.mark.parametrize("length, width, rule", [(0.955, 0.5, "res_min_length"), (2.0, 0.495, "Rhi.a")])
def test_ihp_past_limit_fails(length, width, rule):
    with pytest.raises(RuleError, match=rule):
        polyres(IHP, length, width=width)


@pytest.mark.parametrize("length, width", [(0.96, 0.5), (0.96, 3.0), (50, 0.5)])
def test_ihp_at_limit_passes(length, width):
    assert polyres(IHP, length, width=width).devices[0].params == {"w": width, "l": length}


def test_ihp_default_width_and_kind():
    cell = polyres(IHP, 2.0)
    assert cell.devices[0].kind == "res_high" and cell.devices[0].params == {"w": 0.5, "l": 2.0}
    with pytest.raises(RuleError, match="res_xhigh"):
        polyres(IHP, 2.0, kind="res_xhigh")
    with pytest.raises(RuleError, match="0.35 um"):
        polyres(KIT, 2.0, width=0.5)


def test_ihp_garbled_inputs():
    with pytest.raises(RuleError, match="length in um"):
        polyres(IHP, 2.0, width="wide")
    with pytest.raises(RuleError, match="grid"):
        polyres(IHP, 2.0, width=0.502)
    with pytest.raises(RuleError, match="number in ohm"):
        res_high_length(IHP, None)
    with pytest.raises(RuleError, match="res_min_length"):
        res_high_length(IHP, 1000)


def test_ihp_netlist_line():
    cell = polyres(IHP, 10, width=1.0, name="res_b")
    assert "Xres r0 r1 b rhigh w=1u l=10u" in netlist_text(cell).splitlines()


def test_ihp_layers():
    cell = polyres(IHP, 10, width=1.0)
    (body,) = layer_boxes(cell, "poly_res")
    (block,) = layer_boxes(cell, "salblock")
    assert body[2] - body[0] == pytest.approx(1.0) and body[3] - body[1] == pytest.approx(10)
    assert block[1] == pytest.approx(body[1]) and block[3] == pytest.approx(body[3])
    assert body[0] - block[0] == pytest.approx(IHP.rule("salblock_ext"))
    (poly,) = layer_boxes(cell, "poly")
    assert layer_boxes(cell, "psdm") == layer_boxes(cell, "nsd")
    for layer, key in (("psdm", "res_implant_enc"), ("extblock", "extblock_enc_res")):
        (cover,) = layer_boxes(cell, layer)
        assert min(poly[0] - cover[0], poly[1] - cover[1], cover[2] - poly[2], cover[3] - poly[3]) >= IHP.rule(key) - 1e-9
    # Cont rows exactly Rhi.d from the block, three across a 1 um body
    contacts = layer_boxes(cell, "licon")
    assert len(contacts) == 6
    gaps = sorted({round(min(abs(cut[3] - block[1]), abs(cut[1] - block[3])), 6) for cut in contacts})
    assert gaps == [IHP.rule("salblock_cont_space")]
    for pins in cell.pins.values():
        assert [pin.layer for pin in pins] == ["met2"]


def test_ihp_same_gds_twice(tmp_path):
    images = []
    for index in range(2):
        path = tmp_path / f"res_{index}.gds"
        write_gds(polyres(IHP, 50, width=0.5, name="res_c"), path)
        images.append(path.read_bytes())
    assert images[0] == images[1]


def test_ihp_length_for_20k():
    length = res_high_length(IHP, 20000)
    assert length == pytest.approx(6.08)
    step = res_high_ohms(IHP, length + IHP.grid) - res_high_ohms(IHP, length)
    assert abs(res_high_ohms(IHP, length) - 20000) <= step / 2 + 1e-6


def test_ihp_resistance_matches_ngspice(tmp_path):
    # 1360 ohm/sq x 10 um / (1 - 0.08) um + 2 x 80 ohm um / 1 um = 14943 ohm
    assert res_high_ohms(IHP, 10, 1.0) == pytest.approx(14942.6, abs=0.1)
    cards = []
    for index, (length, width) in enumerate([(10, 1.0), (50, 0.5)], start=1):
        cell = polyres(IHP, length, width=width, name=f"res_{index}")
        (card,) = [line for line in netlist_text(cell).splitlines() if line.startswith("Xres")]
        cards += [f"V{index} n{index} 0 dc 0.1", card.replace("Xres r0 r1 b", f"Xres{index} n{index} 0 0")]
    values = run_ngspice(tmp_path, cards + [".control", "op", "let r1 = -0.1 / i(V1)", "let r2 = -0.1 / i(V2)",
                                            "print r1", "print r2", ".endc"])
    assert values["r1"] == pytest.approx(res_high_ohms(IHP, 10, 1.0), rel=0.02)
    assert values["r2"] == pytest.approx(res_high_ohms(IHP, 50, 0.5), rel=0.02)
