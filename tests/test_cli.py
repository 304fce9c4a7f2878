import sys
import types

import pytest

from designs.cyclic_adc import memory_cell as design
from slicetile import cli
from slicetile.cell import Cell

VIEWS = ["memory_cell.gds", "memory_cell.intent.json", "memory_cell.lef", "memory_cell.spice"]
EVERY_VIEW = sorted(f"{name}.{view}" for name in cli.DESIGNS for view in ("gds", "intent.json", "lef", "spice"))


def written(folder):
    return sorted(path.name for path in folder.rglob("*") if path.is_file()) if folder.exists() else []


@pytest.fixture
def pinless_design(monkeypatch):
    """A design 'bare' whose cell has a port and metal but no pin, so the LEF writer refuses it."""

    def bare(kit):
        cell = Cell("bare", kit)
        cell.add_port("a")
        cell.rect("met1", 0, 0, 1, 1)
        return cell

    module = types.ModuleType("bare_design")
    module.bare = bare
    monkeypatch.setitem(sys.modules, "bare_design", module)
    monkeypatch.setitem(cli.DESIGNS, "bare", ("bare_design", "bare"))


# normal build

def test_build_writes_four_views_a_design(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["build", "--out", str(out)]) == 0
    assert written(out) == EVERY_VIEW
    assert all((out / view).stat().st_size > 0 for view in EVERY_VIEW)
    report = capsys.readouterr()
    assert sorted(report.out.splitlines()) == sorted(f"wrote {out / view}" for view in EVERY_VIEW)
    assert report.err == ""


def test_build_by_name(tmp_path):
    out = tmp_path / "out"
    assert cli.main(["build", "--kit", "sky130", "--out", str(out), "memory_cell"]) == 0
    assert written(out) == VIEWS


# failures

def test_unknown_cell(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["build", "--out", str(out), "nocell"]) == 1
    error = capsys.readouterr().err
    assert "unknown cell 'nocell'" in error and "memory_cell" in error
    assert written(out) == []


def test_unknown_kit(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["build", "--kit", "nokit", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "nokit" in error and "sky130" in error
    assert written(out) == []


def test_missing_sizing(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(design, "SIZING", tmp_path / "sizing")
    out = tmp_path / "out"
    assert cli.main(["build", "--out", str(out)]) == 1
    assert "sky130.toml" in capsys.readouterr().err
    assert written(out) == []


def test_cell_refused_by_the_lef_writer_returns_1(pinless_design, tmp_path, capsys):
    assert cli.main(["build", "--out", str(tmp_path / "out"), "bare"]) == 1
    assert "bare" in capsys.readouterr().err


def test_cell_refused_by_the_lef_writer_leaves_nothing(pinless_design, tmp_path):
    out = tmp_path / "out"
    # RuleError and KitError are ValueErrors too
    with pytest.raises(ValueError):
        cli.build("sky130", ["bare"], out)
    assert written(out) == []


# ihp-sg13g2

def test_the_ihp_build_writes_every_cell(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["build", "--kit", "ihp-sg13g2", "--out", str(out)]) == 0
    assert set(VIEWS) <= set(written(out))
    report = capsys.readouterr().out.splitlines()
    assert all(f"wrote {out / view}" in report for view in VIEWS)
    assert f"wrote {out / 'memory_bank.gds'}" in report
