"""Compact device block: bands of MOS rows in guard rings, met2 lanes over the rows, met3 columns to met4 pins."""

from dataclasses import dataclass

from slicetile.cell import Cell, new_layout
from slicetile.kit import RuleError, load_kit
from slicetile.lanes import Lanes
from slicetile.primitives.guard_ring import guard_ring, outer_edge, ring_gap
from slicetile.primitives.mos import KINDS, PIN_WIDTH, mos
from slicetile.primitives.route import cut, limit

DEVICE_GAP = 0.4      # between device outlines, for the lvtn and implant spaces
STUB_OFFSET = 0.15    # from a device outline to the centre of a stub beside it
RING_SPACE = 0.5      # between the outer tap edges of two rings
BAND_SPACE = 1.7      # between the outer tap edges of two bands, for the nwell space
COLUMN_PITCH = 0.8
PIN_PITCH = 0.8
PIN_LENGTH = 1.0
PAD_W = 0.4


@dataclass
class Terminals:
    """Where a device's wires leave it, in its own coordinates."""

    width: float
    height: float
    d_column: float
    s_column: float
    d_low: float
    g_y: float
    s_y: float
    s_right: float
    g_left: float
    # a source on the ring net runs straight down to the ring
    tied: bool
    lead: float = 0.0
    extra: float = 0.0

    def stubs(self, nets):
        found = [(self.d_column, nets["d"]), (self.width + STUB_OFFSET + self.extra, nets["g"])]
        if not self.tied:
            found.append((-STUB_OFFSET - self.lead, nets["s"]))
        return found


def check_devices(kit, ports, nmos, pmos, sizes):
    """Refuse a device list that cannot be drawn; returns the ring net of each side, p and n."""
    names = set()
    for side, devices in (("nmos", nmos), ("pmos", pmos)):
        for entry in devices:
            if len(entry) != 5:
                raise RuleError(f"{side} device {entry!r} must be (name, d, g, s, b)")
            name = entry[0]
            if name in names:
                raise RuleError(f"device {name} is listed twice")
            names.add(name)
            if name not in sizes:
                raise RuleError(f"device {name} has no size")
            size = sizes[name]
            if len(size) != 4 or not isinstance(size[0], str):
                raise RuleError(f"device {name} must be sized as [kind, w, l, fingers], not {list(size)}")
            kind = size[0]
            if kind not in KINDS or kind not in kit.devices:
                known = ", ".join(kind for kind in KINDS if kind in kit.devices)
                raise RuleError(f"device {name} has unknown kind {kind!r} for kit {kit.name}; known: {known}")
            welled = KINDS[kind][1] is not None
            if welled != (side == "pmos"):
                raise RuleError(f"device {name} of kind {kind} cannot sit in the {side} rows")

    rings = {}
    for ring, devices in (("p", nmos), ("n", pmos)):
        bodies = {entry[4] for entry in devices}
        if len(bodies) > 1:
            raise RuleError(f"the {ring} ring ties one body net, but the devices use {', '.join(sorted(bodies))}")
        if bodies:
            rings[ring] = bodies.pop()

    used = {net for entry in nmos + pmos for net in entry[1:]}
    unused = [port for port in ports if port not in used]
    if unused:
        raise RuleError(f"ports {', '.join(unused)} are used by no device")
    if len(set(ports)) != len(ports):
        raise RuleError("a port is listed twice")
    return rings


def device_terminals(kit, device, nets, ring_net, lanes):
    """The drain and source columns of a placed-to-be device, from the via cuts under its d and s pins."""
    def box(port):
        pin = device.pins[port][0].box
        return pin.left * kit.dbu, pin.bottom * kit.dbu, pin.right * kit.dbu, pin.top * kit.dbu

    cuts = [shape.bbox().center() for shape in device.cell.shapes(device.layer_index("via")).each()]

    def columns(port):
        pin = device.pins[port][0].box
        return sorted(round(cut.x * kit.dbu, 6) for cut in cuts if pin.contains(cut))

    # The outline, not the drawn box, because on ihp-sg13g2 an NMOS's shapes start one undrawn
    # implant margin right of its origin, and a stub at the drawn width would land on the last column.
    width, height = device.outline.width() * kit.dbu, device.outline.height() * kit.dbu
    d, g, s = box("d"), box("g"), box("s")
    tied = nets["s"] == ring_net
    terminals = Terminals(width, height, columns("d")[0], columns("s")[0], d[1], (g[1] + g[3]) / 2, (s[1] + s[3]) / 2, s[2], g[0], tied)
    need_s = lanes.stub_pitch(nets["s"], nets["d"])
    need_g = lanes.stub_pitch(nets["g"], nets["d"])
    if not tied:
        terminals.lead = kit.snap_up(max(0.0, need_s - (terminals.d_column + STUB_OFFSET)))
    terminals.extra = kit.snap_up(max(0.0, need_g - (width + STUB_OFFSET - terminals.d_column)))
    check_stubs_clear(kit, device, terminals, lanes)
    return terminals


