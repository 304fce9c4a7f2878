import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from slicetile.cell import Cell, new_layout
from slicetile.cli import build
from slicetile.intent import intent_record, write_intent
from slicetile.kit import RuleError, load_kit
from slicetile.lef import lef_text
from slicetile.primitives.route import via
from slicetile.spice import netlist_text

KIT = load_kit("sky130")
ROOT = Path(__file__).resolve().parents[1]
VIEWS = ["memory_cell.gds", "memory_cell.spice", "memory_cell.lef", "memory_cell.intent.json"]


def hierarchy():
    """A MIM, two instances of a pair (itself two instances of one transistor) and a via that only wires."""
    layout = new_layout(KIT)
    leaf = Cell("leaf", KIT, layout)
    for port in ("d", "g", "s", "b"):
        leaf.add_port(port)
    leaf.add_device("m0", "nmos", ["d", "g", "s", "b"], w=1.0, l=0.5, m=2)

    pair = Cell("pair", KIT, layout)
    for port in ("a", "b", "tail"):
        pair.add_port(port)
    pair.place(leaf, "left", {"d": "a", "g": "b", "s": "tail", "b": "tail"})
    pair.place(leaf, "right", {"b": "tail", "s": "tail", "g": "a", "d": "b"}, x=5.0)

    wire = via(KIT, "met1", "met2", 1, 1, layout=layout)
    top = Cell("top", KIT, layout)
    for port in ("out", "in", "vss", "vdd"):
        top.add_port(port)
    top.add_device("c0", "mim", ["out", "vss"], w=5.0, l=5.0)
    top.place(pair, "p0", {"a": "out", "b": "in", "tail": "vss"})
    top.place(wire, "w0", {"n": "out"}, x=20.0)
    top.place(pair, "p1", {"tail": "vss", "a": "in", "b": "out"}, y=10.0)
    return top, wire


def subckt_names(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]


def parse_lef(text):
    """SIZE, ORIGIN and each pin's USE and (layer, rect) list from a one-macro LEF."""
    pins, port, layer = {}, None, None
    size = origin = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "ORIGIN":
            origin = (float(words[1]), float(words[2]))
        elif words[0] == "PIN":
            port = words[1]
            pins[port] = {"use": None, "rects": []}
        elif words[0] == "OBS":
            port = None
        elif port and words[0] == "USE":
            pins[port]["use"] = words[1]
        elif port and words[0] == "LAYER":
            layer = words[1]
        elif port and words[0] == "RECT":
            pins[port]["rects"].append((layer, tuple(float(value) for value in words[1:5])))
    return size, origin, pins


# SPICE

def test_device_cards():
    top, _ = hierarchy()
    lines = netlist_text(top).splitlines()
    assert "Xm0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2" in lines
    assert "Xc0 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5" in lines


def test_port_order_and_instance_nets():
    top, _ = hierarchy()
    lines = netlist_text(top).splitlines()
    assert ".subckt top out in vss vdd" in lines
    assert ".subckt pair a b tail" in lines
    # nets follow the child's port order, not the order of the mapping
    assert "Xright b a tail tail leaf" in lines
    assert "Xp1 in out vss pair" in lines


def test_children_before_parents_each_once():
    top, wire = hierarchy()
    text = netlist_text(top)
    assert subckt_names(text) == ["leaf", "pair", "top"]
    assert text.splitlines()[0].startswith("*")
    assert wire.name not in text and "Xw0" not in text


def test_cell_without_ports_fails():
    with pytest.raises(RuleError, match="no ports"):
        netlist_text(Cell("portless", KIT))


# LEF

def pinned():
    cell = Cell("pinned", KIT)
    cell.rect("met1", -1, -2, 10, 5)
    cell.pin("a", "li", (1, 2, 2, 3))
    cell.pin("a", "met2", (3, 2, 4, 3))
    cell.pin("vpwr", "met1", (0, 4, 10, 5))
    cell.pin("vgnd", "met1", (0, -2, 10, -1))
    return cell


def test_lef_size_is_the_bounding_box():
    cell = pinned()
    size, origin, _ = parse_lef(lef_text(cell))
    assert size == (11.0, 7.0)
    assert origin == (1.0, 2.0)


