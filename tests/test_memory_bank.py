import re
import tomllib

import pytest

from designs.cyclic_adc import memory_bank as design
from slicetile.kit import RuleError, load_kit
from slicetile.spice import netlist_text

KIT = load_kit("sky130")
SIZING_FILE = design.SIZING / "sky130.toml"


@pytest.fixture(scope="module")
def bank():
    return design.memory_bank("sky130")


def bank_sizing():
    with open(SIZING_FILE, "rb") as handle:
        return tomllib.load(handle)["bank"]


def child(cell, name):
    (found,) = [instance for instance in cell.instances if instance.name == name]
    return found


# ports and pins

def test_ports_in_order(bank):
    assert bank.ports == design.PORTS
    assert len(set(design.PORTS)) == len(design.PORTS)


def test_every_port_is_a_met4_pin_on_the_bank_edge(bank):
    box = bank.bbox()
    for port in design.PORTS:
        pins = bank.pins[port]
        assert pins, port
        assert all(pin.layer == "met4" for pin in pins), port
        assert any(pin.box.left == box.left or pin.box.bottom == box.bottom or pin.box.top == box.top for pin in pins), port


def test_controls_leave_on_the_left_and_the_rest_at_their_columns_ends(bank):
    box = bank.bbox()
    for port in design.PORTS:
        (pin,) = bank.pins[port]
        if port.startswith(("freeze", "to_")):
            assert pin.box.left == box.left, port
        elif port in design.TOP_PINS:
            assert pin.box.top == box.top, port
        else:
            assert pin.box.bottom == box.bottom, port


# subcells

def test_cells_take_the_nets_of_cell_nets(bank):
    for index in (1, 2, 3, 4):
        placed = child(bank, f"cell_{index}")
        assert placed.cell.name == "memory_cell"
        assert placed.nets == design.CELL_NETS[index]


def test_stage_and_drivers_are_placed(bank):
    assert child(bank, "stage").nets == {port: port for port in design.STAGE_PORTS}
    assert child(bank, "drivers").nets == {port: port for port in design.DRIVER_PORTS}
    assert child(bank, "hold_cap").nets == {"vss": "vss", "hold": "hold"}


def test_every_stage_device_is_drawn_once(bank):
    drawn = [instance.name for block in ("stage", "hold_cap") for instance in child(bank, block).cell.instances
             if instance.cell.devices]
    assert sorted(drawn) == sorted(entry[0] for entry in design.STAGE_NMOS + design.STAGE_PMOS)


def test_the_hold_capacitor_lies_under_the_spine(bank):
    cap = child(bank, "hold_cap")
    box = cap.cell.bbox().transformed(cap.trans)
    left_cells = [child(bank, f"cell_{index}").cell.bbox().transformed(child(bank, f"cell_{index}").trans) for index in (1, 3)]
    right_cells = [child(bank, f"cell_{index}").cell.bbox().transformed(child(bank, f"cell_{index}").trans) for index in (2, 4)]
    assert all(cell.right < box.left for cell in left_cells)
    assert all(box.right < cell.left for cell in right_cells)


def test_subcells_do_not_overlap(bank):
    boxes = [instance.cell.bbox().transformed(instance.trans) for instance in bank.instances if instance.cell.devices or instance.cell.instances]
    boxes = [box for box in boxes if box.width() > 10_000]
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            assert not first.overlaps(second)


def test_left_cells_are_mirrored_against_the_spine(bank):
    for index in (1, 3):
        assert child(bank, f"cell_{index}").trans.is_mirror()
    for index in (2, 4):
        assert not child(bank, f"cell_{index}").trans.is_mirror()
    cells = [child(bank, f"cell_{index}").cell.bbox().transformed(child(bank, f"cell_{index}").trans) for index in (1, 2, 3, 4)]
    assert cells[0].bottom == cells[1].bottom and cells[2].bottom == cells[3].bottom
    assert cells[0].right < cells[1].left


def test_area_does_not_grow_past_7000_um2(bank):
    # the plan's budget is 2,400 um2; this bound only catches a layout that grows by accident
    width, height = bank.size_um()
    assert width * height < 7_000


# spine

def all_spans():
    spans = {}
    for nets in design.SPINE:
        for net in nets:
            if net[-1] in "12" or net == "cmp_a":
                spans[net] = (0.0, 20.0)
            elif net[-1] in "34" or net == "cmp_b":
                spans[net] = (30.0, 50.0)
            else:
                spans[net] = (0.0, 50.0)
    return spans


