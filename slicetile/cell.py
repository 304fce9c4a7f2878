"""Cells: layout, netlist, pins and intent, built together."""

from dataclasses import dataclass, field

import klayout.db as db

from slicetile.kit import RuleError, load_kit


@dataclass
class Device:
    name: str
    kind: str
    model: str
    nets: list
    params: dict


@dataclass
class Instance:
    name: str
    cell: "Cell"
    nets: dict
    trans: db.Trans


@dataclass
class Pin:
    layer: str
    box: db.Box


@dataclass
class Intent:
    groups: list = field(default_factory=list)
    guarded: list = field(default_factory=list)
    exceptions: list = field(default_factory=list)


def new_layout(kit):
    layout = db.Layout()
    layout.dbu = kit.dbu
    return layout


def _unique_name(layout, name):
    if not layout.has_cell(name):
        return name
    index = 1
    while layout.has_cell(f"{name}_{index}"):
        index += 1
    return f"{name}_{index}"


class Cell:
    def __init__(self, name, kit, layout=None):
        self.kit = load_kit(kit)
        self.layout = layout if layout is not None else new_layout(self.kit)
        self.name = _unique_name(self.layout, name)
        self.cell = self.layout.create_cell(self.name)
        self.ports = []
        # ports that reach the device through the substrate or a well, with no metal pin of their own
        self.body_ports = set()
        self.pins = {}
        self.devices = []
        self.instances = []
        self.intent = Intent()

    def __repr__(self):
        return f"Cell({self.name!r})"

    # geometry, in um

    def dbu(self, value):
        return self.kit.to_dbu(value)

    def layer_index(self, key):
        """The layout's index of a role's layer, or None where the kit has no such layer."""
        found = self.kit.layer(key)
        if found is None:
            return None
        return self.layout.layer(*found)

    def make_box(self, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            self.kit.check_grid(f"a corner of a shape in {self.name}", round(value, 9))
        return db.Box(self.dbu(min(x1, x2)), self.dbu(min(y1, y2)), self.dbu(max(x1, x2)), self.dbu(max(y1, y2)))

    def rect(self, layer, x1, y1, x2, y2):
        box = self.make_box(x1, y1, x2, y2)
        if box.empty() or box.width() == 0 or box.height() == 0:
            raise RuleError(f"empty {layer} shape in {self.name}")
        return self.shape(layer, box)

    def shape(self, layer, box):
        index = self.layer_index(layer)
        if index is not None:
            self.cell.shapes(index).insert(box)
        return box

    def bbox(self):
        return self.cell.bbox()

    def check_origin(self):
        """Refuse a cell whose bounding box does not start at (0, 0), where its users place it."""
        box = self.bbox()
        if box.left != 0 or box.bottom != 0:
            raise RuleError(f"{self.name} starts at ({box.left * self.kit.dbu}, {box.bottom * self.kit.dbu}) um, not at the origin")

    def size_um(self):
        box = self.bbox()
        return box.width() * self.kit.dbu, box.height() * self.kit.dbu

    # ports and pins

    def add_port(self, name):
        if name not in self.ports:
            self.ports.append(name)
        return name

    def pin(self, port, layer, box):
        """Mark a metal box as a pin of port: drawn metal, pin shape and a label."""
        if layer not in self.kit.metals:
            raise RuleError(f"pin {port} of {self.name} is on {layer}, which is not a routing metal")
        if isinstance(box, (tuple, list)):
            box = self.make_box(*box)
        self.add_port(port)
        self.shape(layer, box)
        self.shape(f"{layer}_pin", box)
        centre = box.center()
        self.cell.shapes(self.layer_index(f"{layer}_label")).insert(db.Text(port, db.Trans(centre.x, centre.y)))
        self.pins.setdefault(port, []).append(Pin(layer, box))
        return box

    # netlist

    def add_device(self, name, kind, nets, **params):
        model = self.kit.device(kind)
        device = Device(name, kind, model, list(nets), params)
        self.devices.append(device)
        return device

    def place(self, child, name, nets, x=0.0, y=0.0, rotation=0, mirror=False):
        """Place child with its origin at (x, y) um; nets maps each child port to a net of this cell."""
        if child.layout is not self.layout:
            raise RuleError(f"instance {name} of {child.name} belongs to another layout than {self.name}; build it with layout=")
        missing = [port for port in child.ports if port not in nets]
        if missing:
            raise RuleError(f"instance {name} of {child.name} in {self.name} leaves ports {', '.join(missing)} unconnected")
        unknown = [port for port in nets if port not in child.ports]
        if unknown:
            raise RuleError(f"instance {name} of {child.name} has no ports {', '.join(unknown)}")
        self.kit.check_grid(f"x of {name}", round(x, 9))
        self.kit.check_grid(f"y of {name}", round(y, 9))
        trans = db.Trans(rotation // 90, mirror, self.dbu(x), self.dbu(y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))
        instance = Instance(name, child, dict(nets), trans)
        self.instances.append(instance)
        return instance

    def child_pin_boxes(self, instance, port):
        """A placed child's pin boxes for port, in this cell's coordinates: [(layer, box)]."""
        return [(pin.layer, pin.box.transformed(instance.trans)) for pin in instance.cell.pins.get(port, [])]

    def nets(self):
        names = set(self.ports)
        for device in self.devices:
            names.update(device.nets)
        for instance in self.instances:
            names.update(instance.nets.values())
        return names

    def subcells(self):
        """Every cell below this one, each once, children before parents."""
        order, seen = [], set()

        def visit(cell):
            for instance in cell.instances:
                if id(instance.cell) not in seen:
                    seen.add(id(instance.cell))
                    visit(instance.cell)
                    order.append(instance.cell)

        visit(self)
        return order
