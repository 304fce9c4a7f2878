import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bank_report", ROOT / "benches" / "bank_report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def values_file(folder, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{corner},{value},x,layout" for row, corner, value in rows]
    path = folder / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def full_rows(value=1.0):
    return [(row, corner, value) for row in list(report.FIGURES) + list(report.COST) for corner in CORNERS]


def test_values_by_row_and_corner(tmp_path):
    values = report.read_values(values_file(tmp_path, [("phase_margin", "tt", "61.5"), ("phase_margin", "ff_cold", "58.25")]))
    assert values == {"phase_margin": {"tt": 61.5, "ff_cold": 58.25}}


@pytest.mark.parametrize("value", ["nan", "", "1.2.3", "inf", "ok"])
def test_garbled_value_fails(tmp_path, value):
    with pytest.raises(report.ReportError):
        report.read_values(values_file(tmp_path, [("phase_margin", "tt", value)]))


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.read_values(tmp_path / "values.csv")
    with pytest.raises(report.ReportError, match="no values"):
        report.read_values(values_file(tmp_path, []))
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(report.ReportError, match="columns"):
        report.read_values(tmp_path / "other.csv")


def test_table_keeps_the_corner_order_and_formats(tmp_path):
    values = report.read_values(values_file(tmp_path, [("phase_margin", corner, str(60 + index)) for index, corner in enumerate(CORNERS)]))
    lines = report.table("t", {"phase_margin": report.FIGURES["phase_margin"]}, CORNERS, values)
    assert lines[-4:] == ["     - 60.0 deg", "     - 61.0 deg", "     - 62.0 deg", "     - 63.0 deg"]


def test_table_with_a_corner_missing_fails(tmp_path):
    values = report.read_values(values_file(tmp_path, [("phase_margin", corner, "60") for corner in CORNERS[:3]]))
    with pytest.raises(report.ReportError, match="ff_cold"):
        report.table("t", {"phase_margin": report.FIGURES["phase_margin"]}, CORNERS, values)


def test_page_names_the_commit_and_both_steps(tmp_path):
    coarse = report.read_values(values_file(tmp_path, full_rows()))
    fine_rows = [(row, "tt", 10.0 if row == "bank_step" else 2.0) for row in list(report.FIGURES) + list(report.COST)]
    (tmp_path / "fine").mkdir()
    fine = report.read_values(values_file(tmp_path / "fine", fine_rows))
    text = report.page("commit abc1234", CORNERS, coarse, fine)
    assert "on commit abc1234" in text and text.startswith(report.HEADER)
    assert "     - 1 ps" in text and "     - 10 ps" in text


def test_corners_come_from_the_locked_limits_of_each_kit():
    assert report.corners_of(report.KITS["sky130"][0]) == CORNERS
    assert report.corners_of(report.KITS["ihp-sg13g2"][0]) == CORNERS


def test_corners_of_a_missing_or_bare_configuration_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "ROOT", tmp_path)
    with pytest.raises(report.ReportError, match="missing"):
        report.corners_of("none.toml")
    (tmp_path / "bare.toml").write_text('kind = "analog"\n')
    with pytest.raises(report.ReportError, match="no limits"):
        report.corners_of("bare.toml")
    (tmp_path / "limits.toml").write_text('kind = "analog"\n')
    (tmp_path / "empty.toml").write_text('include = "limits.toml"\n')
    with pytest.raises(report.ReportError, match="no corners"):
        report.corners_of("empty.toml")


def test_each_kit_has_its_own_page_and_title(tmp_path):
    coarse = report.read_values(values_file(tmp_path, full_rows()))
    (tmp_path / "fine").mkdir()
    fine = report.read_values(values_file(tmp_path / "fine", [(row, "tt", 2.0) for row in list(report.FIGURES) + list(report.COST)]))
    text = report.page("commit abc1234", CORNERS, coarse, fine, report.KITS["ihp-sg13g2"][2])
    assert "Memory bank figures on ihp-sg13g2\n=================================\n" in text
    assert report.KITS["sky130"][1] != report.KITS["ihp-sg13g2"][1]


def test_an_unknown_kit_fails():
    assert report.main(["--kit", "nokit"]) == 1


class Finished:
    def __init__(self, returncode):
        self.returncode, self.stdout, self.stderr = returncode, "", "refused"


def test_the_views_are_built_before_any_simulation(monkeypatch):
    commands = []

    def run(command, **_):
        commands.append(command)
        return Finished(0 if "slicetile.cli" in command else 2)

    monkeypatch.setattr(report.subprocess, "run", run)
    monkeypatch.setattr(report, "tree", lambda: "commit abc1234")
    assert report.main(["--kit", "ihp-sg13g2"]) == 1
    assert commands[0][1:] == ["-m", "slicetile.cli", "build", "--kit", "ihp-sg13g2"]
    assert commands[1][:2] == ["signoff", "sim"]


def test_a_build_that_fails_stops_the_report(monkeypatch, capsys):
    commands = []

    def run(command, **_):
        commands.append(command)
        return Finished(1)

    monkeypatch.setattr(report.subprocess, "run", run)
    monkeypatch.setattr(report, "tree", lambda: "commit abc1234")
    assert report.main(["--kit", "sky130"]) == 1
    assert len(commands) == 1 and "exited with 1" in capsys.readouterr().err
