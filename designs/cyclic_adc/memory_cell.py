"""Current memory cell of the cyclic ADC: transconductor, storage capacitor, bias source, output branch, switches."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from slicetile.cell import Cell, new_layout
from slicetile.channel import Channel
from slicetile.kit import RuleError, load_kit
from slicetile.primitives.guard_ring import guard_ring, outer_edge
from slicetile.primitives.mimcap import mimcap
from slicetile.primitives.mos import mos
from slicetile.primitives.route import via

SIZING = Path(__file__).parent / "sizing"

PORTS = ["vdd", "vss", "bus", "hold", "cmp", "bp", "ap", "an", "nc", "f_n", "b_n", "h_n", "c_n"]

# device: terminals d, g, s, b
# The sink comes first so that the cascode's s pad shares its gap with the sink's gate pad (an) and not
# with the transconductor's gate pad: s steps by about 0.8 V at the freeze.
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

# channel tracks, bottom to top. The branch's inner nets lie lowest, so that their risers stay short.
# The storage node g lies between vss and vdd, away from the nets that step at the freeze (s, pcg, pq):
# a neighbouring track couples several fF over the channel's length, tens of mV on the stored gate.
# vss lies below g so that it can pass under the capacitor.
TRACKS = ["pq", "bp", "pcg", "nc", "s", "d", "vss", "g", "vdd", "an", "ap", "bus", "hold", "cmp",
          "f_n", "b_n", "h_n", "c_n"]

GAP = 1.6          # between devices, room for the s and g pads of neighbours
PAD_W, PAD_H = 0.4, 0.6
RING_MARGIN = 1.0  # from the row to the ring box, room for pads below and above the devices
RING_SPACE = 1.5   # between the p ring and the n ring
LEAD = 2.0         # from a ring box's left side to its first device, room for the ring's riser
STUB_SPACE = 0.9   # between stubs of different nets: a stub's width, 0.2 um of pad overhang and the met3 space
STORAGE_SPACE = 2.5  # between the storage node's stubs and their neighbours, to keep coupling into it small


@dataclass
class Sizing:
    kit: str
    devices: dict
    capacitance: float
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
        sizing = Sizing(kit_name, devices, float(data["storage"]["capacitance"]), dict(data["currents"]), float(data["vbus"]["volts"]))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise RuleError(f"memory cell sizing {path.name} is unreadable: {error}") from None
    for name, entry in devices.items():
        if len(entry) != 4 or not isinstance(entry[0], str) or not all(isinstance(value, (int, float)) for value in entry[1:]):
            raise RuleError(f"memory cell sizing {path.name}: device {name} must be [kind, w, l, fingers], not {list(entry)}")
    needed = {row[0] for row in NMOS_ROW + PMOS_ROW}
    missing = needed - set(devices)
    if missing:
        raise RuleError(f"memory cell sizing {path.name} lacks {', '.join(sorted(missing))}")
    return sizing


def _d_pad_x(kit, device, space=STUB_SPACE):
    """Left edge of the d pad, in the device's own coordinates, and the room the device needs on its right.

    The d stub must keep space from the s stub on the left and from the g stub on the right, so on a short
    device the pad moves right along the d pin and the g pad moves out with it.
    """
    dx1, _, dx2, _ = [value * kit.dbu for value in _box(device.pins["d"][0].box)]
    width = device.size_um()[0]
    pad_x = kit.snap(max((dx1 + dx2) / 2 - PAD_W / 2, -0.15 - PAD_W + space))
    if pad_x + PAD_W > dx2 + 1e-9:
        pad_x = kit.snap(dx2 - PAD_W)
    lead = kit.snap(max(0.0, space - (pad_x + PAD_W / 2 + 0.15 + PAD_W / 2)))
    extra = kit.snap(max(0.0, pad_x + PAD_W / 2 + space - (width + 0.15 + PAD_W / 2)))
    return pad_x, lead, extra


def _space(drain):
    """Stub spacing around a d pad: wide where the drain is the storage node, whose neighbours step at the freeze."""
    return STORAGE_SPACE if drain == "g" else STUB_SPACE


def _box(box):
    return box.left, box.bottom, box.right, box.top


def _place_row(top, kit, row, sizing, x0, y0):
    """Devices side by side from x0; returns their instances and the row's right edge."""
    placed, x = [], x0
    for name, d, g, s, b in row:
        kind, w, l, fingers = sizing.devices[name]
        device = mos(kit, kind, w, l, fingers=int(fingers), layout=top.layout, name=f"{top.name}_{name}")
        _, lead, extra = _d_pad_x(kit, device, _space(d))
        x = kit.snap(x + lead)
        instance = top.place(device, name, {"d": d, "g": g, "s": s, "b": b}, x, y0)
        placed.append(instance)
        x = kit.snap(x + device.size_um()[0] + extra + GAP)
    return placed, kit.snap(x - GAP)


