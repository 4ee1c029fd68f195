"""Small GDS cases for scripts/layout_rules.py, written into tests/cases/rules/."""

import os
import sys

import klayout.db as db

# sg13g2.lyp: Activ.drawing, pSD.drawing, NWell.drawing, Metal1..5.drawing, TopMetal2.drawing
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
FOLDER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "rules")


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        corners = [round(value * 1000) for value in (left, bottom, right, top)]
        self.top.shapes(index).insert(db.Box(*corners))

    def tie(self, left, bottom, right, top):
        self.box("Activ", left, bottom, right, top)
        self.box("pSD", left, bottom, right, top)

    def nplus(self, left, bottom, right, top):
        self.box("Activ", left, bottom, right, top)

    def lines(self, layer, x, y, width, length, space, other_width, other_shift=0.0):
        """A line and a neighbour to its right, the neighbour shifted up by other_shift."""
        self.box(layer, x, y, x + width, y + length)
        left = x + width + space
        self.box(layer, left, y + other_shift, left + other_width, y + other_shift + length)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


# lub 4.000 um at x -95
def lub_reference(drawing):
    drawing.tie(-100, 0, -99, 1)
    drawing.nplus(-97, 0, -95, 1)


# Metal1 space 1.0 beside a 0.5 line: margin 0.780 um
def metal_reference(drawing):
    drawing.lines("Metal1", -100, 10, 0.5, 5, 1.0, 0.2)


def wide_case(build):
    def make():
        drawing = Drawing()
        lub_reference(drawing)
        build(drawing)
        return drawing
    return make


def lub_case(build):
    def make():
        drawing = Drawing()
        metal_reference(drawing)
        build(drawing)
        return drawing
    return make


