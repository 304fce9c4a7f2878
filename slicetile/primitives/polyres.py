"""High-resistance poly resistor: res_xhigh on sky130 (2 kohm/sq, 0.35 um wide), res_high (rhigh) on ihp-sg13g2."""

import math

import klayout.db as db

from slicetile.cell import Cell
from slicetile.kit import RuleError, load_kit
from slicetile.primitives.mimcap import cut_edges
from slicetile.primitives.route import Sketch, check_length, cut_array, cut_row, limit, rule_dbu

# tt values of sky130_fd_pr__res_xhigh_po (models_resistors.spice, parameters_res_nom.spice)
SHEET_OHMS = 2000.0
LENGTH_BIAS = 0.0592
WIDTH_BIAS = 0.056
CROWDING = 0.0672
CROWDING_WIDTH = 0.69
HEAD_OHM_UM = 188.2
HEAD_WIDTH = 1.41

KINDS = ("res_xhigh", "res_high")
PIN_WIDTH = 0.6


def _label(value):
    return f"{value:g}".replace(".", "p")


def _body_width(kit):
    # the model narrows bodies under 0.69 um for current crowding
    width = kit.rule("prec_res_width")
    return width - WIDTH_BIAS - CROWDING * max(CROWDING_WIDTH - width, 0.0)


def _head_ohms(kit):
    return HEAD_OHM_UM / (_body_width(kit) + HEAD_WIDTH)


def res_xhigh_ohms(kit, length):
    """Resistance at tt and low bias of a body length um long, heads included."""
    kit = load_kit(kit)
    return 2 * _head_ohms(kit) + SHEET_OHMS * (length - LENGTH_BIAS) / _body_width(kit)


def res_xhigh_length(kit, ohms):
    """Body length in um, on the grid, for a resistance at tt."""
    kit = load_kit(kit)
    if isinstance(ohms, bool) or not isinstance(ohms, (int, float)) or not math.isfinite(ohms):
        raise RuleError(f"resistance must be a number in ohm, not {ohms!r}")
    if ohms <= 0:
        raise RuleError(f"resistance = {ohms} ohm must be positive")
    length = (ohms - 2 * _head_ohms(kit)) * _body_width(kit) / SHEET_OHMS + LENGTH_BIAS
    length = round(kit.snap(length), 6)
    if length < kit.rule("res_min_length") - 1e-9:
        raise RuleError(f"{ohms} ohm needs a body of {length} um, below {limit(kit, 'res_min_length')}")
    return length


def _resistor(kit):
    if "resistor" not in kit.data:
        raise RuleError(f"kit {kit.name} has no [resistor] section")
    return kit.data["resistor"]


def _checked_width(kit, width):
    if width is None:
        return kit.rule("res_width")
    check_length(kit, "polyres width", width)
    if width < kit.rule("res_width") - 1e-9:
        raise RuleError(f"polyres width = {width} um is below {limit(kit, 'res_width')}")
    return width


def res_high_ohms(kit, length, width=None):
    """Resistance of a res_high body at tt, both ends included."""
    kit = load_kit(kit)
    model = _resistor(kit)
    width = _checked_width(kit, width)
    return model["sheet_ohms"] * length / (width - model["width_bias"]) + 2 * model["end_ohm_um"] / width


def res_high_length(kit, ohms, width=None):
    """Body length in um, on the grid, for a resistance at tt."""
    kit = load_kit(kit)
    model = _resistor(kit)
    width = _checked_width(kit, width)
    if isinstance(ohms, bool) or not isinstance(ohms, (int, float)) or not math.isfinite(ohms):
        raise RuleError(f"resistance must be a number in ohm, not {ohms!r}")
    if ohms <= 0:
        raise RuleError(f"resistance = {ohms} ohm must be positive")
    length = (ohms - 2 * model["end_ohm_um"] / width) * (width - model["width_bias"]) / model["sheet_ohms"]
    length = round(kit.snap(length), 6)
    if length < kit.rule("res_min_length") - 1e-9:
        raise RuleError(f"{ohms} ohm needs a body of {length} um, below {limit(kit, 'res_min_length')}")
    return length