def test_every_net_of_the_bank_has_a_spine_column():
    columns, count = design._columns(all_spans())
    nets = {net for nets in design.CELL_NETS.values() for net in nets.values()} | set(design.STAGE_PORTS)
    assert nets <= set(columns)
    assert count == len(design.SPINE)


def test_a_supply_column_sits_between_ap_and_an():
    columns, _ = design._columns(all_spans())
    low, high = sorted((columns["ap"], columns["an"]))
    between = {net for net, index in columns.items() if low < index < high}
    assert between and between <= {"vdd", "vss"}


def test_the_bus_column_has_no_switching_neighbour():
    columns, _ = design._columns(all_spans())
    neighbours = {net for net, index in columns.items() if abs(index - columns["bus"]) == 1}
    assert neighbours
    assert not any(net[:3] in ("f_n", "b_n", "h_n", "c_n") for net in neighbours)
    assert not neighbours & {"ap", "an"}


def test_gate_lines_sit_at_the_edge_on_their_cells_side():
    columns, _ = design._columns(all_spans())
    analog = [columns[net] for net in ("vdd", "vss", "bus", "hold", "ap", "an", "bp", "nc")]
    for cell in (1, 2, 3, 4):
        for line in ("f_n", "b_n", "h_n", "c_n"):
            index = columns[f"{line}_{cell}"]
            assert index < min(analog) if cell in (1, 3) else index > max(analog)
    assert columns["b_n_1"] == 0 and columns["b_n_2"] == len(design.SPINE) - 1


def test_nets_whose_spans_meet_cannot_share_a_column():
    spans = all_spans()
    spans["b_n_3"] = (10.0, 50.0)
    with pytest.raises(RuleError, match="cannot share a spine column"):
        design._columns(spans)


def test_drivers_invert_each_control_line():
    assert len(design.DRIVERS) == 16
    for name, control, line in design.DRIVERS:
        assert (f"{name}_n", line, control, "vss", "vss") in design.DRIVER_NMOS
        assert (f"{name}_p", line, control, "vdd", "vdd") in design.DRIVER_PMOS


def test_netlist_holds_four_memory_cells(bank):
    lines = netlist_text(bank).splitlines()
    start = lines.index(f".subckt memory_bank {' '.join(design.PORTS)}")
    body = lines[start + 1:lines.index(".ends memory_bank")]
    cells = [line for line in body if line.split()[-1] == "memory_cell"]
    assert [line.split()[0] for line in cells] == ["Xcell_1", "Xcell_2", "Xcell_3", "Xcell_4"]
    assert any(line.startswith(".subckt memory_cell ") for line in lines)


def test_schematic_is_the_bank_netlist():
    assert ".subckt memory_bank " in design.schematic("sky130")


# a bad sizing file

def test_a_missing_size_fails_with_its_name(monkeypatch, tmp_path):
    text, count = re.subn(r"^hold_push = .*$", "", SIZING_FILE.read_text(), flags=re.M)
    assert count == 1
    (tmp_path / "sky130.toml").write_text(text)
    monkeypatch.setattr(design, "SIZING", tmp_path)
    with pytest.raises(RuleError, match=r"memory bank sizing sky130\.toml lacks hold_push"):
        design.memory_bank("sky130")


def test_missing_driver_sizes_fail(monkeypatch, tmp_path):
    text, count = re.subn(r"^\[bank\.drivers\]$", "[bank.spare]", SIZING_FILE.read_text(), flags=re.M)
    assert count == 1
    (tmp_path / "sky130.toml").write_text(text)
    monkeypatch.setattr(design, "SIZING", tmp_path)
    with pytest.raises(RuleError, match=r"lacks drivers\.nmos, drivers\.pmos"):
        design.load_sizing("sky130")


def test_a_larger_device_needs_only_the_sizing_file(monkeypatch, tmp_path):
    text, count = re.subn(r"^input_cg = .*$", 'input_cg = ["pmos_lvt", 8.0, 0.35, 8]', SIZING_FILE.read_text(), flags=re.M)
    assert count == 1
    (tmp_path / "sky130.toml").write_text(text)
    monkeypatch.setattr(design, "SIZING", tmp_path)
    bank = design.memory_bank("sky130")
    (device,) = child(child(bank, "stage").cell, "input_cg").cell.devices
    assert device.params == {"w": 8.0, "l": 0.35, "m": 8}


def test_a_wider_hold_capacitor_widens_the_spine(monkeypatch, tmp_path):
    text, count = re.subn(r"^hold_cap = .*$", 'hold_cap = ["nmos", 16.0, 4.0, 4]', SIZING_FILE.read_text(), flags=re.M)
    assert count == 1
    (tmp_path / "sky130.toml").write_text(text)
    monkeypatch.setattr(design, "SIZING", tmp_path)
    bank = design.memory_bank("sky130")
    test_the_hold_capacitor_lies_under_the_spine(bank)
    (device,) = child(child(bank, "hold_cap").cell, "hold_cap").cell.devices
    assert device.params == {"w": 16.0, "l": 4.0, "m": 4}


