import graphlib
import os

import pya

DEVICES = {
    "MPC": ("p", 1, 2, 1, "IBC IBC VDD"),
    "MPO": ("p", 1, 2, 1, "IBO IBO VDD"),
    "MPSB": ("p", 1, 2, 1, "NBS IBC VDD"),
    "MNSB": ("n", 2, 2, 1, "NBS NBS VSS"),
    "MSWT1": ("n", 2, 2, 1, "SW NBS VSS"),
    "MSWT2": ("n", 2, 2, 1, "SW NBS VSS"),
    "MSWT3": ("n", 2, 2, 1, "SW NBS VSS"),
    "MS1": ("n", 4, 0.5, 2, "NS1 VS SW"),
    "MS2": ("n", 4, 0.5, 2, "PBP VR SW"),
    "MP1D": ("p", 4, 2, 2, "NS1 NS1 VDD"),
    "MP1M": ("p", 4, 2, 2, "NS2 NS1 VDD"),
    "MN2D": ("n", 0.5, 2, 1, "NS2 NS2 VSS"),
    "MPPD": ("p", 1, 2, 1, "PBP PBP VDD"),
    "MTN": ("n", 0.5, 2, 1, "TN NS2 VSS"),
    "M1A": ("n", 4, 1, 2, "NU VHR TN"),
    "M1B": ("n", 4, 1, 2, "N1B VC TN"),
    "MTP": ("p", 1, 2, 1, "TP PBP VDD"),
    "M2C": ("p", 4, 1, 2, "N2C VC TP"),
    "M2D": ("p", 4, 1, 2, "ND VLR TP"),
    "MPU": ("p", 0.45, 0.5, 1, "NU NU VDD"),
    "MPUK1": ("p", 0.45, 0.5, 1, "Y NU VDD"),
    "MPUK2": ("p", 0.45, 0.5, 1, "Y NU VDD"),
    "MPUK3": ("p", 0.45, 0.5, 1, "Y NU VDD"),
    "MPUK4": ("p", 0.45, 0.5, 1, "Y NU VDD"),
    "MPB": ("p", 0.9, 1, 2, "N1B N1B VDD"),
    "MPBM": ("p", 0.9, 1, 2, "ND N1B VDD"),
    "MNC": ("n", 0.9, 1, 2, "NCM N2C VSS"),
    "MNCC": ("n", 0.9, 1, 2, "N2C VBC NCM"),
    "MNCM": ("n", 0.9, 1, 2, "NUM N2C VSS"),
    "MNCMC": ("n", 0.9, 1, 2, "NU VBC NUM"),
    "MND": ("n", 0.45, 0.5, 1, "NDM ND VSS"),
    "MNDC": ("n", 0.45, 0.5, 1, "ND VBC NDM"),
    "MPCB": ("p", 1, 2, 1, "VBC IBC VDD"),
    "MNCB": ("n", 0.15, 10, 1, "VBC VBC VSS"),
    "MNDK1": ("n", 0.45, 0.5, 1, "YM ND VSS"),
    "MNDK2": ("n", 0.45, 0.5, 1, "YM ND VSS"),
    "MNDK3": ("n", 0.45, 0.5, 1, "YM ND VSS"),
    "MNDK4": ("n", 0.45, 0.5, 1, "YM ND VSS"),
    "MNDKC1": ("n", 0.45, 0.5, 1, "Y VBC YM"),
    "MNDKC2": ("n", 0.45, 0.5, 1, "Y VBC YM"),
    "MNDKC3": ("n", 0.45, 0.5, 1, "Y VBC YM"),
    "MNDKC4": ("n", 0.45, 0.5, 1, "Y VBC YM"),
    "MI1P": ("p", 0.3, 0.5, 1, "YB Y VDD"),
    "MI1N": ("n", 0.15, 0.5, 1, "YB Y VSS"),
    "MI2P": ("p", 1, 0.13, 1, "FO YB VDD"),
    "MI2N": ("n", 0.5, 0.13, 1, "FO YB VSS"),
    "MOP": ("p", 1, 0.13, 1, "VS YB LH"),
    "MON": ("n", 0.5, 0.13, 1, "VS YB V0"),
    "MPL1": ("p", 1, 2, 1, "LH IBO VDD"),
    "MPL2": ("p", 1, 2, 1, "LH IBO VDD"),
    "MPL3": ("p", 0.15, 2, 1, "LH IBO VDD"),
    "MN0A": ("n", 18, 1, 4, "V0 V0 VSS"),
    "MN0B": ("n", 18, 1, 4, "V0 V0 VSS"),
    "MKPS": ("p", 0.15, 2, 1, "KP IBC VDD"),
    "MKP": ("p", 0.15, 0.13, 1, "Y YB KP"),
    "MKN": ("n", 0.15, 0.13, 1, "Y YB KN"),
    "MKNS": ("n", 0.3, 2, 1, "KN NBS VSS"),
}
# swing ladder: rppd units, same resistance as 389 um straight
LADDER = {"w": 1, "l": 63.775, "b": 5}
RESISTORS = ["LH R1B", "R1B R2B", "R2B R3B", "R3B R4B", "R4B R5B", "R5B VR",
             "VR R7B", "R7B R8B", "R8B R9B", "R9B R10B", "R10B R11B", "R11B V0"]