def polyres(kit, length, kind=None, width=None, layout=None, name=None):
    kit = load_kit(kit)
    if kind is None:
        kind = next((known for known in KINDS if known in kit.devices), None)
    if kind not in KINDS or kind not in kit.devices:
        known = [known for known in KINDS if known in kit.devices]
        raise RuleError(f"polyres kind '{kind}' is not drawn for kit {kit.name}; known: {', '.join(known)}")
    check_length(kit, "polyres length", length)
    if length < kit.rule("res_min_length") - 1e-9:
        raise RuleError(f"polyres length = {length} um is below {limit(kit, 'res_min_length')}")
    if kind == "res_high":
        return _res_high(kit, length, _checked_width(kit, width), layout, name)
    if width is not None and width != kit.rule("prec_res_width"):
        raise RuleError(f"a {kind} body is {limit(kit, 'prec_res_width')} wide, not {width} um")

    cell = Cell(name or f"polyres_{_label(length)}", kit, layout)
    for port in ("r0", "r1", "b"):
        cell.add_port(port)
    cell.body_ports.add("b")

    width = kit.rule("prec_res_width")
    head = kit.rule("prec_licon_length") + kit.rule("poly_enc_licon_end")
    urpm_side = max(kit.rule("urpm_width"), width + 2 * kit.rule("urpm_enc_res"))
    urpm_side = kit.snap_up((urpm_side - width) / 2) * 2 + width
    pin_width = max(width, PIN_WIDTH)

    # body at x0..x0+width, y0..y0+length; the cell starts at urpm's corner
    x0 = round((urpm_side - width) / 2, 6)
    y0 = round(head + kit.rule("urpm_enc_res"), 6)
    bottom, top = y0 - head, y0 + length + head

    # body and implants
    cell.rect("poly", x0, bottom, x0 + width, top)
    cell.rect("poly_res", x0, y0, x0 + width, y0 + length)
    cell.rect("urpm", 0, 0, urpm_side, top + kit.rule("urpm_enc_res"))
    margin = kit.rule("psdm_enc_res")
    cell.rect("psdm", x0 - margin, bottom - margin, x0 + width + margin, top + margin)
    margin = kit.rule("npc_enc_res")
    cell.rect("npc", x0 - margin, bottom - margin, x0 + width + margin, top + margin)

    # heads: one slotted licon each (rpm.1g), then li, met1 and met2
    # The marker ends at the licon and the li runs 0.08 um onto the body, as Magic
    # draws its xpc contact, so the extracted l is the marker's length.
    overlap = kit.rule("li_enc_licon_end")
    slot, slot_length = kit.rule("prec_licon_width"), kit.rule("prec_licon_length")
    slot_x = round(x0 + (width - slot) / 2, 6)
    heads = {
        "r0": (bottom, y0 + overlap, y0 - slot_length),
        "r1": (y0 + length - overlap, top, y0 + length),
    }
    for port, (start, end, slot_y) in heads.items():
        cell.rect("licon", slot_x, slot_y, slot_x + slot, slot_y + slot_length)
        cell.rect("li", x0, start, x0 + width, end)
        cell.rect("met1", x0, start, x0 + width, end)
        for cut, inset in (("mcon", "met1_enc_mcon"), ("via", "met1_enc_via")):
            size, space, inset = kit.rule(f"{cut}_size"), kit.rule(f"{cut}_space"), kit.rule(inset)
            cut_x = round(x0 + (width - size) / 2, 6)
            for y in cut_edges(kit, start + inset, end - inset, size, space):
                cell.rect(cut, cut_x, y, cut_x + size, y + size)
        pin_x = round(x0 + width / 2 - pin_width / 2, 6)
        cell.pin(port, "met2", (pin_x, start, pin_x + pin_width, end))

    cell.add_device("res", kind, ["r0", "r1", "b"], l=length)
    return cell


def _res_high(kit, length, width, layout, name):
    """GatPoly body under the kit's marker and silicide block, a row of Cont at each end."""
    resistor = _resistor(kit)

    def rule(key):
        return rule_dbu(kit, key)

    grid = kit.to_dbu(kit.grid)
    body_w, body_l = kit.to_dbu(width), kit.to_dbu(length)
    licon = rule("licon_size")
    to_block = rule("salblock_cont_space")
    head = to_block + licon + rule("poly_enc_licon_end")
    pad_w = max(body_w, kit.to_dbu(PIN_WIDTH))
    pad_w += (pad_w - body_w) % (2 * grid)
    pad_h = kit.to_dbu(PIN_WIDTH)
    sketch = Sketch()

    # body, block and marker; the body runs from y = 0 to body_l
    sketch.add("poly", 0, -head, body_w, body_l + head)
    sketch.add(resistor["body"], 0, 0, body_w, body_l)
    ext = rule("salblock_ext")
    sketch.add(resistor["block"], -ext, 0, body_w + ext, body_l)
    for layer, key in resistor["cover"].items():
        margin = rule(key)
        sketch.add(layer, -margin, -head - margin, body_w + margin, body_l + head + margin)

    # heads: Cont exactly salblock_cont_space from the block (Rhi.d), then a pad from li to met2
    inset = rule("poly_enc_licon")
    columns = cut_row(inset, body_w - inset, licon, rule("licon_space"), grid)
    pad_x = (body_w - pad_w) // 2
    enclose = rule("li_enc_licon_end")
    rows = {"r0": -to_block - licon, "r1": body_l + to_block}
    for port, row in rows.items():
        for x in columns:
            sketch.add("licon", x, row, x + licon, row + licon)
        if port == "r0":
            pad = (pad_x, row + licon + enclose - pad_h, pad_x + pad_w, row + licon + enclose)
        else:
            pad = (pad_x, row - enclose, pad_x + pad_w, row - enclose + pad_h)
        box = db.Box(*pad)
        for lower, upper in (("li", "met1"), ("met1", "met2")):
            cut, cuts, _, _ = cut_array(kit, lower, upper, box)
            for cut_box in cuts:
                sketch.add(cut, cut_box.left, cut_box.bottom, cut_box.right, cut_box.top)
        sketch.add("li", *pad)
        sketch.add("met1", *pad)
        sketch.pin(port, "met2", *pad)

    if name is None:
        name = f"polyres_w{_label(width)}_l{_label(length)}"
    cell = Cell(name, kit, layout)
    for port in ("r0", "r1", "b"):
        cell.add_port(port)
    cell.body_ports.add("b")
    outline = sketch.bbox()
    sketch.draw(cell, -outline.left, -outline.bottom)
    cell.add_device("res", "res_high", ["r0", "r1", "b"], w=width, l=length)
    return cell
