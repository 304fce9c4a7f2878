import klayout.db as db
import pytest

from slicetile.cell import new_layout
from slicetile.gds import write_gds
from slicetile.kit import KitError, RuleError, load_kit
from slicetile.lef import lef_text
from slicetile.primitives.route import route, strap, via
from slicetile.spice import netlist_text

KIT = load_kit("sky130")


def region(cell, layer):
    return db.Region(cell.cell.shapes(cell.layer_index(layer))).merged()


def boxes(cell, layer):
    return [shape.box for shape in cell.cell.shapes(cell.layer_index(layer)).each() if shape.is_box()]


def refuses(build, **arguments):
    layout = new_layout(KIT)
    with pytest.raises(RuleError) as error:
        build(KIT, layout=layout, **arguments)
    assert layout.cells() == 0
    return str(error.value)


# via stacks

@pytest.mark.parametrize(
    "bad, good",
    [
        (dict(bottom="li", top="met4", width=0.325, height=1.0), dict(bottom="li", top="met4", width=0.33, height=1.0)),
        (dict(bottom="met3", top="met4", width=0.33, height=0.72), dict(bottom="met3", top="met4", width=0.33, height=0.73)),
        (dict(bottom="met1", top="met2", width=0.255, height=0.4), dict(bottom="met1", top="met2", width=0.26, height=0.4)),
        (dict(bottom="li", top="met1", width=0.23, height=0.36), dict(bottom="li", top="met1", width=0.23, height=0.365)),
        (dict(bottom="met1", top="met2", width=0.4025, height=0.4), dict(bottom="met1", top="met2", width=0.405, height=0.4)),
        (dict(bottom="met2", top="met2", width=1, height=1), dict(bottom="met2", top="met3", width=1, height=1)),
        (dict(bottom="met3", top="met2", width=1, height=1), dict(bottom="met1", top="met3", width=1, height=1)),
        (dict(bottom="poly", top="met1", width=1, height=1), dict(bottom="li", top="met2", width=1, height=1)),
        (dict(bottom="met4", top="met5", width=1, height=1), dict(bottom="met3", top="met4", width=1, height=1)),
    ],
)
def test_via_limits(bad, good):
    refuses(via, **bad)
    assert via(KIT, **good).pins


def test_via_messages():
    assert "holds no via2" in refuses(via, bottom="li", top="met4", width=0.325, height=1.0)
    assert "m3.6" in refuses(via, bottom="met3", top="met4", width=0.33, height=0.72)
    assert "grid" in refuses(via, bottom="met1", top="met2", width=0.4025, height=0.4)
    with pytest.raises(KitError):
        via("nokit", "li", "met1", 1, 1)


def test_via_stack_li_to_met4(tmp_path):
    cell = via(KIT, "li", "met4", 0.6, 0.6, net="vss")
    assert cell.ports == ["vss"]
    outline = db.Box(0, 0, 600, 600)
    for metal in KIT.metals:
        assert [box for box in boxes(cell, metal)] == [outline], metal
        assert [pin.layer for pin in cell.pins["vss"]].count(metal) == 1
    # each cut array enclosed by the rules, on both sides it touches
    for cut, enclosure in (("mcon", 0.03), ("via", 0.055), ("via2", 0.065), ("via3", 0.065)):
        cuts = boxes(cell, cut)
        assert cuts, cut
        margin = KIT.to_dbu(enclosure)
        assert all(box.enlarged(margin, margin).inside(outline) for box in cuts), cut
    assert netlist_text(cell).splitlines()[2:4] == [f".subckt {cell.name} vss", f".ends {cell.name}"]
    assert "LAYER met4 ;" in lef_text(cell)
    assert write_gds(cell, tmp_path / "via.gds").stat().st_size > 0


def test_via_fills_with_cuts():
    cell = via(KIT, "met1", "met2", 1.3, 0.9)
    # 0.15 cuts at 0.32 pitch: 4 across 1.3 um with 0.085 at the ends, 3 up 0.9 um with 0.055
    assert len(boxes(cell, "via")) == 12


# straps

