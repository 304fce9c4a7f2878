"""MIM capacitor between the kit's bottom and top plate metals (met3 and met4 on sky130, met4 and met5 on ihp-sg13g2)."""

import math

from slicetile.cell import Cell
from slicetile.kit import RuleError, format_number, load_kit
from slicetile.primitives.route import _rule_notes, check_length, cut_row, limit

PIN_LENGTH = 0.6


def _label(value):
    return f"{value:g}".replace(".", "p")


def mim_capacitance(kit, w, l):
    """Capacitance in fF of a w x l um plate, as the kit's model computes it."""
    kit = load_kit(kit)
    bias = kit.mim["size_bias"]
    edge = kit.mim.get("cap_per_perimeter", 0.0) * 2 * (w + l)
    return kit.mim["cap_per_area"] * (w + bias) * (l + bias) + edge


def mim_side(kit, capacitance):
    """Side in um of the smallest square plate on the grid with at least capacitance fF."""
    kit = load_kit(kit)
    if isinstance(capacitance, bool) or not isinstance(capacitance, (int, float)) or not math.isfinite(capacitance):
        raise RuleError(f"MIM capacitance must be a number in fF, not {capacitance!r}")
    if capacitance <= 0:
        raise RuleError(f"MIM capacitance = {capacitance} fF must be positive")
    area, edge, bias = kit.mim["cap_per_area"], kit.mim.get("cap_per_perimeter", 0.0), kit.mim["size_bias"]
    if edge:
        # area * (s + bias)^2 + 4 * edge * s = capacitance, solved for s + bias
        total = (math.sqrt(4 * edge * edge + area * (capacitance + 4 * edge * bias)) - 2 * edge) / area
        side = total - bias
    else:
        side = math.sqrt(capacitance / area) - bias
    return round(kit.snap_up(side), 6)


def check_side(kit, what, value, about=""):
    check_length(kit, f"MIM {what}", value)
    if value < kit.rule("capm_width") - 1e-9:
        raise RuleError(f"MIM {what} = {value} um{about} is below {limit(kit, 'capm_width')}")
    if value < kit.mim["min_side"] - 1e-9:
        raise RuleError(f"MIM {what} = {value} um{about} is below the kit's min_side of {kit.mim['min_side']} um")
    if "max_side" in kit.mim and value > kit.mim["max_side"] + 1e-9:
        raise RuleError(f"MIM {what} = {value} um{about} is above the kit's max_side of {kit.mim['max_side']} um")


def _area_limit(kit, key):
    return f"{format_number(kit.rule(key))} um2 ({key}, {_rule_notes(kit.name).get(key, '')})"


def check_area(kit, w, l, about=""):
    area = round(w * l, 6)
    if "capm_min_area" in kit.rules and area < kit.rule("capm_min_area") - 1e-9:
        raise RuleError(f"MIM plate {w} x {l} um{about} has {area} um2, below {_area_limit(kit, 'capm_min_area')}")
    if "capm_max_area" in kit.rules and area > kit.rule("capm_max_area") + 1e-9:
        raise RuleError(f"MIM plate {w} x {l} um{about} has {area} um2, above {_area_limit(kit, 'capm_max_area')}")


def cut_edges(kit, low, high, size, space):
    """Lower edges in um of a centred row of cuts between low and high."""
    edges = cut_row(kit.to_dbu(low), kit.to_dbu(high), kit.to_dbu(size), kit.to_dbu(space), kit.to_dbu(kit.grid))
    return [round(edge * kit.dbu, 6) for edge in edges]


def mimcap(kit, w=None, l=None, capacitance=None, layout=None, name=None):
    kit = load_kit(kit)

    # size
    if capacitance is not None:
        if w is not None or l is not None:
            raise RuleError("give a MIM either w and l or a capacitance, not both")
        side = mim_side(kit, capacitance)
        check_side(kit, "side", side, f" (for {capacitance} fF)")
        check_area(kit, side, side, f" (for {capacitance} fF)")
        w = l = side
    else:
        if w is None or l is None:
            raise RuleError("a MIM needs both w and l, or a capacitance")
        check_side(kit, "w", w)
        check_side(kit, "l", l)
        check_area(kit, w, l)

    cell = Cell(name or f"mimcap_{_label(w)}x{_label(l)}", kit, layout)
    cell.add_port("c0")
    cell.add_port("c1")

    # bottom plate, capm and the top plate's cuts
    bottom, top_cut, top = kit.mim["bottom"], kit.mim["top_cut"], kit.mim["top"]
    margin = kit.rule(f"{bottom}_enc_capm")
    tab_left = margin + w + max(margin, kit.rules.get(f"capm_space_{bottom}", 0.0))
    height = l + 2 * margin
    cell.rect(bottom, 0, 0, tab_left, height)
    cell.rect("capm", margin, margin, margin + w, margin + l)
    size, space, inset = kit.rule(f"{top_cut}_size"), kit.rule(f"{top_cut}_space"), kit.rule(f"capm_enc_{top_cut}")
    for x in cut_edges(kit, margin + inset, margin + w - inset, size, space):
        for y in cut_edges(kit, margin + inset, margin + l - inset, size, space):
            cell.rect(top_cut, x, y, x + size, y + size)

    # pins; a top metal wider than the plate (TopMetal1) overhangs it evenly
    grow_x = kit.snap_up(max(kit.rule(f"{top}_width") - w, 0.0) / 2)
    grow_y = kit.snap_up(max(kit.rule(f"{top}_width") - l, 0.0) / 2)
    plate = (margin - grow_x, margin - grow_y, margin + w + grow_x, margin + l + grow_y)
    cell.pin("c0", top, tuple(round(value, 6) for value in plate))
    cell.pin("c1", bottom, (tab_left, 0, tab_left + PIN_LENGTH, height))

    cell.add_device("cap", "mim", ["c0", "c1"], w=w, l=l)
    return cell
