import klayout.db as db
import pytest

from slicetile.cell import new_layout
from slicetile.gds import write_gds
from slicetile.kit import KitError, RuleError, load_kit
from slicetile.primitives.mos import mos
from slicetile.spice import netlist_text

KIT = load_kit("sky130")


def boxes(cell, layer):
    index = cell.layer_index(layer)
    return [shape.box for shape in cell.cell.shapes(index).each() if shape.is_box()]


def region(cell, layer):
    return db.Region(cell.cell.shapes(cell.layer_index(layer))).merged()


def um(value):
    return value * KIT.dbu


# limits: just past fails, just inside passes

@pytest.mark.parametrize(
    "bad, good",
    [
        (dict(kind="nmos", w=0.415, l=0.15), dict(kind="nmos", w=0.42, l=0.15)),
        (dict(kind="nmos", w=0.42, l=0.145), dict(kind="nmos", w=0.42, l=0.15)),
        (dict(kind="pmos_lvt", w=0.42, l=0.345), dict(kind="pmos_lvt", w=0.42, l=0.35)),
        (dict(kind="pmos", w=0.4225, l=0.15), dict(kind="pmos", w=0.425, l=0.15)),
        (dict(kind="nmos", w=1, l=0.1525), dict(kind="nmos", w=1, l=0.155)),
        (dict(kind="nmos", w=1, l=1, fingers=0), dict(kind="nmos", w=1, l=1, fingers=1)),
        (dict(kind="nmos", w=1, l=1, fingers=2.0), dict(kind="nmos", w=1, l=1, fingers=2)),
        (dict(kind="nmos", w=1, l=1, multiplier=0), dict(kind="nmos", w=1, l=1, multiplier=1)),
        (dict(kind="nmos", w=1, l=1, multiplier=-2), dict(kind="nmos", w=1, l=1, multiplier=2)),
        (dict(kind="nmos", w=1, l=1, fingers=2, dummies=-1), dict(kind="nmos", w=1, l=1, fingers=2, dummies=0)),
        (dict(kind="nmos", w=1, l=1, fingers=3, dummies=1), dict(kind="nmos", w=1, l=1, fingers=3, multiplier=2, dummies=1)),
        (dict(kind="nfet", w=1, l=1), dict(kind="pmos", w=1, l=1)),
        (dict(kind="mim", w=1, l=1), dict(kind="pmos_lvt", w=1, l=1)),
    ],
)
def test_limits(bad, good):
    layout = new_layout(KIT)
    with pytest.raises(RuleError):
        mos(KIT, layout=layout, **bad)
    assert layout.cells() == 0, "a refused device must draw nothing"
    assert mos(KIT, **good).devices


def test_messages_name_the_rule():
    with pytest.raises(RuleError, match="difftap.2"):
        mos(KIT, "nmos", 0.415, 0.15)
    with pytest.raises(RuleError, match="poly.1a"):
        mos(KIT, "nmos", 0.42, 0.145)
    with pytest.raises(RuleError, match="poly.1b"):
        mos(KIT, "pmos_lvt", 0.42, 0.345)
    with pytest.raises(RuleError, match="grid"):
        mos(KIT, "nmos", 0.4225, 0.15)


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        mos("nokit", "nmos", 1, 1)


# netlist

def test_netlist_line():
    cell = mos(KIT, "nmos", 1, 2, fingers=2, multiplier=3)
    assert cell.ports == ["d", "g", "s", "b"]
    lines = netlist_text(cell).splitlines()
    assert f".subckt {cell.name} d g s b" in lines
    assert "Xm0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=2 m=6" in lines


@pytest.mark.parametrize("kind, model", [("pmos", "sky130_fd_pr__pfet_01v8"), ("pmos_lvt", "sky130_fd_pr__pfet_01v8_lvt")])
def test_models(kind, model):
    cell = mos(KIT, kind, 0.42, 0.35, fingers=4, dummies=2)
    assert f"Xm0 d g s b {model} w=0.42 l=0.35 m=4" in netlist_text(cell).splitlines()


# layout