@pytest.mark.parametrize(
    "bad, good",
    [
        (dict(layer="met1", width=0.135, length=1), dict(layer="met1", width=0.14, length=1)),
        (dict(layer="met3", width=0.295, length=1), dict(layer="met3", width=0.3, length=1)),
        (dict(layer="met3", width=0.3, length=0.795), dict(layer="met3", width=0.3, length=0.8)),
        (dict(layer="met2", width=0.1425, length=1), dict(layer="met2", width=0.145, length=1)),
        (dict(layer="met5", width=1, length=1), dict(layer="met4", width=1, length=1)),
        (dict(layer="met1", width=0.14, length=0), dict(layer="met1", width=0.14, length=0.6)),
    ],
)
def test_strap_limits(bad, good):
    refuses(strap, **bad)
    assert strap(KIT, **good).pins


def test_strap_orientation():
    flat = strap(KIT, "met2", 0.3, 2.0, net="a")
    upright = strap(KIT, "met2", 0.3, 2.0, net="a", vertical=True)
    assert (flat.bbox().width(), flat.bbox().height()) == (2000, 300)
    assert (upright.bbox().width(), upright.bbox().height()) == (300, 2000)
    assert [(pin.layer, pin.box) for pin in upright.pins["a"]] == [("met2", db.Box(0, 0, 300, 2000))]


# routes

@pytest.mark.parametrize(
    "bad, good",
    [
        (dict(width=0.3, points=[(0, 0), (1, 1)]), dict(width=0.3, points=[(0, 0), (1, 0), (1, 1)])),
        (dict(width=0.295, points=[(0, 0), (2, 0)]), dict(width=0.3, points=[(0, 0), (2, 0)])),
        (dict(width=0.3, points=[(0, 0), (2.0025, 0)]), dict(width=0.3, points=[(0, 0), (2.005, 0)])),
        (dict(width=0.3, points=[(0, 0), (0, 0)]), dict(width=0.3, points=[(0, 0), (0, 0), (0, 1)])),
        (dict(width=0.3, points=[(0, 0), (0.45, 0)]), dict(width=0.3, points=[(0, 0), (0.5, 0)])),
        (dict(width=0.3, points=[(0, 0, 1), (1, 0)]), dict(width=0.3, points=[[0, 0], [1, 0]])),
        (dict(width=0.3, points=5), dict(width=0.3, points=((0, 0), (1, 0)))),
    ],
)
def test_route_limits(bad, good):
    refuses(route, layer="met3", **bad)
    assert route(KIT, "met3", **good).pins


def test_route_messages():
    assert "diagonal" in refuses(route, layer="met1", width=0.3, points=[(0, 0), (1, 1)])
    assert "m1.1" in refuses(route, layer="met1", width=0.135, points=[(0, 0), (1, 0)])
    assert "not a routing metal" in refuses(route, layer="poly", width=0.3, points=[(0, 0), (1, 0)])


def test_route_corners_are_square():
    cell = route(KIT, "met1", 0.145, [(0, 0), (2, 0), (2, 1), (3, 1)], net="x")
    (path,) = list(region(cell, "met1").each())
    assert path.holes() == 0 and path.num_points() == 8  # a Z with square corners has eight
    assert region(cell, "met1").area() == 145 * (2145 + 1145 + 1145 - 2 * 145)
    pins = db.Region([pin.box for pin in cell.pins["x"]])
    assert (region(cell, "met1") ^ pins.merged()).is_empty()
    assert {pin.layer for pin in cell.pins["x"]} == {"met1"}
    assert cell.bbox() == db.Box(-70, -70, 3075, 1075)


def test_cut_is_centred_and_of_the_rule_size():
    from slicetile.cell import Cell
    from slicetile.primitives.route import cut

    kit = load_kit("sky130")
    cell = Cell("cut_trial", kit)
    cut(cell, kit, "via3", 1.0, 2.0)
    (box,) = [shape.box for shape in cell.cell.shapes(cell.layer_index("via3")).each()]
    size = kit.rule("via3_size")
    assert (box.center().x * kit.dbu, box.center().y * kit.dbu) == pytest.approx((1.0, 2.0))
    assert box.width() * kit.dbu == pytest.approx(size) and box.height() * kit.dbu == pytest.approx(size)


def test_a_cell_off_the_origin_is_refused():
    from slicetile.cell import Cell

    kit = load_kit("sky130")
    cell = Cell("origin_trial", kit)
    cell.rect("met1", 0.0, 0.0, 1.0, 1.0)
    cell.check_origin()
    cell.rect("met1", -0.5, 0.0, 0.0, 1.0)
    with pytest.raises(RuleError, match="not at the origin"):
        cell.check_origin()
