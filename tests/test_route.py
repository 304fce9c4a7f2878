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


# ihp-sg13g2

IHP = load_kit("ihp-sg13g2")


def ihp_refuses(build, rule, **arguments):
    layout = new_layout(IHP)
    with pytest.raises(RuleError, match=rule):
        build(IHP, layout=layout, **arguments)
    assert layout.cells() == 0


@pytest.mark.parametrize(
    "bad, good, rule",
    [
        (dict(bottom="li", top="met1", width=0.205, height=1.0), dict(bottom="li", top="met1", width=0.21, height=1.0), "V1.c"),
        (dict(bottom="li", top="met1", width=0.21, height=0.685), dict(bottom="li", top="met1", width=0.21, height=0.69), "M2.d"),
        (dict(bottom="li", top="met1", width=1.0, height=0.155), dict(bottom="li", top="met1", width=1.0, height=0.29), "M1.a"),
        (dict(bottom="met1", top="met2", width=0.195, height=1.0), dict(bottom="met1", top="met2", width=0.2, height=1.0), "M2.a"),
        (dict(bottom="met2", top="met3", width=0.2, height=0.715), dict(bottom="met2", top="met3", width=0.2, height=0.72), "M3.d"),
        (dict(bottom="met3", top="met4", width=0.2, height=0.715), dict(bottom="met3", top="met4", width=0.2, height=0.72), "M4.d"),
        (dict(bottom="met4", top="met5", width=1.635, height=1.64), dict(bottom="met4", top="met5", width=1.64, height=1.64), "TM1.a"),
        (dict(bottom="li", top="met5", width=1.64, height=1.635), dict(bottom="li", top="met5", width=1.64, height=1.64), "TM1.a"),
        (dict(bottom="met5", top="met4", width=2, height=2), dict(bottom="met4", top="met5", width=2, height=2), "must lie below"),
        (dict(bottom="met1", top="met6", width=2, height=2), dict(bottom="met1", top="met3", width=2, height=2), "not a routing metal"),
        (dict(bottom="met1", top="met2", width=0.2025, height=1), dict(bottom="met1", top="met2", width=0.205, height=1), "grid"),
    ],
)
def test_ihp_via_limits(bad, good, rule):
    ihp_refuses(via, rule, **bad)
    assert via(IHP, **good).pins


def cut_spaces(cell, cut):
    """The spaces between neighbouring cuts along x and along y."""
    cuts = boxes(cell, cut)
    xs, ys = sorted({box.left for box in cuts}), sorted({box.bottom for box in cuts})
    size = cuts[0].width()
    return {right - left - size for left, right in zip(xs, xs[1:])}, {top - bottom - size for bottom, top in zip(ys, ys[1:])}


def test_ihp_large_cut_array_takes_the_wide_space_one_way():
    # 1.3 um holds 3 x 3 Via2 at 0.22 um; 2 um would hold 5 x 5, so one way takes V2.b1's 0.29 um
    small = via(IHP, "met1", "met2", 1.3, 1.3)
    assert len(boxes(small, "via")) == 9
    assert cut_spaces(small, "via") == ({220}, {220})
    large = via(IHP, "met1", "met2", 2.0, 2.0)
    assert len(boxes(large, "via")) == 20
    assert sorted(cut_spaces(large, "via"), key=min) == [{220}, {290}]
    flat = via(IHP, "met1", "met2", 3.0, 1.0)
    assert cut_spaces(flat, "via")[1] == {220}


def test_ihp_top_via_encloses_by_its_rules():
    cell = via(IHP, "met3", "met5", 1.64, 1.64)
    outline = db.Box(0, 0, 1640, 1640)
    for cut, side, end in (("via3", 0.005, 0.05), ("via4", 0.42, 0.42)):
        cuts = boxes(cell, cut)
        side, end = IHP.to_dbu(side), IHP.to_dbu(end)
        assert cuts, cut
        for box in cuts:
            assert box.enlarged(side, end).inside(outline) or box.enlarged(end, side).inside(outline), cut
    assert {box.width() for box in boxes(cell, "via4")} == {420}
    assert "LAYER TopMetal1 ;" in lef_text(cell)


@pytest.mark.parametrize(
    "bad, good, rule",
    [
        (dict(layer="li", width=0.155, length=1), dict(layer="li", width=0.16, length=1), "M1.a"),
        (dict(layer="li", width=0.16, length=0.56), dict(layer="li", width=0.16, length=0.565), "M1.d"),
        (dict(layer="met1", width=0.195, length=1), dict(layer="met1", width=0.2, length=1), "M2.a"),
        (dict(layer="met1", width=0.2, length=0.715), dict(layer="met1", width=0.2, length=0.72), "M2.d"),
        (dict(layer="met4", width=0.2, length=0.715), dict(layer="met4", width=0.2, length=0.72), "M5.d"),
        (dict(layer="met5", width=1.635, length=2), dict(layer="met5", width=1.64, length=2), "TM1.a"),
        (dict(layer="met5", width=1.64, length=1.635), dict(layer="met5", width=1.64, length=1.64), "TM1.a"),
        (dict(layer="met6", width=2, length=2), dict(layer="met5", width=2, length=2), "not a routing metal"),
        (dict(layer="met1", width=None, length=1), dict(layer="met1", width=0.3, length=1), "length"),
    ],
)
def test_ihp_strap_limits(bad, good, rule):
    ihp_refuses(strap, rule, **bad)
    assert strap(IHP, **good).pins


@pytest.mark.parametrize(
    "bad, good, rule",
    [
        (dict(layer="met2", width=0.195, points=[(0, 0), (1, 0)]), dict(layer="met2", width=0.2, points=[(0, 0), (1, 0)]), "M3.a"),
        (dict(layer="met2", width=0.2, points=[(0, 0), (0.5, 0)]), dict(layer="met2", width=0.2, points=[(0, 0), (0.52, 0)]), "M3.d"),
        (dict(layer="li", width=0.16, points=[(0, 0), (0.39, 0)]), dict(layer="li", width=0.16, points=[(0, 0), (0.405, 0)]), "M1.d"),
        (dict(layer="met5", width=1.635, points=[(0, 0), (3, 0)]), dict(layer="met5", width=1.64, points=[(0, 0), (3, 0)]), "TM1.a"),
        (dict(layer="met3", width=0.2, points=[(0, 0), (1, 1)]), dict(layer="met3", width=0.2, points=[(0, 0), (1, 0), (1, 1)]), "diagonal"),
        (dict(layer="met3", width=0.2, points=[(0, 0), ("a", 1)]), dict(layer="met3", width=0.2, points=[(0, 0), (0, 1)]), "coordinate"),
    ],
)
def test_ihp_route_limits(bad, good, rule):
    ihp_refuses(route, rule, **bad)
    assert route(IHP, **good).pins


@pytest.mark.parametrize(
    "build, arguments",
    [
        (via, dict(bottom="li", top="met5", width=1.64, height=1.64)),
        (via, dict(bottom="met1", top="met2", width=2.0, height=2.0)),
        (strap, dict(layer="met5", width=1.64, length=3)),
        (route, dict(layer="met3", width=0.2, points=[(0, 0), (2, 0), (2, 1)])),
    ],
)
def test_ihp_same_gds_twice(tmp_path, build, arguments):
    first = write_gds(build(IHP, **arguments), tmp_path / "first.gds").read_bytes()
    second = write_gds(build(IHP, **arguments), tmp_path / "second.gds").read_bytes()
    assert first == second
