"""LU.b and the wide-metal spacing rules of IHP SG13G2, measured on a drawn GDS."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db


class RuleError(Exception):
    pass


# the kit's layer names; their numbers are read at run time from
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp (Activ.drawing is 1/0, Metal1.drawing 8/0)
LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD.block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell.block": "PWell.block",
    "IND": "IND.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# (layer, kit rule, wider than, parallel run above, space) in um; the kit's
# values are in libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
WIDE_RULES = [("Metal1", "M1.e", 0.30, 1.0, 0.22), ("Metal1", "M1.f", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_RULES.append((f"Metal{number}", f"M{number}.e", 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"Metal{number}", f"M{number}.f", 10.0, 10.0, 0.60))
WIDE_RULES.append(("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0))

LUB_LIMIT = 20.0
# spaces farther than this beyond their limit are not searched
SEARCH_WINDOW = 2.0


def layer_map(pdk_root=None):
    """GDS layer and datatype of each name in LAYER_NAMES, read from the kit's sg13g2.lyp."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set: the kit's layer map can't be read")
    path = os.path.join(pdk_root, LAYER_FILE)
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file (the kit's layer map)")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuleError(f"{path}: {error}") from None
    sources = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources.setdefault(name.strip(), source.strip())
    found = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise RuleError(f"{path}: no layer {name}")
        layer, _, datatype = sources[name].split("@")[0].partition("/")
        try:
            found[key] = (int(layer), int(datatype))
        except ValueError:
            raise RuleError(f"{path}: layer {name} has source {sources[name]!r}") from None
    return found


def read_layout(path, top_name=None):
    """The layout and its top cell; only a GDS file with one top cell (or the one named) is read."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    with open(path, "rb") as handle:
        head = handle.read(4)
    # every GDS stream opens with a HEADER record: length 6, type 0x00, data type 0x02
    if head != b"\x00\x06\x00\x02":
        raise RuleError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None
    tops = [cell for cell in layout.top_cells()]
    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {top_name}")
        return layout, cell
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) > 1:
        names = " ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"{path}: {len(tops)} top cells ({names}); name one with --top")
    return layout, tops[0]


def flat_regions(layout, cell, layers):
    regions = {}
    for key, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        regions[key] = region
    return regions


def disk(radius, sides):
    """A polygon with its sides tangent to a circle of radius dbu, so it holds the circle."""
    outer = radius / math.cos(math.pi / sides)
    points = []
    for index in range(sides):
        angle = 2 * math.pi * (index + 0.5) / sides
        points.append(db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return db.Polygon(points)


def uncovered(area, ties, radius, sides):
    """The part of area farther than radius (dbu) from every tie; ties are convex pieces."""
    if radius <= 0:
        return area - db.Region([piece for piece, _ in ties])
    shape = disk(radius, sides)
    rest = area
    # one convex piece at a time: a union of large disks merges far slower
    for piece, box in ties:
        if rest.is_empty():
            break
        if not box.enlarged(radius + 2, radius + 2).overlaps(rest.bbox()):
            continue
        rest = rest - db.Region(piece.minkowski_sum(shape, False))
    return rest


def fine_sides(radius):
    # tangent sides overshoot the circle by about r pi^2 / 2 n^2, kept under 0.25 dbu
    return max(64, 32 * math.ceil(math.pi * math.sqrt(2 * max(radius, 1)) / 32))


def latchup(regions, dbu):
    """LU.b: the largest distance from any point of N+ Activ outside NWell to a substrate tie."""
    # as the kit's deck: pwell is all but NWell and PWell.block, N+ is Activ not pSD or nSD.block
    well = regions["NWell"] + regions["PWell.block"]
    active = regions["Activ"]
    nplus = ((active - regions["pSD"] - regions["nSD.block"]) - well).merged()
    ties = ((active & regions["pSD"]) - well).merged()
    if nplus.is_empty():
        raise RuleError("no N+ Activ outside NWell: LU.b has nothing to measure")
    if ties.is_empty():
        raise RuleError(f"no substrate tie (P+ Activ outside NWell) for {nplus.count()} N+ areas: LU.b fails")

    tie_count = ties.count()
    box = nplus.bbox() + ties.bbox()
    ties = [(piece, piece.bbox()) for piece in ties.decompose_convex_to_region().each()]
    limit = round(LUB_LIMIT / dbu)
    high = math.ceil(math.hypot(box.width(), box.height())) + 2

    # coarse bracket with 32-gons, then exact to 1 dbu
    coarse = 32
    low, rest = 0, nplus
    while high - low > max(2, high * 0.002):
        middle = (low + high) // 2
        remainder = uncovered(rest, ties, middle, coarse)
        if remainder.is_empty():
            high = middle
        else:
            low, rest = middle, remainder
    low = max(0, low - 2)
    high = math.ceil(high / math.cos(math.pi / coarse)) + 2

    sides = fine_sides(max(high, limit))
    rest = uncovered(nplus, ties, low, sides)
    while not uncovered(nplus, ties, high, sides).is_empty():
        high *= 2
    if rest.is_empty():
        raise RuleError("LU.b search lost its lower bound")
    while high - low > 1:
        middle = (low + high) // 2
        remainder = uncovered(rest, ties, middle, sides)
        if remainder.is_empty():
            high = middle
        else:
            low, rest = middle, remainder

    pieces = sorted(rest.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    center = pieces[0].bbox().center()
    beyond = uncovered(nplus, ties, limit, sides)
    violations = nplus.interacting(beyond).count() if not beyond.is_empty() else 0
    return {
        "worst": high * dbu,
        "violations": violations,
        "areas": nplus.count(),
        "ties": tie_count,
        "place": (center.x * dbu, center.y * dbu),
    }


def overlap(piece, other):
    """Length of piece projected onto other, within other's ends."""
    direction = other.d()
    length = other.length()
    if length == 0:
        return 0
    ends = [
        ((point.x - other.p1.x) * direction.x + (point.y - other.p1.y) * direction.y) / length
        for point in (piece.p1, piece.p2)
    ]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def middle(piece, other):
    """Halfway between the middle of piece and its foot on other's line."""
    x = (piece.p1.x + piece.p2.x) / 2
    y = (piece.p1.y + piece.p2.y) / 2
    direction = other.d()
    along = ((x - other.p1.x) * direction.x + (y - other.p1.y) * direction.y) / max(other.sq_length(), 1)
    foot_x = other.p1.x + along * direction.x
    foot_y = other.p1.y + along * direction.y
    return db.DPoint((x + foot_x) / 2, (y + foot_y) / 2)


def wide_spacing(regions, dbu):
    """Space beside each wide line over a parallel run, against its kit rule: (pairs, wide lines of each
    rule), a pair a wide line's side that faces a neighbour within SEARCH_WINDOW of the required space."""
    metal = {name: regions[name] for name in METALS}
    if all(region.is_empty() for region in metal.values()):
        raise RuleError("no Metal1 to Metal5 or TopMetal2: wide spacing has nothing to measure")

    window = round(SEARCH_WINDOW / dbu)
    pairs = []
    wide_lines = {}
    for layer, rule, width, run, space in WIDE_RULES:
        lines = metal[layer]
        if lines.is_empty():
            continue
        half = round(width / dbu / 2)
        # an opening by half the width keeps what is wider, as the kit's deck does;
        # its TM2.bR takes no inductor as a wide line
        wide = lines - regions["IND"] if layer == "TopMetal2" else lines
        wide = wide.sized(-half).sized(half)
        wide_lines[rule] = wide.count()
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        required = round(space / dbu)
        least_run = round(run / dbu) + 1

        # the kit's sep of metal against its wide part misses two wide lines facing each
        # other (their coincident edges shield the pair), so spaces come from one layer and
        # a pair counts where a wide line's side faces its neighbour over the run
        found = lines.space_check(
            required + window, False, db.Metrics.Projection, None, least_run, None, True
        )
        for pair in found.each():
            closest = None
            for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
                for piece in (db.Edges([own]) & wide_edges).each():
                    if overlap(piece, other) >= least_run:
                        facing = db.EdgePair(piece, other)
                        if closest is None or facing.distance() < closest.distance():
                            closest = facing
            if closest is None:
                continue
            distance = closest.distance()
            center = middle(closest.first, closest.second)
            pairs.append({
                "layer": layer,
                "rule": rule,
                "space": distance * dbu,
                "required": space,
                "margin": (distance - required) * dbu,
                "place": (center.x * dbu, center.y * dbu),
            })
    return pairs, wide_lines


def measure(path, top_name=None, pdk_root=None):
    layers = layer_map(pdk_root)
    layout, cell = read_layout(path, top_name)
    regions = flat_regions(layout, cell, layers)
    lub = latchup(regions, layout.dbu)
    pairs, wide_lines = wide_spacing(regions, layout.dbu)
    return lub, pairs, wide_lines


def report(lub, pairs, wide_lines):
    lines = [
        f"lub_worst_um = {lub['worst']:.3f}",
        f"lub_violations = {lub['violations']}",
        f"lub_areas = {lub['areas']}",
        f"lub_ties = {lub['ties']}",
        "lub_worst_place: N+ Activ at x {:.3f} y {:.3f} um".format(*lub["place"]),
    ]
    violations = sum(1 for pair in pairs if pair["margin"] < 0)
    if pairs:
        worst = min(pairs, key=lambda pair: pair["margin"])
        lines.append(f"wide_space_margin_um = {worst['margin']:.3f}")
        lines.append(
            "wide_space_worst: {} {} at x {:.3f} y {:.3f} um, space {:.3f} um, required {:.2f} um".format(
                worst["layer"], worst["rule"], *worst["place"], worst["space"], worst["required"]
            )
        )
    else:
        # no pair to measure: the margin is at least the search window, printed as that bound
        lines.append(f"wide_space_margin_um = {SEARCH_WINDOW:.3f}")
        lines.append(f"wide_space_worst: no wide line faces a neighbour over its rule's run within {SEARCH_WINDOW} um "
                     "of its required space, so the margin printed is the search window, a lower bound")
    lines.append(f"wide_space_violations = {violations}")
    lines.append(f"wide_space_pairs = {len(pairs)}")
    lines.append(f"wide_space_lines = {sum(wide_lines.values())}")
    lines.append("wide_space_lines_by_rule: " + " ".join(f"{rule}:{count}" for rule, count in wide_lines.items()))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to measure (default: the only top cell)")
    arguments = parser.parse_args(argv)
    try:
        lub, pairs, wide_lines = measure(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    print(report(lub, pairs, wide_lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