def cases():
    made = {}

    # Metal1 0.22 um beside a 0.5 um line
    made["m1_inside"] = wide_case(lambda d: d.lines("Metal1", 0, 0, 0.5, 5, 0.23, 0.16))
    made["m1_outside"] = wide_case(lambda d: d.lines("Metal1", 0, 0, 0.5, 5, 0.21, 0.16))
    made["m1_two_wide_outside"] = wide_case(lambda d: d.lines("Metal1", 0, 0, 0.5, 5, 0.21, 0.5))

    # Metal2 to Metal5 0.24 um
    for number in range(2, 6):
        layer = f"Metal{number}"
        made[f"m{number}_inside"] = wide_case(lambda d, layer=layer: d.lines(layer, 0, 0, 0.5, 5, 0.25, 0.2))
        made[f"m{number}_outside"] = wide_case(lambda d, layer=layer: d.lines(layer, 0, 0, 0.5, 5, 0.23, 0.2))

    # width at and just over the limit, beside the Metal1 reference
    def narrow(layer, width, space):
        def build(drawing):
            metal_reference(drawing)
            drawing.lines(layer, 0, 0, width, 5, space, 0.2)
        return wide_case(build)
    made["m1_width_limit"] = narrow("Metal1", 0.30, 0.20)
    made["m1_width_over"] = narrow("Metal1", 0.31, 0.20)
    made["m2_width_limit"] = narrow("Metal2", 0.39, 0.22)
    made["m2_width_over"] = narrow("Metal2", 0.40, 0.22)

    # parallel run at and just over 1 um
    def run(overlap):
        def build(drawing):
            metal_reference(drawing)
            drawing.lines("Metal1", 0, 0, 0.5, 5, 0.20, 0.5, other_shift=5 - overlap)
        return wide_case(build)
    made["m1_run_limit"] = run(1.00)
    made["m1_run_over"] = run(1.01)

    # 0.6 um beside lines over 10 um wide and 10 um long
    for layer, short in (("Metal1", "m1"), ("Metal3", "m3")):
        made[f"{short}_ten_inside"] = wide_case(lambda d, layer=layer: d.lines(layer, 0, 0, 10.5, 12, 0.61, 10.5))
        made[f"{short}_ten_outside"] = wide_case(lambda d, layer=layer: d.lines(layer, 0, 0, 10.5, 12, 0.59, 10.5))
    made["m3_ten_width_limit"] = wide_case(lambda d: d.lines("Metal3", 0, 0, 10.0, 12, 0.59, 10.0))
    made["m3_ten_run_limit"] = wide_case(lambda d: d.lines("Metal3", 0, 0, 10.5, 12, 0.59, 10.5, other_shift=2.0))

    # TopMetal2 5 um beside lines over 5 um wide and 50 um long
    made["tm2_inside"] = wide_case(lambda d: d.lines("TopMetal2", 0, 0, 6, 60, 5.01, 6))
    made["tm2_outside"] = wide_case(lambda d: d.lines("TopMetal2", 0, 0, 6, 60, 4.99, 6))

    def top_metal(width, shift):
        def build(drawing):
            metal_reference(drawing)
            drawing.lines("TopMetal2", 0, 0, width, 60, 4.99, width, other_shift=shift)
        return wide_case(build)
    made["tm2_width_limit"] = top_metal(5.0, 0)
    made["tm2_run_limit"] = top_metal(6.0, 10.0)

    # two violations of unequal size, both orders
    def two(first, second):
        def build(drawing):
            drawing.lines(first[0], 0, 0, 0.5, 5, first[1], 0.2)
            drawing.lines(second[0], 10, 0, 0.5, 5, second[1], 0.2)
        return wide_case(build)
    made["order_small_first"] = two(("Metal1", 0.20), ("Metal1", 0.18))
    made["order_large_first"] = two(("Metal1", 0.18), ("Metal1", 0.20))
    made["layers_metal4_worse"] = two(("Metal1", 0.20), ("Metal4", 0.20))
    made["layers_metal1_worse"] = two(("Metal1", 0.18), ("Metal4", 0.22))

    # a wide stub behind a narrow line faces its neighbour over its own length only
    def stub(length):
        def build(drawing):
            metal_reference(drawing)
            drawing.box("Metal1", 0, 0, 0.2, 5)
            drawing.box("Metal1", -0.3, 2, 0.2, 2 + length)
            drawing.box("Metal1", 0.4, 0, 0.6, 5)
        return wide_case(build)
    made["m1_stub_short"] = stub(0.8)
    made["m1_stub_long"] = stub(1.2)

    # a line beyond the neighbour is shielded
    def shielded(drawing):
        drawing.lines("Metal1", 0, 0, 0.5, 5, 0.5, 0.2)
        drawing.box("Metal1", 1.7, 0, 1.9, 5)
    made["m1_shielded"] = wide_case(shielded)

    # no wide line at all
    made["no_wide"] = wide_case(lambda d: d.lines("Metal2", 0, 0, 0.2, 5, 0.22, 0.2))

    # LU.b: far corner 0.6 and 0.8 of the distance away in x and y
    made["lub_diagonal_inside"] = lub_case(lambda d: (d.tie(0, 0, 1, 1), d.nplus(5, 5, 12.994, 16.992)))
    made["lub_diagonal_outside"] = lub_case(lambda d: (d.tie(0, 0, 1, 1), d.nplus(5, 5, 13.006, 17.008)))
    made["lub_straight_inside"] = lub_case(lambda d: (d.tie(0, 0, 1, 1), d.nplus(3, 0, 20.99, 1)))
    made["lub_straight_outside"] = lub_case(lambda d: (d.tie(0, 0, 1, 1), d.nplus(3, 0, 21.01, 1)))
    made["lub_order_right_worse"] = lub_case(
        lambda d: (d.tie(0, 0, 1, 1), d.nplus(-22, 0, -20, 1), d.nplus(3, 0, 25, 1))
    )
    made["lub_order_left_worse"] = lub_case(
        lambda d: (d.tie(0, 0, 1, 1), d.nplus(-24, 0, -22, 1), d.nplus(3, 0, 23, 1))
    )

    # a ring of tie around N+: the worst point is the middle of the N+ area
    def ring(half):
        def build(drawing):
            drawing.nplus(-1, -1, 1, 1)
            drawing.tie(-half - 1, -half - 1, half + 1, -half)
            drawing.tie(-half - 1, half, half + 1, half + 1)
            drawing.tie(-half - 1, -half, -half, half)
            drawing.tie(half, -half, half + 1, half)
        return lub_case(build)
    made["lub_ring_inside"] = ring(19.99)
    made["lub_ring_outside"] = ring(20.01)

    # N+ and P+ inside NWell are neither measured nor ties
    def wells(drawing):
        drawing.tie(0, 0, 1, 1)
        drawing.nplus(3, 0, 11, 1)
        drawing.nplus(0, 12, 1, 13)
        drawing.tie(2, 12, 3, 13)
        drawing.box("NWell", 1.5, 11.5, 3.5, 13.5)
        drawing.nplus(40, 0, 42, 1)
        drawing.box("NWell", 39, -1, 43, 2)
    made["lub_wells"] = lub_case(wells)

    # cases that must fail
    made["lub_no_tie"] = lub_case(lambda d: d.nplus(0, 0, 1, 1))
    made["no_nplus"] = lub_case(lambda d: d.tie(0, 0, 1, 1))
    made["no_metal"] = no_metal
    return made


def no_metal():
    drawing = Drawing()
    lub_reference(drawing)
    return drawing


def write_broken(folder):
    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("this is no layout\n" * 20)
    drawing = Drawing()
    lub_reference(drawing)
    metal_reference(drawing)
    whole = os.path.join(folder, "whole.gds")
    drawing.layout.write(whole)
    with open(whole, "rb") as handle:
        data = handle.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(data[: len(data) // 2])
    os.remove(whole)

    empty = db.Layout()
    empty.dbu = 0.001
    empty.write(os.path.join(folder, "no_cell.gds"))

    drawing = Drawing()
    lub_reference(drawing)
    metal_reference(drawing)
    spare = drawing.layout.create_cell("spare")
    spare.shapes(drawing.layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, 1000, 1000))
    drawing.write(folder, "two_tops")


def main(folder=FOLDER):
    os.makedirs(folder, exist_ok=True)
    for name, make in cases().items():
        make().write(folder, name)
    write_broken(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
