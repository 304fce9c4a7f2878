"""Memory bank of the cyclic ADC: four memory cells on one bus, the shared input stage and hold-line buffer, the switch drivers."""

import tomllib
from pathlib import Path

from designs.cyclic_adc.memory_cell import memory_cell
from slicetile.block import device_block
from slicetile.cell import Cell, new_layout
from slicetile.kit import RuleError, load_kit
from slicetile.spice import netlist_text

SIZING = Path(__file__).parent / "sizing"

PORTS = ["vdd", "vss", "vbus", "ibias", "bus", "cmp_a", "cmp_b",
         "freeze_1", "to_bus_1", "to_hold_1", "to_cmp_1", "freeze_2", "to_bus_2", "to_hold_2", "to_cmp_2",
         "freeze_3", "to_bus_3", "to_hold_3", "to_cmp_3", "freeze_4", "to_bus_4", "to_hold_4", "to_cmp_4"]

# device: terminals d, g, s, b
STAGE_NMOS = [
    ("bias_diode", "ibias", "ibias", "vss", "vss"),
    ("bp_mirror", "bp", "ibias", "vss", "vss"),
    ("nc_diode", "nc", "nc", "vss", "vss"),
    ("x_diode", "x", "x", "vss", "vss"),
    ("x_offset", "x", "ibias", "vss", "vss"),
    ("an_mirror", "an", "x", "vss", "vss"),
    ("ap_mirror", "ap", "x", "vss", "vss"),
    ("an_diode", "an", "an", "vss", "vss"),
    ("ota_tail", "tail", "ibias", "vss", "vss"),
    ("ota_in", "om", "vbus", "tail", "vss"),
    ("ota_feedback", "ow", "rep", "tail", "vss"),
    ("vcg_follower", "vdd", "ow", "vcg_drive", "vss"),
    ("vcg_sink", "vcg_drive", "ibias", "vss", "vss"),
    ("vcg_filter", "vcg_drive", "vdd", "vcg", "vss"),
    ("replica_diode", "rx", "rx", "vss", "vss"),
    ("hold_sink", "hx", "ibias", "vss", "vss"),
    ("hold_cap", "vss", "hold", "vss", "vss"),
]
STAGE_PMOS = [
    ("bp_diode", "bp", "bp", "vdd", "vdd"),
    ("nc_source", "nc", "bp", "vdd", "vdd"),
    ("input_bias", "bus", "bp", "vdd", "vdd"),
    ("input_cg", "x", "vcg", "bus", "vdd"),
    ("an_source", "an", "bp", "vdd", "vdd"),
    ("ap_diode", "ap", "ap", "vdd", "vdd"),
    ("ota_load_diode", "om", "om", "vdd", "vdd"),
    ("ota_load", "ow", "om", "vdd", "vdd"),
    ("replica_source", "rep", "bp", "vdd", "vdd"),
    ("replica_cg", "rx", "vcg", "rep", "vdd"),
    ("hold_cg", "hx", "vcg", "hold", "vdd"),
    ("hold_push", "hold", "hx", "vdd", "vdd"),
    ("hold_shunt", "vss", "vcg", "hold", "vdd"),
    ("vcg_cap", "vdd", "vcg", "vdd", "vdd"),
    ("ota_cap", "vdd", "ow", "vdd", "vdd"),
]
STAGE_PORTS = ["vdd", "vss", "vbus", "ibias", "bus", "hold", "bp", "ap", "an", "nc"]

# one inverter a switch gate: control port in, the cell's active-low gate line out
SWITCHES = [("freeze", "f_n"), ("to_bus", "b_n"), ("to_hold", "h_n"), ("to_cmp", "c_n")]
DRIVERS = [(f"{line}_{cell}", f"{control}_{cell}", f"{line}_{cell}") for cell in (1, 2, 3, 4) for control, line in SWITCHES]
# (inverter name, input net, output net); each is an nmos (d=out, g=in, s=vss, b=vss) named <name>_n
# and a pmos (d=out, g=in, s=vdd, b=vdd) named <name>_p

