"""Every primitive writes GDS, SPICE and LEF on its own."""

import gdstk
import pytest

from slicetile.gds import write_gds
from slicetile.lef import write_lef
from slicetile.primitives.guard_ring import guard_ring
from slicetile.primitives.mimcap import mimcap
from slicetile.primitives.mos import mos
from slicetile.primitives.polyres import polyres
from slicetile.primitives.route import route, strap, via
from slicetile.primitives.switch_cap import switch_cap
from slicetile.spice import write_spice

PRIMITIVES = {
    "mos": lambda: mos("sky130", "pmos_lvt", 1.0, 0.35, fingers=2),
    "mimcap": lambda: mimcap("sky130", capacitance=100.0),
    "guard_ring": lambda: guard_ring("sky130", "p", (0.0, 0.0, 2.0, 2.0), "vss"),
    "switch_cap": lambda: switch_cap("sky130", 1.0, 0.35, 50.0, dummy=True),
    "polyres": lambda: polyres("sky130", 2.0),
    "via": lambda: via("sky130", "met1", "met4", 0.6, 0.6),
    "strap": lambda: strap("sky130", "met2", 0.3, 4.0),
    "route": lambda: route("sky130", "met3", 0.4, [(0.0, 0.0), (3.0, 0.0), (3.0, 2.0)]),
}


@pytest.mark.parametrize("name", sorted(PRIMITIVES))
def test_primitive_writes_its_views(name, tmp_path):
    cell = PRIMITIVES[name]()
    gds = write_gds(cell, tmp_path / f"{name}.gds")
    lef = write_lef(cell, tmp_path / f"{name}.lef").read_text()
    write_spice(cell, tmp_path / f"{name}.spice")

    library = gdstk.read_gds(str(gds))
    assert cell.name in [top.name for top in library.top_level()]
    assert f"MACRO {cell.name}" in lef
    for port in cell.ports:
        if port in cell.body_ports and port not in cell.pins:
            assert f"PIN {port}\n" not in lef
        else:
            assert f"PIN {port}\n" in lef


def test_a_pinless_port_that_is_no_body_fails_the_lef(tmp_path):
    cell = mos("sky130", "nmos", 1.0, 1.0)
    cell.body_ports.clear()
    with pytest.raises(ValueError, match="port b .* has no pin"):
        write_lef(cell, tmp_path / "bad.lef")
