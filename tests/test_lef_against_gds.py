"""The LEF of the memory cell against its GDS, read back with gdstk rather than the writer's klayout."""

import gdstk
import pytest

from slicetile.kit import load_kit


def lef_pins(text):
    pins, port, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            if len(words) != 2:
                raise ValueError(f"unreadable LEF line: {line!r}")
            port = words[1]
        elif words[:1] == ["END"] and port and words[1:2] == [port]:
            port = None
        elif port and words[:1] == ["LAYER"]:
            layer = words[1]
        elif port and words[:1] == ["RECT"]:
            if len(words) != 6 or layer is None:
                raise ValueError(f"unreadable LEF line: {line!r}")
            pins.setdefault(port, []).append((layer, tuple(float(value) for value in words[1:5])))
    return pins


def covered(polygons, box):
    x1, y1, x2, y2 = box
    probe = [((x1 + x2) / 2, (y1 + y2) / 2)]
    return any(polygon.contain_all(*probe) for polygon in polygons)


def test_every_lef_pin_lies_on_its_metal_in_the_gds(memory_cell_views):
    kit = load_kit("sky130")
    lef = memory_cell_views["memory_cell.lef"].read_text()
    library = gdstk.read_gds(str(memory_cell_views["memory_cell.gds"]))
    top = next(cell for cell in library.top_level() if cell.name == "memory_cell")
    names = {kit.lef_names[metal]: metal for metal in kit.metals}

    pins = lef_pins(lef)
    assert set(pins) == {"vdd", "vss", "bus", "hold", "cmp", "bp", "ap", "an", "nc", "f_n", "b_n", "h_n", "c_n"}
    for port, rectangles in pins.items():
        for layer, (x1, y1, x2, y2) in rectangles:
            number, datatype = kit.layer(names[layer])
            metal = top.get_polygons(layer=number, datatype=datatype)
            # RECTs are in the layout's own coordinates; ORIGIN only tells a placer where the corner is
            box = (x1, y1, x2, y2)
            assert covered(metal, box), f"pin {port} on {layer} has no metal under it in the GDS"
            labels = [label for label in top.get_labels(layer=number, texttype=kit.layer(f"{names[layer]}_label")[1])
                      if label.text == port]
            assert labels, f"pin {port} has no label on {layer}"


def test_a_pin_moved_off_its_metal_is_seen(memory_cell_views):
    kit = load_kit("sky130")
    library = gdstk.read_gds(str(memory_cell_views["memory_cell.gds"]))
    top = next(cell for cell in library.top_level() if cell.name == "memory_cell")
    number, datatype = kit.layer("met4")
    metal = top.get_polygons(layer=number, datatype=datatype)
    x1, y1, x2, y2 = top.bounding_box()[0][0], top.bounding_box()[0][1], 0, 0
    assert not covered(metal, (x1 - 5.0, y1 - 5.0, x1 - 4.0, y1 - 4.0))


@pytest.mark.parametrize("text", ["MACRO x\n  PIN\n", "MACRO x\n  PIN a\n    RECT 0 0 1\n"])
def test_garbled_lef_fails(text):
    with pytest.raises(ValueError):
        lef_pins(text)
