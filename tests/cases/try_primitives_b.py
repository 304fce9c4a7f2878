"""Build the MIM, resistor and switch-cap trial cells into build/try_b/<kit>/ for signoff."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from slicetile.cell import Cell, new_layout  # noqa: E402
from slicetile.kit import load_kit  # noqa: E402
from slicetile.primitives.guard_ring import guard_ring, outer_edge  # noqa: E402
from slicetile.primitives.mimcap import mimcap  # noqa: E402
from slicetile.primitives.polyres import polyres, res_high_length, res_xhigh_length  # noqa: E402
from slicetile.primitives.route import via  # noqa: E402
from slicetile.primitives.switch_cap import switch_cap  # noqa: E402
from trial_views import chosen_kits, write_views  # noqa: E402

OUT = ROOT / "build" / "try_b"
LIMITS = {"sky130": "signoff/cyclic_adc_sky130.limits.toml", "ihp-sg13g2": "signoff/cyclic_adc_sg13g2.limits.toml"}
RING_WIDTH = 0.33
TIE_LENGTH = 0.75
GAP = 3.0
RES_GAP = 1.0

# sweep sizes per kit
MIM_SIZES = {
    "sky130": [("min", None), ("1p", 1000), (30, 2), (2, 20), (50, None)],
    "ihp-sg13g2": [("min", None), ("1p", 1000), (40, 1.2), (1.145, 30), (50, None)],
}
RES_SIZES = {
    "sky130": [(None, "min"), (None, 2), (None, 5), (None, 20), (None, 50)],
    "ihp-sg13g2": [(0.5, "min"), (0.5, 50), (1.0, 10), (2.0, "min"), (3.0, 20)],
}
SWITCH_SIZES = {
    "sky130": [(0.42, 0.35, 20, False), (0.84, 0.35, 50, True), (2.0, 0.5, 300, True), (4.0, 0.35, 1000, False),
               (1.0, 1.0, 150, True)],
    "ihp-sg13g2": [(0.3, 0.13, 20, False), (0.6, 0.13, 50, True), (2.0, 0.5, 300, True), (4.0, 0.13, 1000, False),
                   (1.0, 1.0, 150, True)],
}


def copy_pins(top, instance, port, net):
    for layer, box in top.child_pin_boxes(instance, port):
        top.pin(net, layer, box)


def smallest_plate(kit):
    """The narrowest plate at min_side whose area also meets the kit's area rule."""
    side = kit.mim["min_side"]
    if "capm_min_area" not in kit.rules:
        return side, side
    return side, max(side, round(kit.snap_up(kit.rule("capm_min_area") / side), 6))


def resistors_in_ring(kit, name, sizes):
    """Resistors side by side in one p-tap ring, which ties their substrate terminal b to a met2 pin."""
    top = Cell(name, kit)
    bodies, x = [], 0.0
    for index, (width, length) in enumerate(sizes, start=1):
        if length == "min":
            length = kit.rule("res_min_length")
        body = polyres(kit, length, width=width, layout=top.layout)
        nets = {"r0": f"r0_{index}", "r1": f"r1_{index}", "b": "b"} if len(sizes) > 1 else {port: port for port in body.ports}
        bodies.append((body, nets, x))
        x = kit.snap(x + body.size_um()[0] + RES_GAP)
    for nets in [nets for _, nets, _ in bodies]:
        for port in ("r0", "r1"):
            top.add_port(nets[port])
    top.add_port("b")
    height = max(body.size_um()[1] for body, _, _ in bodies)
    for index, (body, nets, left) in enumerate(bodies, start=1):
        instance = top.place(body, f"r{index}", nets, x=left)
        for port in ("r0", "r1"):
            copy_pins(top, instance, port, nets[port])

    # keep the tap's implant clear of the resistors' own implants and blocks
    width = round(x - RES_GAP, 6)
    margin = kit.rule("res_diff_space")
    box = (-margin, -margin, round(width + margin, 6), round(height + margin, 6))
    ring = guard_ring(kit, "p", box, "b", width=RING_WIDTH, layout=top.layout)
    top.place(ring, "ring", {"b": "b"})
    outer = outer_edge(kit, box, RING_WIDTH)
    tie = via(kit, "met1", "met2", RING_WIDTH, TIE_LENGTH, net="b", layout=top.layout)
    y = kit.snap(height / 2 - TIE_LENGTH / 2)
    top.place(tie, "tie", {"b": "b"}, x=outer[0], y=y)
    top.pin("b", "met2", (outer[0], y, outer[0] + RING_WIDTH, y + TIE_LENGTH))
    return top