PORTS = "VDD VSS VC VHR VLR VS VR FO IBC IBO".split()

# rows from the bottom: side of drains and sources, then (well net, units left to right)
# NAME a unit, A+B one instance whose fingers share drains, -NAME dummy, | tie; NAME^ gate on the drain side,
# NAME* sources and NAME% sources and drains on the gate side; dummies and ties go to the gate side
ROWS = [
    ("up", [("VSS", "-MSWT1 MSWT1 MSWT2 MNSB MSWT3 -MSWT1"), ("VSS", "-MS1 MS1 MS2 MS2 MS1 -MS1"),
            ("VSS", "MN2D MTN MNCB")]),
    ("up", [("VSS", "-M1A M1A M1B M1B M1A -M1A"), ("VSS", "MN0A+MN0A MN0B+MN0B MN0B+MN0B MN0A+MN0A")]),
    ("up", [("VSS", "-MND MNDK1+MNDK2 MND MNDK3+MNDK4 -MND"), ("VSS", "-MNC MNC MNCM MNCM MNC -MNC")]),
    ("up", [("VSS", "-MNDC MNDKC1+MNDKC2* MNDC* MNDKC3+MNDKC4* -MNDC MKN* MI1N^* MKNS% MI2N* MON*"),
            ("VSS", "-MNCC MNCC* MNCMC* MNCMC* MNCC* -MNCC")]),
    ("down", [("VDD", "-MPU MPUK1+MPUK2* MPU* MPUK3+MPUK4* -MPU MKP* MI1P^* MKPS% MI2P*"),
              ("VDD", "-MPB MPB* MPBM* MPBM* MPB* -MPB"), ("TP", "-M2C M2C* M2D* M2D* M2C* -M2C"), ("LH", "MOP*")]),
    ("up", [("VDD", "-MP1D MP1D MP1M MP1M MP1D -MP1D | MPC MPSB MPCB | MPO MPL1 MPL2 MPL3 | MPPD MTP")]),
]
# decision nets first: they get the shortest spines
PRIORITY = "Y YB FO ND NU N1B N2C VS KP KN".split()

GAP, TAP_GAP, WELL_GAP, TAP = 0.4, 0.6, 2.5, 0.78
PITCH, SPINE_PITCH, CLEAR = 0.5, 0.5, 0.75

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "via1": (19, 0),
          "m2": (10, 0), "m2label": (10, 25), "via2": (29, 0), "m3": (30, 0), "m3label": (30, 25),
          "nwell": (31, 0), "polyres": (128, 0), "salblock": (28, 0), "extblock": (111, 0)}
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("wincomp")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(layer, x, y):
    rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


cache = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cache:
        cell = layout.create_cell(kind, "SG13_dev", params)
        shapes = lambda name: sorted({(b.left, b.bottom, b.right, b.top) for b in
                                      (s.dbbox() for s in cell.shapes(index[name]).each())})
        cache[key] = cell, [pya.DBox(*b) for b in shapes("m1")], [pya.DBox(*b) for b in shapes("poly")], \
            cell.dbbox_per_layer(index["activ"])
    return cache[key]


def tie(x, y, well):
    rect("activ", x, y, x + TAP, y + TAP)
    for cx in (0.14, 0.48):
        for cy in (0.14, 0.48):
            rect("cont", x + cx, y + cy, x + cx + 0.16, y + cy + 0.16)
    rect("m1", x + 0.09, y + 0.09, x + TAP - 0.09, y + TAP - 0.09)
    if not well:
        rect("psd", x - 0.03, y - 0.03, x + TAP + 0.03, y + TAP + 0.03)


