import importlib.util
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from slicetile.kit import load_kit
from slicetile.primitives.mimcap import mim_capacitance
from slicetile.spice import netlist_text

ROOT = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).parent / "faults"
KIT = load_kit("sky130")


def touched(patch):
    return re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)


def patched_copy(patch, folder, extra=()):
    """Copies of the files that the patch touches, and of extra files, with the patch applied."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    for name in [*touched(patch), *extra]:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def mim_in(text):
    (line,) = [line for line in text.splitlines() if KIT.device("mim") in line.split()]
    sizes = dict(word.split("=") for word in line.split() if "=" in word)
    return float(sizes["w"]), float(sizes["l"])


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
def test_fault_says_what_it_is(patch):
    lines = patch.read_text().splitlines()
    assert "deliberate test bug" in lines[0].lower()
    assert touched(patch)


def test_storage_capacitor_is_cut_to_about_an_eighth(tmp_path, memory_cell_top):
    sizing = "designs/cyclic_adc/sizing/sky130.toml"
    folder = patched_copy(FAULTS / "storage_capacitor.patch", tmp_path, [sizing])
    spec = importlib.util.spec_from_file_location("faulty_memory_cell", folder / "designs/cyclic_adc/memory_cell.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    wanted = tomllib.loads((ROOT / sizing).read_text())["storage"]["capacitance"]
    w, l = mim_in(netlist_text(module.memory_cell("sky130")))
    capacitance = mim_capacitance(KIT, w, l)
    # the narrowest plate that reaches the resistor: between an eighth and a seventh
    assert w == KIT.mim["min_side"]
    assert wanted / 8 <= capacitance < wanted / 7
    assert mim_capacitance(KIT, *mim_in(netlist_text(memory_cell_top))) >= wanted
