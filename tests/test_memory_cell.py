import re
import tomllib

import pytest

from designs.cyclic_adc import memory_cell as design
from slicetile.cell import Cell, new_layout
from slicetile.kit import RuleError, load_kit
from slicetile.primitives.mimcap import mim_capacitance
from slicetile.primitives.polyres import res_xhigh_length, res_xhigh_ohms
from slicetile.spice import netlist_text

KIT = load_kit("sky130")
SIZING_FILE = design.SIZING / "sky130.toml"


def instance(cell, name):
    (found,) = [item for item in cell.instances if item.name == name]
    return found


def sizing_file():
    with open(SIZING_FILE, "rb") as handle:
        return tomllib.load(handle)


def garbled_copy(folder, pattern, new):
    """The sizing file written to folder with the one line matching pattern replaced."""
    text, count = re.subn(pattern, new, SIZING_FILE.read_text(), flags=re.M)
    assert count == 1
    (folder / "sky130.toml").write_text(text)


# ports and devices

def test_ports_in_order(memory_cell_top):
    assert memory_cell_top.ports == design.PORTS
    assert len(set(design.PORTS)) == len(design.PORTS)


def test_every_port_has_a_met4_pin(memory_cell_top):
    for port in design.PORTS:
        count = design.PIN_ORDER.count(port)
        assert [pin.layer for pin in memory_cell_top.pins[port]] == ["met4"] * count, port


def test_devices_follow_the_sizing_file(memory_cell_top):
    devices = sizing_file()["devices"]
    terminals = {name: nets for name, *nets in design.NMOS_ROW + design.PMOS_ROW}
    assert set(terminals) == set(devices)
    for name, (kind, w, l, fingers) in devices.items():
        placed = instance(memory_cell_top, name)
        (device,) = placed.cell.devices
        assert device.model == KIT.device(kind), name
        assert device.params == {"w": w, "l": l, "m": fingers}, name
        assert [placed.nets[port] for port in ("d", "g", "s", "b")] == terminals[name], name


def test_netlist_holds_the_sized_transistors_one_capacitor_and_one_resistor(memory_cell_top):
    known = set(KIT.devices.values())
    lines = netlist_text(memory_cell_top).splitlines()
    models = sorted(word for line in lines if line.startswith("X") for word in line.split() if word in known)
    expected = [KIT.device(kind) for kind, *_ in sizing_file()["devices"].values()] + [KIT.device("mim"), KIT.device("res_xhigh")]
    assert models == sorted(expected)


def test_storage_capacitor(memory_cell_top):
    placed = instance(memory_cell_top, "cstore")
    (device,) = placed.cell.devices
    assert device.model == KIT.device("mim")
    capacitance = mim_capacitance(KIT, device.params["w"], device.params["l"])
    wanted = sizing_file()["storage"]["capacitance"]
    assert capacitance >= wanted
    assert capacitance == pytest.approx(wanted, rel=0.02)
    assert placed.nets == {"c0": "store", "c1": "vss"}


def test_series_resistor(memory_cell_top):
    placed = instance(memory_cell_top, "rstore")
    (device,) = placed.cell.devices
    ohms = sizing_file()["storage"]["series_resistance"]
    assert device.model == KIT.device("res_xhigh")
    assert device.params == {"l": res_xhigh_length(KIT, ohms)}
    assert res_xhigh_ohms(KIT, device.params["l"]) == pytest.approx(ohms, rel=0.01)
    assert design.series_resistor(KIT, design.load_sizing("sky130")) == (device.params["l"], res_xhigh_ohms(KIT, device.params["l"]))
    assert placed.nets == {"r0": "store", "r1": "g", "b": "vss"}
    text = netlist_text(memory_cell_top)
    assert f"Xres r0 r1 b {KIT.device('res_xhigh')} l={device.params['l']:g}" in text
    assert "Xrstore store g vss memory_cell_rstore" in text.splitlines()


def test_store_is_its_own_net(memory_cell_top):
    """Only the capacitor's top plate and the resistor touch store; the transistors see g."""
    touching = {name: set(item.nets.values()) for name, item in ((item.name, item) for item in memory_cell_top.instances)}
    assert {name for name, nets in touching.items() if "store" in nets} == {"cstore", "rstore", "store_up"}
    assert "g" not in touching["cstore"]
    assert instance(memory_cell_top, "transconductor").nets["g"] == "g"
    assert "store" not in design.PORTS


def test_schematic_sizes_match_the_file():
    devices = sizing_file()["devices"]
    sizes = design.schematic_sizes(design.load_sizing("sky130"))
    assert {name: list(size) for name, *size in sizes} == devices


