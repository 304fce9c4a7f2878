"""Memory bank of the cyclic ADC: four memory cells on one bus, the shared input stage and hold-line buffer, the switch drivers."""

import tomllib
from pathlib import Path

from designs.cyclic_adc.memory_cell import memory_cell
from slicetile.cell import Cell, new_layout
from slicetile.kit import RuleError, load_kit
from slicetile.lane_block import lane_block
from slicetile.primitives.guard_ring import guard_ring, outer_edge, ring_gap, ring_width
from slicetile.primitives.mos import mos
from slicetile.primitives.route import cut, via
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
    ("bp_cap", "vdd", "bp", "vdd", "vdd"),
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
DRIVER_PORTS = ["vdd", "vss"] + [net for _, control, output in DRIVERS for net in (control, output)]

# The hold line's MOS capacitor lies turned on its side under the spine, where its gate meets the hold
# column. The rest of the stage is drawn in two bands, PMOS then NMOS in row order. The first band holds
# the devices on ap, an and x with the fewest PMOS ahead of them, so that those tracks cross the gap
# between the rings early, and the second the input pair, the hold-line buffer and the vcg capacitor.
HOLD_CAP = "hold_cap"
STAGE_BANDS = [
    ["ap_diode", "an_source", "bp_diode", "nc_source",
     "ap_mirror", "an_mirror", "an_diode", "x_diode", "x_offset", "bp_mirror", "nc_diode", "bias_diode",
     "ota_tail", "ota_in", "ota_feedback", "replica_diode", "hold_sink"],
    ["input_bias", "input_cg", "hold_shunt", "hold_cg", "hold_push", "replica_cg", "replica_source", "ota_load_diode", "ota_load",
     "vcg_follower", "vcg_sink"],
    ["vcg_cap", "ota_cap", "bp_cap", "vcg_filter"],
]
# one band of drivers for the lower cells and one for the upper cells
DRIVER_BANDS = [
    [f"{name}_{side}" for side in ("p", "n") for name, *_ in DRIVERS if name.endswith(tuple(cells))]
    for cells in (("_1", "_2"), ("_3", "_4"))
]
# the drivers' controls leave on the bank's left edge; supplies and gate lines face the spine, lower cells low.
# vdd's column lies left of the controls' columns, so its pin goes above theirs.
DRIVER_LINES = ["vss"] + [line for _, _, line in DRIVERS] + ["vdd"]

# left and right of the spine, bottom to top; the left stack is mirrored so that its pins face the spine,
# except the drivers, whose gate-line pins already sit on their right edge
LEFT_STACK = ["cell_1", "drivers", "cell_3"]
RIGHT_STACK = ["cell_2", "stage", "cell_4"]

# Spine columns from left to right, each with the nets that share it. The gate lines of each side sit
# at the spine's edge on that side, b_n and f_n nearest the cells, because the cells' bus and ap pins lie
# beside theirs and the jogs then run side by side only briefly. vdd and hold keep the bus column away
# from the gate lines, vss sits between ap and an, which swing apart in the write loop, and vbus, held from
# outside, between an and nc.
SPINE = [("b_n_1", "b_n_3"), ("f_n_1", "f_n_3"), ("h_n_1", "h_n_3"), ("c_n_1", "c_n_3"),
         ("vdd",), ("hold",), ("bus",), ("cmp_a", "cmp_b"), ("ap",), ("vss",), ("an",), ("vbus",), ("nc",), ("ibias",), ("bp",),
         ("c_n_2", "c_n_4"), ("h_n_2", "h_n_4"), ("f_n_2", "f_n_4"), ("b_n_2", "b_n_4")]
# ports with a column end in a pin on the bank's bottom edge, cmp_b on the top edge
TOP_PINS = ["cmp_b"]

# between subcells: above the nwell space (sky130 nwell.2a, 1.27 um; ihp-sg13g2 NW.b, 0.62 um) with room
# for the rings' implants
STACK_SPACE = {"sky130": 1.4, "ihp-sg13g2": 1.0}
SPINE_GAP = 0.6      # from the outer columns to the subcells
COLUMN_W = 0.4
COLUMN_END_SPACE = 0.5
PIN_LENGTH = 1.0
# the bank's bottom pins sit under the lowest jogs
BOTTOM = 0.8
# from the hold capacitor's implant to the subcells beside the spine, for the nwell space
CAP_CLEARANCE = 0.5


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


