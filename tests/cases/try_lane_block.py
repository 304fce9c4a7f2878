"""Build the lane-block trial cell into build/try_lane/<kit>/, for a sign-off run of its DRC and LVS."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from slicetile.cell import new_layout  # noqa: E402
from slicetile.kit import load_kit  # noqa: E402
from slicetile.lane_block import lane_block  # noqa: E402
from trial_views import chosen_kits, write_views  # noqa: E402

OUT = ROOT / "build" / "try_lane"

# the bank's x_offset with two narrow fingers, whose last column is source, beside its bias diode,
# and a two-finger PMOS load with an untied source
PORTS = ["vdd", "vss", "x", "ibias", "tail"]
NMOS = [("bias_diode", "ibias", "ibias", "vss", "vss"), ("x_offset", "x", "ibias", "vss", "vss")]
PMOS = [("load", "x", "x", "tail", "vdd"), ("tail_source", "tail", "ibias", "vdd", "vdd")]
SIZES = {"bias_diode": ["nmos", 2, 1, 1], "x_offset": ["nmos", 1.85, 1, 2],
         "load": ["pmos", 2, 1, 2], "tail_source": ["pmos", 2, 1, 1]}


def build(kit_name):
    kit = load_kit(kit_name)
    cell = lane_block(kit, "try_lane_offset", PORTS, NMOS, PMOS, SIZES, layout=new_layout(kit))
    return write_views([cell], OUT / kit.name), cell


def main():
    for kit_name in chosen_kits(__doc__):
        out, cell = build(kit_name)
        width, height = cell.size_um()
        print(f"{kit_name} {cell.name} {width:.3f} x {height:.3f} um in {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
