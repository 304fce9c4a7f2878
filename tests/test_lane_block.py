import pytest

from slicetile.cell import new_layout
from slicetile.kit import RuleError, load_kit
from slicetile.lane_block import lane_block

KIT = load_kit("sky130")

PORTS = ["vdd", "vss", "in", "out", "hold"]
NMOS = [("pull_down", "out", "in", "vss", "vss"), ("hold_cap", "vss", "hold", "vss", "vss"), ("sink", "hold", "in", "vss", "vss")]
PMOS = [("pull_up", "out", "in", "vdd", "vdd"), ("source", "hold", "out", "vdd", "vdd")]
SIZES = {"pull_down": ["nmos", 1.0, 0.5, 1], "hold_cap": ["nmos", 2.0, 1.0, 2], "sink": ["nmos", 1.0, 1.0, 1],
         "pull_up": ["pmos", 2.0, 0.5, 1], "source": ["pmos_lvt", 2.0, 0.35, 2]}


def block(**changes):
    options = {"ports": PORTS, "nmos": NMOS, "pmos": PMOS, "sizes": SIZES} | changes
    return lane_block(KIT, "trial_lanes", options["ports"], options["nmos"], options["pmos"], options["sizes"],
                      layout=new_layout(KIT), bands=options.get("bands"), right_pins=options.get("right_pins", ()))


def rings(cell):
    return [instance for instance in cell.instances if instance.cell.intent.guarded]


def test_every_port_is_a_met4_pin_on_its_edge():
    cell = block(right_pins=["out"])
    box = cell.bbox()
    assert cell.ports == PORTS
    for port in PORTS:
        (pin,) = cell.pins[port]
        assert pin.layer == "met4"
        if port == "out":
            assert pin.box.right == box.right
        else:
            assert pin.box.left == box.left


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


def test_one_band_has_an_n_ring_and_a_p_ring():
    kinds = sorted(instance.cell.intent.guarded[0]["kind"] for instance in rings(block()))
    assert kinds == ["n", "p"]


def test_each_ring_holds_its_devices():
    cell = block(bands=[["pull_up", "pull_down"], ["source", "hold_cap", "sink"]])
    boxes = {}
    for instance in rings(cell):
        (record,) = instance.cell.intent.guarded
        boxes.setdefault(record["net"], []).append([round(value / KIT.dbu) for value in record["box"]])
    assert len(boxes["vdd"]) == 2 and len(boxes["vss"]) == 2
    for name, *_ in NMOS + PMOS:
        (instance,) = [item for item in cell.instances if item.name == name]
        body = instance.cell.bbox().transformed(instance.trans)
        net = "vss" if any(entry[0] == name for entry in NMOS) else "vdd"
        assert any(x1 <= body.left and body.right <= x2 and y1 <= body.bottom and body.top <= y2
                   for x1, y1, x2, y2 in boxes[net]), name


def test_bands_stack_upwards():
    one = block().size_um()
    two = block(bands=[["pull_up", "pull_down"], ["source", "hold_cap", "sink"]]).size_um()
    assert two[1] > one[1] and two[0] < one[0]


def test_bands_must_hold_every_device_once():
    with pytest.raises(RuleError, match="every device once"):
        block(bands=[["pull_up", "pull_down"], ["source", "hold_cap"]])


def test_a_port_that_no_device_uses_fails():
    with pytest.raises(RuleError, match="used by no device"):
        block(ports=PORTS + ["spare"])


# refused lists

def test_an_unknown_kind_fails():
    with pytest.raises(RuleError, match="unknown kind 'nmos_hv'"):
        block(sizes=SIZES | {"pull_down": ["nmos_hv", 1.0, 0.5, 1]})


def test_a_pmos_kind_in_the_nmos_rows_fails():
    with pytest.raises(RuleError, match="pull_down of kind pmos cannot sit in the nmos rows"):
        block(sizes=SIZES | {"pull_down": ["pmos", 1.0, 0.5, 1]})


def test_a_device_without_a_size_fails_with_its_name():
    sizes = {name: size for name, size in SIZES.items() if name != "pull_up"}
    with pytest.raises(RuleError, match="device pull_up has no size"):
        block(sizes=sizes)


def test_two_body_nets_in_one_ring_fail():
    with pytest.raises(RuleError, match="p ring ties one body net"):
        block(nmos=NMOS + [("other", "out", "in", "vss", "in")], sizes=SIZES | {"other": ["nmos", 1.0, 0.5, 1]})