def test_pins_and_their_places():
    cell = mos(KIT, "nmos", 0.42, 0.15, fingers=4, dummies=1)
    assert set(cell.pins) == {"d", "g", "s"}
    (diff,) = boxes(cell, "diff")
    places = {}
    for port, pins in cell.pins.items():
        assert [pin.layer for pin in pins] == ["met2"]
        box = pins[0].box
        assert um(box.width()) >= 0.6 and um(box.height()) >= 0.3
        places[port] = box
    assert places["d"].bottom >= diff.top
    assert places["g"].top <= diff.bottom
    assert places["s"].top <= places["g"].bottom


def test_pins_join_every_finger():
    cell = mos(KIT, "nmos", 0.42, 0.15, fingers=4, dummies=1)
    vias = boxes(cell, "via")
    touching = {port: sum(1 for via in vias if pins[0].box.contains(via.center())) for port, pins in cell.pins.items()}
    # 4 gates between columns S D S D S, and the two outer columns of the dummies
    assert touching == {"d": 2, "g": 2, "s": 5}
    assert len(boxes(cell, "poly")) >= 6


def test_nothing_above_met2_and_origin():
    cell = mos(KIT, "pmos", 2, 1, fingers=2)
    for layer in ("met3", "via2", "met4", "via3"):
        assert not boxes(cell, layer)
    assert (cell.bbox().left, cell.bbox().bottom) == (0, 0)
    grid = KIT.to_dbu(KIT.grid)
    for layer in KIT.layers:
        for box in boxes(cell, layer):
            assert all(value % grid == 0 for value in (box.left, box.bottom, box.right, box.top)), layer


def test_wells_and_marker():
    margin = KIT.to_dbu(0.18)
    nmos = mos(KIT, "nmos", 1, 1)
    assert not boxes(nmos, "nwell") and not boxes(nmos, "lvtn") and boxes(nmos, "nsdm")
    pmos = mos(KIT, "pmos", 0.42, 0.15)
    (diff,) = boxes(pmos, "diff")
    (well,) = boxes(pmos, "nwell")
    assert well.contains(diff.enlarged(margin, margin).p1) and well.contains(diff.enlarged(margin, margin).p2)
    assert um(min(well.width(), well.height())) >= 0.84
    lvt = mos(KIT, "pmos_lvt", 1, 0.35, fingers=2)
    gates = region(lvt, "poly") & region(lvt, "diff")
    assert (gates.sized(margin) - region(lvt, "lvtn")).is_empty()
    assert boxes(lvt, "psdm") and not boxes(lvt, "nsdm")


def test_dummies_share_the_source():
    cell = mos(KIT, "nmos", 0.42, 0.15, fingers=2, dummies=1)
    bars = sorted((box for box in boxes(cell, "poly") if box.height() < KIT.to_dbu(0.42)), key=lambda box: box.width())
    assert len(bars) == 3  # one for each end's dummy, then the gate bar
    (source,) = [pin.box for pin in cell.pins["s"]]
    source_vias = db.Region([box for box in boxes(cell, "via") if source.contains(box.center())])
    met1 = region(cell, "met1")
    for bar in bars[:2]:
        contact = db.Region([box for box in boxes(cell, "licon") if bar.contains(box.center())])
        assert contact.count() == 1
        assert not met1.interacting(contact).interacting(source_vias).is_empty()


# ihp-sg13g2

IHP = load_kit("ihp-sg13g2")


@pytest.mark.parametrize(
    "bad, good, rule",
    [
        (dict(kind="nmos", w=0.145, l=0.13), dict(kind="nmos", w=0.15, l=0.13), "Act.a"),
        (dict(kind="pmos", w=0.145, l=0.13), dict(kind="pmos", w=0.15, l=0.13), "Act.a"),
        (dict(kind="nmos", w=1, l=0.125), dict(kind="nmos", w=1, l=0.13), "Gat.a"),
        (dict(kind="pmos", w=1, l=0.125), dict(kind="pmos", w=1, l=0.13), "Gat.a"),
        (dict(kind="nmos", w=0.1525, l=0.13), dict(kind="nmos", w=0.155, l=0.13), "grid"),
        (dict(kind="pmos_lvt", w=1, l=1), dict(kind="pmos", w=1, l=1), "known: nmos, pmos"),
        (dict(kind="nmos", w=1, l=1, fingers=3, dummies=1), dict(kind="nmos", w=1, l=1, fingers=4, dummies=1), "even"),
        (dict(kind="nmos", w="1", l=1), dict(kind="nmos", w=1, l=1), "length"),
    ],
)
def test_ihp_limits(bad, good, rule):
    layout = new_layout(IHP)
    with pytest.raises(RuleError, match=rule):
        mos(IHP, layout=layout, **bad)
    assert layout.cells() == 0
    assert mos(IHP, **good).devices


