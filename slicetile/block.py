"""Analog device block: MOS rows in guard rings, wired through met4 channel tracks to pins on the left edge."""

import math

from slicetile.cell import Cell, new_layout
from slicetile.channel import Channel
from slicetile.kit import RuleError, load_kit
from slicetile.primitives.guard_ring import guard_ring, outer_edge
from slicetile.primitives.mos import KINDS, mos
from slicetile.primitives.route import via

GAP = 1.6            # between devices, room for the s and g pads of neighbours
PAD_W, PAD_H = 0.4, 0.6
RING_MARGIN = 1.0    # from a row to its ring box, room for the pads
RING_SPACE = 1.5     # between the outer tap edges of two rings
LEAD = 2.0           # from a ring box's left side to its first device, room for the ring's riser
STUB_SPACE = 0.9     # between stubs of different nets: a stub's width, 0.2 um of pad overhang and the met3 space
CHANNEL_SPACE = 1.0  # between a ring's outer edge and the channel
PIN_LENGTH = 1.0
RISER_PITCH = 0.9    # met3 risers that join a net's tracks in several bands
MAX_WIDTH = 60.0


class BlockChannel(Channel):
    """A channel with device rows on both sides: stubs of different nets may share an x where their spans miss."""

    def span(self, stub):
        track = self.track_y(stub.net)
        if stub.y > track:
            return track - self.width / 2, stub.y + PAD_H / 2
        return stub.y - PAD_H / 2, track + self.width / 2

    def check(self):
        space = self.cell.kit.rule(f"{self.stub_metal}_space")
        reach = self.width + 0.2 + space
        ordered = sorted(self.stubs, key=lambda stub: stub.x)
        for index, left in enumerate(ordered):
            left_low, left_high = self.span(left)
            for right in ordered[index + 1:]:
                if right.x - left.x >= reach - 1e-9:
                    break
                if right.net == left.net:
                    continue
                right_low, right_high = self.span(right)
                if right_low < left_high + space - 1e-9 and left_low < right_high + space - 1e-9:
                    raise RuleError(
                        f"stubs of {left.net} and {right.net} in {self.cell.name} are {right.x - left.x:.3f} um apart, "
                        f"under {reach:.3f} um"
                    )

    def draw(self):
        # Stubs of one net from both rows may land close together on their track. A gap under the met3
        # space between their crossings is filled, and where two via3 cuts would overlap into one cut of
        # an illegal size the later stub keeps only its met3.
        self.check()
        cell, kit = self.cell, self.cell.kit
        half = self.width / 2
        crossing = via(kit, self.stub_metal, self.track_metal, 0.6, self.width, layout=cell.layout)
        cut = kit.rule(f"{kit.cuts[self.track_metal]}_size") + kit.rule(f"{kit.cuts[self.track_metal]}_space")
        reach = self.width + 0.2 + kit.rule(f"{self.stub_metal}_space")
        crossings = {}
        for stub in self.stubs:
            ty = self.track_y(stub.net)
            low, high = sorted((stub.y, ty))
            cell.rect(self.stub_metal, kit.snap(stub.x - half), kit.snap(low - half if stub.y > ty else low),
                      kit.snap(stub.x + half), kit.snap(high if stub.y > ty else high + half))
            placed = crossings.setdefault(stub.net, [])
            for x in placed:
                if abs(stub.x - x) < reach - 1e-9:
                    cell.rect(self.stub_metal, kit.snap(min(x, stub.x) - 0.3), kit.snap(ty - half), kit.snap(max(x, stub.x) + 0.3), kit.snap(ty + half))
            if any(abs(stub.x - x) < cut - 1e-9 for x in placed):
                continue
            placed.append(stub.x)
            cell.place(crossing, f"x_{stub.net}_{len(cell.instances)}", {"n": stub.net}, kit.snap(stub.x - 0.3), kit.snap(ty - half))
            self.extend(stub.net, stub.x - 0.3, stub.x + 0.3)

        tracks = {}
        for net in self.nets:
            if net not in self.reach:
                raise RuleError(f"net {net} has a track but nothing on it in {cell.name}")
            low, high = self.reach[net]
            ty = self.track_y(net)
            tracks[net] = cell.rect(self.track_metal, kit.snap(low), kit.snap(ty - half), kit.snap(high), kit.snap(ty + half))
        return tracks

    def clashes(self, net, x, y, others):
        """Whether a stub of net at (x, y) would come too close to any of others, a list of (net, x, y)."""
        space = self.cell.kit.rule(f"{self.stub_metal}_space")
        reach = self.width + 0.2 + space
        low, high = self.span(_Probe(net, x, y))
        for other in others:
            if other[0] == net or abs(other[1] - x) >= reach - 1e-9:
                continue
            other_low, other_high = self.span(_Probe(*other))
            if other_low < high + space - 1e-9 and low < other_high + space - 1e-9:
                return True
        return False


