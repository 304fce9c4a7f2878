"""Via stacks, straps and routes, and the geometry helpers the other primitives share."""

import functools
import math

import klayout.db as db

from slicetile.cell import Cell
from slicetile.kit import KITS_DIR, RuleError, format_number, load_kit


# rule values and their names

@functools.lru_cache(maxsize=None)
def _rule_notes(kit_name):
    """The comment after each key of the kit's [rules], which names the rule."""
    path = KITS_DIR / f"{kit_name}.toml"
    notes, section = {}, None
    if not path.is_file():
        return notes
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith("["):
            section = stripped
        elif section == "[rules]" and "=" in stripped and "#" in stripped:
            key = stripped.split("=", 1)[0].strip()
            notes[key] = stripped.split("#", 1)[1].strip()
    return notes


def limit(kit, key):
    """A rule value for a message, such as '0.42 um (diff_width_mos, difftap.2 (transistor width))'."""
    note = _rule_notes(kit.name).get(key)
    value = format_number(kit.rule(key))
    return f"{value} um ({key}, {note})" if note else f"{value} um ({key})"


def rule_dbu(kit, key):
    return kit.to_dbu(kit.rule(key))


# parameter checks

def check_length(kit, what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{what} must be a length in um, not {value!r}")
    if value <= 0:
        raise RuleError(f"{what} = {value} um must be positive")
    kit.check_grid(what, round(value, 9))
    return kit.to_dbu(value)


def check_coordinate(kit, what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{what} must be a coordinate in um, not {value!r}")
    kit.check_grid(what, round(value, 9))
    return kit.to_dbu(value)


def check_count(what, value, minimum):
    if isinstance(value, bool) or not isinstance(value, int):
        raise RuleError(f"{what} must be a whole number, not {value!r}")
    if value < minimum:
        raise RuleError(f"{what} = {value} is below its limit of {minimum}")
    return value


def check_net(what, net):
    if not isinstance(net, str) or not net or any(char.isspace() for char in net):
        raise RuleError(f"{what} must be a net name without spaces, not {net!r}")
    return net


def check_metal(kit, layer):
    if layer not in kit.metals:
        raise RuleError(f"'{layer}' is not a routing metal of kit {kit.name}; known: {', '.join(kit.metals)}")
    return layer


# geometry in database units

def snap_down(value, grid):
    return value // grid * grid


def cut_row(start, stop, size, space, grid):
    """Lower edges of as many cuts as fit between start and stop, centred and on the grid."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + snap_down((stop - start - used) // 2, grid)
    return [first + index * (size + space) for index in range(count)]


def stretch(low, high, minimum, centre, grid):
    """Widen [low, high] to at least minimum, around centre where it must grow."""
    if high - low >= minimum:
        return low, high
    low = min(low, snap_down(centre - minimum // 2, grid))
    return low, max(high, low + minimum)


class Sketch:
    """Shapes and pins in database units, drawn into a cell once the outline is known."""

    def __init__(self):
        self.shapes = []
        self.pins = []

    def add(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, db.Box(x1, y1, x2, y2)))

    def pin(self, port, layer, x1, y1, x2, y2):
        self.pins.append((port, layer, db.Box(x1, y1, x2, y2)))

    def bbox(self):
        box = db.Box()
        for _, shape in self.shapes + [(layer, shape) for _, layer, shape in self.pins]:
            box += shape
        return box

    def draw(self, cell, dx=0, dy=0):
        shift = db.Trans(dx, dy)
        for layer, box in self.shapes:
            cell.shape(layer, box.transformed(shift))
        for port, layer, box in self.pins:
            cell.pin(port, layer, box.transformed(shift))


# cut arrays

def _cut_rules(kit, lower, upper):
    cut = kit.cuts[upper]
    size, space = rule_dbu(kit, f"{cut}_size"), rule_dbu(kit, f"{cut}_space")
    side, end, keys = 0, 0, []
    for metal in (lower, upper):
        key = f"{metal}_enc_{cut}"
        value = rule_dbu(kit, key)
        keys.append(key)
        end_key = f"{key}_end"
        end_value = rule_dbu(kit, end_key) if end_key in kit.rules else value
        if end_key in kit.rules:
            keys.append(end_key)
        side, end = max(side, value), max(end, end_value)
    return cut, size, space, side, end, keys


def cut_array(kit, lower, upper, box):
    """Cuts between two adjacent metals filling box, each metal enclosing them by its rules.

    The larger (end) enclosure is taken on one pair of opposite sides, whichever way gives more cuts.
    Where the kit names a wider space for large arrays ({cut}_space_array beyond {cut}_array_lines lines
    each way), one direction takes it.
    """
    grid = kit.to_dbu(kit.grid)
    cut, size, space, side, end, keys = _cut_rules(kit, lower, upper)
    spacings = [(space, space)]
    lines = None
    if f"{cut}_space_array" in kit.rules:
        wide, lines = rule_dbu(kit, f"{cut}_space_array"), kit.rule(f"{cut}_array_lines")
        spacings += [(wide, space), (space, wide)]
    best = []
    for enclose_x, enclose_y in ((side, end), (end, side)):
        for space_x, space_y in spacings:
            xs = cut_row(box.left + enclose_x, box.right - enclose_x, size, space_x, grid)
            ys = cut_row(box.bottom + enclose_y, box.top - enclose_y, size, space_y, grid)
            # an array of more than so many lines each way needs the wider space one way
            if lines is not None and space_x == space_y and len(xs) > lines and len(ys) > lines:
                continue
            cuts = [db.Box(x, y, x + size, y + size) for x in xs for y in ys]
            if len(cuts) > len(best):
                best = cuts
    return cut, best, (size + 2 * side, size + 2 * end), keys


# the cells

def _check_metal_size(kit, layer, width_dbu, length_dbu, what):
    """Refuse a metal rectangle under the layer's width or area."""
    width_key, area_key = f"{layer}_width", f"{layer}_area"
    if min(width_dbu, length_dbu) < rule_dbu(kit, width_key):
        raise RuleError(f"{what}: {layer} {min(width_dbu, length_dbu) * kit.dbu:.3f} um wide is under {limit(kit, width_key)}")
    area = width_dbu * length_dbu * kit.dbu * kit.dbu
    if area_key in kit.rules and area < kit.rule(area_key) - 1e-9:
        raise RuleError(f"{what}: {layer} area {area:.4f} um2 is under {format_number(kit.rule(area_key))} um2 ({area_key}, {_rule_notes(kit.name).get(area_key, '')})")


def via(kit, bottom, top, width, height, net="n", layout=None, name=None):
    """A stack of cuts from metal bottom to metal top; every metal is width x height um with its lower left at the origin."""
    kit = load_kit(kit)
    check_metal(kit, bottom)
    check_metal(kit, top)
    check_net("via net", net)
    low, high = kit.metals.index(bottom), kit.metals.index(top)
    if low >= high:
        raise RuleError(f"via from {bottom} to {top}: the bottom metal must lie below the top one ({' < '.join(kit.metals)})")
    width_dbu = check_length(kit, "via width", width)
    height_dbu = check_length(kit, "via height", height)
    what = f"via {bottom}-{top} {format_number(width)} x {format_number(height)} um"
    layers = kit.metals[low:high + 1]
    for layer in layers:
        _check_metal_size(kit, layer, width_dbu, height_dbu, what)

    box = db.Box(0, 0, width_dbu, height_dbu)
    arrays = []
    for lower, upper in zip(layers, layers[1:]):
        cut, cuts, needed, keys = cut_array(kit, lower, upper, box)
        if not cuts:
            raise RuleError(
                f"{what} holds no {cut}: one needs {needed[0] * kit.dbu:.3f} x {needed[1] * kit.dbu:.3f} um "
                f"({', '.join(limit(kit, key) for key in keys)})"
            )
        arrays.append((cut, cuts))

    cell = Cell(name or f"via_{bottom}_{top}_{_tag(width)}x{_tag(height)}", kit, layout)
    cell.add_port(net)
    for layer in layers:
        cell.pin(net, layer, box)
    for cut, cuts in arrays:
        for cut_box in cuts:
            cell.shape(cut, cut_box)
    return cell


def strap(kit, layer, width, length, net="n", vertical=False, layout=None, name=None):
    """A straight bar of one metal, length along x (or y when vertical), lower left at the origin."""
    kit = load_kit(kit)
    check_metal(kit, layer)
    check_net("strap net", net)
    width_dbu = check_length(kit, "strap width", width)
    length_dbu = check_length(kit, "strap length", length)
    what = f"strap on {layer} {format_number(width)} x {format_number(length)} um"
    if width_dbu < rule_dbu(kit, f"{layer}_width"):
        raise RuleError(f"{what}: width {format_number(width)} um is under {limit(kit, f'{layer}_width')}")
    _check_metal_size(kit, layer, width_dbu, length_dbu, what)

    cell = Cell(name or f"strap_{layer}_{_tag(width)}x{_tag(length)}", kit, layout)
    cell.add_port(net)
    if vertical:
        cell.pin(net, layer, db.Box(0, 0, width_dbu, length_dbu))
    else:
        cell.pin(net, layer, db.Box(0, 0, length_dbu, width_dbu))
    return cell


def route(kit, layer, width, points, net="n", layout=None, name=None):
    """A Manhattan path of one metal through points (um, in the cell's own coordinates).

    Every segment runs past its end points by half the width, so corners and ends are square.
    An odd number of grid steps puts the extra step above or right of the centre line.
    """
    kit = load_kit(kit)
    check_metal(kit, layer)
    check_net("route net", net)
    width_dbu = check_length(kit, "route width", width)
    if width_dbu < rule_dbu(kit, f"{layer}_width"):
        raise RuleError(f"route on {layer}: width {format_number(width)} um is under {limit(kit, f'{layer}_width')}")
    try:
        pairs = [tuple(point) for point in points]
    except TypeError:
        raise RuleError(f"route points must be a list of (x, y) pairs, not {points!r}") from None
    if any(len(pair) != 2 for pair in pairs):
        raise RuleError(f"route points must be (x, y) pairs, not {points!r}")
    corners = [(check_coordinate(kit, f"route point {index} x", x), check_coordinate(kit, f"route point {index} y", y))
               for index, (x, y) in enumerate(pairs)]
    corners = [point for index, point in enumerate(corners) if index == 0 or point != corners[index - 1]]
    if len(corners) < 2:
        raise RuleError("a route needs at least two distinct points")

    grid = kit.to_dbu(kit.grid)
    below = snap_down(width_dbu // 2, grid)
    above = width_dbu - below
    region = db.Region()
    for index, ((x1, y1), (x2, y2)) in enumerate(zip(corners, corners[1:])):
        if x1 != x2 and y1 != y2:
            raise RuleError(
                f"route segment {index} from ({x1 * kit.dbu:.3f}, {y1 * kit.dbu:.3f}) to "
                f"({x2 * kit.dbu:.3f}, {y2 * kit.dbu:.3f}) um is diagonal; routes are Manhattan"
            )
        region.insert(db.Box(min(x1, x2) - below, min(y1, y2) - below, max(x1, x2) + above, max(y1, y2) + above))
    region.merge()
    area = region.area() * kit.dbu * kit.dbu
    area_key = f"{layer}_area"
    if area_key in kit.rules and area < kit.rule(area_key) - 1e-9:
        raise RuleError(f"route on {layer}: area {area:.4f} um2 is under {format_number(kit.rule(area_key))} um2 ({area_key})")

    cell = Cell(name or f"route_{layer}_{_tag(width)}", kit, layout)
    cell.add_port(net)
    for polygon in region.each():
        for part in polygon.decompose_trapezoids():
            cell.pin(net, layer, part.bbox())
    return cell


def _tag(value):
    return format_number(value).replace(".", "p").replace("-", "m")


def cut(top, kit, layer, x, y):
    """One square cut of layer centred on (x, y) um in cell top."""
    half = kit.rule(f"{layer}_size") / 2
    top.rect(layer, kit.snap(x - half), kit.snap(y - half), kit.snap(x + half), kit.snap(y + half))
