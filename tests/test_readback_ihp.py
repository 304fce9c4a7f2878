import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import memory_cell_readback as readback  # noqa: E402
import memory_cell_readback_ihp as ihp  # noqa: E402
import readback_report as report  # noqa: E402


@pytest.fixture
def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT with ihp-sg13g2 is needed")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


# set-up of one corner

def test_an_unknown_corner_fails_with_the_kits_corners(tmp_path, capsys):
    assert ihp.main(["--corner", "nocorner", "--out", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "no corner nocorner" in err and "they have tt, ss_cold, ss_hot, ff_cold" in err


def test_a_missing_pdk_root_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert ihp.main(["--corner", "tt", "--out", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "PDK_ROOT" in err


@pytest.mark.parametrize("corner, lines", [
    ("tt", ["cornerMOSlv.lib mos_tt", "cornerCAP.lib cap_typ", ".temp 27", ".param vdd=1.2"]),
    ("ss_cold", ["cornerMOSlv.lib mos_ss", "cornerCAP.lib cap_wcs", ".temp -40", ".param vdd=1.08"]),
])
def test_header_names_the_corners_models_and_temperature(tmp_path, kit_models, corner, lines):
    environment = ihp.prepare(corner, tmp_path)
    header = Path(environment["SIGNOFF_HEADER"]).read_text().splitlines()
    assert f".lib {kit_models / lines[0].split()[0]} {lines[0].split()[1]}" in header
    assert f".lib {kit_models / lines[1].split()[0]} {lines[1].split()[1]}" in header
    assert lines[2] in header and lines[3] in header


def test_environment_has_every_name_the_driver_needs(tmp_path, kit_models):
    environment = ihp.prepare("tt", tmp_path)
    assert set(readback.ENVIRONMENT) <= set(environment)
    corner = readback.corner_from(environment)
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("tt", "tt", 1.2, 27.0)
    assert "sg13_lv_nmos" in corner.netlist.read_text()


# its figures in the simulation cost page

ROWS = list(report.FIGURES) + list(report.COST)


def printed(drop=None, change=None):
    names = report.printed_names(ROWS)
    lines = [f"{name} = {1.5 if name != 'step_ps' else 50}" for name in names.values() if name != drop]
    if change:
        lines = [f"{change[0]} = {change[1]}" if line.startswith(f"{change[0]} =") else line for line in lines]
    return "\n".join(lines) + "\n", names


def test_printed_figures_are_read_under_their_rows():
    text, names = printed()
    values = report.read_printed(text, names, "tt")
    assert values[("readback_cost", "tt")] == 1.5 and values[("readback_step", "tt")] == 50
    assert len(values) == len(ROWS)


def test_a_figure_the_bench_did_not_print_fails():
    text, names = printed(drop="cpu_ms_per_ns_per_transistor")
    with pytest.raises(report.ReportError, match="cpu_ms_per_ns_per_transistor"):
        report.read_printed(text, names, "tt")


@pytest.mark.parametrize("value", ["nan", "inf", "fast"])
def test_a_garbled_figure_fails(value):
    text, names = printed(change=("timepoints", value))
    with pytest.raises(report.ReportError, match="timepoints"):
        report.read_printed(text, names, "tt")


def test_tables_replace_only_the_marked_block():
    page = f"Cost\n====\n\n{report.BEGIN}\nold table\n{report.END}\n\nWhat is not measured yet\n"
    text = report.replace_block(page, [report.BEGIN, "", "new table", "", report.END])
    assert text == f"Cost\n====\n\n{report.BEGIN}\n\nnew table\n\n{report.END}\n\nWhat is not measured yet\n"


@pytest.mark.parametrize("page", ["no markers\n", f"{report.END}\n{report.BEGIN}\n", f"{report.BEGIN}\n{report.BEGIN}\n{report.END}\n"])
def test_a_page_without_one_pair_of_markers_fails(page):
    with pytest.raises(report.ReportError, match="markers|pair"):
        report.replace_block(page, [report.BEGIN, report.END])


def test_the_committed_page_has_its_markers():
    page = (Path(__file__).resolve().parents[1] / "doc" / report.DOC_PAGE).read_text()
    assert page.count(report.BEGIN) == 1 and page.count(report.END) == 1


def test_the_cost_corner_and_step_limit_come_from_the_limits_and_the_configuration():
    assert report.ihp_corner() == ("tt", "tt", 1.2, 27)
    assert report.bench_step() == "50p"
    with pytest.raises(report.ReportError, match="no corner nocorner"):
        report.ihp_corner("nocorner")