CELL_NETS = {
    index: {"vdd": "vdd", "vss": "vss", "bus": "bus", "hold": "hold", "cmp": "cmp_a" if index <= 2 else "cmp_b",
            "bp": "bp", "ap": "ap", "an": "an", "nc": "nc",
            "f_n": f"f_n_{index}", "b_n": f"b_n_{index}", "h_n": f"h_n_{index}", "c_n": f"c_n_{index}"}
    for index in (1, 2, 3, 4)
}

DRIVER_NMOS = [(f"{name}_n", output, control, "vss", "vss") for name, control, output in DRIVERS]
DRIVER_PMOS = [(f"{name}_p", output, control, "vdd", "vdd") for name, control, output in DRIVERS]
# the lines of the lower cells lie low on the drivers' edge, those of the upper cells high
DRIVER_PORTS = ["vdd", "vss"] + [net for _, control, output in DRIVERS for net in (control, output)]

# bottom to top; the stage sits between the cell pairs so that bus, hold and the bias lines stay short
STACK = ["cell_1", "cell_2", "stage", "drivers", "cell_3", "cell_4"]

# spine columns nearest the cells first: the bus and the stage's outputs, then the supplies,
# which keep the switching gate lines further out away from the analog columns
SPINE_ORDER = ["bus", "hold", "cmp_a", "cmp_b", "ap", "an", "nc", "bp", "vss", "vdd"]

STACK_SPACE = 1.4    # between subcells, above the nwell space
SPINE_GAP = 0.6      # from the last column to the subcells
COLUMN_W, COLUMN_PITCH = 0.4, 0.7
COLUMN_END_SPACE = 0.5
SPINE_LEFT = 0.5     # the first column's left edge; the port pins cross the columns on met4
PIN_LENGTH = 1.0


def load_sizing(kit_name):
    """Every device of the stage and the drivers as name: [kind, w, l, fingers]."""
    path = SIZING / f"{kit_name}.toml"
    if not path.is_file():
        raise RuleError(f"no memory bank sizing for kit {kit_name} ({path.name} is missing)")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        bank = data["bank"]
        devices = {name: list(value) for name, value in bank.get("devices", {}).items()}
        drivers = {side: list(value) for side, value in bank.get("drivers", {}).items()}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as error:
        raise RuleError(f"memory bank sizing {path.name} is unreadable: {error}") from None

    missing = [name for name, *_ in STAGE_NMOS + STAGE_PMOS if name not in devices]
    missing += [f"drivers.{side}" for side in ("nmos", "pmos") if side not in drivers]
    if missing:
        raise RuleError(f"memory bank sizing {path.name} lacks {', '.join(missing)}")
    sizes = {name: devices[name] for name, *_ in STAGE_NMOS + STAGE_PMOS}
    for name, *_ in DRIVER_NMOS:
        sizes[name] = drivers["nmos"]
    for name, *_ in DRIVER_PMOS:
        sizes[name] = drivers["pmos"]
    for name, entry in sizes.items():
        if len(entry) != 4 or not isinstance(entry[0], str) or not all(isinstance(value, (int, float)) for value in entry[1:]):
            raise RuleError(f"memory bank sizing {path.name}: device {name} must be [kind, w, l, fingers], not {entry}")
    return sizes


def bank_stage(kit, sizes, layout=None, max_width=60.0):
    return device_block(kit, "bank_stage", STAGE_PORTS, STAGE_NMOS, STAGE_PMOS, sizes, layout=layout, max_width=max_width)


def bank_drivers(kit, sizes, layout=None, max_width=60.0):
    return device_block(kit, "bank_drivers", DRIVER_PORTS, DRIVER_NMOS, DRIVER_PMOS, sizes, layout=layout, max_width=max_width)


