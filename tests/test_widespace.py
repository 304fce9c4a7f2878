import json

import klayout.db as db
import pytest

from slicetile.kit import load_kit
from slicetile.widespace import VALUES, CheckError, findings, main, rule_values, wide_space_pairs

IHP = load_kit("ihp-sg13g2")


def layout_with(tmp_path, boxes, role="met3", name="case.gds", tops=1):
    """A layout of boxes (x1, y1, x2, y2 in um) on one metal."""
    layout = db.Layout()
    layout.dbu = 0.001
    index = layout.layer(*IHP.layer(role))
    for number in range(tops):
        cell = layout.create_cell(f"case_{number}")
        for x1, y1, x2, y2 in boxes:
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def lines(first_width, space, second_width, first_length=3.0, second_length=3.0):
    return [(0, 0, first_width, first_length),
            (first_width + space, 0, first_width + space + second_width, second_length)]


def rules_of(found):
    return sorted(finding.rule for finding in found)


# Metal4 (role met3): M4.e, 0.24 um beside lines wider than 0.39 um over more than 1.0 um

def test_two_040_lines_at_the_plain_space_are_found(tmp_path):
    (finding,) = findings(layout_with(tmp_path, lines(0.40, 0.21, 0.40)))
    assert (finding.rule, finding.space) == ("M4.e", 0.21)
    assert (finding.x, finding.y) == (pytest.approx(0.505), pytest.approx(1.5))


@pytest.mark.parametrize("space, count", [(0.235, 1), (0.24, 0)])
def test_space_just_under_the_rule(tmp_path, space, count):
    assert len(findings(layout_with(tmp_path, lines(0.40, space, 0.40)))) == count


@pytest.mark.parametrize("order", ["wide first", "wide second"])
@pytest.mark.parametrize("width, count", [(0.39, 0), (0.395, 1)])
def test_one_line_just_wider_than_the_width_in_either_order(tmp_path, order, width, count):
    boxes = lines(width, 0.21, 0.20) if order == "wide first" else lines(0.20, 0.21, width)
    assert rules_of(findings(layout_with(tmp_path, boxes))) == ["M4.e"] * count


@pytest.mark.parametrize("length, count", [(1.0, 0), (1.005, 1)])
def test_run_just_past_the_rule(tmp_path, length, count):
    boxes = lines(0.40, 0.21, 0.20, second_length=length)
    assert len(findings(layout_with(tmp_path, boxes))) == count


def test_a_notch_in_one_wide_shape_is_found(tmp_path):
    boxes = [(0, 0, 0.4, 3), (0.61, 0, 1.01, 3), (0, 3, 1.01, 3.4)]
    assert rules_of(findings(layout_with(tmp_path, boxes))) == ["M4.e"]


# the other metals with their own values

@pytest.mark.parametrize("role, rule", [("li", "M1.e"), ("met1", "M2.e"), ("met2", "M3.e"), ("met4", "M5.e")])
def test_each_metal_is_checked(tmp_path, role, rule):
    width = 0.305 if role == "li" else 0.395
    assert rules_of(findings(layout_with(tmp_path, lines(width, 0.215, 0.20), role=role))) == [rule]


def test_metal1_takes_its_own_width_and_space(tmp_path):
    assert findings(layout_with(tmp_path, lines(0.30, 0.18, 0.30), role="li")) == []
    assert findings(layout_with(tmp_path, lines(0.305, 0.22, 0.30), role="li")) == []


def test_very_wide_metal_keeps_the_larger_space(tmp_path):
    boxes = lines(10.01, 0.5, 0.20, first_length=12, second_length=11)
    assert rules_of(findings(layout_with(tmp_path, boxes, role="met1"))) == ["M2.f"]


def test_pairs_are_counted_in_database_units():
    metal = db.Region([db.Box(0, 0, 400, 3000), db.Box(610, 0, 1010, 3000)])
    assert len(wide_space_pairs(metal, 390, 240, 1000)) == 1
    assert wide_space_pairs(metal, 400, 240, 1000) == []
    with pytest.raises(CheckError, match="no half"):
        wide_space_pairs(metal, 391, 240, 1000)


# inputs that cannot be read

def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(CheckError, match="no layout"):
        findings(tmp_path / "none.gds")


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 10)
    with pytest.raises(CheckError, match="cannot read"):
        findings(path)


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(CheckError, match="2 top cells"):
        findings(layout_with(tmp_path, lines(0.40, 0.21, 0.40), tops=2))


def test_nokit_has_no_rules():
    with pytest.raises(CheckError, match="nokit"):
        rule_values("nokit")


def test_missing_rule_values_fail(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        rule_values("ihp-sg13g2", pdk_root=tmp_path)


def test_a_missing_key_fails(tmp_path):
    path = tmp_path / VALUES
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3}}))
    with pytest.raises(CheckError, match="M1.e"):
        rule_values("ihp-sg13g2", pdk_root=tmp_path)


def test_the_kit_values_are_the_rules():
    rules = {rule: (width, space, run) for rule, _, width, space, run in rule_values("ihp-sg13g2")}
    assert rules["M1.e"] == (0.3, 0.22, 1.0)
    assert rules["M4.e"] == (0.39, 0.24, 1.0)
    assert rules["M5.f"] == (10.0, 0.6, 10.0)


# command line

def test_exit_codes(tmp_path, capsys):
    bad = layout_with(tmp_path, lines(0.40, 0.21, 0.40), name="bad.gds")
    good = layout_with(tmp_path, lines(0.40, 0.24, 0.40), name="good.gds")
    assert main([str(good)]) == 0
    assert main([str(good), str(bad)]) == 1
    assert main([str(bad), str(good)]) == 1
    assert "M4.e: 1 too close" in capsys.readouterr().out
    assert main([str(tmp_path / "none.gds")]) == 2
    assert main(["--kit", "nokit", str(good)]) == 2
