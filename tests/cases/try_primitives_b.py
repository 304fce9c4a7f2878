"""Build the MIM, resistor and switch-cap trial cells into build/try_b/ for signoff."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from trial import write_trial  # noqa: E402
from slicetile.cell import Cell  # noqa: E402
from slicetile.kit import load_kit  # noqa: E402
from slicetile.primitives.guard_ring import guard_ring, outer_edge  # noqa: E402
from slicetile.primitives.mimcap import mimcap  # noqa: E402
from slicetile.primitives.polyres import polyres, res_xhigh_length  # noqa: E402
from slicetile.primitives.route import via  # noqa: E402
from slicetile.primitives.switch_cap import switch_cap  # noqa: E402

OUT = ROOT / "build" / "try_b"
RING_WIDTH = 0.33



def resistor_in_ring(kit, ohms, name):
    """The resistor inside a p-tap ring, which ties its substrate terminal b to a met2 pin."""
    top = Cell(name, kit)
    body = polyres(kit, res_xhigh_length(kit, ohms), layout=top.layout)
    for port in body.ports:
        top.add_port(port)
    instance = top.place(body, "r", {port: port for port in body.ports})
    for port in ("r0", "r1"):
        for layer, box in top.child_pin_boxes(instance, port):
            top.pin(port, layer, box)

    # keep the tap poly.9 clear of the heads, which end 0.2 um inside urpm
    width, height = body.size_um()
    margin = kit.rule("res_diff_space")
    box = (-margin, -margin, round(width + margin, 6), round(height + margin, 6))
    ring = guard_ring(kit, "p", box, "b", width=RING_WIDTH, layout=top.layout)
    top.place(ring, "ring", {"b": "b"})
    outer = outer_edge(kit, box, RING_WIDTH)
    tie = via(kit, "met1", "met2", RING_WIDTH, 0.75, net="b", layout=top.layout)
    y = kit.snap(height / 2 - 0.375)
    top.place(tie, "tie", {"b": "b"}, x=outer[0], y=y)
    top.pin("b", "met2", (outer[0], y, outer[0] + RING_WIDTH, y + 0.75))
    return top


def build():
    kit = load_kit("sky130")
    cells = [
        mimcap(kit, capacitance=200, name="try_mim_200f"),
        mimcap(kit, w=10, l=4, name="try_mim_10x4"),
        resistor_in_ring(kit, 20000, "try_res_20k"),
        switch_cap(kit, 1.0, 0.35, 100, dummy=True, name="try_switch_cap"),
    ]
    write_trial(cells, "try_b")
    return cells


if __name__ == "__main__":
    for cell in build():
        print(cell.name, "%.3f x %.3f um" % cell.size_um())
