"""Build the MOS, guard ring, via, strap and route trial cells into build/try_a/<kit>/ for signoff."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from slicetile.cell import Cell, new_layout  # noqa: E402
from slicetile.kit import load_kit  # noqa: E402
from slicetile.primitives.guard_ring import guard_ring, outer_edge, ring_width  # noqa: E402
from slicetile.primitives.mos import PIN_LENGTH, mos  # noqa: E402
from slicetile.primitives.route import route, strap, via  # noqa: E402
from trial_views import chosen_kits, write_views  # noqa: E402

OUT = ROOT / "build" / "try_a"
GAP = 0.6

# sizes for each kit and kind: minimum w and l, a long channel, many fingers with dummies and a
# large device (w x fingers of 50 um), with a few in between
SKY130_SIZES = [
    dict(w=0.42, l=0.15),
    dict(w=1, l=4),
    dict(w=0.5, l=0.15, fingers=16, dummies=2),
    dict(w=5, l=0.5, fingers=10),
    dict(w=1, l=0.15, fingers=3, multiplier=2, dummies=1),
]
IHP_SIZES = [
    dict(w=0.15, l=0.13),
    dict(w=1, l=4),
    dict(w=0.5, l=0.13, fingers=16, dummies=2),
    dict(w=5, l=0.5, fingers=10),
    dict(w=0.2, l=0.13, fingers=4, dummies=1),
    dict(w=1, l=0.13, fingers=3, multiplier=2, dummies=1),
    dict(w=2, l=1, fingers=2),
]
SWEEP = {
    "sky130": {
        "nmos": SKY130_SIZES + [dict(w=2, l=1, fingers=2)],
        "pmos": SKY130_SIZES + [dict(w=0.42, l=1, fingers=4, dummies=1)],
        "pmos_lvt": [
            dict(w=0.42, l=0.35),
            dict(w=1, l=4),
            dict(w=0.5, l=0.35, fingers=16, dummies=2),
            dict(w=5, l=0.5, fingers=10),
            dict(w=1, l=0.35, fingers=3, multiplier=2, dummies=1),
            dict(w=2, l=1, fingers=2),
        ],
    },
    "ihp-sg13g2": {"nmos": IHP_SIZES, "pmos": IHP_SIZES},
}

RING = {"nmos": ("p", "vss"), "pmos": ("n", "vdd"), "pmos_lvt": ("n", "vdd")}


def copy_pins(top, instance, port, net):
    for layer, box in top.child_pin_boxes(instance, port):
        top.pin(net, layer, box)


def drop_via(top, landing, instance, port, net, name):
    """Place the met2-met3 via landing on the middle of a child's met2 pin; returns its centre in um."""
    kit = top.kit
    _, box = top.child_pin_boxes(instance, port)[0]
    x = kit.snap(box.center().x * kit.dbu - PIN_LENGTH / 2)
    y = box.bottom * kit.dbu
    top.place(landing, name, {"n": net}, x, y)
    return round(x + PIN_LENGTH / 2, 6), round(y + box.height() * kit.dbu / 2, 6)


def devices_in_ring(kit, name, devices, ring_kind, ring_net, ports):
    """Devices side by side in one guard ring; devices are (parameters, nets) pairs."""
    layout = new_layout(kit)
    top = Cell(name, kit, layout)
    for port in ports:
        top.add_port(port)

    placed, x, height = [], 0.0, 0.0
    for index, (parameters, nets) in enumerate(devices):
        device = mos(kit, layout=layout, **parameters)
        placed.append(top.place(device, f"m{index + 1}", nets, x, 0.0))
        width, tall = device.outline.width() * kit.dbu, device.outline.height() * kit.dbu
        x = kit.snap(x + width + GAP)
        height = max(height, tall)
    box = (0.0, 0.0, kit.snap(x - GAP), kit.snap(height))
    ring = guard_ring(kit, ring_kind, box, ring_net, layout=layout)
    ring_instance = top.place(ring, "ring", {ring_net: ring_net})

    for instance in placed:
        for port in ("d", "g", "s"):
            copy_pins(top, instance, port, instance.nets[port])
    copy_pins(top, ring_instance, ring_net, ring_net)
    return top, placed, box