def bank_stage(kit, sizes, layout=None):
    nmos = [entry for entry in STAGE_NMOS if entry[0] != HOLD_CAP]
    return lane_block(kit, "bank_stage", STAGE_PORTS, nmos, STAGE_PMOS, sizes, layout=layout,
                      bands=STAGE_BANDS, apart=[(["ap"], ["an"], 1.0)])


def hold_capacitor(kit, sizes, layout=None):
    """The hold line's MOS capacitor turned upright in its p ring; the gate pin is the upright met2 strip.

    Drain and source reach the ring's sides on met2; the bank joins the ring to the vss column.
    """
    kit = load_kit(kit)
    layout = layout if layout is not None else new_layout(kit)
    (entry,) = [entry for entry in STAGE_NMOS if entry[0] == HOLD_CAP]
    nets = dict(zip("dgsb", entry[1:]))
    kind, w, l, fingers = sizes[HOLD_CAP]
    top = Cell("bank_hold_cap", kit, layout)
    for port in ("vss", "hold"):
        top.add_port(port)
    device = mos(kit, kind, w, l, fingers=int(fingers), layout=layout, name=f"{top.name}_{HOLD_CAP}")
    # the device's outline holds the implant margins that a kit derives without drawing them
    outline = device.outline
    length, height = outline.width() * kit.dbu, outline.height() * kit.dbu
    instance = top.place(device, HOLD_CAP, nets, 0.0, length, rotation=270)
    box = (0.0, 0.0, height, length)
    top.place(guard_ring(kit, "p", box, "vss", layout=layout, name=f"{top.name}_pring"), "pring", {"vss": "vss"})

    side = ring_gap(kit) + ring_width(kit) / 2
    reach = kit.rule("via_size") / 2 + kit.rule("met1_enc_via_end")
    for terminal, outward in (("s", -1), ("d", 1)):
        _, strip = top.child_pin_boxes(instance, terminal)[0]
        left, right = strip.left * kit.dbu, strip.right * kit.dbu
        middle = kit.snap((strip.bottom + strip.top) / 2 * kit.dbu)
        x = kit.snap(-side if outward < 0 else height + side)
        top.rect("met2", min(left, x - reach), middle - 0.2, max(right, x + reach), middle + 0.2)
        half = kit.rule("via_size") / 2
        top.rect("via", kit.snap(x - half), kit.snap(middle - half), kit.snap(x + half), kit.snap(middle + half))
    _, gate = top.child_pin_boxes(instance, "g")[0]
    top.pin("hold", "met2", gate)
    ring = outer_edge(kit, box)
    top.pin("vss", "met1", (ring[0], ring[3] - ring_width(kit), ring[2], ring[3]))
    top.intent.groups = []
    top.intent.exceptions = []
    return top


def bank_drivers(kit, sizes, layout=None):
    return lane_block(kit, "bank_drivers", DRIVER_PORTS, DRIVER_NMOS, DRIVER_PMOS, sizes, layout=layout,
                      bands=DRIVER_BANDS, right_pins=DRIVER_LINES, pin_order=DRIVER_LINES)


def column_width(kit):
    """COLUMN_W, or the kit's met3_wide_width where that is narrower, so that the columns keep the plain
    met3 space (ihp-sg13g2 M4.e asks for 0.24 um beside met3 wider than 0.39 um)."""
    return min(COLUMN_W, kit.rule("met3_wide_width"))


def column_pitch(kit):
    """Met3 columns side by side at the kit's met3 space."""
    return kit.snap(column_width(kit) + kit.rule("met3_space"))


def stack_space(kit):
    if kit.name not in STACK_SPACE:
        raise RuleError(f"no memory bank stack space for kit {kit.name}")
    return STACK_SPACE[kit.name]


