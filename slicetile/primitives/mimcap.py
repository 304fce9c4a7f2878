"""MIM capacitor between met3 and met4 (sky130_fd_pr__cap_mim_m3_1)."""

import math

from slicetile.cell import Cell
from slicetile.kit import RuleError, load_kit
from slicetile.primitives.route import check_length, cut_row, limit

PIN_LENGTH = 0.6


def _label(value):
    return f"{value:g}".replace(".", "p")


def mim_capacitance(kit, w, l):
    """Capacitance in fF of a w x l um plate, as the kit's model computes it."""
    kit = load_kit(kit)
    bias = kit.mim["size_bias"]
    return kit.mim["cap_per_area"] * (w + bias) * (l + bias)


def mim_side(kit, capacitance):
    """Side in um of the smallest square plate on the grid with at least capacitance fF."""
    kit = load_kit(kit)
    if isinstance(capacitance, bool) or not isinstance(capacitance, (int, float)) or not math.isfinite(capacitance):
        raise RuleError(f"MIM capacitance must be a number in fF, not {capacitance!r}")
    if capacitance <= 0:
        raise RuleError(f"MIM capacitance = {capacitance} fF must be positive")
    side = math.sqrt(capacitance / kit.mim["cap_per_area"]) - kit.mim["size_bias"]
    return round(kit.snap_up(side), 6)


def check_side(kit, what, value, about=""):
    check_length(kit, f"MIM {what}", value)
    if value < kit.rule("capm_width") - 1e-9:
        raise RuleError(f"MIM {what} = {value} um{about} is below {limit(kit, 'capm_width')}")
    if value < kit.mim["min_side"] - 1e-9:
        raise RuleError(f"MIM {what} = {value} um{about} is below the kit's min_side of {kit.mim['min_side']} um")
    if value > kit.mim["max_side"] + 1e-9:
        raise RuleError(f"MIM {what} = {value} um{about} is above the kit's max_side of {kit.mim['max_side']} um")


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
        w = l = side
    else:
        if w is None or l is None:
            raise RuleError("a MIM needs both w and l, or a capacitance")
        check_side(kit, "w", w)
        check_side(kit, "l", l)

    cell = Cell(name or f"mimcap_{_label(w)}x{_label(l)}", kit, layout)
    cell.add_port("c0")
    cell.add_port("c1")

    # bottom plate, capm and the top plate's cuts
    margin = kit.rule("met3_enc_capm")
    tab_left = margin + w + kit.rule("capm_space_met3")
    height = l + 2 * margin
    cell.rect("met3", 0, 0, tab_left, height)
    cell.rect("capm", margin, margin, margin + w, margin + l)
    size, space, inset = kit.rule("via3_size"), kit.rule("via3_space"), kit.rule("capm_enc_via3")
    for x in cut_edges(kit, margin + inset, margin + w - inset, size, space):
        for y in cut_edges(kit, margin + inset, margin + l - inset, size, space):
            cell.rect("via3", x, y, x + size, y + size)

    # pins
    cell.pin("c0", "met4", (margin, margin, margin + w, margin + l))
    cell.pin("c1", "met3", (tab_left, 0, tab_left + PIN_LENGTH, height))

    cell.add_device("cap", "mim", ["c0", "c1"], w=w, l=l)
    return cell