def resistor_20k(kit):
    if "res_xhigh" in kit.devices:
        return resistors_in_ring(kit, "try_res_20k", [(None, res_xhigh_length(kit, 20000))])
    return resistors_in_ring(kit, "try_res_20k", [(None, res_high_length(kit, 20000))])


def row_of(kit, name, children, ports):
    """Children placed left to right GAP apart, each port renamed with the child's index."""
    layout = children[0].layout
    top = Cell(name, kit, layout)
    x = 0.0
    for index, child in enumerate(children, start=1):
        for port in ports:
            if port in child.ports:
                top.add_port(f"{port}_{index}")
        nets = {port: f"{port}_{index}" for port in child.ports}
        bottom = child.bbox().bottom * kit.dbu
        instance = top.place(child, f"x{index}", nets, x=kit.snap(x - child.bbox().left * kit.dbu), y=kit.snap(-bottom))
        for port in child.ports:
            copy_pins(top, instance, port, nets[port])
        x = kit.snap(x + child.size_um()[0] + GAP)
    return top


def mim_sweep(kit):
    layout = new_layout(kit)
    caps = []
    for first, second in MIM_SIZES[kit.name]:
        if first == "min":
            w, l = smallest_plate(kit)
            caps.append(mimcap(kit, w=w, l=l, layout=layout))
        elif first == "1p":
            caps.append(mimcap(kit, capacitance=second, layout=layout))
        elif second is None:
            caps.append(mimcap(kit, capacitance=first, layout=layout))
        else:
            caps.append(mimcap(kit, w=first, l=second, layout=layout))
    return row_of(kit, "try_mim_sweep", caps, ("c0", "c1"))


def switch_sweep(kit):
    layout = new_layout(kit)
    cells = [switch_cap(kit, w, l, c, dummy=dummy, layout=layout) for w, l, c, dummy in SWITCH_SIZES[kit.name]]
    return row_of(kit, "try_switch_cap_sweep", cells, ("in", "top", "bot", "clk_n", "clk", "vdd"))


def build(kit_name):
    kit = load_kit(kit_name)
    switch_l = 0.35 if "pmos_lvt" in kit.devices else 0.13
    cells = [
        mimcap(kit, capacitance=200, name="try_mim_200f"),
        mimcap(kit, w=10, l=4, name="try_mim_10x4"),
        mim_sweep(kit),
        resistor_20k(kit),
        resistors_in_ring(kit, "try_res_sweep", RES_SIZES[kit.name]),
        switch_cap(kit, 1.0, switch_l, 100, dummy=True, name="try_switch_cap"),
        switch_sweep(kit),
    ]
    out = write_views(cells, OUT / kit.name)

    # scratch sign-off configuration of these cells alone
    names = ", ".join(f'"{cell.name}"' for cell in cells)
    folder = out.relative_to(ROOT)
    (out / "try_b.toml").write_text(
        f'include = "{LIMITS[kit.name]}"\nname = "try_b-{kit.name}"\n[library]\ncells = [{names}]\n'
        f'layout = "{folder}/{{cell}}.gds"\nschematic = "{folder}/{{cell}}.spice"\nlef = "{folder}/{{cell}}.lef"\n'
    )
    return cells


def main():
    for kit_name in chosen_kits(__doc__):
        for cell in build(kit_name):
            print(kit_name, cell.name, "%.3f x %.3f um" % cell.size_um())


if __name__ == "__main__":
    main()
