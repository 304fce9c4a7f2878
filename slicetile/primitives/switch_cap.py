"""Sampling capacitor: a PMOS switch in an n ring beside a MIM, with an optional dummy for charge cancellation."""

from slicetile.cell import Cell
from slicetile.kit import RuleError, format_number, load_kit
from slicetile.primitives.guard_ring import guard_ring, outer_edge
from slicetile.primitives.mimcap import check_side, mim_side, mimcap
from slicetile.primitives.mos import mos
from slicetile.primitives.route import limit, via

KIND = "pmos_lvt"
RING_WIDTH = 0.33
STRAP_WIDTH = 0.33
TIE_LENGTH = 0.75


def _tag(value):
    return format_number(value).replace(".", "p")


def _um(kit, box):
    return [round(value * kit.dbu, 6) for value in (box.left, box.bottom, box.right, box.top)]


def switch_cap(kit, switch_w, switch_l, capacitance, dummy=False, layout=None, name=None):
    kit = load_kit(kit)
    check_side(kit, "side", mim_side(kit, capacitance), f" (for {capacitance} fF)")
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
    switch = mos(kit, KIND, finger_w, switch_l, fingers=fingers, layout=layout)
    placed = [cell.place(switch, "sw", {"d": "top", "g": "clk_n", "s": "in", "b": "vdd"})]
    width, height = switch.size_um()
    if dummy:
        half = mos(kit, KIND, finger_w, switch_l, layout=layout)
        gap = max(kit.rule("implant_space"), kit.rule("lvtn_space"), kit.rule("diff_space"))
        x = kit.snap_up(width + gap)
        placed.append(cell.place(half, "dum", {"d": "top", "g": "clk", "s": "top", "b": "vdd"}, x=x))
        width = x + half.size_um()[0]
        height = max(height, half.size_um()[1])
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

    # stacks from met2 up to met4 on every terminal of the capacitor node
    stacks = []
    for instance in placed:
        for port, net in instance.nets.items():
            if net != "top":
                continue
            for layer, pin_box in cell.child_pin_boxes(instance, port):
                x1, y1, x2, y2 = _um(kit, pin_box)
                stack = via(kit, layer, "met4", round(x2 - x1, 6), round(y2 - y1, 6), net="top", layout=layout)
                cell.place(stack, f"up_{instance.name}_{port}", {"top": "top"}, x=x1, y=y1)
                stacks.append((x1, y1, x2, y2))

    # capacitor beside the ring, its bottom plate clear of the stacks' met3 (capm.2b)
    cap = mimcap(kit, capacitance=capacitance, layout=layout)
    cap_h = cap.size_um()[1]
    nwell_right = outer[2] + kit.rule("nwell_enc_ntap")
    cap_x = kit.snap_up(max(nwell_right, max(box[2] for box in stacks) + kit.rule("bottom_plate_space")))
    cap_y = kit.snap(height / 2 - cap_h / 2)
    capacitor = cell.place(cap, "cap", {"c0": "top", "c1": "bot"}, x=cap_x, y=cap_y)
    (_, plate), = cell.child_pin_boxes(capacitor, "c0")
    plate = _um(kit, plate)

    # met4 straps from the stacks to a spine on the plate's left edge
    spine_low = min([plate[1]] + [box[1] for box in stacks])
    spine_high = max([plate[3]] + [box[3] for box in stacks])
    cell.rect("met4", plate[0], spine_low, plate[0] + STRAP_WIDTH, spine_high)
    for x1, y1, x2, y2 in stacks:
        cell.rect("met4", x1, y1, plate[0] + STRAP_WIDTH, y2)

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