class _Probe:
    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


# checks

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


# one device's pads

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


def _box(box):
    return box.left, box.bottom, box.right, box.top


def _slot(kit, device):
    """Width a device takes in a row, the gap after it included."""
    _, lead, extra = _d_pad_x(kit, device)
    return kit.snap(lead + device.size_um()[0] + extra + GAP)


def _pad_spots(kit, device):
    """Centre of each pad in the device's own coordinates: {terminal: (x, y)}."""
    width = device.size_um()[0]
    d_pad_x, lead, extra = _d_pad_x(kit, device)

    def box_of(port):
        return [round(value * kit.dbu, 6) for value in _box(device.pins[port][0].box)]

    _, _, _, sy2 = box_of("s")
    _, gy1, _, _ = box_of("g")
    _, dy1, _, _ = box_of("d")
    return {
        "s": (kit.snap(-0.15 - PAD_W - lead) + PAD_W / 2, sy2 - PAD_H / 2),
        "g": (kit.snap(width + 0.15 + extra) + PAD_W / 2, gy1 + PAD_H / 2),
        "d": (d_pad_x + PAD_W / 2, dy1 + PAD_H / 2),
    }


def _pads(top, kit, instance, channel):
    """Met2 extensions and via2 pads for d, g and s, each with a stub to its track."""
    pad = via(kit, "met2", "met3", PAD_W, PAD_H, layout=top.layout)
    bbox = instance.cell.bbox().transformed(instance.trans)
    left, right = bbox.left * kit.dbu, bbox.right * kit.dbu
    d_pad_x, lead, extra = _d_pad_x(kit, instance.cell)

    def box_of(port):
        _, box = top.child_pin_boxes(instance, port)[0]
        return [round(value * kit.dbu, 6) for value in _box(box)]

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

    # d: pad on the d pin
    dx1, dy1, dx2, dy2 = box_of("d")
    pad_x = kit.snap(left + d_pad_x)
    top.place(pad, f"{instance.name}_d_pad", {"n": instance.nets["d"]}, pad_x, dy1)
    channel.stub(instance.nets["d"], pad_x + PAD_W / 2, dy1 + PAD_H / 2)


# rows and bands

def _ring_margins(kit, layout):
    """Distance from a ring box to the ring cell's outer extent, implants and well included, by ring kind."""
    margins = {}
    for kind in ("p", "n"):
        ring = guard_ring(kit, kind, (0.0, 0.0, 10.0, 10.0), "probe", layout=layout, name=f"probe_ring_{kind}")
        margins[kind] = round(-ring.bbox().left * kit.dbu, 6)
        layout.delete_cell(ring.cell.cell_index())
    return margins


def _wrap(widths, limit):
    """Split widths, in order, into rows no wider than limit where one device allows; returns index lists."""
    rows, total = [[]], 0.0
    for index, width in enumerate(widths):
        if rows[-1] and total + width > limit + 1e-9:
            rows.append([])
            total = 0.0
        rows[-1].append(index)
        total += width
    return rows


def _balanced(widths, limit):
    """As few rows as limit allows, with the widest row as narrow as it can be."""
    if not widths:
        return []
    count = len(_wrap(widths, limit))
    low, high = max(widths), max(limit, max(widths))
    for _ in range(40):
        middle = (low + high) / 2
        if len(_wrap(widths, middle)) <= count:
            high = middle
        else:
            low = middle
    return _wrap(widths, high)


def _track_order(ports, nets, lower, upper):
    """Nets of the lower row at the bottom, nets of the upper row at the top, so that fewer stubs cross."""
    order = {net: index for index, net in enumerate(ports)}
    first = {}
    for net in nets:
        first.setdefault(net, len(order) + len(first))

    def side(net):
        return (net in upper) - (net in lower)

    return sorted(first, key=lambda net: (side(net), order.get(net, first[net])))


