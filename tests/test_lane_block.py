import klayout.db as db
import pytest

from slicetile.cell import new_layout
from slicetile.kit import RuleError, load_kit
from slicetile.lane_block import DEVICE_GAP, device_terminals, lane_block
from slicetile.lanes import Lanes
from slicetile.primitives.mos import mos

KIT = load_kit("sky130")
IHP = load_kit("ihp-sg13g2")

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


# connectivity of the wiring, li to met4

WIRING = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]


def pin_nets(cell):
    """The metal net under each port's pins; a port whose pins fall on two nets gets both."""
    layout, kit = cell.layout, cell.kit
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell.cell, []))
    layers = {role: extractor.make_layer(layout.layer(*kit.layer(role)), role) for role in WIRING}
    for role in WIRING:
        extractor.connect(layers[role])
    for lower, upper in zip(WIRING, WIRING[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    found = {}
    for port, pins in cell.pins.items():
        for pin in pins:
            net = extractor.probe_net(layers[pin.layer], pin.box.center())
            assert net is not None, f"pin {port} lies on no {pin.layer}"
            found.setdefault(port, set()).add(net.cluster_id)
    return found


def assert_ports_apart(cell):
    nets = pin_nets(cell)
    assert all(len(ids) == 1 for ids in nets.values()), nets
    shared = {}
    for port, (net,) in nets.items():
        shared.setdefault(net, []).append(port)
    assert all(len(ports) == 1 for ports in shared.values()), shared


def test_every_port_of_the_sky130_block_is_its_own_net():
    assert_ports_apart(block(bands=[["pull_up", "pull_down"], ["source", "hold_cap", "sink"]]))


def test_a_short_between_two_ports_is_seen():
    cell = block()
    (first,), (second,) = cell.pins["in"], cell.pins["out"]
    cell.rect("met4", *(value * KIT.dbu for value in (first.box.left, first.box.bottom, first.box.right, second.box.top)))
    with pytest.raises(AssertionError):
        assert_ports_apart(cell)


# ihp-sg13g2: the kit derives the N+ implant, so an NMOS cell's shapes start inside its outline

OFFSET_PORTS = ["vss", "x", "ibias"]
OFFSET_NMOS = [("bias_diode", "ibias", "ibias", "vss", "vss"), ("x_offset", "x", "ibias", "vss", "vss")]
OFFSET_SIZES = {"bias_diode": ["nmos", 2, 1, 1], "x_offset": ["nmos", 1.85, 1, 2]}


def offset_block(sizes=OFFSET_SIZES):
    return lane_block(IHP, "offset_pair", OFFSET_PORTS, OFFSET_NMOS, [], sizes, layout=new_layout(IHP))


@pytest.mark.parametrize("fingers, w", [(2, 1.85), (1, 3.7), (3, 1.2)])
def test_ihp_gate_line_keeps_off_the_source_columns(fingers, w):
    # two fingers end in a source column, where the gate stub once landed and tied ibias to vss
    assert_ports_apart(offset_block(OFFSET_SIZES | {"x_offset": ["nmos", w, 1, fingers]}))


def test_ihp_devices_keep_their_outlines_inside_the_ring_and_apart():
    cell = offset_block()
    (ring,) = [instance for instance in cell.instances if instance.cell.intent.guarded]
    box = db.Box(*[round(value / IHP.dbu) for value in ring.cell.intent.guarded[0]["box"]])
    devices = sorted((instance for instance in cell.instances if instance.name in OFFSET_SIZES),
                     key=lambda instance: instance.trans.disp.x)
    outlines = [instance.cell.outline.transformed(instance.trans) for instance in devices]
    for outline in outlines:
        assert outline.inside(box), (outline, box)
    for left, right in zip(outlines, outlines[1:]):
        assert right.left - left.right >= round(DEVICE_GAP / IHP.dbu)


def test_ihp_block_starts_at_the_origin():
    box = offset_block().bbox()
    assert (box.left, box.bottom) == (0, 0)


# a device drawn past its outline is refused rather than shorted

@pytest.mark.parametrize("right, passes", [(3.5, True), (3.495, False)])
def test_a_gate_stub_on_the_device_metal_fails(right, passes):
    # the 1.85/1 x 2 NMOS's last source column ends at 3.31 um, so M2.b (0.21 um) puts the stub's
    # left edge at 3.52 um, 0.02 um past the outline
    layout = new_layout(IHP)
    device = mos(IHP, "nmos", 1.85, 1, fingers=2, layout=layout)
    device.outline = db.Box(0, 0, round(right / IHP.dbu), device.outline.height())
    lanes = Lanes(device, 10.0)
    nets = {"d": "x", "g": "ibias", "s": "vss", "b": "vss"}
    if passes:
        device_terminals(IHP, device, nets, "vss", lanes)
    else:
        with pytest.raises(RuleError, match=r"g stub of .* under 0.21 um \(met1_space, M2.b"):
            device_terminals(IHP, device, nets, "vss", lanes)


def test_an_untied_source_stub_is_checked_too():
    layout = new_layout(IHP)
    device = mos(IHP, "nmos", 1.85, 1, fingers=2, layout=layout)
    # met1 left of the origin, where the untied source's stub rises
    device.rect("met1", -0.3, 0.0, -0.1, 2.0)
    lanes = Lanes(device, 10.0)
    with pytest.raises(RuleError, match="s stub of"):
        device_terminals(IHP, device, {"d": "x", "g": "ibias", "s": "tail", "b": "vss"}, "vss", lanes)
