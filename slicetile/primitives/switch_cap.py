"""Sampling capacitor: a PMOS switch in an n ring beside a MIM, with an optional dummy for charge cancellation."""

from slicetile.cell import Cell
from slicetile.kit import RuleError, format_number, load_kit
from slicetile.primitives.guard_ring import guard_ring, outer_edge
from slicetile.primitives.mimcap import check_area, check_side, mim_side, mimcap
from slicetile.primitives.mos import mos
from slicetile.primitives.route import limit, via

# the low-threshold PMOS where the kit has one
KINDS = ("pmos_lvt", "pmos")
RING_WIDTH = 0.33
STRAP_WIDTH = 0.33
TIE_LENGTH = 0.75


def _tag(value):
    return format_number(value).replace(".", "p")


def _size(kit, box):
    return box.width() * kit.dbu, box.height() * kit.dbu


def _um(kit, box):
    return [round(value * kit.dbu, 6) for value in (box.left, box.bottom, box.right, box.top)]


def switch_cap(kit, switch_w, switch_l, capacitance, dummy=False, layout=None, name=None):
    kit = load_kit(kit)
    side = mim_side(kit, capacitance)
    check_side(kit, "side", side, f" (for {capacitance} fF)")
    check_area(kit, side, side, f" (for {capacitance} fF)")
    kind = next(kind for kind in KINDS if kind in kit.devices)
    if not isinstance(dummy, bool):
        raise RuleError(f"switch_cap dummy must be True or False, not {dummy!r}")
    # The dummy is one finger of a two-finger switch, so it holds half the switch's
    # channel charge with the same edges.
    finger_w, fingers = switch_w, 1
    if dummy:
        if not isinstance(switch_w, (int, float)) or switch_w <= 0:
            raise RuleError(f"switch_cap switch_w must be a positive length in um, not {switch_w!r}")
        finger_w, fingers = round(switch_w / 2, 6), 2
        if not kit.on_grid(finger_w):
            raise RuleError(f"switch_w / 2 = {finger_w} um is off the {kit.grid} um grid; the dummy is one finger of switch_w / 2")
        if finger_w < kit.rule("diff_width_mos") - 1e-9:
            raise RuleError(
                f"switch_w / 2 = {finger_w} um is under {limit(kit, 'diff_width_mos')}; the dummy is one finger of switch_w / 2"
            )

    if name is None:
        name = f"switch_cap_w{_tag(switch_w)}_l{_tag(switch_l)}_c{_tag(capacitance)}" + ("_dummy" if dummy else "")
    cell = Cell(name, kit, layout)
    layout = cell.layout
    ports = ["in", "top", "bot", "clk_n"] + (["clk"] if dummy else []) + ["vdd"]
    for port in ports:
        cell.add_port(port)

    # transistors side by side, the dummy on the capacitor's side
    # each placed and ringed by its outline, which holds the implant margins a kit may leave undrawn
    switch = mos(kit, kind, finger_w, switch_l, fingers=fingers, layout=layout)
    placed = [cell.place(switch, "sw", {"d": "top", "g": "clk_n", "s": "in", "b": "vdd"})]
    width, height = _size(kit, switch.outline)
    if dummy:
        half = mos(kit, kind, finger_w, switch_l, layout=layout)
        keys = ("implant_space", "diff_space") + (("lvtn_space",) if kind == "pmos_lvt" else ())
        gap = max(kit.rule(key) for key in keys)
        x = kit.snap_up(width + gap)
        placed.append(cell.place(half, "dum", {"d": "top", "g": "clk", "s": "top", "b": "vdd"}, x=x))
        half_width, half_height = _size(kit, half.outline)
        width = x + half_width
        height = max(height, half_height)
    width, height = round(width, 6), round(height, 6)

    # n ring on vdd, with a met2 pin on its left side
    box = (0.0, 0.0, width, height)
    ring = guard_ring(kit, "n", box, "vdd", width=RING_WIDTH, layout=layout)
    cell.place(ring, "ring", {"vdd": "vdd"})
    outer = outer_edge(kit, box, RING_WIDTH)
    tie = via(kit, "met1", "met2", RING_WIDTH, TIE_LENGTH, net="vdd", layout=layout)
    tie_y = kit.snap((height - TIE_LENGTH) / 2)
    cell.place(tie, "tie", {"vdd": "vdd"}, x=outer[0], y=tie_y)
    cell.pin("vdd", "met2", (outer[0], tie_y, outer[0] + RING_WIDTH, tie_y + TIE_LENGTH))

    # The straps to the plate run on the top plate's metal where it takes a narrow strap (met4 on
    # sky130). Where it does not (TopMetal1), they run one metal below the bottom plate, to a landing
    # left of the capacitor that steps up to the top metal and a bridge onto the plate.
    bottom, top = kit.mim["bottom"], kit.mim["top"]
    bridged = kit.rule(f"{top}_width") > STRAP_WIDTH
    strap_layer = kit.metals[kit.metals.index(bottom) - 1] if bridged else top

    # stacks from the pins up to the strap metal on every terminal of the capacitor node
    stacks = []
    for instance in placed:
        for port, net in instance.nets.items():
            if net != "top":
                continue
            for layer, pin_box in cell.child_pin_boxes(instance, port):
                x1, y1, x2, y2 = _um(kit, pin_box)
                stack = via(kit, layer, strap_layer, round(x2 - x1, 6), round(y2 - y1, 6), net="top", layout=layout)
                cell.place(stack, f"up_{instance.name}_{port}", {"top": "top"}, x=x1, y=y1)
                stacks.append((x1, y1, x2, y2))

    # landing from the strap metal to the top metal, clear of the stacks by the strap metal's space
    cap = mimcap(kit, capacitance=capacitance, layout=layout)
    cap_h = cap.size_um()[1]
    cap_y = kit.snap(height / 2 - cap_h / 2)
    reach = max(box[2] for box in stacks)
    if bridged:
        # The step onto the bottom plate's metal is one strap wide, to keep its cut array small (V4.b1).
        side = kit.rule(f"{top}_width")
        land_x = kit.snap_up(reach + kit.rule(f"{strap_layer}_space"))
        land_y = kit.snap(cap_y + cap_h / 2 - side / 2)
        step = via(kit, strap_layer, bottom, STRAP_WIDTH, TIE_LENGTH, net="top", layout=layout)
        cell.place(step, "step", {"top": "top"}, x=land_x, y=kit.snap(land_y + side / 2 - TIE_LENGTH / 2))
        landing = via(kit, bottom, top, side, side, net="top", layout=layout)
        cell.place(landing, "land", {"top": "top"}, x=land_x, y=land_y)
        land = (land_x, land_y, round(land_x + side, 6), round(land_y + side, 6))
        reach = land[2]

    # capacitor beside the ring, its bottom plate clear of the stacks and the landing (capm.2b, M5.e)
    nwell_right = outer[2] + kit.rule("nwell_enc_ntap")
    cap_x = kit.snap_up(max(nwell_right, reach + kit.rule("bottom_plate_space")))
    capacitor = cell.place(cap, "cap", {"c0": "top", "c1": "bot"}, x=cap_x, y=cap_y)
    (_, plate), = cell.child_pin_boxes(capacitor, "c0")
    plate = _um(kit, plate)

    # straps from the stacks to a spine on the plate's left edge, or on the landing's
    spine_x = land[0] if bridged else plate[0]
    ends = [land] if bridged else [plate]
    spine_low = min([box[1] for box in ends + stacks])
    spine_high = max([box[3] for box in ends + stacks])
    cell.rect(strap_layer, spine_x, spine_low, spine_x + STRAP_WIDTH, spine_high)
    for x1, y1, x2, y2 in stacks:
        cell.rect(strap_layer, x1, y1, spine_x + STRAP_WIDTH, y2)
    if bridged:
        cell.rect(top, land[0], land[1], plate[0], land[3])

    # pins
    switch_instance = placed[0]
    for port, net in (("s", "in"), ("g", "clk_n")):
        for layer, pin_box in cell.child_pin_boxes(switch_instance, port):
            cell.pin(net, layer, pin_box)
    if dummy:
        for layer, pin_box in cell.child_pin_boxes(placed[1], "g"):
            cell.pin("clk", layer, pin_box)
    for port, net in (("c0", "top"), ("c1", "bot")):
        for layer, pin_box in cell.child_pin_boxes(capacitor, port):
            cell.pin(net, layer, pin_box)
    return cell