# ihp-sg13g2

IHP = load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def ihp_bank():
    return design.memory_bank("ihp-sg13g2")


def test_column_pitch_is_the_column_and_the_kits_met3_space():
    assert design.column_pitch(KIT) == pytest.approx(0.7)
    # ihp-sg13g2 M4.e: beside met3 wider than 0.39 um the space is 0.24 um, so the columns are 0.39 um
    assert design.column_width(IHP) == pytest.approx(0.39)
    assert design.column_pitch(IHP) == pytest.approx(0.6)


@pytest.mark.parametrize("width, narrowed", [(0.38, 0.38), (0.39, 0.39), (0.395, 0.39)])
def test_a_column_past_the_wide_metal_width_is_narrowed(monkeypatch, width, narrowed):
    monkeypatch.setattr(design, "COLUMN_W", width)
    assert design.column_width(IHP) == pytest.approx(narrowed)
    assert design.column_width(KIT) == pytest.approx(width)


def test_ihp_bank_keeps_the_space_beside_wide_metal(tmp_path):
    from slicetile.cli import build
    from slicetile.widespace import findings

    (gds,) = [path for path in build("ihp-sg13g2", ["memory_bank"], tmp_path) if path.suffix == ".gds"]
    assert findings(gds) == []


def test_a_kit_without_a_stack_space_fails():
    other = load_kit("ihp-sg13g2")
    other.name = "nokit"
    with pytest.raises(RuleError, match="nokit"):
        design.stack_space(other)


def test_ihp_bank_has_every_port_on_met4(ihp_bank):
    assert ihp_bank.ports == design.PORTS
    for port in design.PORTS:
        assert ihp_bank.pins[port] and all(pin.layer == "met4" for pin in ihp_bank.pins[port]), port


def test_ihp_stage_takes_the_ihp_sizing(ihp_bank):
    text = netlist_text(ihp_bank)
    assert "sg13_lv_nmos" in text and "sky130" not in text
    assert len(re.findall(r"^Xcell_\d ", text, re.M)) == 4


def test_hold_capacitor_lies_inside_its_ring_by_its_outline():
    # on ihp-sg13g2 a device's outline is wider than its shapes, by the implant margin the kit derives,
    # so the turned device's pins must lie inside the ring's box (0, 0, outline height, outline width)
    capacitor = design.hold_capacitor(IHP, design.load_sizing("ihp-sg13g2"))
    (instance,) = [child for child in capacitor.instances if child.name == design.HOLD_CAP]
    outline = instance.cell.outline
    for terminal in ("d", "g", "s"):
        for _, box in capacitor.child_pin_boxes(instance, terminal):
            assert box.left >= 0 and box.right <= outline.height(), terminal
            assert box.bottom >= 0 and box.top <= outline.width(), terminal


# the planted fault on ihp-sg13g2

def test_ihp_fault_cuts_the_storage_capacitor_to_an_eighth(tmp_path):
    import importlib.util
    import shutil
    import subprocess
    from pathlib import Path

    from slicetile.primitives.mimcap import mim_capacitance

    root = Path(__file__).resolve().parents[1]
    patch = root / "tests" / "faults" / "storage_capacitor_ihp.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    target = tmp_path / "designs" / "cyclic_adc" / "memory_cell.py"
    target.parent.mkdir(parents=True)
    shutil.copy(root / "designs" / "cyclic_adc" / "memory_cell.py", target)
    shutil.copytree(root / "designs" / "cyclic_adc" / "sizing", target.parent / "sizing")
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("faulty_memory_cell_ihp", target)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    def capacitance(kit_name, build):
        kit = load_kit(kit_name)
        (line,) = [line for line in netlist_text(build(kit_name)).splitlines() if kit.device("mim") in line.split()]
        sizes = dict(word.split("=") for word in line.split() if "=" in word)
        return mim_capacitance(kit, *(float(sizes[key].rstrip("u")) for key in ("w", "l")))

    from designs.cyclic_adc.memory_cell import memory_cell
    wanted = capacitance("ihp-sg13g2", memory_cell)
    assert wanted / 8 * 0.98 <= capacitance("ihp-sg13g2", module.memory_cell) <= wanted / 8 * 1.02
    # sky130 keeps its capacitor
    assert capacitance("sky130", module.memory_cell) == pytest.approx(capacitance("sky130", memory_cell))