def memory_bank(kit="sky130", sizing=None, layout=None, name="memory_bank"):
    kit = load_kit(kit)
    pitch, space, column_w = column_pitch(kit), stack_space(kit), column_width(kit)
    sizes = sizing or load_sizing(kit.name)
    layout = layout if layout is not None else new_layout(kit)
    top = Cell(name, kit, layout)
    for port in PORTS:
        top.add_port(port)

    cell = memory_cell(kit, layout=layout)
    children = {f"cell_{index}": (cell, CELL_NETS[index]) for index in (1, 2, 3, 4)}
    children["stage"] = (bank_stage(kit, sizes, layout), {port: port for port in STAGE_PORTS})
    children["drivers"] = (bank_drivers(kit, sizes, layout), {port: port for port in DRIVER_PORTS})

    # heights in both stacks; the cells of a row share theirs, so that their pins meet the spine side by side
    heights = {}
    for stack in (LEFT_STACK, RIGHT_STACK):
        y = BOTTOM
        for label in stack:
            heights[label] = y
            y = kit.snap(y + children[label][0].size_um()[1] + space)
    upper = max(heights["cell_3"], heights["cell_4"])
    heights["cell_3"] = heights["cell_4"] = upper

    # the stage is flipped upside down, which puts its pins above the drivers' pins
    def pin_heights(label, box):
        child = children[label][0]
        base, height = heights[label], child.bbox().height() * kit.dbu
        low, high = box.bottom * kit.dbu, box.top * kit.dbu
        if label == "stage":
            low, high = height - high, height - low
        return round(base + low, 6), round(base + high, 6)

    spans = {}
    for label, (child, nets) in children.items():
        for port, net in nets.items():
            for pin in child.pins.get(port, []):
                if label == "drivers" and port not in DRIVER_LINES:
                    continue
                low, high = pin_heights(label, pin.box)
                old = spans.get(net, (low, high))
                spans[net] = (min(old[0], low), max(old[1], high))
    top_edge = heights["cell_3"] + cell.size_um()[1]
    pinned = [net for nets in SPINE for net in nets if net in PORTS]
    for net in pinned:
        spans[net] = (spans[net][0], top_edge) if net in TOP_PINS else (0.0, spans[net][1])
    columns, count = _columns(spans)

    left_edge = cell.size_um()[0]
    spine_left = kit.snap(left_edge + SPINE_GAP)

    def column_x(net):
        return kit.snap(spine_left + column_w / 2 + columns[net] * pitch)

    # the hold capacitor's gate strip lies under the hold column; a wide capacitor widens the spine
    capacitor = hold_capacitor(kit, sizes, layout)
    cap_box = capacitor.bbox()
    (gate,) = capacitor.pins["hold"]
    cap_x = kit.snap(column_x("hold") - (gate.box.left + gate.box.right) / 2 * kit.dbu)
    if cap_x + cap_box.left * kit.dbu < left_edge + CAP_CLEARANCE:
        raise RuleError(f"the hold capacitor of {name} reaches the left cells")
    right_edge = kit.snap(max(spine_left + count * pitch - (pitch - column_w) + SPINE_GAP,
                              cap_x + cap_box.right * kit.dbu + CAP_CLEARANCE))

    # subcells: the left ones mirrored against the spine, the drivers with their right edge there
    placed = {}
    for label in ["cell_1", "cell_2", "stage", "drivers", "cell_3", "cell_4"]:
        child, nets = children[label]
        box, y = child.bbox(), heights[label]
        width, height = box.width() * kit.dbu, box.height() * kit.dbu
        if label in ("cell_1", "cell_3"):
            placed[label] = top.place(child, label, nets, left_edge, y, rotation=180, mirror=True)
        elif label == "drivers":
            placed[label] = top.place(child, label, nets, kit.snap(left_edge - width), y)
        elif label == "stage":
            placed[label] = top.place(child, label, nets, right_edge, kit.snap(y + height), mirror=True)
        else:
            placed[label] = top.place(child, label, nets, right_edge, y)

    # the hold capacitor halfway up the middle row
    middle = (heights["stage"] + heights["cell_3"] - space) / 2
    cap_y = kit.snap(middle - (cap_box.bottom + cap_box.top) / 2 * kit.dbu)
    if cap_y + cap_box.bottom * kit.dbu < 0 or cap_y + cap_box.top * kit.dbu > top_edge:
        raise RuleError(f"the hold capacitor of {name} is taller than the bank")
    cap = top.place(capacitor, "hold_cap", {"vss": "vss", "hold": "hold"}, cap_x, cap_y)
    _, gate = top.child_pin_boxes(cap, "hold")[0]
    cut(top, kit, "via2", column_x("hold"), kit.snap((gate.bottom + gate.top) / 2 * kit.dbu))
    _, tap = top.child_pin_boxes(cap, "vss")[0]
    stack = via(kit, "met1", "met3", column_w, 0.6, layout=layout)
    top.place(stack, "hold_cap_vss", {"n": "vss"}, kit.snap(column_x("vss") - column_w / 2), kit.snap((tap.bottom + tap.top) / 2 * kit.dbu - 0.3))

    # spine: a met3 column a net, met4 jogs from the pins, a via3 at each crossing
    via3 = kit.rule("via3_size")
    jogs = []
    for net in columns:
        low, high = spans[net]
        x = column_x(net)
        top.rect("met3", kit.snap(x - column_w / 2), low, kit.snap(x + column_w / 2), high)
    for label, instance in placed.items():
        for port, net in instance.nets.items():
            for _, box in top.child_pin_boxes(instance, port):
                left, bottom, right, upper = (round(value * kit.dbu, 6) for value in (box.left, box.bottom, box.right, box.top))
                if label == "drivers" and port not in DRIVER_LINES:
                    # controls run out to the bank's left edge
                    top.rect("met4", 0.0, bottom, right, upper)
                    top.pin(net, "met4", (0.0, bottom, PIN_LENGTH, upper))
                    jogs.append((net, 0.0, bottom, right, upper))
                    continue
                x = column_x(net)
                start, end = min(left, x - column_w / 2), max(right, x + column_w / 2)
                top.rect("met4", kit.snap(start), bottom, kit.snap(end), upper)
                middle = (bottom + upper) / 2
                top.rect("via3", kit.snap(x - via3 / 2), kit.snap(middle - via3 / 2), kit.snap(x + via3 / 2), kit.snap(middle + via3 / 2))
                jogs.append((net, start, bottom, end, upper))

    # the bank's other ports at the ends of their columns; a top pin keeps the met4 space above the highest jog,
    # which a shorter cell can bring close to the top edge
    highest = max(jog[4] for jog in jogs)
    for net in pinned:
        x = column_x(net)
        low = kit.snap(max(top_edge - PIN_LENGTH, highest + kit.rule("met4_space"))) if net in TOP_PINS else 0.0
        box = (kit.snap(x - column_w / 2), low, kit.snap(x + column_w / 2), kit.snap(low + PIN_LENGTH))
        top.rect("via3", kit.snap(x - via3 / 2), kit.snap(low + PIN_LENGTH / 2 - via3 / 2), kit.snap(x + via3 / 2), kit.snap(low + PIN_LENGTH / 2 + via3 / 2))
        top.pin(net, "met4", box)
        jogs.append((net, *box))
    _check_jogs(kit, name, jogs)

    missing = [port for port in PORTS if port not in top.pins]
    if missing:
        raise RuleError(f"ports {', '.join(missing)} of {name} reach no subcell")
    top.intent.groups = []
    top.intent.exceptions = []
    return top