def nmos_cell(kit):
    devices = [
        (dict(kind="nmos", w=1, l=2, fingers=2), {"d": "d1", "g": "g1", "s": "s", "b": "vss"}),
        (dict(kind="nmos", w=0.42, l=0.15, fingers=4, dummies=1), {"d": "d2", "g": "g2", "s": "s", "b": "vss"}),
    ]
    top, placed, box = devices_in_ring(kit, "try_a_nmos", devices, "p", "vss", ["d1", "g1", "d2", "g2", "s", "vss"])
    layout = top.layout

    # shared source on met3
    landing = via(kit, "met2", "met3", PIN_LENGTH, 0.33, layout=layout)
    start = drop_via(top, landing, placed[0], "s", "s", "v1")
    stop = drop_via(top, landing, placed[1], "s", "s", "v2")
    top.place(route(kit, "met3", 0.33, [start, stop], layout=layout), "r1", {"n": "s"})

    # the ring taken up to met4 beside it
    outer = outer_edge(kit, box)
    stack = via(kit, "li", "met4", 0.6, 0.6, layout=layout)
    stack_instance = top.place(stack, "v3", {"n": "vss"}, kit.snap(outer[2] + 0.5), outer[1])
    width = kit.rule("tap_width")
    bridge = strap(kit, "met1", 0.3, round(0.5 + 0.3 + width, 6), layout=layout)
    top.place(bridge, "b1", {"n": "vss"}, round(outer[2] - width, 6), outer[1])
    for layer, pin_box in top.child_pin_boxes(stack_instance, "n"):
        if layer == "met4":
            top.pin("vss", layer, pin_box)
    return top


def pmos_cell(kit):
    devices = [
        (dict(kind="pmos_lvt", w=1, l=0.35, fingers=2), {"d": "d1", "g": "g", "s": "s1", "b": "vdd"}),
        (dict(kind="pmos", w=2, l=1, fingers=2), {"d": "d2", "g": "g", "s": "s2", "b": "vdd"}),
    ]
    top, placed, box = devices_in_ring(kit, "try_a_pmos", devices, "n", "vdd", ["d1", "s1", "d2", "s2", "g", "vdd"])
    layout = top.layout

    # shared gate on met3, over the top of both devices
    landing = via(kit, "met2", "met3", PIN_LENGTH, 0.33, layout=layout)
    start = drop_via(top, landing, placed[0], "g", "g", "v1")
    stop = drop_via(top, landing, placed[1], "g", "g", "v2")
    over = kit.snap(box[3] - 0.6)
    points = [start, (start[0], over), (stop[0], over), stop]
    top.place(route(kit, "met3", 0.33, points, layout=layout), "r1", {"n": "g"})
    return top


def sweep_cell(kit, kind):
    """Every size of one kind in one ring, each device on its own nets."""
    ring_kind, body = RING[kind]
    devices, ports = [], []
    for index, size in enumerate(SWEEP[kit.name][kind], 1):
        nets = {"d": f"d{index}", "g": f"g{index}", "s": f"s{index}", "b": body}
        devices.append((dict(kind=kind, **size), nets))
        ports += [nets["d"], nets["g"], nets["s"]]
    top, _, _ = devices_in_ring(kit, f"try_a_{kind}_sizes", devices, ring_kind, body, ports + [body])
    return top