def device_block(kit, name, ports, nmos, pmos, sizes, layout=None, max_width=MAX_WIDTH):
    """NMOS rows in a p ring on the nmos body net, PMOS rows in an n ring on the pmos body net, and their channel.

    Devices are (name, d, g, s, b); sizes maps a device name to [kind, w, l, fingers]. Rows wrap at max_width
    (um). Two rows share one channel, the lower one below it and the upper one above it; further rows start a
    new band with its own channel, and a net that appears in several bands is joined by a met3 riser at the left.
    """
    kit = load_kit(kit)
    nmos, pmos, ports = [tuple(entry) for entry in nmos], [tuple(entry) for entry in pmos], list(ports)
    rings = check_devices(kit, ports, nmos, pmos, sizes)
    layout = layout if layout is not None else new_layout(kit)
    margins = _ring_margins(kit, layout)
    ring_width = round(outer_edge(kit, (0.0, 0.0, 1.0, 1.0))[2] - 1.0, 6)
    top = Cell(name, kit, layout)
    for port in ports:
        top.add_port(port)

    # device cells and their slots in a row
    cells = {}
    for entry in nmos + pmos:
        kind, w, l, fingers = sizes[entry[0]]
        cells[entry[0]] = mos(kit, kind, w, l, fingers=int(fingers), layout=layout, name=f"{top.name}_{entry[0]}")

    # rows: NMOS first, PMOS from a fresh row, each wrapped at the same width
    rows = []
    for ring, devices in (("p", nmos), ("n", pmos)):
        overhead = LEAD - GAP + RING_MARGIN + 2 * margins[ring]
        widths = [_slot(kit, cells[entry[0]]) for entry in devices]
        if widths:
            widths[0] += overhead
        for indices in _balanced(widths, max_width):
            rows.append((ring, [devices[index] for index in indices]))
    bands = [rows[index:index + 2] for index in range(0, len(rows), 2)]

    def row_nets(row):
        ring, devices = row
        return [rings[ring]] + [net for entry in devices for net in entry[1:4]]

    band_nets = [[net for row in band for net in row_nets(row)] for band in bands]
    multi = [net for net in dict.fromkeys(net for nets in band_nets for net in nets)
             if sum(net in nets for nets in band_nets) > 1]
    risers = {net: kit.snap(PIN_LENGTH + 0.5 + index * RISER_PITCH) for index, net in enumerate(multi)}
    left = kit.snap(PIN_LENGTH + 0.5 + len(multi) * RISER_PITCH) if multi else 0.0

    channels, base = [], 0.0
    for band, nets in zip(bands, band_nets):
        lower = set(row_nets(band[0]))
        upper = set(row_nets(band[1])) if len(band) > 1 else set()
        tracks = _track_order(ports, nets, lower, upper)

        # lower row, its stubs rising
        ring, devices = band[0]
        y0 = kit.snap(base + margins[ring] + RING_MARGIN)
        box_left = kit.snap(left + margins[ring])
        placed, right = _place_row(top, kit, devices, cells, box_left + LEAD, y0)
        row_top = kit.snap(max(_top(kit, item) for item in placed) + RING_MARGIN)
        box = (box_left, kit.snap(y0 - RING_MARGIN), kit.snap(right + RING_MARGIN), row_top)
        _ring(top, kit, ring, box, rings[ring], len(channels), "low")
        channel = BlockChannel(top, kit.snap(outer_edge(kit, box)[3] + CHANNEL_SPACE), tracks)
        for item in placed:
            _pads(top, kit, item, channel)
        _tie(top, kit, box, rings[ring], channel, above=False)
        band_top = channel.top()

        # upper row, its stubs falling, each device moved right until its stubs clear those below
        if len(band) > 1:
            ring, devices = band[1]
            below = [(stub.net, stub.x, stub.y) for stub in channel.stubs]
            box_bottom = kit.snap(channel.top() + CHANNEL_SPACE + ring_width)
            y0 = kit.snap(box_bottom + RING_MARGIN)
            box_left = kit.snap(left + margins[ring])
            tie_y = (box_bottom + outer_edge(kit, (0, box_bottom, 1, box_bottom + 1))[1]) / 2
            while channel.clashes(rings[ring], box_left + 0.2 + PAD_W / 2, tie_y, below):
                box_left = kit.snap(box_left + kit.grid * 10)
            # each step takes the device that fits closest, so that the row keeps pace with the one below
            x, placed, waiting = kit.snap(box_left + LEAD), [], list(devices)
            while waiting:
                choices = [(_clear_x(kit, channel, cells[entry[0]], entry, x, y0, below), index)
                           for index, entry in enumerate(waiting)]
                (_, start), index = min(choices)
                entry = waiting.pop(index)
                device = cells[entry[0]]
                placed.append(top.place(device, entry[0], dict(zip("dgsb", entry[1:])), start, y0))
                x = kit.snap(start + device.size_um()[0] + _d_pad_x(kit, device)[2] + GAP)
            right = kit.snap(x - GAP)
            row_top = kit.snap(max(_top(kit, item) for item in placed) + RING_MARGIN)
            box = (box_left, box_bottom, kit.snap(right + RING_MARGIN), row_top)
            _ring(top, kit, ring, box, rings[ring], len(channels), "high")
            for item in placed:
                _pads(top, kit, item, channel)
            _tie(top, kit, box, rings[ring], channel, above=True)
            band_top = outer_edge(kit, box)[3]
        channels.append(channel)
        base = kit.snap(band_top + RING_SPACE)

    # risers join a net's tracks across bands
    for net, x in risers.items():
        ys = [channel.track_y(net) for channel in channels if net in channel.nets]
        top.rect("met3", kit.snap(x - 0.2), kit.snap(min(ys) - 0.2), kit.snap(x + 0.2), kit.snap(max(ys) + 0.2))
        crossing = via(kit, "met3", "met4", 0.6, 0.4, layout=layout)
        for channel in channels:
            if net in channel.nets:
                channel.extend(net, x - 0.3, x + 0.3)
                top.place(crossing, f"riser_{net}_{len(top.instances)}", {"n": net}, kit.snap(x - 0.3), kit.snap(channel.track_y(net) - 0.2))

    # every port's first track reaches the left edge, where its pin is
    pinned = {}
    for index, channel in enumerate(channels):
        for port in ports:
            if port in channel.nets and port not in pinned:
                channel.extend(port, 0.0, PIN_LENGTH)
                pinned[port] = index
    drawn = [channel.draw() for channel in channels]
    for port in ports:
        box = drawn[pinned[port]][port]
        top.pin(port, "met4", (0.0, box.bottom * kit.dbu, PIN_LENGTH, box.top * kit.dbu))
    return top