def _pads(top, kit, instance, channel):
    """Met2 extensions and via2 pads for d, g and s, each with a stub up to its track."""
    pad = via(kit, "met2", "met3", PAD_W, PAD_H, layout=top.layout)
    bbox = instance.cell.bbox().transformed(instance.trans)
    left, right, high = bbox.left * kit.dbu, bbox.right * kit.dbu, bbox.top * kit.dbu
    d_pad_x, lead, extra = _d_pad_x(kit, instance.cell, _space(instance.nets["d"]))

    def box_of(port):
        _, box = top.child_pin_boxes(instance, port)[0]
        return [round(value * kit.dbu, 6) for value in (box.left, box.bottom, box.right, box.top)]

    # s: pad in the gap on the left, reached along the s pin's band
    sx1, sy1, sx2, sy2 = box_of("s")
    pad_x = kit.snap(left - 0.15 - PAD_W - lead)
    top.rect("met2", pad_x, sy1, sx1 + 0.1, sy2)
    top.place(pad, f"{instance.name}_s_pad", {"n": instance.nets["s"]}, pad_x, kit.snap(sy2 - PAD_H))
    channel.stub(instance.nets["s"], pad_x + PAD_W / 2, sy2 - PAD_H / 2)

    # g: pad in the gap on the right
    gx1, gy1, gx2, gy2 = box_of("g")
    pad_x = kit.snap(right + 0.15 + extra)
    top.rect("met2", gx2 - 0.1, gy1, pad_x + PAD_W, gy2)
    top.place(pad, f"{instance.name}_g_pad", {"n": instance.nets["g"]}, pad_x, gy1)
    channel.stub(instance.nets["g"], pad_x + PAD_W / 2, gy1 + PAD_H / 2)

    # d: pad on the d pin, rising above the device
    dx1, dy1, dx2, dy2 = box_of("d")
    pad_x = kit.snap(left + d_pad_x)
    top.place(pad, f"{instance.name}_d_pad", {"n": instance.nets["d"]}, pad_x, dy1)
    channel.stub(instance.nets["d"], pad_x + PAD_W / 2, dy1 + PAD_H / 2)
    return high


