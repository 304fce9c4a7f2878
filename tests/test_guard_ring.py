import klayout.db as db
import pytest

from slicetile.cell import new_layout
from slicetile.gds import write_gds
from slicetile.kit import KitError, RuleError, load_kit
from slicetile.lef import lef_text
from slicetile.primitives.guard_ring import guard_ring, inner_edge, outer_edge, ring_width
from slicetile.spice import netlist_text

KIT = load_kit("sky130")
BOX = (0.0, 0.0, 3.0, 2.0)


def region(cell, layer):
    return db.Region(cell.cell.shapes(cell.layer_index(layer))).merged()


def boxes(cell, layer):
    return [shape.box for shape in cell.cell.shapes(cell.layer_index(layer)).each() if shape.is_box()]


@pytest.mark.parametrize(
    "bad, good",
    [
        (dict(width=0.285), dict(width=0.29)),
        (dict(width=0.2925), dict(width=0.5)),
        (dict(box=(0, 0, 0.285, 2)), dict(box=(0, 0, 0.29, 2))),
        (dict(box=(0, 0, 2, 0.285)), dict(box=(0, 0, 2, 0.29))),
        (dict(box=(0, 0, 2, 1.0025)), dict(box=(0, 0, 2, 1.005))),
        (dict(box=(2, 0, 0, 1)), dict(box=(0, 0, 2, 1))),
        (dict(box=(0, 0, 2)), dict(box=[0, 0, 2, 1])),
        (dict(kind="pn"), dict(kind="n")),
        (dict(net="v ss"), dict(net="vss")),
    ],
)
def test_limits(bad, good):
    arguments = dict(kind="p", box=BOX, net="vss")
    layout = new_layout(KIT)
    with pytest.raises(RuleError):
        guard_ring(KIT, layout=layout, **(arguments | bad))
    assert layout.cells() == 0
    assert guard_ring(KIT, **(arguments | good)).pins


def test_messages():
    with pytest.raises(RuleError, match="difftap"):
        guard_ring(KIT, "p", BOX, "vss", width=0.285)
    with pytest.raises(RuleError, match="too small"):
        guard_ring(KIT, "p", (0, 0, 0.285, 2), "vss")
    with pytest.raises(KitError):
        guard_ring("nokit", "p", BOX, "vss")


@pytest.mark.parametrize("kind, implant", [("p", "psdm"), ("n", "nsdm")])
def test_closed_contacted_ring(kind, implant):
    cell = guard_ring(KIT, kind, BOX, "vss")
    for layer in ("tap", "li", "met1", implant):
        rings = list(region(cell, layer).each())
        assert len(rings) == 1 and rings[0].holes() == 1, layer
    inner = db.Box(*[KIT.to_dbu(value) for value in inner_edge(KIT, BOX)])
    assert not region(cell, "tap").overlapping(db.Region(inner)).count()
    assert db.Box(*[KIT.to_dbu(value) for value in BOX]).inside(inner)
    # contacts along the whole ring at their pitch
    for cut, space in (("licon", 0.17), ("mcon", 0.19)):
        cuts = boxes(cell, cut)
        bottom = sorted(box for box in cuts if box.top < inner.bottom)
        gaps = {right.left - left.right for left, right in zip(bottom, bottom[1:])}
        assert gaps == {KIT.to_dbu(space)}, cut
        assert (db.Region(cuts) - region(cell, "tap")).is_empty()
        sides = {(box.left < inner.left, box.right > inner.right, box.bottom < inner.bottom, box.top > inner.top) for box in cuts}
        assert len(sides) == 4, cut


def test_port_pins_and_intent():
    cell = guard_ring(KIT, "p", BOX, "vss")
    assert cell.ports == ["vss"]
    assert [pin.layer for pin in cell.pins["vss"]] == ["met1"] * 4
    assert cell.intent.guarded == [{"kind": "p", "box": [0.0, 0.0, 3.0, 2.0], "net": "vss"}]
    assert "PIN vss" in lef_text(cell) and "USE GROUND" in lef_text(cell)
    assert ".subckt guard_ring_p vss" in netlist_text(cell)


def test_n_ring_well_fills_inside():
    well = region(guard_ring(KIT, "n", BOX, "vdd"), "nwell")
    assert well.count() == 1 and list(well.each())[0].holes() == 0
    assert db.Region(db.Box(*[KIT.to_dbu(value) for value in BOX])).inside(well).count() == 1
    assert region(guard_ring(KIT, "p", BOX, "vss"), "nwell").is_empty()


# ihp-sg13g2

IHP = load_kit("ihp-sg13g2")


@pytest.mark.parametrize(
    "bad, good, rule",
    [
        (dict(width=0.145), dict(width=0.15 * 2), "Act.a"),
        (dict(width=0.295), dict(width=0.3), "Cnt.c"),
        (dict(width=0.205), dict(width=0.305), "Cnt.a"),
        (dict(box=(0, 0, 0.245, 2)), dict(box=(0, 0, 0.25, 2)), "pSD.b"),
        (dict(box=(0, 0, 2, 0.245)), dict(box=(0, 0, 2, 0.25)), "pSD.b"),
        (dict(box=(0, 0, 2, 1.0025)), dict(box=(0, 0, 2, 1.005)), "grid"),
        (dict(box="0 0 2 1"), dict(box=(0, 0, 2, 1)), "x1, y1, x2, y2"),
        (dict(kind="ptap"), dict(kind="p"), "known: p, n"),
    ],
)
def test_ihp_limits(bad, good, rule):
    arguments = dict(kind="p", box=BOX, net="vss")
    layout = new_layout(IHP)
    with pytest.raises(RuleError, match=rule):
        guard_ring(IHP, layout=layout, **(arguments | bad))
    assert layout.cells() == 0
    assert guard_ring(IHP, **(arguments | good)).pins


def test_ring_width_takes_the_greatest_bound():
    # sky130's tap is wider than a contact needs; on ihp-sg13g2 the contact needs more than the tap
    assert ring_width(KIT) == pytest.approx(0.29)
    assert ring_width(IHP) == pytest.approx(0.3)
    assert outer_edge(IHP, BOX)[0] == pytest.approx(inner_edge(IHP, BOX)[0] - 0.3)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ihp_ring_cuts_inside_tap_and_metal(kind):
    cell = guard_ring(IHP, kind, BOX, "b")
    tap, li, met1 = region(cell, "tap"), region(cell, "li"), region(cell, "met1")
    margin = IHP.to_dbu(0.07)
    for box in boxes(cell, "licon"):
        assert (db.Region(box.enlarged(margin, margin)) - tap).is_empty()
    margin = IHP.to_dbu(0.05)
    for box in boxes(cell, "mcon"):
        assert (db.Region(box.enlarged(margin, margin)) - li).is_empty()
        assert (db.Region(box.enlarged(margin, margin)) - met1).is_empty()
    assert cell.layer_index("nsdm") is None
    assert bool(boxes(cell, "psdm")) == (kind == "p")
    assert bool(boxes(cell, "nwell")) == (kind == "n")


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ihp_same_gds_twice(tmp_path, kind):
    first = write_gds(guard_ring(IHP, kind, BOX, "b"), tmp_path / "first.gds").read_bytes()
    second = write_gds(guard_ring(IHP, kind, BOX, "b"), tmp_path / "second.gds").read_bytes()
    assert first == second