def test_ihp_netlist_line():
    cell = mos(IHP, "pmos", 0.15, 0.13, fingers=2, multiplier=2)
    assert "Xm0 d g s b sg13_lv_pmos w=0.15u l=0.13u m=4" in netlist_text(cell).splitlines()


@pytest.mark.parametrize(
    "kind, size",
    [("nmos", dict(w=0.15, l=0.13)), ("pmos", dict(w=0.2, l=0.13, fingers=4, dummies=1)), ("nmos", dict(w=5, l=0.5, fingers=10))],
)
def test_ihp_same_gds_twice(tmp_path, kind, size):
    first = write_gds(mos(IHP, kind, **size), tmp_path / "first.gds").read_bytes()
    second = write_gds(mos(IHP, kind, **size), tmp_path / "second.gds").read_bytes()
    assert first == second


def ihp_um(value):
    return IHP.to_dbu(value)


def test_ihp_columns_hold_their_cuts():
    cell = mos(IHP, "nmos", 1, 0.13, fingers=2)
    li, met1 = region(cell, "li"), region(cell, "met1")
    for cut, metal, side, end in (("licon", li, 0.0, 0.05), ("mcon", li, 0.01, 0.05), ("mcon", met1, 0.005, 0.05)):
        for box in boxes(cell, cut):
            wide = db.Region(box.enlarged(ihp_um(side), ihp_um(end)))
            tall = db.Region(box.enlarged(ihp_um(end), ihp_um(side)))
            assert (wide - metal).is_empty() or (tall - metal).is_empty(), (cut, box)
    for box in boxes(cell, "mcon"):
        assert box.width() == box.height() == ihp_um(0.19)
    for layer, area in (("li", 0.09), ("met1", 0.144)):
        for polygon in region(cell, layer).each():
            assert polygon.area() >= ihp_um(1) * ihp_um(area), layer


def test_ihp_narrow_row_gets_pads():
    cell = mos(IHP, "nmos", 0.15, 0.13, fingers=2)
    diff = region(cell, "diff")
    gates = region(cell, "poly") & diff
    assert {box.height() for box in (polygon.bbox() for polygon in gates.each())} == {ihp_um(0.15)}
    for box in boxes(cell, "licon"):
        if not diff.interacting(db.Region(box)).is_empty():
            assert (db.Region(box.enlarged(ihp_um(0.07), ihp_um(0.07))) - diff).is_empty()
    row = gates.bbox()
    pads = diff - db.Region(db.Box(diff.bbox().left, row.bottom, diff.bbox().right, row.top))
    assert pads.count() == 6  # above and below each of three columns
    assert region(cell, "poly").separation_check(pads, ihp_um(0.07)).is_empty()
    assert not region(cell, "poly").separation_check(pads, ihp_um(0.075)).is_empty()


def test_ihp_outline_keeps_the_derived_implant():
    cell = mos(IHP, "nmos", 1, 0.13)
    assert not boxes(cell, "psdm")
    diff = region(cell, "diff").bbox()
    margin = ihp_um(0.3)
    assert cell.outline.contains(diff.enlarged(margin, margin).p1) and cell.outline.contains(diff.enlarged(margin, margin).p2)
    assert cell.bbox().inside(cell.outline)
    pmos = mos(IHP, "pmos", 1, 0.13)
    (implant,) = boxes(pmos, "psdm")
    (well,) = boxes(pmos, "nwell")
    (diff,) = boxes(pmos, "diff")
    assert implant.contains(diff.enlarged(margin, margin).p1) and implant.contains(diff.enlarged(margin, margin).p2)
    assert well.contains(diff.enlarged(ihp_um(0.31), ihp_um(0.31)).p1)
