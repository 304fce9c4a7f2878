import pytest

from slicetile.cell import Cell, new_layout
from slicetile.kit import Kit, KitError, RuleError, known_kits, load_kit
from slicetile.primitives.route import via

KIT = load_kit("sky130")


def four_port_cell(layout, name="stub"):
    cell = Cell(name, KIT, layout)
    for port in ("d", "g", "s", "b"):
        cell.add_port(port)
    cell.rect("met1", 0, 0, 1, 1)
    return cell


# loading

def test_unknown_kit_lists_the_known_ones():
    assert "sky130" in known_kits()
    with pytest.raises(KitError) as error:
        load_kit("nokit")
    message = str(error.value)
    assert "nokit" in message
    assert all(name in message for name in known_kits())


def test_sky130_loads():
    kit = load_kit("sky130")
    assert isinstance(kit, Kit)
    assert (kit.name, kit.grid, kit.dbu) == ("sky130", 0.005, 0.001)
    assert load_kit(kit) is kit


# lookups

def test_known_keys():
    assert KIT.rule("diff_width_mos") == 0.42
    assert KIT.layer("met1") == (68, 20)
    assert KIT.device("nmos") == "sky130_fd_pr__nfet_01v8"


def test_unknown_rule():
    with pytest.raises(KitError, match="no rule 'met9_width'"):
        KIT.rule("met9_width")


def test_unknown_layer():
    with pytest.raises(KitError, match="no layer 'met9'"):
        KIT.layer("met9")


def test_unknown_device_lists_the_known_ones():
    with pytest.raises(RuleError, match="unknown device 'bjt'") as error:
        KIT.device("bjt")
    assert all(kind in str(error.value) for kind in KIT.devices)


# grid

@pytest.mark.parametrize("value", [0.0, 0.42, 0.425, -0.005, 0.1 + 0.2, 1.15, 1000.005])
def test_on_grid_passes(value):
    assert KIT.on_grid(value)
    KIT.check_grid("x", value)


@pytest.mark.parametrize("value", [0.4225, 0.421, 0.424, -0.0025, 1000.0025, 0.001])
def test_off_grid_fails(value):
    assert not KIT.on_grid(value)
    with pytest.raises(RuleError, match=r"x = .* off the 0\.005 um grid"):
        KIT.check_grid("x", value)


def test_snap():
    assert KIT.snap(0.4224) == pytest.approx(0.42)
    assert KIT.snap_up(0.4201) == pytest.approx(0.425)
    assert KIT.snap_up(0.42) == pytest.approx(0.42)
    assert KIT.to_dbu(0.425) == 425


# cells

def test_shape_off_grid_fails():
    cell = Cell("shapes", KIT)
    with pytest.raises(RuleError, match="grid"):
        cell.rect("met1", 0, 0, 1.0025, 1)
    with pytest.raises(RuleError, match="empty"):
        cell.rect("met1", 0, 0, 0, 1)
    assert cell.bbox().empty()


def test_pin_must_be_on_a_routing_metal():
    cell = Cell("pins", KIT)
    with pytest.raises(RuleError, match="not a routing metal"):
        cell.pin("a", "poly", (0, 0, 1, 1))
    assert cell.ports == [] and cell.pins == {}


def test_place_checks_nets_and_grid():
    layout = new_layout(KIT)
    child = four_port_cell(layout)
    top = Cell("top", KIT, layout)
    with pytest.raises(RuleError, match="leaves ports b unconnected"):
        top.place(child, "m0", {"d": "x", "g": "y", "s": "z"})
    with pytest.raises(RuleError, match="has no ports q"):
        top.place(child, "m0", {"d": "x", "g": "y", "s": "z", "b": "z", "q": "w"})
    with pytest.raises(RuleError, match="grid"):
        top.place(child, "m0", {"d": "x", "g": "y", "s": "z", "b": "z"}, x=0.0025)
    assert top.instances == [] and top.cell.child_cells() == 0
    top.place(child, "m0", {"d": "x", "g": "y", "s": "z", "b": "z"}, x=0.005)
    assert top.cell.child_cells() == 1


def test_place_refuses_a_child_from_another_layout():
    layout = new_layout(KIT)
    top = Cell("top", KIT, layout)
    via(KIT, "met1", "met2", 1, 1, layout=layout)
    stranger = four_port_cell(new_layout(KIT), "stranger")
    with pytest.raises(RuleError):
        top.place(stranger, "m0", {"d": "x", "g": "y", "s": "z", "b": "z"})
    assert top.instances == [] and top.cell.child_cells() == 0