def check_stubs_clear(kit, device, terminals, lanes):
    """Refuse a device whose own stub metal reaches the g or s stub beside it, which would short the nets."""
    metal = lanes.stub_metal
    space = kit.rule(f"{metal}_space")
    end = kit.rule(f"{metal}_enc_{kit.cuts[lanes.metal]}_end") + kit.rule(f"{kit.cuts[lanes.metal]}_size") / 2
    shapes = [shape.bbox() for shape in device.cell.shapes(device.layer_index(metal)).each()]
    half = lanes.stub_width / 2
    beside = [("g", terminals.width + STUB_OFFSET + terminals.extra, terminals.g_y)]
    if not terminals.tied:
        beside.append(("s", -STUB_OFFSET - terminals.lead, terminals.s_y))
    for port, x, y in beside:
        for shape in shapes:
            if shape.top * kit.dbu <= y - end:
                continue
            gap = max(shape.left * kit.dbu - (x + half), (x - half) - shape.right * kit.dbu)
            if gap < space - 1e-9:
                raise RuleError(f"the {port} stub of {device.name} lies {max(gap, 0.0):.3f} um from the device's own "
                                f"{metal}, under {limit(kit, f'{metal}_space')}")


def plan_row(kit, names, terminals, nets, lanes, x0, stubs):
    """x of each device, left to right, each as far left as the stub spaces allow, and the row's right edge."""
    placed, x, right, body = {}, x0, x0, x0
    for name in names:
        device = terminals[name]
        local = device.stubs(nets[name])
        x = max(x, right, kit.snap_up(body + device.lead + STUB_OFFSET + lanes.stub_width / 2))
        while True:
            shortfall = 0.0
            for dx, net in local:
                for other_x, other in stubs:
                    shortfall = max(shortfall, lanes.stub_pitch(net, other) - abs(x + dx - other_x))
            if shortfall <= 1e-9:
                break
            x = kit.snap_up(x + shortfall)
        placed[name] = x
        stubs.extend((round(x + dx, 6), net) for dx, net in local)
        right = kit.snap_up(x + device.width + device.extra + STUB_OFFSET + lanes.stub_width / 2)
        body = kit.snap_up(x + device.width)
        x = kit.snap_up(body + DEVICE_GAP)
    return placed, right


def wire_device(top, kit, instance, terminals, lanes, ring_inner):
    """Met2 pads for the s and g stubs, the d stub over the drain column, a source on the ring net down to the ring."""
    nets, x, y = instance.nets, instance.trans.disp.x * kit.dbu, instance.trans.disp.y * kit.dbu
    half = lanes.stub_width / 2
    pad = PIN_WIDTH / 2
    reach = kit.rule("via_size") / 2 + kit.rule("met2_enc_via_end")

    lanes.stub(nets["d"], x + terminals.d_column, y + terminals.d_low)

    g_x = kit.snap(x + terminals.width + STUB_OFFSET + terminals.extra)
    top.rect("met2", kit.snap(x + terminals.g_left + 0.1), kit.snap(y + terminals.g_y - pad), kit.snap(g_x + reach), kit.snap(y + terminals.g_y + pad))
    lanes.stub(nets["g"], g_x, y + terminals.g_y, via=True)

    if terminals.tied:
        column = kit.snap(x + terminals.s_column)
        top.rect("met1", column - half, kit.snap(ring_inner - 0.15), column + half, kit.snap(y + 0.1))
    else:
        s_x = kit.snap(x - STUB_OFFSET - terminals.lead)
        top.rect("met2", kit.snap(s_x - reach), kit.snap(y + terminals.s_y - pad), kit.snap(x + terminals.s_right - 0.1), kit.snap(y + terminals.s_y + pad))
        lanes.stub(nets["s"], s_x, y + terminals.s_y, via=True)