def test_lef_pins():
    cell = pinned()
    size, origin, pins = parse_lef(lef_text(cell))
    assert list(pins) == ["a", "vpwr", "vgnd"]
    assert [pin["use"] for pin in pins.values()] == ["SIGNAL", "POWER", "GROUND"]
    assert pins["a"]["rects"] == [("li1", (1.0, 2.0, 2.0, 3.0)), ("met2", (3.0, 2.0, 4.0, 3.0))]
    assert pins["vgnd"]["rects"] == [("met1", (0.0, -2.0, 10.0, -1.0))]
    for pin in pins.values():
        for _, (x1, y1, x2, y2) in pin["rects"]:
            assert 0 <= x1 + origin[0] < x2 + origin[0] <= size[0]
            assert 0 <= y1 + origin[1] < y2 + origin[1] <= size[1]


def test_lef_of_the_memory_cell(memory_cell_top):
    text = lef_text(memory_cell_top)
    size, _, pins = parse_lef(text)
    box = memory_cell_top.bbox()
    assert size == pytest.approx((box.width() * KIT.dbu, box.height() * KIT.dbu))
    assert list(pins) == memory_cell_top.ports
    assert pins["vdd"]["use"] == "POWER" and pins["vss"]["use"] == "GROUND"
    lef_layers = {KIT.lef_names[metal] for metal in KIT.metals}
    for port, pin in pins.items():
        assert pin["rects"], port
        assert {layer for layer, _ in pin["rects"]} <= lef_layers, port
    assert f"MACRO {memory_cell_top.name}" in text and text.endswith("END LIBRARY\n")


def test_lef_refuses_empty_and_pinless_cells():
    with pytest.raises(ValueError, match="empty"):
        lef_text(Cell("empty", KIT))
    pinless = Cell("pinless", KIT)
    pinless.add_port("a")
    pinless.rect("met1", 0, 0, 1, 1)
    with pytest.raises(ValueError, match="no pins"):
        lef_text(pinless)
    pinless.pin("b", "met1", (0, 0, 1, 1))
    with pytest.raises(ValueError, match="port a of pinless has no pin"):
        lef_text(pinless)


# intent

def test_intent_record():
    top, wire = hierarchy()
    top.intent.groups = [["p0", "p1"]]
    record = intent_record(top)
    assert sorted(record) == ["cell", "children", "exceptions", "groups", "guarded", "kit"]
    assert (record["cell"], record["kit"]) == ("top", "sky130")
    assert record["children"] == sorted(["leaf", "pair", wire.name])
    assert record["groups"] == [["p0", "p1"]]


def test_intent_json_is_sorted_and_stable(tmp_path):
    top, _ = hierarchy()
    first = write_intent(top, tmp_path / "first.json").read_text()
    second = write_intent(top, tmp_path / "second.json").read_text()
    assert first == second
    keys = list(json.loads(first))
    assert keys == sorted(keys)


def test_intent_of_the_memory_cell(memory_cell_views):
    record = json.loads(memory_cell_views["memory_cell.intent.json"].read_text())
    assert record["cell"] == "memory_cell" and record["kit"] == "sky130"
    assert record["children"] == sorted(record["children"])
    assert "memory_cell_transconductor" in record["children"]


# GDS

def test_gds_holds_the_memory_cell(memory_cell_views, memory_cell_top):
    layout = db.Layout()
    layout.read(str(memory_cell_views["memory_cell.gds"]))
    (top,) = layout.top_cells()
    assert top.name == "memory_cell"
    assert top.bbox() == memory_cell_top.bbox()
    labels = layout.find_layer(*KIT.layer("met4_label"))
    texts = {shape.text_string for shape in top.shapes(labels).each() if shape.is_text()}
    assert texts == set(memory_cell_top.ports)


# rebuilds

@pytest.mark.parametrize("view", VIEWS)
def test_rebuild_is_byte_identical(view, memory_cell_views, tmp_path):
    again = {path.name: path for path in build("sky130", ["memory_cell"], tmp_path)}
    assert again[view].read_bytes() == memory_cell_views[view].read_bytes()


def test_rebuild_in_another_process_is_byte_identical(memory_cell_views, tmp_path):
    # a fixed hash seed in the child differs from this process's random one, so set order cannot hide
    environment = dict(os.environ, PYTHONHASHSEED="4242")
    subprocess.run(
        [sys.executable, "-m", "slicetile.cli", "build", "--out", str(tmp_path)],
        cwd=ROOT, env=environment, check=True, capture_output=True,
    )
    for view in VIEWS:
        assert (tmp_path / view).read_bytes() == memory_cell_views[view].read_bytes(), view