def _check_jogs(kit, name, jogs):
    """Met4 of different nets keeps its space."""
    space = kit.rule("met4_space")
    ordered = sorted(jogs, key=lambda jog: jog[2])
    for index, first in enumerate(ordered):
        for second in ordered[index + 1:]:
            if second[2] >= first[4] + space - 1e-9:
                break
            if first[0] != second[0] and second[1] < first[3] + space - 1e-9 and first[1] < second[3] + space - 1e-9:
                raise RuleError(f"met4 of {first[0]} and {second[0]} in {name} come too close near y = {second[2]:.2f} um")


def _columns(spans):
    """A column index, left to right, for every net in the spine, and the column count."""
    columns = {}
    for index, nets in enumerate(SPINE):
        ranges = sorted(spans[net] for net in nets if net in spans)
        if any(high + COLUMN_END_SPACE > low for (_, high), (low, _) in zip(ranges, ranges[1:])):
            raise RuleError(f"nets {', '.join(nets)} cannot share a spine column")
        columns.update({net: index for net in nets if net in spans})
    unknown = [net for net in spans if net not in columns]
    if unknown:
        raise RuleError(f"nets {', '.join(sorted(unknown))} have no place in the spine")
    return columns, len(SPINE)


def schematic(kit="sky130"):
    """The bank's netlist for LVS, written from the same cells as its layout."""
    kit = load_kit(kit)
    return netlist_text(memory_bank(kit), title=f"memory_bank on {kit.name}")