def lane_block(kit, name, ports, nmos, pmos, sizes, layout=None, bands=None, apart=(), right_pins=(), pin_order=()):
    """PMOS in an n ring and NMOS in a p ring side by side in each band, bands stacked upwards.

    Devices are (name, d, g, s, b); sizes maps a device name to [kind, w, l, fingers]. bands lists the device
    names of each band, PMOS and NMOS in row order (one band with every device by default). apart holds
    (nets, others, space) for wires that keep space from each other. Ports in right_pins get their pin on
    the right edge, the others on the left edge. Pins go up each edge in the order of their tracks, or of
    pin_order for the ports it lists. A net that several bands share rises on one met3 column.
    """
    kit = load_kit(kit)
    nmos, pmos, ports = [tuple(entry) for entry in nmos], [tuple(entry) for entry in pmos], list(ports)
    rings = check_devices(kit, ports, nmos, pmos, sizes)
    entries = {entry[0]: entry for entry in nmos + pmos}
    side_of = {entry[0]: "n" for entry in pmos} | {entry[0]: "p" for entry in nmos}
    if bands is None:
        bands = [[entry[0] for entry in pmos + nmos]]
    listed = [device for band in bands for device in band]
    if sorted(listed) != sorted(entries):
        raise RuleError(f"the bands of {name} must hold every device once")
    layout = layout if layout is not None else new_layout(kit)
    top = Cell(name, kit, layout)
    for port in ports:
        top.add_port(port)

    nets = {device: dict(zip("dgsb", entry[1:])) for device, entry in entries.items()}
    cells = {}
    for device, entry in entries.items():
        kind, w, l, fingers = sizes[device]
        cells[device] = mos(kit, kind, w, l, fingers=int(fingers), layout=layout, name=f"{top.name}_{device}")

    ring = outer_edge(kit, (0.0, 0.0, 1.0, 1.0))[2] - 1.0
    tap_width = kit.snap(ring - ring_gap(kit))
    margins = {"n": kit.snap(kit.rule("nwell_enc_ntap") + ring), "p": kit.snap(kit.rule("implant_enc_tap") + ring)}
    gap = ring_gap(kit)

    # rows of every band along x, each band with its own lanes
    plans = []
    for band in bands:
        lanes = Lanes(top, 0.0)
        for nets_a, nets_b, space in apart:
            lanes.keep_apart(nets_a, nets_b, space)
        groups = [(kind, [device for device in band if side_of[device] == kind]) for kind in ("n", "p")]
        groups = [(kind, devices) for kind, devices in groups if devices]
        terminals = {device: device_terminals(kit, cells[device], nets[device], rings[side_of[device]], lanes) for device in band}
        stubs, x_of, spans, left = [], {}, [], None
        for kind, devices in groups:
            if left is None:
                left = margins[kind]
            else:
                left = kit.snap(left + 2 * ring + RING_SPACE + (margins["n"] - ring if kind == "n" else 0.0))
            found, right = plan_row(kit, devices, terminals, nets, lanes, kit.snap(left + 0.1), stubs)
            x_of.update(found)
            spans.append((kind, left, right))
            left = right
        for x, net in stubs:
            lanes.extend(net, x - 0.2, x + 0.2)
        # ring nets with stubs or a pin meet their ring's left side on their track
        for kind, low, _ in spans:
            net = rings[kind]
            if net in lanes.reach or net in ports:
                side_x = kit.snap(low - gap - tap_width / 2)
                lanes.extend(net, side_x - 0.3, side_x + 0.3)
        plans.append((band, lanes, terminals, x_of, spans, groups))

    # columns: one for every port and every net in several bands, at the near end of its tracks
    right_pins = set(right_pins)
    reaches = [plan[1].reach for plan in plans]
    needed = [net for net in dict.fromkeys(ports + [net for reach in reaches for net in reach])
              if net in ports or sum(net in reach for reach in reaches) > 1]
    for net in needed:
        if not any(net in reach for reach in reaches):
            raise RuleError(f"port {net} of {name} reaches no track")

    def wanted(net):
        spans = [reach[net] for reach in reaches if net in reach]
        if net in right_pins:
            return max(high for _, high in spans) - 0.3
        return min(low for low, _ in spans) + 0.3

    columns, last = {}, None
    for net in sorted(needed, key=wanted):
        x = kit.snap(wanted(net)) if last is None else kit.snap(max(wanted(net), last + COLUMN_PITCH))
        columns[net] = last = x
    for _, lanes, *_ in plans:
        for net, x in columns.items():
            if net in lanes.reach:
                lanes.extend(net, x - 0.3, x + 0.3)

    # bands from the bottom up; the rings close over the lanes
    band_lanes, base = [], 0.0
    for band, lanes, terminals, x_of, spans, groups in plans:
        row_y = kit.snap(base + max(margins[kind] for kind, _ in groups))
        row_top = max(row_y + terminals[device].height for device in band)
        lanes.y0 = kit.snap(row_top + max(0.2, kit.rule(f"{lanes.metal}_space")))
        ring_inner = row_y - gap
        for device in band:
            placed = top.place(cells[device], device, nets[device], x_of[device], row_y)
            wire_device(top, kit, placed, terminals[device], lanes, ring_inner)
        lanes.assign()
        lanes.draw()
        band_top = kit.snap(lanes.top() + 0.3)
        for kind, low, high in spans:
            net = rings[kind]
            if net in lanes.reach:
                cut(top, kit, "via", kit.snap(low - gap - tap_width / 2), lanes.track_y(net))
            cell = guard_ring(kit, kind, (low, row_y, high, band_top), net, layout=layout, name=f"{top.name}_{kind}ring_{len(band_lanes)}")
            top.place(cell, f"{kind}ring_{len(band_lanes)}", {net: net})
        band_lanes.append((lanes, spans, row_y))
        base = kit.snap(outer_edge(kit, (0.0, row_y, 1.0, band_top))[3] + BAND_SPACE - kit.rule("nwell_enc_ntap"))

    # Left pins go up from the bottom. A right pin takes the next height whose left pin, if any, has its
    # column far enough to the left that the two met4 lines keep apart.
    right_edge = kit.snap(top.bbox().right * kit.dbu)
    first_y = kit.snap(margins["n"] + 0.4)

    def track_rank(port):
        if port in pin_order:
            return (0, pin_order.index(port))
        return (1, min(lanes.track_y(port) for lanes, _, _ in band_lanes if port in lanes.reach))

    left_pins = sorted((port for port in ports if port not in right_pins), key=track_rank)
    heights = {port: kit.snap(first_y + index * PIN_PITCH) for index, port in enumerate(left_pins)}
    at = {index: port for index, port in enumerate(left_pins)}
    index = -1
    for port in sorted((port for port in ports if port in right_pins), key=track_rank):
        index += 1
        while index in at and columns[at[index]] > columns[port] - COLUMN_PITCH:
            index += 1
        heights[port] = kit.snap(first_y + index * PIN_PITCH)

    for net, x in columns.items():
        ys = [lanes.track_y(net) for lanes, _, _ in band_lanes if net in lanes.reach]
        if net in heights:
            ys.append(heights[net])
        low, high = min(ys), max(ys)
        top.rect("met3", kit.snap(x - PAD_W / 2), kit.snap(low - 0.2), kit.snap(x + PAD_W / 2), kit.snap(high + 0.2))
        for lanes, _, _ in band_lanes:
            if net in lanes.reach:
                cut(top, kit, "via2", x, lanes.track_y(net))
        if net in heights:
            y = heights[net]
            cut(top, kit, "via3", x, y)
            if net in right_pins:
                top.rect("met4", kit.snap(x - PAD_W / 2), y - 0.2, right_edge, y + 0.2)
                top.pin(net, "met4", (kit.snap(right_edge - PIN_LENGTH), y - 0.2, right_edge, y + 0.2))
            else:
                top.rect("met4", 0.0, y - 0.2, kit.snap(x + PAD_W / 2), y + 0.2)
                top.pin(net, "met4", (0.0, y - 0.2, PIN_LENGTH, y + 0.2))

    top.check_origin()
    top.intent.groups = []
    top.intent.exceptions = []
    return top