def memory_bank(kit="sky130", sizing=None, layout=None, name="memory_bank"):
    kit = load_kit(kit)
    sizes = sizing or load_sizing(kit.name)
    layout = layout if layout is not None else new_layout(kit)
    top = Cell(name, kit, layout)
    for port in PORTS:
        top.add_port(port)

    # subcells; the blocks are wrapped to the cell's width so that the stack stays one column
    cell = memory_cell(kit, layout=layout)
    width = cell.size_um()[0]
    children = {f"cell_{index}": (cell, CELL_NETS[index]) for index in (1, 2, 3, 4)}
    children["stage"] = (bank_stage(kit, sizes, layout, width), {port: port for port in STAGE_PORTS})
    children["drivers"] = (bank_drivers(kit, sizes, layout, width), {port: port for port in DRIVER_PORTS})

    # pins of every subcell, at their heights in the stack
    spots, y = {}, 0.0
    heights = {}
    for label in STACK:
        child, nets = children[label]
        heights[label] = y
        y = kit.snap(y + child.size_um()[1] + STACK_SPACE)
    for label in STACK:
        child, nets = children[label]
        box = child.bbox()
        for port, net in nets.items():
            for pin in child.pins.get(port, []):
                low = round((pin.box.bottom - box.bottom) * kit.dbu + heights[label], 6)
                high = round((pin.box.top - box.bottom) * kit.dbu + heights[label], 6)
                right = round((pin.box.right - box.left) * kit.dbu, 6)
                spots.setdefault(net, []).append((low, high, right, label))

    columns = _columns(spots)
    count = max(columns.values(), default=-1) + 1
    spine_right = kit.snap(SPINE_LEFT + count * COLUMN_PITCH - (COLUMN_PITCH - COLUMN_W))
    x0 = kit.snap(spine_right + SPINE_GAP)

    # subcells placed by their bounding boxes
    for label in STACK:
        child, nets = children[label]
        box = child.bbox()
        top.place(child, label, nets, kit.snap(x0 - box.left * kit.dbu), kit.snap(heights[label] - box.bottom * kit.dbu))

    # spine: a met3 column a net, met4 jogs from the pins, a via3 at each crossing
    cut = kit.rule("via3_size")

    def column_x(net):
        return kit.snap(spine_right - COLUMN_W / 2 - (count - 1 - columns[net]) * COLUMN_PITCH)

    for net, places in spots.items():
        x = column_x(net) if net in columns else None
        if x is None and net not in PORTS:
            raise RuleError(f"net {net} of {name} reaches only one pin")
        if x is not None:
            low = min(place[0] for place in places)
            high = max(place[1] for place in places)
            top.rect("met3", kit.snap(x - COLUMN_W / 2), low, kit.snap(x + COLUMN_W / 2), high)
        # a port's first jog runs on to the bank's left edge, where its pin is
        needs_pin = net in PORTS
        for low, high, right, label in sorted(places, key=_pin_choice):
            start = 0.0 if needs_pin else x - COLUMN_W / 2
            top.rect("met4", start, low, kit.snap(x0 + right), high)
            if x is not None:
                middle = (low + high) / 2
                top.rect("via3", kit.snap(x - cut / 2), kit.snap(middle - cut / 2), kit.snap(x + cut / 2), kit.snap(middle + cut / 2))
            if needs_pin:
                top.pin(net, "met4", (0.0, low, PIN_LENGTH, high))
                needs_pin = False

    missing = [port for port in PORTS if port not in top.pins]
    if missing:
        raise RuleError(f"ports {', '.join(missing)} of {name} reach no subcell")
    top.intent.groups = []
    top.intent.exceptions = []
    return top


def _pin_choice(place):
    """The stage's jog first, then from the bottom up."""
    return (place[3] != "stage", place[0])


def _columns(spots):
    """A column index for every net with two pins or more; nets whose spans miss each other share a column."""
    spans = {}
    for net, places in spots.items():
        if len(places) > 1:
            spans[net] = (min(place[0] for place in places), max(place[1] for place in places))
    ranked = [net for net in SPINE_ORDER if net in spans]
    rest = sorted((net for net in spans if net not in SPINE_ORDER), key=lambda net: spans[net])
    # column 0 lies next to the subcells; the switching lines never share a column with the analog nets
    columns, ends = {}, []
    for group in (ranked, rest):
        first = len(ends)
        for net in group:
            low, high = spans[net]
            free = [index for index in range(first, len(ends)) if ends[index] + COLUMN_END_SPACE <= low]
            if free:
                columns[net] = free[0]
                ends[free[0]] = high
            else:
                columns[net] = len(ends)
                ends.append(high)
    count = len(ends)
    return {net: count - 1 - index for net, index in columns.items()}


def schematic(kit="sky130"):
    """The bank's netlist for LVS, written from the same cells as its layout."""
    kit = load_kit(kit)
    return netlist_text(memory_bank(kit), title=f"memory_bank on {kit.name}")

