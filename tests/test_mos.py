import klayout.db as db
import pytest

from slicetile.cell import new_layout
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
