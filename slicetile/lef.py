"""LEF abstract writer."""

from pathlib import Path

import klayout.db as db

from slicetile.kit import RuleError

POWER = {"vdd", "vpwr", "vccd1"}
GROUND = {"vss", "vgnd", "vssd1"}


def _rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids():
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def _rect_line(box, dbu, shift):
    values = [box.left * dbu + shift[0], box.bottom * dbu + shift[1], box.right * dbu + shift[0], box.top * dbu + shift[1]]
    return "RECT " + " ".join(f"{value:.3f}" for value in values) + " ;"


def lef_text(cell):
    kit, dbu = cell.kit, cell.kit.dbu
    extent = cell.bbox()
    if extent.empty():
        raise RuleError(f"cell {cell.name} is empty")
    if not cell.pins:
        raise RuleError(f"cell {cell.name} has no pins")
    shift = (0.0, 0.0)
    origin = (-extent.left * dbu, -extent.bottom * dbu)
    lines = [
        f"# {cell.name}: written by slicetile from its generator",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {origin[0]:.3f} {origin[1]:.3f} ;",
        f"  FOREIGN {cell.name} {-origin[0]:.3f} {-origin[1]:.3f} ;",
        f"  SIZE {extent.width() * dbu:.3f} BY {extent.height() * dbu:.3f} ;",
    ]
    pin_region = {metal: db.Region() for metal in kit.metals}
    for port in cell.ports:
        pins = cell.pins.get(port)
        if not pins and port in cell.body_ports:
            continue
        if not pins:
            raise RuleError(f"port {port} of {cell.name} has no pin")
        use = "POWER" if port in POWER else "GROUND" if port in GROUND else "SIGNAL"
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for metal in kit.metals:
            boxes = [pin.box for pin in pins if pin.layer == metal]
            if not boxes:
                continue
            lines.append(f"      LAYER {kit.lef_names[metal]} ;")
            for box in sorted(boxes, key=lambda box: (box.left, box.bottom)):
                lines.append(f"        {_rect_line(box, dbu, shift)}")
                pin_region[metal].insert(box)
        lines += ["    END", f"  END {port}"]
    obstruction = []
    for metal in kit.metals:
        number, datatype = kit.layer(metal)
        index = cell.layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(cell.cell.begin_shapes_rec(index)) - pin_region[metal]
        boxes = _rectangles(region)
        if boxes:
            obstruction.append(f"    LAYER {kit.lef_names[metal]} ;")
            obstruction += [f"      {_rect_line(box, dbu, shift)}" for box in boxes]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef_text(cell))
    return path