# placement along each row
left = {name: device[3] for name, device in DEVICES.items()}
placed = []
for side, groups in ROWS:
    x, items = 0.0, []
    for well, tokens in groups:
        start = x
        tokens = ["|"] + tokens.split() + ["|"]
        kind = DEVICES[tokens[1].strip("-^*%").split("+")[0]][0]
        for n, token in enumerate(tokens):
            if token == "|":
                x += TAP_GAP if n else 0
                items.append({"tie": True, "x": x, "net": well if kind == "p" else "VSS", "well": kind == "p"})
                x += TAP + (TAP_GAP if n < len(tokens) - 1 else 0)
                continue
            names = token.strip("-^*%").split("+")
            kind, w, l, units, nets = DEVICES[names[0]]
            assert all(DEVICES[name][2] == l and DEVICES[name][4] == nets for name in names), token
            if token.startswith("-"):
                nets = f"{well} {well} {well}"
            else:
                for name in names:
                    left[name] -= 1
            params = {"w": f"{w / units * len(names):g}u", "l": f"{l:g}u", "ng": str(len(names))}
            cell, strips, fingers, activ = pcell("nmos" if kind == "n" else "pmos", params)
            x += GAP if tokens[n - 1] != "|" else 0
            away = set(range(len(strips))) if "%" in token or token.startswith("-") else \
                set(range(0, len(strips), 2)) if "*" in token else set()
            items.append({"x": x - activ.left, "cell": cell, "strips": strips, "fingers": fingers, "activ": activ,
                          "nets": nets.split(), "kind": kind, "turned": "^" in token, "away": away})
            x += activ.width()
        items.append({"group": True, "x1": start, "x2": x, "kind": kind})
        x += WELL_GAP
    placed.append(items)
assert not any(left.values()), left
heights = [max([TAP] + [item["activ"].top for item in items if "cell" in item]) for items in placed]


def gate_pad(item, up):
    """poly joining the fingers, its contact and metal1 pad, beyond the active edge"""
    activ, fingers, strips = item["activ"], item["fingers"], item["strips"]
    edge = activ.top if up else activ.bottom
    sign = 1 if up else -1
    x1, x2 = fingers[0].left, fingers[-1].right
    centre = (x1 + x2) / 2 if len(fingers) > 1 else fingers[0].center().x
    if len(fingers) == 1 and not item["turned"]:  # clear of strips that come this way
        low = strips[0].right + 0.36 if 0 in item["away"] else -1e9
        high = strips[-1].left - 0.36 if 1 in item["away"] else 1e9
        assert low <= high + 1e-6, "no room for the gate contact"
        centre = min(max(centre, low), high)
    assert len(fingers) == 1 or not any(n % 2 for n in item["away"]), "drains cross the gate contact"
    if len(fingers) == 1:
        x1, x2 = min(x1, centre - 0.15), max(x2, centre + 0.15)
    width = 0.11 if item["turned"] else 0.13
    return centre, edge, sign, (x1, x2), width


# terminals: (channel, from below, net, x, y in the row, half width, row)
terminals = []
for r, items in enumerate(placed):
    up = ROWS[r][0] == "up"
    sd_channel, gate_channel = (r + 1, r) if up else (r, r + 1)
    for item in items:
        if item.get("tie"):
            y = 0.09 if up else TAP - 0.09
            terminals.append((gate_channel, not up, item["net"], item["x"] + TAP / 2, y, 0.13, r))
        elif "cell" in item:
            drain, gate, source = item["nets"]
            for n, strip in enumerate(item["strips"]):
                rising = up != (n in item["away"])
                y = strip.top - 0.05 if rising else strip.bottom + 0.05
                channel = sd_channel if n not in item["away"] else gate_channel
                terminals.append((channel, rising, drain if n % 2 else source, item["x"] + strip.center().x, y, 0.08, r))
            turned = item["turned"]
            assert not turned or (len(item["fingers"]) == 1 and item["fingers"][0].width() > 0.49), "gate too short to turn"
            centre, edge, sign, _, width = gate_pad(item, up == turned)
            channel = sd_channel if turned else gate_channel
            terminals.append((channel, up if turned else not up, gate, item["x"] + centre, edge + sign * 0.25, width, r))

# ladder: units side by side, every other one mirrored so that like ends face, a dummy at each end
ladder_nets = [["VSS", "VSS"]] + [pair.split() for pair in RESISTORS] + [["VSS", "VSS"]]
resistor, resistor_m1, _, _ = pcell("rppd", {k: f"{v:g}u" if k != "b" else str(v) for k, v in LADDER.items()})
body = resistor.dbbox_per_layer(index["polyres"])
resistor_pitch = body.width() + 0.38  # salblocks merge
flip = body.left + body.right
ends_of = lambda n: ([resistor_m1[0], resistor_m1[-1]] if n % 2 == 0 else
                     [pya.DBox(flip - b.right, b.bottom, flip - b.left, b.top) for b in (resistor_m1[-1], resistor_m1[0])])
