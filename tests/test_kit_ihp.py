import json
import os
import re
import tomllib
from pathlib import Path

import pytest

from slicetile.cell import Cell
from slicetile.kit import KITS_DIR, KitError, RuleError, known_kits, load_kit

IHP = load_kit("ihp-sg13g2")
RULE_NAME = re.compile(r"^([A-Za-z0-9]+\.[a-z][a-z0-9]*)")


def rule_comments(kit_name):
    """Each key of a kit file's [rules] with the comment after it."""
    comments, section = {}, None
    for line in (KITS_DIR / f"{kit_name}.toml").read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith("["):
            section = stripped
        elif section == "[rules]" and "=" in stripped:
            key = stripped.split("=", 1)[0].strip()
            comments[key] = stripped.split("#", 1)[1].strip() if "#" in stripped else ""
    return comments


def deck_values():
    """The rule values of the kit's KLayout deck, keyed as the deck's JSON keys them (Cnt_a)."""
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    assert path.is_file(), f"the kit's rule values are missing: {path}"
    return json.loads(path.read_text())["drc_rules"]


def cited_value(comment, values, suffix=""):
    """The deck's value of the first rule that a comment names and the deck knows, or None.

    A count that goes with a rule (the lines of a via array) is the deck's value of the rule plus _nr, and the
    width past which a rule applies is its value plus _w.
    """
    names = [comment.split()[0]] if comment else []
    names += re.findall(r"\(([A-Za-z0-9]+\.[a-z][a-z0-9]*)", comment)
    for name in names:
        key = name.replace(".", "_") + suffix
        for candidate in (key, key.capitalize(), key[0].upper() + key[1:].lower()):
            if candidate in values:
                return values[candidate]
    return None


# loading

def test_both_kits_are_known():
    assert {"sky130", "ihp-sg13g2"} <= set(known_kits())


def test_nokit_still_lists_both():
    with pytest.raises(KitError) as error:
        load_kit("nokit")
    assert "sky130" in str(error.value) and "ihp-sg13g2" in str(error.value)


def test_ihp_loads():
    assert (IHP.name, IHP.grid, IHP.dbu) == ("ihp-sg13g2", 0.005, 0.001)
    assert IHP.supply == {"nominal": 1.2, "min": 1.08, "max": 1.32}
    assert IHP.device("nmos") == "sg13_lv_nmos" and IHP.device("pmos") == "sg13_lv_pmos"
    assert IHP.device("mim") == "cap_cmim"


def test_ihp_has_no_lvt_pmos():
    with pytest.raises(RuleError, match="unknown device 'pmos_lvt'"):
        IHP.device("pmos_lvt")


# layer roles

@pytest.mark.parametrize("role, layer", [
    ("diff", (1, 0)), ("poly", (5, 0)), ("licon", (6, 0)), ("li", (8, 0)), ("li_pin", (8, 2)),
    ("mcon", (19, 0)), ("met1", (10, 0)), ("met2_label", (30, 25)), ("met4", (67, 0)), ("met5", (126, 0)),
    ("capm", (36, 0)), ("vmim", (129, 0)), ("psdm", (14, 0)), ("nwell", (31, 0)),
])
def test_roles_map_to_the_kit_layers(role, layer):
    assert IHP.layer(role) == layer


@pytest.mark.parametrize("role", ["nsdm", "npc", "lvtn"])
def test_absent_roles_are_not_drawn(role):
    assert IHP.layer(role) is None
    cell = Cell("absent", IHP)
    cell.rect(role, 0, 0, 1, 1)
    assert cell.bbox().empty()


def test_an_unknown_role_still_fails():
    with pytest.raises(KitError, match="no layer 'met9'"):
        IHP.layer("met9")


def test_routing_metals_and_cuts():
    assert IHP.metals == ["li", "met1", "met2", "met3", "met4", "met5"]
    assert [IHP.cuts[metal] for metal in IHP.metals[1:]] == ["mcon", "via", "via2", "via3", "via4"]
    assert [IHP.lef_names[metal] for metal in IHP.metals] == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


# device cards

def test_ihp_cards_give_lengths_in_metres():
    assert IHP.card("m0", "sg13_lv_nmos", ["d", "g", "s", "b"], {"w": 1.5, "l": 0.13, "m": 4}) == \
        "Xm0 d g s b sg13_lv_nmos w=1.5u l=0.13u m=4"
    assert IHP.card("c0", "cap_cmim", ["t", "b"], {"w": 10, "l": 12.5}) == "Xc0 t b cap_cmim w=10u l=12.5u"


def test_sky130_cards_stay_in_microns():
    sky130 = load_kit("sky130")
    assert sky130.card("m0", "sky130_fd_pr__nfet_01v8", ["d", "g", "s", "b"], {"w": 1.5, "l": 0.15, "m": 4}) == \
        "Xm0 d g s b sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=4"


# rule citations

@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_every_rule_value_names_its_rule(kit_name):
    with open(KITS_DIR / f"{kit_name}.toml", "rb") as handle:
        keys = set(tomllib.load(handle)["rules"])
    comments = rule_comments(kit_name)
    assert set(comments) == keys
    assert [key for key, comment in comments.items() if not comment] == []


def test_ihp_values_equal_the_cited_rules_of_the_deck():
    values = deck_values()
    checked, wrong = 0, []
    for key, comment in rule_comments("ihp-sg13g2").items():
        if not RULE_NAME.match(comment):
            continue
        suffix = "_nr" if key.endswith("_lines") else "_w" if key.endswith("_wide_width") else ""
        value = cited_value(comment, values, suffix)
        if value is None:
            continue
        checked += 1
        if abs(IHP.rule(key) - float(value)) > 1e-9:
            wrong.append((key, IHP.rule(key), comment, value))
    assert wrong == []
    assert checked >= 40


def test_cited_value_reads_a_comment():
    values = {"Cnt_a": 0.16, "Mn_a": 0.2}
    assert cited_value("Cnt.a", values) == 0.16
    assert cited_value("M3.a (Mn.a)", values) == 0.2
    assert cited_value("no rule in this kit", values) is None
    assert cited_value("", values) is None
    assert cited_value("V1.b1", {"V1_b1": 0.29, "V1_b1_nr": 3}, "_nr") == 3
    assert cited_value("M4.e (Mn.e: wide metal)", {"Mn_e": 0.24, "Mn_e_w": 0.39}, "_w") == 0.39


def test_a_value_unlike_its_rule_is_caught():
    values = {"Cnt_a": 0.16}
    assert abs(0.17 - cited_value("Cnt.a", values)) > 1e-9