def test_sizing_values():
    sizing, data = design.load_sizing("sky130"), sizing_file()
    assert sizing.capacitance == data["storage"]["capacitance"]
    assert sizing.resistance == data["storage"]["series_resistance"]
    assert sizing.vbus == data["vbus"]["volts"]
    assert sizing.currents == data["currents"]


# a bad sizing file

def test_missing_sizing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(design, "SIZING", tmp_path)
    with pytest.raises(RuleError, match=r"sky130\.toml is missing"):
        design.load_sizing("sky130")
    layout = new_layout(KIT)
    with pytest.raises(RuleError, match=r"sky130\.toml"):
        design.memory_cell(KIT, layout=layout)
    assert layout.cells() == 0


@pytest.mark.parametrize(
    "pattern, new",
    [
        (r"^capacitance = .*$", ""),
        (r"^volts = .*$", ""),
        (r"^\[currents\]$", ""),
        (r"^\[storage\]$", ""),
        (r"^transconductor = .*$", ""),
        (r"^(volts = [0-9.]+).*$", r"\1 V"),
        (r"^\[devices\]$", "[devices"),
        (r"^capacitance = .*$", 'capacitance = "large"'),
        (r"^series_resistance = .*$", ""),
        (r"^series_resistance = .*$", "series_resistance = -4000.0"),
    ],
    ids=["no capacitance", "no vbus", "no currents", "no storage table", "no transconductor",
         "unit after a number", "open table", "text for a number", "no series resistance", "negative resistance"],
)
def test_garbled_sizing_fails(monkeypatch, tmp_path, pattern, new):
    garbled_copy(tmp_path, pattern, new)
    monkeypatch.setattr(design, "SIZING", tmp_path)
    with pytest.raises(RuleError, match=r"memory cell sizing sky130\.toml"):
        design.load_sizing("sky130")
    with pytest.raises(RuleError, match=r"sky130\.toml"):
        design.memory_cell(KIT)


def test_short_device_entry_fails(monkeypatch, tmp_path):
    garbled_copy(tmp_path, r"^(transconductor = \[.*), *[0-9]+\]", r"\1]")
    monkeypatch.setattr(design, "SIZING", tmp_path)
    with pytest.raises(RuleError, match=r"sky130\.toml"):
        design.memory_cell(KIT)


# stubs and pins of the layout

def lanes_of_a_fresh_cell(monkeypatch):
    made = []
    original = design.Lanes.draw
    monkeypatch.setattr(design.Lanes, "draw", lambda self: made.append(self) or original(self))
    design.memory_cell(KIT, layout=new_layout(KIT))
    (lanes,) = made
    return lanes


@pytest.mark.parametrize("size", [(1.0, 0.15), (2.0, 0.5), (0.42, 1.3), (4.0, 0.5)])
@pytest.mark.parametrize("nets", [("g", "nc", "s"), ("g", "pcg", "pq"), ("pcg", "pcg", "vdd"), ("d", "g", "vss")])
def test_stubs_of_a_device_keep_their_space(size, nets):
    from slicetile.lane_block import device_terminals
    from slicetile.primitives.mos import mos

    device = mos(KIT, "nmos", *size, layout=new_layout(KIT))
    lanes = design.Lanes(Cell("probe", KIT), 0.0)
    lanes.keep_apart(["g"], design.STEPPING, design.STORAGE_SPACE)
    terminals = device_terminals(KIT, device, dict(zip("dgs", nets)), "vss", lanes)
    stubs = sorted(terminals.stubs(dict(zip("dgs", nets))))
    for (left, first), (right, second) in zip(stubs, stubs[1:]):
        assert right - left >= lanes.stub_pitch(first, second) - 1e-9


def test_storage_node_keeps_its_space_from_the_stepping_nets(monkeypatch):
    lanes = lanes_of_a_fresh_cell(monkeypatch)
    assert lanes.spacing("g", "s") == design.STORAGE_SPACE
    g_stubs = [stub.x for stub in lanes.stubs if stub.net == "g"]
    stepping = [stub.x for stub in lanes.stubs if stub.net in design.STEPPING]
    assert g_stubs and stepping
    assert min(abs(a - b) for a in g_stubs for b in stepping) >= design.STORAGE_SPACE + lanes.stub_width - 1e-9
    g_low, g_high = lanes.reach["g"]
    for net in design.STEPPING:
        low, high = lanes.reach[net]
        if low < g_high + design.STORAGE_SPACE and g_low < high + design.STORAGE_SPACE:
            assert abs(lanes.track_y(net) - lanes.track_y("g")) - lanes.width >= design.STORAGE_SPACE - 1e-9, net