pads = [(n * resistor_pitch + box.center().x, box, net) for n, nets in enumerate(ladder_nets)
        for box, net in zip(ends_of(n), nets)]
outside = {net for device in DEVICES.values() for net in device[4].split()} | set(PORTS)
width = max(item["x2"] for items in placed for item in items if item.get("group"))
ladder_x = width + 3.0
for n, (x, box, net) in enumerate(pads):
    if net in outside and (n == 0 or pads[n - 1][2] != net):
        terminals.append((0, False, net, ladder_x + x, None, 0.13, None))

# each channel: nets reached from below only, from both sides, from above only; a net that both sides
# reach gets one track unless its stubs would cross another's, then one on each side
priority = lambda net: (PRIORITY.index(net) if net in PRIORITY else len(PRIORITY), net)
split = set()
zones = []
for c in range(len(ROWS) + 1):
    here = [t for t in terminals if t[0] == c]
    below = {t[2] for t in here if t[1]}
    above = {t[2] for t in here if not t[1]}
    while True:
        both = sorted(below & above - {n for (k, n) in split if k == c}, key=priority)
        order = graphlib.TopologicalSorter({net: set() for net in both})
        for a in both:
            for b in both:
                if a != b and any(abs(s[3] - t[3]) < s[5] + t[5] + 0.2 for s in here if s[1] and s[2] == a
                                  for t in here if not t[1] and t[2] == b):
                    order.add(b, a)  # a's rising stub passes under b's track
        try:
            both = list(order.static_order())
            break
        except graphlib.CycleError as error:
            split.add((c, max(error.args[1][:-1], key=priority)))
    lower = sorted(below - set(both), key=priority)
    upper = sorted(above - set(both), key=priority)
    zones.append((lower, both, upper))

# spines on metal3 near their nets' terminals, for nets in more than one channel or split
tracks_of = {}
for c, (lower, both, upper) in enumerate(zones):
    for zone, nets in enumerate((lower, both, upper)):
        for net in nets:
            tracks_of.setdefault(net, []).append((c, zone))