def _clear_x(kit, channel, device, entry, x, y0, below):
    """Where a device placed from x first keeps its stubs clear of below, and its gap to the previous device."""
    spots = _pad_spots(kit, device)
    nets = dict(zip("dgs", entry[1:4]))
    _, lead, extra = _d_pad_x(kit, device)
    start = kit.snap(x + lead)
    while any(channel.clashes(nets[terminal], start + spot[0], y0 + spot[1], below) for terminal, spot in spots.items()):
        start = kit.snap(start + kit.grid * 10)
    return round(start - lead, 6), start


def _top(kit, instance):
    return instance.cell.bbox().transformed(instance.trans).top * kit.dbu


def _place_row(top, kit, devices, cells, x0, y0):
    """Devices side by side from x0; returns their instances and the row's right edge."""
    placed, x = [], x0
    for entry in devices:
        device = cells[entry[0]]
        _, lead, extra = _d_pad_x(kit, device)
        x = kit.snap(x + lead)
        placed.append(top.place(device, entry[0], dict(zip("dgsb", entry[1:])), x, y0))
        x = kit.snap(x + device.size_um()[0] + extra + GAP)
    return placed, kit.snap(x - GAP)


def _ring(top, kit, kind, box, net, band, side):
    cell = guard_ring(kit, kind, box, net, layout=top.layout, name=f"{top.name}_{kind}ring_{band}_{side}")
    return top.place(cell, f"{kind}ring_{band}_{side}", {net: net})


def _tie(top, kit, box, net, channel, above):
    """A met1 to met3 stack on the ring's side that faces the channel, with its stub."""
    if above:
        inner, outer = box[1], outer_edge(kit, box)[1]
        y = kit.snap((inner + outer) / 2 - PAD_H / 2 - 0.1)
    else:
        inner, outer = box[3], outer_edge(kit, box)[3]
        y = kit.snap((inner + outer) / 2 - PAD_H / 2 + 0.1)
    x = kit.snap(box[0] + 0.2)
    stack = via(kit, "met1", "met3", PAD_W, PAD_H, layout=top.layout)
    top.place(stack, f"tie_{net}_{len(top.instances)}", {"n": net}, x, y)
    channel.stub(net, x + PAD_W / 2, (inner + outer) / 2)

