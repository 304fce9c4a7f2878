import re
import tomllib

import pytest

from designs.cyclic_adc import memory_cell as design
from slicetile.cell import new_layout
from slicetile.kit import RuleError, load_kit
from slicetile.primitives.mimcap import mim_capacitance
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
        assert [pin.layer for pin in memory_cell_top.pins[port]] == ["met4"], port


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


def test_netlist_holds_the_sized_transistors_and_one_capacitor(memory_cell_top):
    known = set(KIT.devices.values())
    lines = netlist_text(memory_cell_top).splitlines()
    models = sorted(word for line in lines if line.startswith("X") for word in line.split() if word in known)
    expected = [KIT.device(kind) for kind, *_ in sizing_file()["devices"].values()] + [KIT.device("mim")]
    assert models == sorted(expected)


def test_storage_capacitor(memory_cell_top):
    placed = instance(memory_cell_top, "cstore")
    (device,) = placed.cell.devices
    assert device.model == KIT.device("mim")
    capacitance = mim_capacitance(KIT, device.params["w"], device.params["l"])
    wanted = sizing_file()["storage"]["capacitance"]
    assert capacitance >= wanted
    assert capacitance == pytest.approx(wanted, rel=0.02)
    assert placed.nets == {"c0": "g", "c1": "vss"}


def test_schematic_sizes_match_the_file():
    devices = sizing_file()["devices"]
    sizes = design.schematic_sizes(design.load_sizing("sky130"))
    assert {name: list(size) for name, *size in sizes} == devices


def test_sizing_values():
    sizing, data = design.load_sizing("sky130"), sizing_file()
    assert sizing.capacitance == data["storage"]["capacitance"]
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
    ],
    ids=["no capacitance", "no vbus", "no currents", "no storage table", "no transconductor",
         "unit after a number", "open table", "text for a number"],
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


# pads and stubs of a device in the row

@pytest.mark.parametrize("size", [(1.0, 0.15), (2.0, 0.5), (0.42, 1.3), (4.0, 0.5)])
@pytest.mark.parametrize("space", [design.STUB_SPACE, design.STORAGE_SPACE])
def test_d_stub_keeps_its_space_from_the_s_and_g_stubs(size, space):
    from slicetile.primitives.mos import mos

    device = mos(KIT, "nmos", *size, layout=new_layout(KIT))
    pad_x, lead, extra = design._d_pad_x(KIT, device, space)
    half = design.PAD_W / 2
    s_stub = -0.15 - half - lead
    d_stub = pad_x + half
    g_stub = device.size_um()[0] + 0.15 + extra + half
    assert d_stub - s_stub >= space - 1e-9
    assert g_stub - d_stub >= space - 1e-9
    dx1, _, dx2, _ = (value * KIT.dbu for value in design._box(device.pins["d"][0].box))
    assert dx1 - 1e-9 <= pad_x and pad_x + design.PAD_W <= dx2 + 1e-9


def test_only_the_storage_node_gets_the_wide_space():
    assert design._space("g") == design.STORAGE_SPACE > design.STUB_SPACE
    assert design._space("s") == design._space("d") == design.STUB_SPACE


def test_every_switch_of_the_freeze_is_on_f_n():
    rows = {name: (d, g, s) for name, d, g, s, b in design.PMOS_ROW}
    assert {name for name, (d, g, s) in rows.items() if g == "f_n"} == {"cascode_off", "dump_switch", "sink_off"}
    assert set(rows["cascode_off"][::2]) == {"pcg", "pq"}
    assert set(rows["dump_switch"][::2]) == {"pq", "hold"}
    assert set(rows["sink_off"][::2]) == {"s", "hold"}
    assert all("g" not in (d, s) for d, gate, s in rows.values() if gate in {"f_n", "b_n", "h_n", "c_n"})