spine = {}
for net in sorted(tracks_of, key=priority):
    channels = [c for c, _ in tracks_of[net]]
    if len(channels) < 2:
        continue
    xs = sorted(t[3] for t in terminals if t[2] == net)
    start = round(xs[len(xs) // 2] * 20) / 20
    for step in range(400):
        x = start + SPINE_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1)
        if all(abs(x - other) >= SPINE_PITCH or max(channels) < min(cs) or min(channels) > max(cs)
               for other, cs in spine.values()):
            spine[net] = (x, channels)
            break

# tracks: one level each in the middle zone, packed from the left in the others
levels = {}  # (channel, zone, net): level
reach = {}
for t in terminals:
    c, from_below, net = t[0], t[1], t[2]
    zone = 1 if net in zones[c][1] else (0 if from_below else 2)
    reach.setdefault((c, zone, net), []).append(t[3])
for key, xs in reach.items():
    xs += [spine[key[2]][0]] if key[2] in spine else []
span = {key: (min(xs) - 0.2, max(xs) + 0.2) for key, xs in reach.items()}
count = []
for c, (lower, both, upper) in enumerate(zones):
    base = 0
    for zone, nets in enumerate((lower, both, upper)):
        ends = []
        for key in sorted(((c, zone, net) for net in nets), key=lambda key: span[key][0] if zone != 1 else 0):
            x1, x2 = span[key]
            free = [n for n, end in enumerate(ends) if end + 0.3 <= x1] if zone != 1 else []
            if free:
                ends[free[0]] = max(x2, x1 + 0.8)
                levels[key] = base + free[0]
            else:
                ends.append(max(x2, x1 + 0.8))
                levels[key] = base + len(ends) - 1
        base += len(ends)
    count.append(base)

# heights: each channel, then the row above it
channel_y, row_y = [], []
for c in range(len(ROWS) + 1):
    channel_y.append(0.0 if c == 0 else row_y[c - 1] + heights[c - 1] + CLEAR)
    row_y.append(channel_y[c] + (count[c] - 1) * PITCH + CLEAR)
track_y = {key: channel_y[key[0]] + level * PITCH for key, level in levels.items()}
ladder_y = row_y[0] + 0.6

# devices, gates, ties, wells and implants
for r, items in enumerate(placed):
    y0, up = row_y[r], ROWS[r][0] == "up"
    for item in items:
        if "cell" in item:
            x = item["x"]
            top.insert(pya.DCellInstArray(item["cell"].cell_index(), pya.DTrans(pya.DVector(x, y0))))
            centre, edge, sign, (x1, x2), width = gate_pad(item, up == item["turned"])
            rect("poly", x + x1, y0 + edge + sign * 0.1, x + x2, y0 + edge + sign * 0.53)
            rect("cont", x + centre - 0.08, y0 + edge + sign * 0.30, x + centre + 0.08, y0 + edge + sign * 0.46)
        elif item.get("tie"):
            tie(item["x"], y0, item["well"])
        elif item["kind"] == "p":
            runs = []
            for other in items:
                if "cell" in other and item["x1"] <= other["x"] < item["x2"]:
                    a, b = other["x"] + other["activ"].left, other["x"] + other["activ"].right
                    if runs and a - runs[-1][1] < 1.0:
                        runs[-1] = [runs[-1][0], b, max(runs[-1][2], other["activ"].top)]
                    else:
                        runs.append([a, b, other["activ"].top])
            for a, b, high in runs:
                rect("psd", a - 0.18, y0 - 0.3, b + 0.18, y0 + high + 0.3)
            rect("nwell", item["x1"] - 0.24, y0 - 0.31, item["x2"] + 0.24, y0 + heights[r] + 0.31)

# ladder
for n in range(len(ladder_nets)):
    mirror = pya.DTrans(pya.DTrans.M90, pya.DVector(flip, 0)) if n % 2 else pya.DTrans()
    place = pya.DTrans(pya.DVector(ladder_x + n * resistor_pitch, ladder_y)) * mirror
    top.insert(pya.DCellInstArray(resistor.cell_index(), place))
last = ladder_x + (len(ladder_nets) - 1) * resistor_pitch
for layer in ("psd", "extblock", "salblock"):  # one implant and block over the array
    area = resistor.dbbox_per_layer(index[layer])
    rect(layer, ladder_x + area.left, ladder_y + (0 if layer == "salblock" else area.bottom), last + area.right, ladder_y + area.top)
for (x1, box1, net1), (x2, box2, net2) in zip(pads, pads[1:]):
    if net1 == net2:
        rect("m1", ladder_x + x1, ladder_y + max(box1.bottom, box2.bottom), ladder_x + x2, ladder_y + min(box1.top, box2.top))

# stubs on metal1 from each terminal to its track, a via1 pad on the track
first, landed = {}, {}
for c, from_below, net, x, y, half, r in terminals:
    zone = 1 if net in zones[c][1] else (0 if from_below else 2)
    track = track_y[c, zone, net]
    y = ladder_y + resistor_m1[0].top - 0.05 if r is None else row_y[r] + y
    end = track + (0.15 if track > y else -0.15)
    rect("m1", x - half, y, x + half, end)
    near = [other for other in landed.get((c, zone, net), []) if abs(other - x) < 0.45]
    rect("m1", min([x] + near) - 0.13, track - 0.15, max([x] + near) + 0.13, track + 0.15)
    if not near:  # stubs close together share one via
        via("via1", x, track)
        landed.setdefault((c, zone, net), []).append(x)
    first.setdefault(net, (x, track))

# tracks on metal2, spines on metal3, port labels
for key, y in track_y.items():
    x1, x2 = span[key]
    rect("m2", x1, y - 0.1, max(x2, x1 + 0.8), y + 0.1)
    if key[2] in spine:
        via("via2", spine[key[2]][0], y)
for net, (x, channels) in spine.items():
    ys = [y for key, y in track_y.items() if key[2] == net]
    rect("m3", x - 0.1, min(ys) - 0.15, x + 0.1, max(max(ys) + 0.15, min(ys) + 0.75))
for net in PORTS:
    if net in spine:
        ys = [y for key, y in track_y.items() if key[2] == net]
        top.shapes(index["m3label"]).insert(pya.DText(net, spine[net][0], max(ys)))
    else:
        top.shapes(index["m2label"]).insert(pya.DText(net, *first[net]))

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "layout"), exist_ok=True)
layout.write(os.path.join(root, "build", "layout", "wincomp.gds"))
box = top.dbbox()
print(f"wincomp: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2, "
      f"{len(spine)} spines, split tracks {sorted(split)}")
