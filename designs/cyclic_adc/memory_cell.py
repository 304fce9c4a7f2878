"""Current memory cell of the cyclic ADC: transconductor, storage capacitor and its series resistor, bias source, output branch, switches."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from slicetile.cell import Cell, new_layout
from slicetile.kit import RuleError, load_kit
from slicetile.lane_block import device_terminals, plan_row, wire_device
from slicetile.lanes import Lanes
from slicetile.primitives.guard_ring import guard_ring, outer_edge, ring_gap
from slicetile.primitives.mimcap import mimcap
from slicetile.primitives.mos import mos
from slicetile.primitives.polyres import polyres, res_high_length, res_high_ohms, res_xhigh_length, res_xhigh_ohms
from slicetile.primitives.route import cut, via

SIZING = Path(__file__).parent / "sizing"

PORTS = ["vdd", "vss", "bus", "hold", "cmp", "bp", "ap", "an", "nc", "f_n", "b_n", "h_n", "c_n"]

# device: terminals d, g, s, b
NMOS_ROW = [
    ("branch_sink", "s", "an", "vss", "vss"),
    ("branch_cascode", "g", "nc", "s", "vss"),
    ("transconductor", "d", "g", "vss", "vss"),
    ("cascode_bias", "pcg", "nc", "vss", "vss"),
]
PMOS_ROW = [
    ("bias_source", "d", "bp", "vdd", "vdd"),
    ("bus_switch", "d", "b_n", "bus", "vdd"),
    ("hold_switch", "d", "h_n", "hold", "vdd"),
    ("compare_switch", "d", "c_n", "cmp", "vdd"),
    ("branch_cascode_p", "g", "pcg", "pq", "vdd"),
    ("branch_source", "pq", "ap", "vdd", "vdd"),
    ("dump_switch", "hold", "f_n", "pq", "vdd"),
    ("cascode_diode", "pcg", "pcg", "vdd", "vdd"),
    ("cascode_off", "pcg", "f_n", "pq", "vdd"),
    ("sink_off", "s", "f_n", "hold", "vdd"),
]

# left to right in each ring. The devices that touch the storage node g sit where the guard rings meet,
# so that g's wires stay short and the nets that step at the freeze keep their distance from them.
PMOS_ORDER = ["bus_switch", "hold_switch", "compare_switch", "dump_switch", "sink_off", "cascode_off",
              "cascode_diode", "branch_source", "bias_source", "branch_cascode_p"]
NMOS_ORDER = ["branch_cascode", "transconductor", "cascode_bias", "branch_sink"]

# nets that step at the freeze, and the space their wires keep from those of g and store
STORAGE = ["g", "store"]
STEPPING = ["s", "pcg", "pq", "f_n"]
STORAGE_SPACE = 2.5
# The other switch lines keep the same space. The nets of the signal path keep a smaller one, because
# their stubs sit beside g's on the transconductor and the branch cascode, and a vss track runs between
# g's track and theirs.
SWITCHING = ["b_n", "h_n", "c_n"]
SIGNAL = ["d", "nc", "an"]
SIGNAL_SPACE = 1.5
# an keeps a free track from ap and nc
APART_SPACE = 0.5

# Pins up the left edge, bottom first. vss lies between the switch lines and the analog lines, and a
# vdd pin on either side of an, which swings against ap and nc in the write loop.
PIN_ORDER = ["vdd", "f_n", "b_n", "h_n", "c_n", "vss", "bus", "hold", "cmp", "ap", "vdd", "an", "vdd", "nc", "bp"]

# series resistor kinds: body length and resistance at tt, and the rule of the body's width
RESISTORS = {
    "res_xhigh": (res_xhigh_length, res_xhigh_ohms, "prec_res_width"),
    "res_high": (res_high_length, res_high_ohms, "res_width"),
}

RING_SPACE = 0.5      # between the outer tap edges of the two rings
COLUMN_PITCH = 0.8    # between the met3 columns that take ports to their pins
FIRST_COLUMN = 1.2    # clear of the vdd stack on the n ring's left side
PIN_PITCH = 0.75
PIN_LENGTH = 1.0
PAD_W = 0.4


@dataclass
class Sizing:
    kit: str
    devices: dict
    capacitance: float
    resistance: float
    currents: dict
    vbus: float


def load_sizing(kit_name):
    path = SIZING / f"{kit_name}.toml"
    if not path.is_file():
        raise RuleError(f"no memory cell sizing for kit {kit_name} ({path.name} is missing)")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        devices = {name: tuple(value) for name, value in data["devices"].items()}
        storage = data["storage"]
        sizing = Sizing(kit_name, devices, float(storage["capacitance"]), float(storage["series_resistance"]),
                        dict(data["currents"]), float(data["vbus"]["volts"]))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise RuleError(f"memory cell sizing {path.name} is unreadable: {error}") from None
    for name, entry in devices.items():
        if len(entry) != 4 or not isinstance(entry[0], str) or not all(isinstance(value, (int, float)) for value in entry[1:]):
            raise RuleError(f"memory cell sizing {path.name}: device {name} must be [kind, w, l, fingers], not {list(entry)}")
    if not sizing.resistance > 0:
        raise RuleError(f"memory cell sizing {path.name}: series_resistance must be positive, not {sizing.resistance}")
    needed = {row[0] for row in NMOS_ROW + PMOS_ROW}
    missing = needed - set(devices)
    if missing:
        raise RuleError(f"memory cell sizing {path.name} lacks {', '.join(sorted(missing))}")
    return sizing


def memory_cell(kit="sky130", sizing=None, layout=None, name="memory_cell"):
    kit = load_kit(kit)
    sizing = sizing or load_sizing(kit.name)
    layout = layout if layout is not None else new_layout(kit)
    top = Cell(name, kit, layout)
    for port in PORTS:
        top.add_port(port)

    rows = {row[0]: row for row in NMOS_ROW + PMOS_ROW}
    nets = {device: dict(zip("dgsb", row[1:])) for device, row in rows.items()}
    devices = {}
    for device in rows:
        kind, w, l, fingers = sizing.devices[device]
        devices[device] = mos(kit, kind, w, l, fingers=int(fingers), layout=layout, name=f"{name}_{device}")

    # stubs and tracks over the rows; g keeps its distance from the nets that step at the freeze
    lanes = Lanes(top, 0.0)
    lanes.keep_apart(STORAGE, STEPPING + SWITCHING, STORAGE_SPACE)
    lanes.keep_apart(STORAGE, SIGNAL, SIGNAL_SPACE)
    lanes.keep_apart(["an"], ["ap", "nc"], APART_SPACE)
    ring_nets = {name: "vss" for name, *_ in NMOS_ROW} | {name: "vdd" for name, *_ in PMOS_ROW}
    terminals = {device: device_terminals(kit, devices[device], nets[device], ring_nets[device], lanes) for device in rows}

    # PMOS in an n ring from the left edge, then NMOS in a p ring; the origin is the n ring's well corner
    ring = outer_edge(kit, (0.0, 0.0, 1.0, 1.0))[2] - 1.0
    tap_width = kit.snap(ring - ring_gap(kit))
    well = kit.rule("nwell_enc_ntap")
    n_left = row_y = kit.snap(well + ring)
    stubs = []
    # the first stub keeps clear of the vdd stack on the ring's side
    x_of, n_right = plan_row(kit, PMOS_ORDER, terminals, nets, lanes, kit.snap(n_left + 0.1), stubs)
    p_left = kit.snap(n_right + 2 * ring + RING_SPACE)
    nmos_x, p_right = plan_row(kit, NMOS_ORDER, terminals, nets, lanes, p_left, stubs)
    x_of.update(nmos_x)

    # instances follow NMOS_ROW and PMOS_ROW, so that the netlist keeps its order
    placed = {device: top.place(devices[device], device, nets[device], x_of[device], row_y) for device in rows}
    row_top = max(row_y + terminals[device].height for device in rows)
    lanes.y0 = kit.snap(row_top + max(0.2, kit.rule(f"{lanes.metal}_space")))
    ring_inner = row_y - ring_gap(kit)
    for device in rows:
        wire_device(top, kit, placed[device], terminals[device], lanes, ring_inner)

    bottom, top_plate = kit.mim["bottom"], kit.mim["top"]

    # storage capacitor over both rows, its bottom plate tab on the p ring's right side
    cap = mimcap(kit, capacitance=sizing.capacitance, layout=layout, name=f"{name}_cstore")
    tab = cap.pins["c1"][0].box
    plate = cap.pins["c0"][0].box
    # the stack's met1 juts out of the ring, away from the devices
    side_x = kit.snap(p_right + ring_gap(kit) + tap_width + 0.1 - PAD_W / 2)
    cap_x = kit.snap(side_x - (tab.left + tab.right) / 2 * kit.dbu)
    cap_y = 0.0

    # the port columns keep left of the bottom plate
    plate_side_x = kit.snap(cap_x - kit.rule("bottom_plate_space") - 0.2 - PAD_W / 2)

    # vss to the p ring's left side, under the crossing track
    p_side_x = kit.snap(p_left - ring_gap(kit) - tap_width / 2)
    lanes.extend("vss", p_side_x - 0.3, p_side_x + 0.3)

    # port columns, left of the capacitor
    columns = _port_columns(kit, lanes, plate_side_x)

    # series resistor right of the capacitor, clear of the stepping wires, the p ring's tap and the bottom plate
    store_strap = kit.snap_up(max(PAD_W, kit.rule(f"{top_plate}_width")))
    store_pad = PAD_W if store_strap <= PAD_W else store_strap
    kind = resistor_kind(kit)
    length, _ = series_resistor(kit, sizing)
    resistor = polyres(kit, length, kind=kind, layout=layout, name=f"{name}_rstore")
    ends = {port: resistor.pins[port][0].box for port in ("r0", "r1")}
    end_left, end_right = ends["r0"].left * kit.dbu, ends["r0"].right * kit.dbu
    body_left = kit.snap_up((end_left + end_right) / 2 - kit.rule(RESISTORS[kind][2]) / 2)
    stepping_right = max(lanes.reach[net][1] for net in STEPPING if net in lanes.reach)
    signal_right = max(lanes.reach[net][1] for net in SIGNAL if net in lanes.reach)
    tap_right = p_right + ring_gap(kit) + tap_width
    res_x = kit.snap_up(max(stepping_right + STORAGE_SPACE - end_left,
                            signal_right + SIGNAL_SPACE - end_left,
                            tap_right + kit.rule("res_diff_space") - body_left,
                            cap_x + cap.size_um()[0] + kit.rule(f"{bottom}_space") + store_pad / 2 - (end_left + end_right) / 2))
    lanes.extend("g", res_x + end_left, res_x + end_right)

    # a vss track right over g's as far as the p ring's right side
    lanes.extend("vss", lanes.reach["g"][0], tap_right)
    lanes.assign(first=["g", "vss"])
    lanes.draw()

    box_top = kit.snap(lanes.top() + 0.3)
    n_box = (n_left, row_y, n_right, box_top)
    p_box = (p_left, row_y, p_right, box_top)
    top.place(guard_ring(kit, "n", n_box, "vdd", layout=layout, name=f"{name}_nring"), "nring", {"vdd": "vdd"})
    top.place(guard_ring(kit, "p", p_box, "vss", layout=layout, name=f"{name}_pring"), "pring", {"vss": "vss"})

    cap_instance = top.place(cap, "cstore", {"c0": "store", "c1": "vss"}, cap_x, cap_y)

    # the resistor's top end meets the g track, its bottom end climbs to the top plate's metal and runs onto it
    g_top = lanes.track_y("g") + lanes.width / 2
    res_y = kit.snap(g_top - ends["r1"].top * kit.dbu)
    top.place(resistor, "rstore", {"r0": "store", "r1": "g", "b": "vss"}, res_x, res_y)
    store_x = kit.snap(res_x + (end_left + end_right) / 2)
    store_y = kit.snap(res_y + (ends["r0"].bottom + ends["r0"].top) / 2 * kit.dbu)
    margin = max(0.3, store_strap / 2)
    if not cap_y + plate.bottom * kit.dbu + margin < store_y < cap_y + plate.top * kit.dbu - margin:
        raise RuleError("the resistor's store end misses the storage capacitor's top plate")
    plate_right = top.child_pin_boxes(cap_instance, "c0")[0][1].right * kit.dbu
    if store_strap <= PAD_W:
        stack = via(kit, "met2", top_plate, PAD_W, 0.6, layout=layout)
        top.place(stack, "store_up", {"n": "store"}, kit.snap(store_x - PAD_W / 2), kit.snap(store_y - 0.3))
        top.rect(top_plate, kit.snap(plate_right - 0.5), store_y - 0.2, store_x + PAD_W / 2, store_y + 0.2)
    else:
        # A top plate metal wider than the pads takes a pad of its own width over the small stack.
        below = kit.metals[kit.metals.index(top_plate) - 1]
        stack = via(kit, "met2", below, PAD_W, 0.6, layout=layout)
        top.place(stack, "store_up", {"n": "store"}, kit.snap(store_x - PAD_W / 2), kit.snap(store_y - 0.3))
        half = store_strap / 2
        stack = via(kit, below, top_plate, store_strap, store_strap, layout=layout)
        top.place(stack, "store_top", {"n": "store"}, kit.snap(store_x - half), kit.snap(store_y - half))
        top.rect(top_plate, kit.snap(plate_right - store_strap), kit.snap(store_y - half), kit.snap(store_x + half), kit.snap(store_y + half))

    # bottom plate and p ring meet through a stack on the ring's right side
    stack = via(kit, "met1", bottom, PAD_W, 0.6, layout=layout)
    top.place(stack, "cstore_bottom", {"n": "vss"}, kit.snap(side_x - PAD_W / 2), kit.snap(row_y + 1.0))
    cut(top, kit, "via", p_side_x, lanes.track_y("vss"))

    # vdd from the n ring's left side straight up to each of its pins; the others by their columns
    heights = [kit.snap(row_y + 0.4 + index * PIN_PITCH) for index in range(len(PIN_ORDER))]
    pin_y = {port: y for port, y in zip(PIN_ORDER, heights) if port != "vdd"}
    for port in PORTS[1:]:
        x, y, track = columns[port], pin_y[port], lanes.track_y(port)
        low, high = sorted((y, track))
        if high - low < 0.2:
            high = low + 0.2
        top.rect("met3", x - PAD_W / 2, kit.snap(low - 0.2), x + PAD_W / 2, kit.snap(high + 0.2))
        cut(top, kit, "via2", x, track)
        cut(top, kit, "via3", x, y)
        top.rect("met4", 0.0, y - 0.2, kit.snap(x + PAD_W / 2), y + 0.2)
        top.pin(port, "met4", (0.0, y - 0.2, PIN_LENGTH, y + 0.2))

    # a vdd pin runs as far as the longer of its neighbours, so that it shields them from each other
    # a stack moves left of the ring's middle where the lowest tracks come close
    track_left = min(low for low, _ in lanes.reach.values())
    vdd_x = kit.snap(min(well + tap_width / 2, track_left - kit.rule("met2_space") - PAD_W / 2))
    # the stack stops at met3, because a met4 pad of its height would crowd the pins above and below
    stack = via(kit, "met1", "met3", PAD_W, 0.6, layout=layout)
    ends = {port: kit.snap(columns[port] + PAD_W / 2) for port in pin_y}
    for index, y in enumerate(heights):
        if PIN_ORDER[index] != "vdd":
            continue
        neighbours = [PIN_ORDER[other] for other in (index - 1, index + 1) if 0 <= other < len(PIN_ORDER)]
        length = max([PIN_LENGTH] + [ends[port] for port in neighbours if port in ends])
        label = "vdd_up" if "vdd" not in top.pins else f"vdd_up_{len(top.pins['vdd']) + 1}"
        top.place(stack, label, {"n": "vdd"}, kit.snap(vdd_x - PAD_W / 2), kit.snap(y - 0.3))
        cut(top, kit, "via3", vdd_x, y)
        top.rect("met4", 0.0, y - 0.2, length, y + 0.2)
        top.pin("vdd", "met4", (0.0, y - 0.2, PIN_LENGTH, y + 0.2))

    top.check_origin()
    top.intent.groups = []
    top.intent.exceptions = []
    return top


def _port_columns(kit, lanes, right_x):
    """x of each port's met3 column, near the left end of its track and left of right_x."""
    columns, last = {}, FIRST_COLUMN - COLUMN_PITCH
    stepping_limit = right_x - STORAGE_SPACE - PAD_W
    limits = {port: stepping_limit if port in STEPPING else right_x - PAD_W - kit.rule("met3_space") for port in PORTS[1:]}
    wanted = {port: min(lanes.reach[port][0] + 0.3, limits[port] - COLUMN_PITCH) for port in PORTS[1:]}
    ports = sorted(PORTS[1:], key=lambda port: wanted[port])
    for port in ports:
        columns[port] = last = kit.snap(max(wanted[port], last + COLUMN_PITCH))
    following = None
    for port in reversed(ports):
        x = min(columns[port], limits[port])
        if following is not None:
            x = min(x, following - COLUMN_PITCH)
        columns[port] = following = kit.snap(x)
    if columns[ports[0]] < FIRST_COLUMN - 1e-9:
        raise RuleError("no room for the port columns left of the storage capacitor")
    for port, x in columns.items():
        lanes.extend(port, x - 0.3, x + 0.3)
    return columns


def resistor_kind(kit):
    """The kit's high-resistance poly for the series resistor."""
    for kind in RESISTORS:
        if kind in kit.devices:
            return kind
    raise RuleError(f"kit {kit.name} has none of the series resistor's kinds ({', '.join(RESISTORS)})")


def series_resistor(kit, sizing):
    """Body length in um and resistance at tt in ohm of the drawn series resistor."""
    length_of, ohms_of, _ = RESISTORS[resistor_kind(kit)]
    length = length_of(kit, sizing.resistance)
    return length, ohms_of(kit, length)


def schematic_sizes(sizing):
    """Device name, model kind, w, l and m, as the netlist gives them."""
    return [(name, *sizing.devices[name]) for name, *_ in NMOS_ROW + PMOS_ROW]
