"""Guard ring: a closed, contacted tap ring around a box, with its met1 as the pins."""

from slicetile.cell import Cell
from slicetile.kit import RuleError, format_number, load_kit
from slicetile.primitives.route import Sketch, check_coordinate, check_length, check_net, cut_row, limit, rule_dbu, snap_down

# kind: tap implant, well
KINDS = {"p": ("psdm", None), "n": ("nsdm", "nwell")}


def ring_gap(kit):
    """Space in um from the box to the ring's inner tap edge.

    Whatever is placed in the box must keep its implants, wells, li and metal inside the box.
    """
    keys = ("li_space", "met1_space", "implant_enc_tap")
    gap = max(kit.rule(key) for key in keys)
    return max(gap, kit.rule("diff_tap_space") - kit.rule("implant_enc_diff"))


def ring_width(kit):
    """The narrowest ring in um: the tap width, or a licon and an mcon across it with their least enclosures."""
    return max(value for value, _ in _width_terms(kit))


def _width_terms(kit):
    """Each lower bound of the ring width with the text that names its rules."""
    terms = [(kit.rule("tap_width"), limit(kit, "tap_width"))]
    for cut, enclosures in (("licon", ("diff_enc_licon",)), ("mcon", ("li_enc_mcon", "met1_enc_mcon"))):
        for key in enclosures:
            value = kit.snap(kit.rule(f"{cut}_size") + 2 * kit.rule(key))
            text = f"{format_number(value)} um, a {cut} of {limit(kit, f'{cut}_size')} with {limit(kit, key)} either side"
            terms.append((value, text))
    return terms


def smallest_box(kit):
    """Shortest side of the box, so that the hole in the ring's implant keeps the implant spacing."""
    return kit.snap_up(kit.rule("implant_space") + 2 * kit.rule("implant_enc_tap") - 2 * ring_gap(kit))


def guard_ring(kit, kind, box, net, width=None, layout=None, name=None):
    """A p (substrate) or n (nwell) tap ring around box = (x1, y1, x2, y2) um, drawn in the box's coordinates.

    The n ring's nwell covers the whole inside, so PMOS placed there share it.
    """
    kit = load_kit(kit)
    if kind not in KINDS:
        raise RuleError(f"unknown guard ring kind {kind!r}; known: {', '.join(KINDS)}")
    check_net("guard ring net", net)
    try:
        x1, y1, x2, y2 = box
    except (TypeError, ValueError):
        raise RuleError(f"guard ring box must be (x1, y1, x2, y2) in um, not {box!r}") from None
    corners = [check_coordinate(kit, f"guard ring box {label}", value) for label, value in zip(("x1", "y1", "x2", "y2"), box)]
    if width is None:
        width = ring_width(kit)
    check_length(kit, "guard ring width", width)
    for value, text in _width_terms(kit):
        if width < value - 1e-9:
            raise RuleError(f"guard ring width {format_number(width)} um is under {text}")
    shortest = smallest_box(kit)
    if min(x2 - x1, y2 - y1) < shortest - 1e-9:
        raise RuleError(
            f"guard ring box {format_number(x2 - x1)} x {format_number(y2 - y1)} um is too small: each side must be at least "
            f"{format_number(shortest)} um, so that the hole in the ring's implant keeps {limit(kit, 'implant_space')}"
        )

    sketch = _draw(kit, kind, corners, kit.to_dbu(width), net)
    cell = Cell(name or f"guard_ring_{kind}", kit, layout)
    cell.add_port(net)
    sketch.draw(cell)
    cell.intent.guarded.append({"kind": kind, "box": [x1, y1, x2, y2], "net": net})
    return cell


def _draw(kit, kind, corners, width, net):
    implant, well = KINDS[kind]

    def rule(key):
        return rule_dbu(kit, key)

    grid = kit.to_dbu(kit.grid)
    gap = kit.to_dbu(ring_gap(kit))
    x1, y1, x2, y2 = corners
    inner = (x1 - gap, y1 - gap, x2 + gap, y2 + gap)
    outer = (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)
    sides = [
        (outer[0], outer[1], outer[2], inner[1]),
        (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]),
        (inner[2], inner[1], outer[2], inner[3]),
    ]
    sketch = Sketch()

    # tap, li and met1 all round
    for side in sides:
        sketch.add("tap", *side)
        sketch.add("li", *side)
        sketch.pin(net, "met1", *side)

    # implant ring and, for an n ring, the well over everything
    margin = rule("implant_enc_tap")
    for left, bottom, right, top in sides:
        sketch.add(implant, left - margin, bottom - margin, right + margin, top + margin)
    if well:
        margin = rule("nwell_enc_ntap")
        sketch.add(well, outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)

    # licon and mcon along the sides, the long sides' rows taking the corners
    for cut, space in (("licon", rule("licon_space")), ("mcon", rule("mcon_space"))):
        size = rule(f"{cut}_size")
        inset = snap_down((width - size) // 2, grid)
        for y in (outer[1] + inset, inner[3] + inset):
            for x in cut_row(inner[0], inner[2], size, space, grid):
                sketch.add(cut, x, y, x + size, y + size)
        low, high = outer[1] + inset + size + space, outer[3] - inset - size - space
        for x in (outer[0] + inset, inner[2] + inset):
            for y in cut_row(low, high, size, space, grid):
                sketch.add(cut, x, y, x + size, y + size)
    return sketch


def inner_edge(kit, box):
    """The ring's inner tap edge, in um, for a box."""
    gap = ring_gap(kit)
    x1, y1, x2, y2 = box
    return (x1 - gap, y1 - gap, x2 + gap, y2 + gap)


def outer_edge(kit, box, width=None):
    """The ring's outer tap edge, in um."""
    width = ring_width(kit) if width is None else width
    x1, y1, x2, y2 = inner_edge(kit, box)
    return (round(x1 - width, 6), round(y1 - width, 6), round(x2 + width, 6), round(y2 + width, 6))
