"""MOS transistor: vertical poly fingers across one diffusion row, pins on met2."""

import math

import klayout.db as db

from slicetile.cell import Cell
from slicetile.kit import RuleError, format_number, load_kit
from slicetile.primitives.route import Sketch, check_count, check_length, cut_row, limit, rule_dbu, snap_down, stretch

# kind: source/drain implant, well, threshold marker, spacing of a poly contact to the diffusion
KINDS = {
    "nmos": ("nsdm", None, None, "polycon_diff_space"),
    "pmos": ("psdm", "nwell", None, "polycon_pdiff_space"),
    "pmos_lvt": ("psdm", "nwell", "lvtn", "polycon_pdiff_space"),
}

# met2 pins: tall enough for a via2 with met3 on all sides, long enough for met3's area
PIN_WIDTH = 0.33
PIN_LENGTH = 0.75


def mos(kit, kind, w, l, fingers=1, multiplier=1, dummies=0, layout=None, name=None):
    """One transistor of fingers x multiplier gates of width w and length l (um).

    Pins d (met2, above), g (met2, below the gates) and s (met2, below g); port b has no pin.
    Dummies need an even number of gates, so that both ends of the row are source.
    The cell's outline (database units) covers the implant margins, including one the kit derives and
    does not draw, so place neighbours by it rather than by the bounding box.
    """
    kit = load_kit(kit)
    _check(kit, kind, w, l, fingers, multiplier, dummies)
    sketch = _draw(kit, kind, kit.to_dbu(w), kit.to_dbu(l), fingers * multiplier, dummies)

    if name is None:
        name = f"{kind}_w{_tag(w)}_l{_tag(l)}_f{fingers}"
        name += f"_m{multiplier}" if multiplier > 1 else ""
        name += f"_d{dummies}" if dummies else ""
    cell = Cell(name, kit, layout)
    for port in ("d", "g", "s", "b"):
        cell.add_port(port)
    cell.body_ports.add("b")
    outline = sketch.bbox()
    sketch.draw(cell, -outline.left, -outline.bottom)
    cell.outline = db.Box(0, 0, outline.width(), outline.height())
    cell.add_device("m0", kind, ["d", "g", "s", "b"], w=w, l=l, m=fingers * multiplier)
    return cell


def _check(kit, kind, w, l, fingers, multiplier, dummies):
    if kind not in KINDS or kind not in kit.devices:
        known = ", ".join(kind for kind in KINDS if kind in kit.devices)
        raise RuleError(f"unknown MOS kind {kind!r} for kit {kit.name}; known: {known}")
    check_length(kit, "mos w", w)
    check_length(kit, "mos l", l)
    if w < kit.rule("diff_width_mos") - 1e-9:
        raise RuleError(f"mos w = {w} um is under {limit(kit, 'diff_width_mos')}")
    if l < kit.rule("poly_width") - 1e-9:
        raise RuleError(f"mos l = {l} um is under {limit(kit, 'poly_width')}")
    if kind == "pmos_lvt" and l < kit.rule("pfet_lvt_length") - 1e-9:
        raise RuleError(f"pmos_lvt l = {l} um is under {limit(kit, 'pfet_lvt_length')}")
    check_count("mos fingers", fingers, 1)
    check_count("mos multiplier", multiplier, 1)
    check_count("mos dummies", dummies, 0)
    if dummies and fingers * multiplier % 2:
        raise RuleError(
            f"mos with dummies needs an even number of gates so that both ends are source; "
            f"fingers x multiplier = {fingers * multiplier}"
        )


