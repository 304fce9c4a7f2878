import os
import shutil
import subprocess
from pathlib import Path

import pytest

from slicetile.gds import write_gds
from slicetile.kit import KitError, RuleError, load_kit
from slicetile.primitives.mimcap import mim_capacitance, mimcap
from slicetile.spice import netlist_text

KIT = load_kit("sky130")


def um(cell, box):
    return [value * cell.kit.dbu for value in (box.left, box.bottom, box.right, box.top)]


def layer_boxes(cell, layer):
    return [um(cell, shape.box) for shape in cell.cell.shapes(cell.layer_index(layer)).each()]


# limits on a side

@pytest.mark.parametrize("w, rule", [(0.995, "capm.1"), (1.0, "min_side"), (1.995, "min_side"), (30.005, "max_side")])
def test_side_past_limit_fails(w, rule):
    with pytest.raises(RuleError, match=rule):
        mimcap(KIT, w=w, l=5)


@pytest.mark.parametrize("w", [2.0, 30.0])
def test_side_at_limit_passes(w):
    assert mimcap(KIT, w=5, l=w).devices[0].params["l"] == w


@pytest.mark.parametrize("w", [0, -2.0])
def test_side_not_positive_fails(w):
    with pytest.raises(RuleError, match="positive"):
        mimcap(KIT, w=w, l=5)


def test_side_off_grid_fails():
    with pytest.raises(RuleError, match="grid"):
        mimcap(KIT, w=5.002, l=5)


def test_capacitance_limits():
    smallest = mim_capacitance(KIT, 2.0, 2.0)
    largest = mim_capacitance(KIT, 30.0, 30.0)
    assert mimcap(KIT, capacitance=smallest).devices[0].params["w"] == pytest.approx(2.0)
    assert mimcap(KIT, capacitance=largest).devices[0].params["w"] == pytest.approx(30.0)
    with pytest.raises(RuleError, match="min_side"):
        mimcap(KIT, capacitance=smallest - 0.05)
    with pytest.raises(RuleError, match="capm.1"):
        mimcap(KIT, capacitance=mim_capacitance(KIT, 0.9, 0.9))
    with pytest.raises(RuleError, match="max_side"):
        mimcap(KIT, capacitance=largest + 0.05)
    with pytest.raises(RuleError, match="positive"):
        mimcap(KIT, capacitance=0)


def test_size_arguments():
    with pytest.raises(RuleError, match="not both"):
        mimcap(KIT, w=5, l=5, capacitance=50)
    with pytest.raises(RuleError, match="both w and l"):
        mimcap(KIT, w=5)
    with pytest.raises(RuleError, match="both w and l"):
        mimcap(KIT)


def test_garbled_sizes():
    with pytest.raises(RuleError, match="length in um"):
        mimcap(KIT, w="5", l=5)
    with pytest.raises(RuleError, match="number in fF"):
        mimcap(KIT, capacitance="200f")


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        mimcap("nokit", w=5, l=5)


# sizing from a capacitance

@pytest.mark.parametrize("request_ff", [9.3, 50, 100, 200, 333.3, 1500])
def test_capacitance_within_one_grid_step(request_ff):
    cell = mimcap(KIT, capacitance=request_ff)
    side = cell.devices[0].params["w"]
    assert cell.devices[0].params["l"] == side
    value = mim_capacitance(KIT, side, side)
    step = value - mim_capacitance(KIT, side - KIT.grid, side - KIT.grid)
    assert request_ff <= value + 1e-9
    assert value - request_ff <= step


def test_200ff_is_9p85_square():
    assert mimcap(KIT, capacitance=200).devices[0].params == {"w": 9.85, "l": 9.85}


# netlist

def test_netlist_line():
    cell = mimcap(KIT, w=10, l=4, name="cap_a")
    assert cell.ports == ["c0", "c1"]
    lines = netlist_text(cell).splitlines()
    assert ".subckt cap_a c0 c1" in lines
    assert "Xcap c0 c1 sky130_fd_pr__cap_mim_m3_1 w=10 l=4" in lines


# layout

def test_pins():
    cell = mimcap(KIT, w=10, l=4)
    assert [pin.layer for pin in cell.pins["c0"]] == ["met4"]
    assert [pin.layer for pin in cell.pins["c1"]] == ["met3"]
    for pins in cell.pins.values():
        for pin in pins:
            sides = sorted([pin.box.width() * KIT.dbu, pin.box.height() * KIT.dbu])
            assert sides[0] >= 0.3 and sides[1] >= 0.6

    # top pin over the plate, bottom pin clear of capm by capm.11
    (capm,) = layer_boxes(cell, "capm")
    top = um(cell, cell.pins["c0"][0].box)
    bottom = um(cell, cell.pins["c1"][0].box)
    assert top[0] >= capm[0] and top[2] <= capm[2] and top[1] >= capm[1] and top[3] <= capm[3]
    assert bottom[0] - capm[2] >= KIT.rule("capm_space_met3") - 1e-9


def test_plate_and_cuts():
    cell = mimcap(KIT, w=10, l=4)
    (capm,) = layer_boxes(cell, "capm")
    assert capm[2] - capm[0] == pytest.approx(10) and capm[3] - capm[1] == pytest.approx(4)
    enclosure = KIT.rule("capm_enc_via3")
    cuts = layer_boxes(cell, "via3")
    assert cuts
    for cut in cuts:
        assert cut[0] - capm[0] >= enclosure - 1e-9 and capm[2] - cut[2] >= enclosure - 1e-9
        assert cut[1] - capm[1] >= enclosure - 1e-9 and capm[3] - cut[3] >= enclosure - 1e-9


