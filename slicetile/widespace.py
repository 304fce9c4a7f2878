"""Space beside wide metal on ihp-sg13g2 (rules M1.e, M1.f, Mn.e and Mn.f)."""

# The kit's KLayout deck checks these rules as metal.sep(wide part of the metal, ...). Under KLayout's
# default shielding the wide line's own copy in the first layer hides its neighbours, so the deck reports
# nothing, not even for two 0.40 um Metal4 lines 0.21 um apart (KLayout 0.30.8). We check them here from
# the metal's own space check instead, until the deck finds them.

import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from slicetile.kit import load_kit

VALUES = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"

# rule, metal role, key of the rule in the kit's values
RULES = {
    "ihp-sg13g2": [
        ("M1.e", "li", "M1_e"), ("M1.f", "li", "M1_f"),
        ("M2.e", "met1", "Mn_e"), ("M2.f", "met1", "Mn_f"),
        ("M3.e", "met2", "Mn_e"), ("M3.f", "met2", "Mn_f"),
        ("M4.e", "met3", "Mn_e"), ("M4.f", "met3", "Mn_f"),
        ("M5.e", "met4", "Mn_e"), ("M5.f", "met4", "Mn_f"),
    ],
}


class CheckError(RuntimeError):
    """A layout or the kit's rule values cannot be read."""


@dataclass
class Finding:
    rule: str
    x: float
    y: float
    space: float


def rule_values(kit_name, pdk_root=None):
    """Each rule as (rule, role, width, space, run), in um, from the kit's own values file."""
    if kit_name not in RULES:
        raise CheckError(f"no wide-metal rules for kit {kit_name}")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    path = Path(root) / VALUES
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"cannot read the kit's rule values from {path}: {error}") from None
    rules = []
    for rule, role, key in RULES[kit_name]:
        try:
            width, space, run = (float(values[key + suffix]) for suffix in ("_w", "", "_cr"))
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"the kit's rule values give no width, space and run for {rule} ({key})") from None
        rules.append((rule, role, width, space, run))
    return rules


def wide_space_pairs(metal, width, space, run):
    """Edge pairs closer than space, over a run longer than run, with one side on metal wider than width.

    All lengths in database units; metal is a Region.
    """
    if width % 2:
        raise CheckError(f"a width of {width} database units has no half on the grid")
    metal = metal.merged()
    # opening by half the width: a line of exactly the width vanishes, as the rule asks for wider ones
    wide = metal.sized(-width // 2).sized(width // 2)
    wide_edges = wide.edges()
    pairs = metal.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
    kept = []
    for pair in pairs.each():
        if any((db.Edges([edge]) & wide_edges).length() > run for edge in (pair.first, pair.second)):
            kept.append(pair)
    return kept


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"there is no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def findings(path, kit_name="ihp-sg13g2", rules=None):
    kit = load_kit(kit_name)
    rules = rules if rules is not None else rule_values(kit_name)
    layout, top = read_top(path)
    dbu = layout.dbu
    found = []
    for rule, role, width, space, run in rules:
        number, datatype = kit.layer(role)
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index))
        for pair in wide_space_pairs(metal, round(width / dbu), round(space / dbu), round(run / dbu)):
            centre = pair.bbox().center()
            found.append(Finding(rule, round(centre.x * dbu, 3), round(centre.y * dbu, 3),
                                 round(pair.distance() * dbu, 3)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="slicetile.widespace",
                                     description="Space beside wide metal, which the ihp-sg13g2 deck does not report.")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("layouts", nargs="+")
    args = parser.parse_args(argv)

    status = 0
    try:
        rules = rule_values(args.kit)
        for path in args.layouts:
            found = findings(path, args.kit, rules)
            by_rule = {}
            for finding in found:
                by_rule.setdefault(finding.rule, []).append(finding)
            for rule, items in by_rule.items():
                where = ", ".join(f"({item.x}, {item.y}) at {item.space} um" for item in items[:3])
                more = f" and {len(items) - 3} more" if len(items) > 3 else ""
                print(f"{path}: {rule}: {len(items)} too close beside wide metal: {where}{more}")
            print(f"{path}: {'FAIL' if found else 'pass'} ({len(found)} found)")
            status = status or (1 if found else 0)
    except CheckError as error:
        print(f"widespace: {error}", file=sys.stderr)
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
