"""Build the MOS, guard ring and via stack trial cells into build/try_a/ for signoff."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from trial import write_trial  # noqa: E402
from slicetile.cell import Cell, new_layout  # noqa: E402
from slicetile.kit import load_kit  # noqa: E402
from slicetile.primitives.guard_ring import guard_ring, outer_edge  # noqa: E402
from slicetile.primitives.mos import PIN_LENGTH, mos  # noqa: E402
from slicetile.primitives.route import route, strap, via  # noqa: E402

OUT = ROOT / "build" / "try_a"
GAP = 0.6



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


def pair_in_ring(kit, name, devices, ring_kind, ring_net, ports):
    """Two devices side by side in one guard ring; devices are (parameters, nets) pairs."""
    layout = new_layout(kit)
    top = Cell(name, kit, layout)
    for port in ports:
        top.add_port(port)

    placed, x, height = [], 0.0, 0.0
    for index, (parameters, nets) in enumerate(devices):
        device = mos(kit, layout=layout, **parameters)
        placed.append(top.place(device, f"m{index + 1}", nets, x, 0.0))
        width, tall = device.size_um()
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
    top, placed, box = pair_in_ring(kit, "try_a_nmos", devices, "p", "vss", ["d1", "g1", "d2", "g2", "s", "vss"])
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
    top, placed, box = pair_in_ring(kit, "try_a_pmos", devices, "n", "vdd", ["d1", "s1", "d2", "s2", "g", "vdd"])
    layout = top.layout

    # shared gate on met3, over the top of both devices
    landing = via(kit, "met2", "met3", PIN_LENGTH, 0.33, layout=layout)
    start = drop_via(top, landing, placed[0], "g", "g", "v1")
    stop = drop_via(top, landing, placed[1], "g", "g", "v2")
    over = kit.snap(box[3] - 0.6)
    points = [start, (start[0], over), (stop[0], over), stop]
    top.place(route(kit, "met3", 0.33, points, layout=layout), "r1", {"n": "g"})
    return top


def main():
    kit = load_kit("sky130")
    cells = [nmos_cell(kit), pmos_cell(kit)]
    write_trial(cells, "try_a")
    names = ", ".join(cell.name for cell in cells)
    print(f"wrote {names} to {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