def test_resistor_and_store_keep_their_space_from_the_stepping_nets(monkeypatch):
    made = []
    original = design.Lanes.draw
    monkeypatch.setattr(design.Lanes, "draw", lambda self: made.append(self) or original(self))
    top = design.memory_cell(KIT, layout=new_layout(KIT))
    (lanes,) = made
    assert lanes.spacing("store", "s") == design.STORAGE_SPACE
    stepping_right = max(lanes.reach[net][1] for net in design.STEPPING)
    placed = instance(top, "rstore")
    box = placed.cell.bbox().transformed(placed.trans)
    # the body runs down the middle of the urpm box, narrower than the ends
    body_left = (box.left + box.width() / 2) * KIT.dbu - KIT.rule("prec_res_width") / 2
    ends = [box for port in ("r0", "r1") for _, box in top.child_pin_boxes(placed, port)]
    assert min(box.left for box in ends) * KIT.dbu >= stepping_right + design.STORAGE_SPACE - 1e-9
    assert body_left >= stepping_right + design.STORAGE_SPACE - 1e-9
    assert instance(top, "store_up").trans.disp.x * KIT.dbu >= stepping_right + design.STORAGE_SPACE - 1e-9


def test_cell_starts_at_the_origin(memory_cell_top):
    box = memory_cell_top.bbox()
    assert (box.left, box.bottom) == (0, 0)


def test_pins_touch_the_left_edge_at_distinct_heights(memory_cell_top):
    boxes = [pin.box for port in design.PORTS for pin in memory_cell_top.pins[port]]
    assert all(box.left == 0 for box in boxes)
    assert all(min(box.width(), box.height()) * KIT.dbu >= 0.4 - 1e-9 for box in boxes)
    ordered = sorted(boxes, key=lambda box: box.bottom)
    assert all(lower.top < upper.bottom for lower, upper in zip(ordered, ordered[1:]))


def test_pins_go_up_the_edge_in_pin_order(memory_cell_top):
    pins = sorted((pin.box.bottom, port) for port in design.PORTS for pin in memory_cell_top.pins[port])
    assert [port for _, port in pins] == design.PIN_ORDER
    assert sorted(set(design.PIN_ORDER)) == sorted(design.PORTS)


def test_a_supply_pin_parts_the_switch_lines_from_the_analog_lines():
    switching = {"f_n", "b_n", "h_n", "c_n"}
    analog = {"bus", "hold", "cmp", "ap", "an", "nc", "bp"}
    apart = [{"ap", "an"}, {"an", "nc"}]
    for lower, upper in zip(design.PIN_ORDER, design.PIN_ORDER[1:]):
        pair = {lower, upper}
        assert not (pair & switching and pair & analog), pair
        assert pair not in apart, pair


def test_signal_nets_keep_their_space_from_the_storage_node(monkeypatch):
    lanes = lanes_of_a_fresh_cell(monkeypatch)
    for net in design.SIGNAL:
        assert lanes.spacing("g", net) == design.SIGNAL_SPACE
    for net in design.SWITCHING:
        assert lanes.spacing("g", net) == design.STORAGE_SPACE
    g_stubs = [stub.x for stub in lanes.stubs if stub.net == "g"]
    signal = [stub.x for stub in lanes.stubs if stub.net in design.SIGNAL]
    assert min(abs(a - b) for a in g_stubs for b in signal) >= design.SIGNAL_SPACE + lanes.stub_width - 1e-9
    g_low, g_high = lanes.reach["g"]
    for net in design.SIGNAL:
        low, high = lanes.reach[net]
        if low < g_high + design.SIGNAL_SPACE and g_low < high + design.SIGNAL_SPACE:
            assert abs(lanes.track_y(net) - lanes.track_y("g")) - lanes.width >= design.SIGNAL_SPACE - 1e-9, net


def test_a_vss_track_covers_the_storage_node_track(monkeypatch):
    lanes = lanes_of_a_fresh_cell(monkeypatch)
    assert lanes.tracks["vss"] == lanes.tracks["g"] + 1
    g_low, g_high = lanes.reach["g"]
    assert lanes.reach["vss"][0] <= g_low


def test_every_switch_of_the_freeze_is_on_f_n():
    rows = {name: (d, g, s) for name, d, g, s, b in design.PMOS_ROW}
    assert {name for name, (d, g, s) in rows.items() if g == "f_n"} == {"cascode_off", "dump_switch", "sink_off"}
    assert set(rows["cascode_off"][::2]) == {"pcg", "pq"}
    assert set(rows["dump_switch"][::2]) == {"pq", "hold"}
    assert set(rows["sink_off"][::2]) == {"s", "hold"}
    assert all("g" not in (d, s) for d, gate, s in rows.values() if gate in {"f_n", "b_n", "h_n", "c_n"})