def wiring_cell(kit):
    """For each pair of metals a via stack, a strap into it below and a bent route out of it above,
    then one stack through every metal, a wide via and rings of both kinds wider than the least."""
    # one small transistor, because LVS needs a device to match
    kind = "nmos"
    size = SWEEP[kit.name][kind][0]
    nets = {"d": "d", "g": "g", "s": "s", "b": "vss"}
    top, _, box = devices_in_ring(kit, "try_a_wiring", [(dict(kind=kind, **size), nets)], "p", "vss", ["d", "g", "s", "vss"])
    layout = top.layout
    metals = kit.metals
    x = kit.snap(outer_edge(kit, box)[2] + 2.0)

    for index, (lower, upper) in enumerate(zip(metals, metals[1:]), 1):
        net = f"n{index}"
        top.add_port(net)
        side = max(kit.rule(f"{lower}_width"), kit.rule(f"{upper}_width"), 0.6)
        stack = via(kit, lower, upper, side, side, net=net, layout=layout)
        top.place(stack, f"v{index}", {net: net}, x, 0.0)

        width = kit.rule(f"{lower}_width")
        bar = strap(kit, lower, width, 2.0, net=net, vertical=True, layout=layout)
        bar_x = kit.snap(x + side / 2 - width / 2)
        bar_instance = top.place(bar, f"b{index}", {net: net}, bar_x, -2.0)
        copy_pins(top, bar_instance, net, net)

        width = kit.rule(f"{upper}_width")
        centre = kit.snap(x + side / 2)
        turn = kit.snap(side + 2.0)
        points = [(centre, kit.snap(side / 2)), (centre, turn), (kit.snap(centre + 2.0), turn)]
        path = route(kit, upper, width, points, net=net, layout=layout)
        path_instance = top.place(path, f"r{index}", {net: net})
        copy_pins(top, path_instance, net, net)
        x = kit.snap(x + side + 2.0 + width + 2.0)

    # a stack through every metal, pinned at both ends
    net = "stack"
    top.add_port(net)
    side = max(kit.rule(f"{metal}_width") for metal in metals)
    side = max(side, 0.6)
    stack = via(kit, metals[0], metals[-1], side, side, net=net, layout=layout)
    instance = top.place(stack, "v_all", {net: net}, x, 0.0)
    for layer, box in top.child_pin_boxes(instance, net):
        if layer in (metals[0], metals[-1]):
            top.pin(net, layer, box)
    x = kit.snap(x + side + 2.0)

    # a wide via, where the kit asks for more space inside a large array of cuts
    net = "wide"
    top.add_port(net)
    stack = via(kit, metals[1], metals[2], 2.0, 2.0, net=net, layout=layout)
    instance = top.place(stack, "v_wide", {net: net}, x, 0.0)
    copy_pins(top, instance, net, net)
    x = kit.snap(x + 2.0 + 2.0)

    # rings of both kinds, one and a half times the least width, around nothing; the p ring is on vss
    # too, because two nets that both tap the substrate are one net
    width = kit.snap(1.5 * ring_width(kit))
    outer = outer_edge(kit, (0.0, 0.0, 2.0, 2.0), width)
    lead = kit.snap(1.0 - outer[0])
    for ring_kind, net in (("p", "vss"), ("n", "vdd")):
        top.add_port(net)
        box = (kit.snap(x + lead), 0.0, kit.snap(x + lead + 2.0), 2.0)
        ring = guard_ring(kit, ring_kind, box, net, width=width, layout=layout, name=f"guard_ring_{ring_kind}_wide")
        ring_instance = top.place(ring, f"ring_{ring_kind}", {net: net})
        copy_pins(top, ring_instance, net, net)
        x = kit.snap(box[2] + (outer[2] - 2.0) + 1.0)
    return top


def build(kit_name):
    kit = load_kit(kit_name)
    cells = []
    if kit.name == "sky130":
        cells += [nmos_cell(kit), pmos_cell(kit)]
    cells += [sweep_cell(kit, kind) for kind in SWEEP[kit.name]]
    cells.append(wiring_cell(kit))
    return write_views(cells, OUT / kit.name), cells


def main():
    for kit_name in chosen_kits(__doc__):
        out, cells = build(kit_name)
        names = ", ".join(cell.name for cell in cells)
        print(f"wrote {names} to {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
