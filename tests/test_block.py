import pytest

from slicetile.block import device_block
from slicetile.cell import new_layout
from slicetile.kit import RuleError, load_kit

KIT = load_kit("sky130")

PORTS = ["vdd", "vss", "in", "out"]
NMOS = [("pull_down", "out", "in", "vss", "vss"), ("hold_cap", "vss", "out", "vss", "vss")]
PMOS = [("pull_up", "out", "in", "vdd", "vdd")]
SIZES = {"pull_down": ["nmos", 1.0, 0.5, 1], "hold_cap": ["nmos", 2.0, 1.0, 2], "pull_up": ["pmos", 2.0, 0.5, 1]}


def block(**changes):
    options = {"ports": PORTS, "nmos": NMOS, "pmos": PMOS, "sizes": SIZES} | changes
    return device_block(KIT, "trial_block", options["ports"], options["nmos"], options["pmos"], options["sizes"],
                        max_width=options.get("max_width", 60.0))


def um(value):
    return round(value * KIT.dbu, 6)


# ports and pins

def test_every_port_is_a_met4_pin_on_the_left_edge():
    cell = block()
    assert cell.ports == PORTS
    for port in PORTS:
        (pin,) = cell.pins[port]
        assert pin.layer == "met4"
        assert pin.box.left == 0


def test_the_bounding_box_starts_at_the_origin():
    box = block().bbox()
    assert (box.left, box.bottom) == (0, 0)


def test_devices_carry_their_sizes_and_nets():
    cell = block()
    placed = {instance.name: instance for instance in cell.instances}
    for name, d, g, s, b in NMOS + PMOS:
        kind, w, l, fingers = SIZES[name]
        (device,) = placed[name].cell.devices
        assert device.model == KIT.device(kind)
        assert device.params == {"w": w, "l": l, "m": fingers}
        assert placed[name].nets == {"d": d, "g": g, "s": s, "b": b}


def test_a_mos_capacitor_keeps_d_and_s_on_one_net():
    cell = block()
    (capacitor,) = [instance for instance in cell.instances if instance.name == "hold_cap"]
    assert capacitor.nets["d"] == capacitor.nets["s"] == "vss"


# wrapping

def test_a_long_list_wraps_into_rows_and_bands():
    nmos = [(f"sink_{index}", f"out_{index}", "in", "vss", "vss") for index in range(12)]
    pmos = [(f"source_{index}", f"out_{index}", "in", "vdd", "vdd") for index in range(12)]
    sizes = {name: ["nmos", 1.0, 0.5, 1] for name, *_ in nmos} | {name: ["pmos", 2.0, 0.5, 1] for name, *_ in pmos}
    ports = ["vdd", "vss", "in"] + [f"out_{index}" for index in range(12)]
    wide = block(ports=ports, nmos=nmos, pmos=pmos, sizes=sizes, max_width=200.0)
    narrow = block(ports=ports, nmos=nmos, pmos=pmos, sizes=sizes, max_width=25.0)
    wide_width, wide_height = wide.size_um()
    narrow_width, narrow_height = narrow.size_um()
    assert narrow_width < wide_width
    assert narrow_height > wide_height
    rings = [instance.name for instance in narrow.instances if "ring" in instance.name]
    assert len(rings) > 2
    for port in ports:
        assert narrow.pins[port][0].box.left == 0


# refused lists

def test_an_unknown_kind_fails():
    with pytest.raises(RuleError, match="unknown kind 'nmos_hv'"):
        block(sizes=SIZES | {"pull_down": ["nmos_hv", 1.0, 0.5, 1]})


def test_a_pmos_kind_in_the_nmos_rows_fails():
    with pytest.raises(RuleError, match="pull_down of kind pmos cannot sit in the nmos rows"):
        block(sizes=SIZES | {"pull_down": ["pmos", 1.0, 0.5, 1]})


def test_a_port_that_no_device_uses_fails():
    with pytest.raises(RuleError, match="ports spare are used by no device"):
        block(ports=PORTS + ["spare"])


def test_a_device_without_a_size_fails_with_its_name():
    sizes = {name: size for name, size in SIZES.items() if name != "pull_up"}
    with pytest.raises(RuleError, match="device pull_up has no size"):
        block(sizes=sizes)


def test_two_body_nets_in_one_ring_fail():
    with pytest.raises(RuleError, match="p ring ties one body net"):
        block(nmos=NMOS + [("other", "out", "in", "vss", "in")], sizes=SIZES | {"other": ["nmos", 1.0, 0.5, 1]})


def test_a_refused_list_leaves_the_layout_empty():
    layout = new_layout(KIT)
    with pytest.raises(RuleError):
        device_block(KIT, "trial_block", PORTS + ["spare"], NMOS, PMOS, SIZES, layout=layout)
    assert layout.cells() == 0