def _draw(kit, kind, width, length, gates, dummies):
    implant, well, marker, polycon_key = KINDS[kind]

    def rule(key):
        return rule_dbu(kit, key)

    grid = kit.to_dbu(kit.grid)
    licon, licon_space = rule("licon_size"), rule("licon_space")
    mcon, mcon_space = rule("mcon_size"), rule("mcon_space")
    cut, enclose, enclose_end = rule("via_size"), rule("met1_enc_via"), rule("met1_enc_via_end")
    li_end = rule("li_enc_licon_end")
    li_side = _rule_or_zero(kit, "li_enc_licon")
    li_mcon, li_mcon_end = _side_and_end(kit, "li_enc_mcon")
    met1_mcon, met1_end = rule("met1_enc_mcon"), rule("met1_enc_mcon_end")
    poly_end = rule("poly_enc_licon_end")
    pin_width, pin_length = kit.to_dbu(PIN_WIDTH), kit.to_dbu(PIN_LENGTH)
    sketch = Sketch()

    # a row narrower than its contacts gets a wider pad of diffusion at each column
    fit = licon + 2 * rule("diff_enc_licon_end")
    bulge = _ceil_to((fit - width) / 2, grid) if width < fit else 0
    diff_low, diff_high = -bulge, width + bulge
    gate_space = rule("licon_gate_space")
    pad_half = licon // 2 + rule("diff_enc_licon")
    if bulge:
        gate_space = max(gate_space, rule("diff_enc_licon") + rule("poly_diff_space"))
        gate_space = max(gate_space, _ceil_to((rule("diff_space") - length) / 2, grid) + rule("diff_enc_licon"))

    # column widths on li and met1, and the pitch they need
    li_strip = max(licon + 2 * li_side, mcon + 2 * li_mcon, rule("li_width"))
    strip = max(licon, mcon + 2 * met1_mcon, cut + 2 * enclose, rule("met1_width"))
    needed = max(li_strip + rule("li_space"), strip + rule("met1_space"), mcon + mcon_space)
    gate_space = max(gate_space, _ceil_to((needed - length - licon) / 2, grid))

    # columns and gates along x
    total = gates + 2 * dummies
    pitch = length + licon + 2 * gate_space
    end = max(rule("diff_ext_gate"), gate_space + licon + rule("diff_enc_licon_end"))
    gate_left = [end + index * pitch for index in range(total)]
    centre = [end + index * pitch - gate_space - licon // 2 for index in range(total + 1)]
    diff_right = gate_left[-1] + length + end
    sources = list(range(dummies, dummies + gates + 1, 2))
    if dummies:
        sources = list(range(dummies)) + sources + list(range(total - dummies + 1, total + 1))
    drains = list(range(dummies + 1, dummies + gates + 1, 2))

    # contacts up each column
    licon_rows = cut_row(diff_low + rule("diff_enc_licon_end"), diff_high - rule("diff_enc_licon_end"), licon, licon_space, grid)
    li_low, li_high = licon_rows[0] - li_end, licon_rows[-1] + licon + li_end
    li_length = max(_ceil_to(kit.rule("li_area") / (li_strip * kit.dbu) / kit.dbu, grid), mcon + 2 * li_mcon_end)
    if li_high - li_low < li_length:
        grow = _ceil_to((li_length - (li_high - li_low)) / 2, grid)
        li_low, li_high = li_low - grow, li_high + grow
    mcon_rows = cut_row(li_low + li_mcon_end, li_high - li_mcon_end, mcon, mcon_space, grid)
    met1_low, met1_high = mcon_rows[0] - met1_end, mcon_rows[-1] + mcon + met1_end

    # a gate contact, from the bottom of its licon: mcon and via centred on it, and the li and met1 pads
    mcon_offset = snap_down((licon - mcon) // 2, grid)
    via_offset = snap_down((licon - cut) // 2, grid)
    li_pad_height = max(licon + 2 * li_end, mcon + 2 * li_mcon_end)
    li_pad_top = licon + _ceil_to((li_pad_height - licon) / 2, grid)
    li_pad_low = li_pad_top - li_pad_height
    li_pad_low = min(li_pad_low, li_pad_top - _ceil_to(kit.rule("li_area") / (li_strip * kit.dbu) / kit.dbu, grid))
    pad_top = max(via_offset + cut + enclose_end, mcon_offset + mcon + met1_end)
    pad_bottom = min(via_offset - enclose_end, mcon_offset - met1_end)
    met1_pad_low = min(pad_bottom, pad_top - _ceil_to(kit.rule("met1_area") / (strip * kit.dbu) / kit.dbu, grid))

    # gate contacts below the row, clear of the diffusion, the column li and the column met1
    contact_top = min(
        diff_low - rule(polycon_key),
        diff_low - rule("poly_diff_space") - poly_end,
        li_low - rule("li_space") - (li_pad_top - licon),
        met1_low - rule("met1_space") - (pad_top - licon),
    )
    contact_top = snap_down(contact_top, grid)
    contact_low = contact_top - licon
    bar_low, bar_high = contact_low - poly_end, contact_top + poly_end
    via_low = contact_low + via_offset
    pad_low, pad_high = contact_low + pad_bottom, contact_low + pad_top

    # met2 pins: g under the gates, s under g, d over the row
    gate_pin_low = snap_down(via_low + cut // 2 - pin_width // 2, grid)
    source_pin_high = gate_pin_low - rule("met2_space")
    source_pin_low = source_pin_high - pin_width
    source_via = snap_down(source_pin_low + (pin_width - cut) // 2, grid)
    drain_pin_low = width + rule("poly_endcap")
    drain_via = snap_down(drain_pin_low + (pin_width - cut) // 2, grid)

    # diffusion, implant, well and threshold marker
    sketch.add("diff", 0, 0, diff_right, width)
    if bulge:
        for x in centre:
            sketch.add("diff", x - pad_half, diff_low, x + pad_half, diff_high)
    margin = rule("implant_enc_diff")
    sketch.add(implant, -margin, diff_low - margin, diff_right + margin, diff_high + margin)
    if well:
        margin = rule("nwell_enc_pdiff")
        low_x, high_x = stretch(-margin, diff_right + margin, rule("nwell_width"), diff_right // 2, grid)
        low_y, high_y = stretch(diff_low - margin, diff_high + margin, rule("nwell_width"), width // 2, grid)
        sketch.add(well, low_x, low_y, high_x, high_y)
    if marker:
        margin = rule("lvtn_enc_gate")
        sketch.add(marker, -margin, -margin, diff_right + margin, width + margin)

    # poly fingers, the gate bar and the dummy bars
    for left in gate_left:
        sketch.add("poly", left, bar_low, left + length, width + rule("poly_endcap"))
    first, last = gate_left[dummies], gate_left[dummies + gates - 1] + length
    reach = licon // 2 + rule("poly_enc_licon")
    sketch.add("poly", min(first, centre[drains[0]] - reach), bar_low, max(last, centre[drains[-1]] + reach), bar_high)
    dummy_sets = []
    if dummies:
        dummy_sets = [(0, dummies - 1, 0, dummies), (total - dummies, total - 1, total - dummies, total)]
    contacts = [centre[column] for column in drains]
    for first_gate, last_gate, first_column, last_column in dummy_sets:
        low, high = gate_left[first_gate], gate_left[last_gate] + length
        middle = snap_down((low + high) // 2, grid)
        sketch.add("poly", min(low, middle - reach), bar_low, max(high, middle + reach), bar_high)
        contacts.append(middle)
        # tie the dummy gates to the source columns either side on met1
        sketch.add("met1", centre[first_column] - strip // 2, pad_low, centre[last_column] + strip // 2, pad_high)

    # poly contacts: licon, li, mcon and met1, with npc around them all
    for x in contacts:
        left = x - licon // 2
        sketch.add("licon", left, contact_low, left + licon, contact_top)
        sketch.add("li", x - li_strip // 2, contact_low + li_pad_low, x - li_strip // 2 + li_strip, contact_low + li_pad_top)
        sketch.add("mcon", left + mcon_offset, contact_low + mcon_offset, left + mcon_offset + mcon, contact_low + mcon_offset + mcon)
    npc = rule("npc_enc_polycon")
    sketch.add("npc", min(contacts) - licon // 2 - npc, contact_low - npc, max(contacts) + licon // 2 + npc, contact_top + npc)
    for column in drains:
        x = centre[column]
        sketch.add("met1", x - strip // 2, contact_low + met1_pad_low, x + strip // 2, pad_high)
        sketch.add("via", x - cut // 2, via_low, x + cut // 2, via_low + cut)

    # source and drain columns, each met1 long enough for its area
    met1_length = _ceil_to(kit.rule("met1_area") / (strip * kit.dbu) / kit.dbu, grid)
    for column in range(total + 1):
        x = centre[column]
        for y in licon_rows:
            sketch.add("licon", x - licon // 2, y, x + licon // 2, y + licon)
        sketch.add("li", x - li_strip // 2, li_low, x - li_strip // 2 + li_strip, li_high)
        for y in mcon_rows:
            sketch.add("mcon", x - mcon // 2, y, x - mcon // 2 + mcon, y + mcon)
        if column in drains:
            low, high, cut_low = met1_low, drain_via + cut + enclose_end, drain_via
        else:
            low, high, cut_low = source_via - enclose_end, met1_high, source_via
        sketch.add("met1", x - strip // 2, low, x + strip // 2, max(high, low + met1_length))
        sketch.add("via", x - cut // 2, cut_low, x + cut // 2, cut_low + cut)

    # pins, each joining every column of its terminal
    reach = cut // 2 + rule("met2_enc_via_end")
    for port, columns, low in (("d", drains, drain_pin_low), ("s", sources, source_pin_low), ("g", drains, gate_pin_low)):
        xs = [centre[column] for column in columns]
        left, right = stretch(min(xs) - reach, max(xs) + reach, pin_length, diff_right // 2, grid)
        sketch.pin(port, "met2", left, low, right, low + pin_width)
    return sketch


def _rule_or_zero(kit, key):
    # a kit without the rule has no enclosure to keep there
    return rule_dbu(kit, key) if key in kit.rules else 0


def _side_and_end(kit, key):
    """An enclosure on the sides and on the ends, the end falling back to the side where the kit has one value."""
    side = rule_dbu(kit, key)
    return side, rule_dbu(kit, f"{key}_end") if f"{key}_end" in kit.rules else side


def _ceil_to(value, grid):
    return math.ceil(round(value / grid, 6)) * grid


def _tag(value):
    return format_number(value).replace(".", "p")