def memory_cell(kit="sky130", sizing=None, layout=None, name="memory_cell"):
    kit = load_kit(kit)
    sizing = sizing or load_sizing(kit.name)
    layout = layout if layout is not None else new_layout(kit)
    top = Cell(name, kit, layout)
    for port in PORTS:
        top.add_port(port)

    # one row: NMOS in a p ring, then PMOS in an n ring
    nmos_placed, nmos_right = _place_row(top, kit, NMOS_ROW, sizing, LEAD, 0.0)
    p_box = (0.0, -RING_MARGIN, kit.snap(nmos_right + RING_MARGIN), 0.0)
    ring = outer_edge(kit, p_box)[2] - p_box[2]
    n_left = kit.snap(p_box[2] + 2 * ring + RING_SPACE)
    pmos_placed, pmos_right = _place_row(top, kit, PMOS_ROW, sizing, n_left + LEAD, 0.0)

    row_top = max(instance.cell.bbox().transformed(instance.trans).top for instance in nmos_placed + pmos_placed) * kit.dbu
    row_top = kit.snap(row_top + RING_MARGIN)
    p_box = (0.0, -RING_MARGIN, kit.snap(nmos_right + RING_MARGIN), row_top)
    n_box = (n_left, -RING_MARGIN, kit.snap(pmos_right + RING_MARGIN), row_top)
    p_ring = top.place(guard_ring(kit, "p", p_box, "vss", layout=layout, name=f"{name}_pring"), "pring", {"vss": "vss"})
    n_ring = top.place(guard_ring(kit, "n", n_box, "vdd", layout=layout, name=f"{name}_nring"), "nring", {"vdd": "vdd"})
    ring_top = max(outer_edge(kit, p_box)[3], outer_edge(kit, n_box)[3])

    # channel above the rings
    # g meets the capacitor's top plate, wide metal that wants more space than a track pitch gives
    wide_space = kit.rule("met4_space_wide")
    channel = Channel(top, kit.snap(ring_top + 1.0), list(TRACKS), spacing={"g": wide_space - kit.rule("met4_space")})
    for instance in nmos_placed + pmos_placed:
        _pads(top, kit, instance, channel)

    # rings to their supply tracks, through a stack on each ring's top side
    for ring, box, net in ((p_ring, p_box, "vss"), (n_ring, n_box, "vdd")):
        inner, outer = box[3], outer_edge(kit, box)[3]
        x = kit.snap(box[0] + 0.2)
        stack = via(kit, "met1", "met3", PAD_W, PAD_H, layout=layout)
        top.place(stack, f"{ring.name}_up", {"n": net}, x, kit.snap((inner + outer) / 2 - PAD_H / 2 + 0.1))
        channel.stub(net, x + PAD_W / 2, (inner + outer) / 2)

    # storage capacitor right of the row: top plate on the g track, bottom plate down to the vss track
    cap = mimcap(kit, capacitance=sizing.capacitance, layout=layout, name=f"{name}_cstore")
    cap_x = kit.snap(outer_edge(kit, n_box)[2] + 2.0)
    # the top plate overlaps the g track and keeps the met4 space to the vss track below it
    cap_y = kit.snap(channel.track_y("g") - 0.2 - kit.rule("met3_enc_capm"))
    cap_instance = top.place(cap, "cstore", {"c0": "g", "c1": "vss"}, cap_x, cap_y)
    plate = top.child_pin_boxes(cap_instance, "c0")[0][1]
    tab = top.child_pin_boxes(cap_instance, "c1")[0][1]
    channel.extend("g", 0.0, plate.left * kit.dbu + 0.5)
    g_y = channel.track_y("g")
    if not (plate.bottom * kit.dbu <= g_y - 0.2 + 1e-9 and g_y + 0.2 < plate.top * kit.dbu):
        raise RuleError("the g track misses the storage capacitor's top plate")
    tab_x = round((tab.left + tab.right) / 2 * kit.dbu, 6)
    vss_y = channel.track_y("vss")
    top.rect("met3", kit.snap(tab_x - 0.3), kit.snap(vss_y - 0.2), kit.snap(tab_x + 0.3), tab.bottom * kit.dbu + 0.5)
    drop = via(kit, "met3", "met4", 0.6, 0.4, layout=layout)
    top.place(drop, "cstore_bottom", {"n": "vss"}, kit.snap(tab_x - 0.3), kit.snap(vss_y - 0.2))
    channel.extend("vss", 0.0, tab_x + 0.3)

    # every port's track reaches the left edge, where its pin is
    for port in PORTS:
        channel.extend(port, 0.0, 1.0)
    tracks = channel.draw()
    for port in PORTS:
        box = tracks[port]
        y1, y2 = box.bottom * kit.dbu, box.top * kit.dbu
        top.pin(port, "met4", (0.0, y1, 1.0, y2))

    top.intent.groups = []
    top.intent.exceptions = []
    return top


def schematic_sizes(sizing):
    """Device name, model kind, w, l and m, as the netlist gives them."""
    return [(name, *sizing.devices[name]) for name, *_ in NMOS_ROW + PMOS_ROW]