# ihp-sg13g2: MIM between Metal5 and TopMetal1

IHP = load_kit("ihp-sg13g2")


@pytest.mark.parametrize("w, l, rule", [(1.135, 5, "MIM.a"), (1.14, 1.14, "MIM.f"), (75, 75.005, "MIM.g")])
def test_ihp_plate_past_limit_fails(w, l, rule):
    with pytest.raises(RuleError, match=rule):
        mimcap(IHP, w=w, l=l)


@pytest.mark.parametrize("w, l", [(1.14, 5), (1.14, 1.145), (75, 75), (1.14, 200)])
def test_ihp_plate_at_limit_passes(w, l):
    assert mimcap(IHP, w=w, l=l).devices[0].params == {"w": w, "l": l}


def test_ihp_capacitance_limits():
    with pytest.raises(RuleError, match="MIM.f"):
        mimcap(IHP, capacitance=mim_capacitance(IHP, 1.14, 1.14))
    assert mimcap(IHP, capacitance=mim_capacitance(IHP, 1.145, 1.145)).devices[0].params["w"] == 1.145
    assert mimcap(IHP, capacitance=mim_capacitance(IHP, 75, 75)).devices[0].params["w"] == 75
    with pytest.raises(RuleError, match="MIM.g"):
        mimcap(IHP, capacitance=mim_capacitance(IHP, 75, 75) + 1)
    with pytest.raises(RuleError, match="number in fF"):
        mimcap(IHP, capacitance="1p")


@pytest.mark.parametrize("request_ff", [3, 100, 1000, 8000])
def test_ihp_capacitance_within_one_grid_step(request_ff):
    side = mimcap(IHP, capacitance=request_ff).devices[0].params["w"]
    value = mim_capacitance(IHP, side, side)
    assert 0 <= value - request_ff <= value - mim_capacitance(IHP, side - IHP.grid, side - IHP.grid)


def test_ihp_layers_and_card():
    cell = mimcap(IHP, w=10, l=4, name="cap_b")
    assert [pin.layer for pin in cell.pins["c0"]] == ["met5"]
    assert [pin.layer for pin in cell.pins["c1"]] == ["met4"]
    assert "Xcap c0 c1 cap_cmim w=10u l=4u" in netlist_text(cell).splitlines()
    (capm,) = layer_boxes(cell, "capm")
    enclosure = IHP.rule("capm_enc_vmim")
    cuts = layer_boxes(cell, "vmim")
    assert len(cuts) == 8 * 3
    for cut in cuts:
        assert cut[2] - cut[0] == pytest.approx(0.42)
        assert min(cut[0] - capm[0], capm[2] - cut[2], cut[1] - capm[1], capm[3] - cut[3]) >= enclosure - 1e-9
    bottom = layer_boxes(cell, "met4")[0]
    margin = IHP.rule("met4_enc_capm")
    assert min(capm[0] - bottom[0], capm[1] - bottom[1], bottom[2] - capm[2], bottom[3] - capm[3]) >= margin - 1e-9
    assert not layer_boxes(cell, "via3")


def test_ihp_small_plate_gets_a_wide_top_metal():
    cell = mimcap(IHP, w=1.14, l=1.145)
    (top,) = [um(cell, pin.box) for pin in cell.pins["c0"]]
    (capm,) = layer_boxes(cell, "capm")
    assert top[2] - top[0] >= IHP.rule("met5_width") and top[3] - top[1] >= IHP.rule("met5_width")
    assert top[0] <= capm[0] and top[2] >= capm[2]


def test_ihp_same_gds_twice(tmp_path):
    paths = []
    for index in range(2):
        path = tmp_path / f"cap_{index}.gds"
        write_gds(mimcap(IHP, capacitance=1000, name="cap_1p"), path)
        paths.append(path.read_bytes())
    assert paths[0] == paths[1]


def run_ngspice(tmp_path, lines):
    """Run a deck with the kit's models and return its printed values by name."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT with ihp-sg13g2 is needed")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed")
    tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text(f"osdi '{tech / 'osdi' / 'r3_cmc.osdi'}'\n")
    deck = tmp_path / "card.cir"
    deck.write_text("\n".join(["* card check", f".lib {tech / 'models' / 'cornerCAP.lib'} cap_typ",
                               f".lib {tech / 'models' / 'cornerRES.lib'} res_typ", *lines, ".end", ""]))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value.split()[0])
    if not values:
        pytest.fail(f"ngspice printed no values: {run.stdout[-500:]} {run.stderr[-500:]}")
    return values


def test_ihp_capacitance_matches_ngspice(tmp_path):
    # 1.5 fF/um2 x 10 x 20 um plus 0.04 fF/um x 60 um of edge = 302.4 fF
    cell = mimcap(IHP, w=10, l=20, name="cap_c")
    assert mim_capacitance(IHP, 10, 20) == pytest.approx(302.4)
    (card,) = [line for line in netlist_text(cell).splitlines() if line.startswith("Xcap")]
    card = card.replace("c0 c1", "top 0")
    values = run_ngspice(tmp_path, [
        "V1 top 0 dc 0 ac 1", card,
        ".control", "ac lin 1 1meg 1meg", "let cap = -imag(i(V1)) / (2 * pi * 1e6) * 1e15", "print cap", ".endc",
    ])
    assert values["cap"] == pytest.approx(mim_capacitance(IHP, 10, 20), rel=0.02)
