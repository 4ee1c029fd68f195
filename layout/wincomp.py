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
    "MTP": ("p", 1.5, 2, 1, "TP PBP VDD"),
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
# slot of each unit above, from the left, its first net on the left pad or with < on the right; slots 0 and 13 are
# dummies. LH-VR units (A) and VR-V0 units (B) lie A B B A A B B A A B B A, common centroid:
# A (1 + 4 + 5 + 12 + 8 + 9) / 6 = 6.5, B (10 + 11 + 7 + 6 + 3 + 2) / 6 = 6.5, the array's middle.
# Facing pads of one net join on metal1 (4-5, 8-9-10-11, 7-6, 3-2); the other joints are tracks in channel 0
CHAIN = "1 4 5 12 8 9 10 11 7< 6< 3< 2<"
PORTS = "VDD VSS VC VHR VLR VS VR FO IBC IBO".split()

# rows from the bottom: side of drains and sources, then (well net, units left to right[, least x])
# NAME a unit, A+B one instance whose fingers share drains, -NAME dummy, | tie; NAME^ gate on the drain side,
# NAME* sources and NAME% sources and drains on the gate side; dummies and ties go to the gate side.
# The decision node Y has a channel of its own between the cascoded sinks (row 2) and the sources (row 3),
# which are stacked column over column with the inverter MI1 right beside them; the P pair (row 0) sits
# under the ND sinks, the N pair (row 4) over the NU and N1B loads, the bias rows on top beside the ladder.
ROWS = [
    ("up", [("VDD", "MPPD MTP%"), ("TP", "-M2C M2C% M2D* M2D* M2C% -M2C"), ("VSS", "-MS1 MS1 MS2 MS2 MS1 -MS1")]),
    ("up", [("VSS", "-MNC MNC* MNCM* MNCM* MNC* -MNC -MND MNDK1+MNDK2* MND* MNDK3+MNDK4* -MND")]),
    ("up", [("VSS", "-MNCC MNCC% MNCMC% MNCMC% MNCC% -MNCC -MNDC MNDKC1+MNDKC2* MNDC% MNDKC3+MNDKC4* "
                    "-MNDC MI1N^% <MKN*/<MKNS% MI2N* MON*")]),
    ("down", [("VDD", "-MPB MPB% MPBM* MPBM* MPB% -MPB -MPU MPUK1+MPUK2* MPU% MPUK3+MPUK4* -MPU MI1P^% <MKP*/<MKPS% MI2P*"),
              ("LH", "<MOP*")]),
    ("down", [("VSS", "-M1A M1A* M1B* M1B* M1A* -M1A MTN%", 4.4), ("VDD", "MPO% MPL1* MPL2* MPL3*")]),
    ("up", [("VDD", "MPC MPSB MPCB"), ("VDD", "-MP1D MP1D MP1M MP1M MP1D -MP1D")]),
    ("up", [("VSS", "MN2D MNCB"), ("VSS", "-MSWT1 MSWT1 MSWT2 MNSB MSWT3 -MSWT1")]),
    ("up", [("VSS", "MN0A+MN0A MN0B+MN0B MN0B+MN0B MN0A+MN0A", 24.0)]),
]
# routing: each channel from the bottom (channel c runs under row c), its metal2 tracks level by level from its
# foot, PITCH apart, left to right on a level. NET^ takes a net's stubs from below and NETv those from above,
# where one track would make them cross. The decision nets have no neighbour on the levels beside them.
TRACKS = [
    ["VLR", "VC R4B", "TP VR", "R8B", "N2C VS V0 R10B", "PBP LH R1B R3B", "VDD VSS"],
    ["VDD ND NS1", "SW", "PBP", "", "N2C", "", "VSS"],
    ["NCM NDM", "", "NUM YM", "", "VBC", "V0", "N2C NBS", "", "NU ND YB", "", "VSS"],
    ["ND Y FO VS"],
    ["VDD", "", "NU YB", "", "N1B IBC LH"],
    ["VSS IBO", "VC NS2", "TN", "VHR", "VDD", "NS1", "IBC"],
    ["VDD", "IBC", "NBS", "VBC NS1", "NS2", "VSS"],
    ["VSS", "NS2 NBS", "VBC SW", "V0"],
    ["VSS", "V0"],
]
# metal3 spines joining a net's tracks: net: (x, channels it joins)
SPINES = {
    "VDD": (1.55, (0, 1, 4, 5, 6)),
    "PBP": (5.8, (0, 1)),
    "NU": (9.15, (2, 4)),
    "N2C": (10.55, (0, 1, 2)),
    "VBC": (11.55, (2, 6, 7)),
    "VSS": (13.95, (0, 1, 2, 5, 6, 7, 8)),
    "VC": (14.45, (0, 5)),
    "ND": (15.45, (1, 2, 3)),
    "NS2": (19.55, (5, 6, 7)),
    "IBC": (23.5, (4, 5, 6)),
    "YB": (29.4, (2, 4)),
    "VS": (35.0, (0, 3)),
    "NBS": (36.1, (2, 6, 7)),
    "NS1": (36.6, (1, 5, 6)),
    "SW": (37.1, (1, 7)),
    "LH": (38.05, (0, 4)),
    "V0": (38.55, (0, 2, 7, 8)),
}
TIGHT = {3}  # the decision node's channel, drawn tight

GAP, TAP_GAP, WELL_GAP, TAP = 0.4, 0.6, 2.5, 0.78
PITCH, CLEAR, QUIET_CLEAR = 0.5, 0.5, 0.45
PAD = {False: (0.1, 0.53, 0.30), True: (0.07, 0.37, 0.14)}  # gate pad poly and contact beyond the active; turned: small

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


# placement along each row. A/B abuts two devices on a shared diffusion (A's right, B's left), which has
# no terminal when its net is theirs alone; <NAME turns a one-finger device round, its drain on the left
internal = {net for net in {n for device in DEVICES.values() for n in device[4].split()}
            if sum(device[4].split().count(net) for device in DEVICES.values()) == 2} - set(PORTS)
left = {name: device[3] for name, device in DEVICES.items()}
placed = []
for side, groups in ROWS:
    x, items = 0.0, []
    for well, tokens, *at in groups:
        x = max([x] + at)
        start = x
        tokens = ["|"] + tokens.split() + ["|"]
        kind = DEVICES[tokens[1].strip("-<^*%").split("/")[0].split("+")[0]][0]
        for n, token in enumerate(tokens):
            if token == "|":
                x += TAP_GAP if n else 0
                items.append({"tie": True, "x": x, "net": well if kind == "p" else "VSS", "well": kind == "p"})
                x += TAP + (TAP_GAP if n < len(tokens) - 1 else 0)
                continue
            item = {"parts": [], "strips": [], "gates": []}
            for part in token.split("/"):
                names = part.strip("-<^*%").split("+")
                kind, w, l, units, nets = DEVICES[names[0]]
                assert all(DEVICES[name][2] == l and DEVICES[name][4] == nets for name in names), token
                if part.startswith("-"):
                    nets = f"{well} {well} {well}"
                else:
                    for name in names:
                        left[name] -= 1
                drain, gate, source = nets.split()
                assert "<" not in part or len(names) == 1, token
                params = {"w": f"{w / units * len(names):g}u", "l": f"{l:g}u", "ng": str(len(names))}
                cell, strips, fingers, activ = pcell("nmos" if kind == "n" else "pmos", params)
                dx = item["activ"].right - 0.3 - activ.left if item["parts"] else 0.0
                shift = lambda box: box.moved(pya.DVector(dx, 0))
                strips = [(shift(box), source if (k % 2 == 0) != ("<" in part) else drain,
                           part.startswith("-") or "%" in part or "*" in part and (k % 2 == 0) != ("<" in part))
                          for k, box in enumerate(strips)]
                if item["parts"]:
                    assert item["strips"][-1][1] == strips[0][1], token
                    if strips[0][1] in internal:
                        item["strips"][-1] = (item["strips"][-1][0], strips[0][1], None)
                    strips = strips[1:]
                item["strips"] += strips
                item["gates"].append(([shift(box) for box in fingers], gate, "^" in part, shift(activ)))
                item["activ"] = item["activ"] + shift(activ) if item["parts"] else activ
                item["parts"].append((cell, dx))
            x += GAP if tokens[n - 1] != "|" else 0
            item.update(x=x - item["activ"].left, kind=kind)
            items.append(item)
            x += item["activ"].width()
        items.append({"group": True, "x1": start, "x2": x, "kind": kind})
        x += WELL_GAP
    placed.append(items)
assert not any(left.values()), left
tops = [max(item["activ"].top for item in items if "parts" in item) for items in placed]
heights = [max(TAP, top) for top in tops]


def gate_pad(item, fingers, turned, activ, up):
    """poly joining the fingers, its contact and metal1 pad, beyond the active edge"""
    edge = activ.top if up else activ.bottom
    sign = 1 if up else -1
    x1, x2 = fingers[0].left, fingers[-1].right
    centre = (x1 + x2) / 2 if len(fingers) > 1 else fingers[0].center().x
    facing = [box for box, _, away in item["strips"] if away is (not turned)]
    if len(fingers) == 1:  # clear of strips that come this way
        low = max([box.right + 0.36 for box in facing if box.right <= x1] + [-1e9])
        high = min([box.left - 0.36 for box in facing if box.left >= x2] + [1e9])
        assert low <= high + 1e-6, "no room for the gate contact"
        centre = min(max(centre, low), high)
        x1, x2 = (centre - 0.15, centre + 0.15) if turned else (min(x1, centre - 0.15), max(x2, centre + 0.15))
    else:
        assert not any(x1 < box.center().x < x2 for box in facing), "strips cross the gate contact"
    width = 0.11 if turned else 0.13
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
        elif "parts" in item:
            for strip, net, away in item["strips"]:
                if away is not None:
                    rising = up != away
                    y = strip.top - 0.05 if rising else strip.bottom + 0.05
                    terminals.append((gate_channel if away else sd_channel, rising, net, item["x"] + strip.center().x, y, 0.08, r))
            for fingers, gate, turned, activ in item["gates"]:
                assert not turned or (len(fingers) == 1 and fingers[0].width() > 0.49), "gate too short to turn"
                centre, edge, sign, _, width = gate_pad(item, fingers, turned, activ, up == turned)
                channel = sd_channel if turned else gate_channel
                terminals.append((channel, up if turned else not up, gate, item["x"] + centre, edge + sign * (PAD[turned][2] - 0.05), width, r))

# ladder: units side by side in the slots of CHAIN, every other one mirrored so that like ends face
slots = [int(token.rstrip("<")) for token in CHAIN.split()]
assert sorted(slots) == list(range(1, len(RESISTORS) + 1)), CHAIN
half = len(slots) // 2
assert sum(slots[:half]) == sum(slots[half:]), "the two halves' centroids differ"
ladder_nets = [["VSS", "VSS"] for _ in range(len(RESISTORS) + 2)]
for pair, token in zip(RESISTORS, CHAIN.split()):
    ladder_nets[int(token.rstrip("<"))] = pair.split()[::-1] if token.endswith("<") else pair.split()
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
runs = [(x, net) for n, (x, box, net) in enumerate(pads) if n == 0 or pads[n - 1][2] != net]  # pads joined on metal1
for x, net in runs:
    if net in outside or [other for _, other in runs].count(net) > 1:
        terminals.append((0, False, net, ladder_x + x, None, 0.13, None))

# tracks from TRACKS: each terminal lands on its net's track in its channel, which must be typed there
assert len(TRACKS) == len(ROWS) + 1
levels = {(c, token): level for c, channel in enumerate(TRACKS) for level, tokens in enumerate(channel)
          for token in tokens.split()}
net_of = lambda key: key[1][:-1] if key[1][-1] in "^v" else key[1]
assert not any((c, token + side) in levels for c, token in levels for side in "^v"), "a net typed whole and split"
key_of = lambda t: next((key for key in ((t[0], t[2]), (t[0], t[2] + ("^" if t[1] else "v"))) if key in levels), None)
missing = sorted({(t[0], t[2]) for t in terminals if key_of(t) is None})
assert not missing, f"nets with no track in their channel: {missing}"
reach = {}
for t in terminals:
    reach.setdefault(key_of(t), []).append(t[3])
assert set(reach) == set(levels), f"tracks no terminal reaches: {sorted(set(levels) - set(reach))}"
for s in terminals:  # a rising stub's track lies below the track of a falling stub beside it
    for t in terminals:
        if s[0] == t[0] and s[1] and not t[1] and s[2] != t[2] and abs(s[3] - t[3]) < s[5] + t[5] + 0.2:
            assert levels[key_of(s)] < levels[key_of(t)], f"stubs of {s[2]} and {t[2]} cross in channel {s[0]}"
tracks_of = {}
for key in levels:
    tracks_of.setdefault(net_of(key), []).append(key)
spine = {net: SPINES[net] for net, keys in tracks_of.items() if len(keys) > 1}
assert set(spine) == set(SPINES), f"spines typed for nets of one track, or missing: {set(spine) ^ set(SPINES)}"
for net, (x, channels) in spine.items():
    assert sorted({key[0] for key in tracks_of[net]}) == sorted(channels), f"spine {net} joins {channels}"
for key, xs in reach.items():
    xs += [spine[net_of(key)][0]] if net_of(key) in spine else []
span = {key: (min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.6)) for key, xs in reach.items()}
for c, channel in enumerate(TRACKS):  # tracks on a level in order, apart
    for tokens in channel:
        keys = [(c, token) for token in tokens.split()]
        for a, b in zip(keys, keys[1:]):
            assert span[a][1] + 0.3 <= span[b][0], f"tracks {a} and {b} overlap"
count = [len(channel) for channel in TRACKS]

# heights: each channel, then the row above it; a quiet net's channel is drawn tight
assert all(ROWS[c - 1][0] == "up" for c in TIGHT)
channel_y, row_y = [], []
for c in range(len(ROWS) + 1):
    clear = QUIET_CLEAR if c in TIGHT else CLEAR
    channel_y.append(0.0 if c == 0 else row_y[c - 1] + heights[c - 1] + clear)
    row_y.append(channel_y[c] + (count[c] - 1) * PITCH + clear)
track_y = {key: channel_y[key[0]] + level * PITCH for key, level in levels.items()}
ladder_y = row_y[0] + 0.6

# devices, gates, ties, wells and implants
for r, items in enumerate(placed):
    y0, up = row_y[r], ROWS[r][0] == "up"
    for item in items:
        if "parts" in item:
            x = item["x"]
            for cell, dx in item["parts"]:
                top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x + dx, y0))))
            for strip, _, away in item["strips"]:
                if away is None:  # the shared diffusion's metal1, grown sideways to its least area
                    rect("m1", x + strip.center().x - 0.18, y0 + strip.bottom, x + strip.center().x + 0.18, y0 + strip.top)
            for fingers, _, turned, activ in item["gates"]:
                centre, edge, sign, (x1, x2), width = gate_pad(item, fingers, turned, activ, up == turned)
                low, high, cont = PAD[turned]
                rect("poly", x + x1, y0 + edge + sign * low, x + x2, y0 + edge + sign * high)
                rect("cont", x + centre - 0.08, y0 + edge + sign * cont, x + centre + 0.08, y0 + edge + sign * (cont + 0.16))
        elif item.get("tie"):
            tie(item["x"], y0, item["well"])
        elif item["kind"] == "p":
            runs = []
            for other in items:
                if "parts" in other and item["x1"] <= other["x"] < item["x2"]:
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
    key = key_of((c, from_below, net))
    track = track_y[key]
    y = ladder_y + resistor_m1[0].top - 0.05 if r is None else row_y[r] + y
    end = track + (0.15 if track > y else -0.15)
    rect("m1", x - half, y, x + half, end)
    near = [other for other in landed.get(key, []) if abs(other - x) < 0.45]
    rect("m1", min([x] + near) - 0.13, track - 0.15, max([x] + near) + 0.13, track + 0.15)
    if not near:  # stubs close together share one via
        via("via1", x, track)
        landed.setdefault(key, []).append(x)
    first.setdefault(net, (x, track))

# tracks on metal2, spines on metal3, port labels
for key, y in track_y.items():
    x1, x2 = span[key]
    rect("m2", x1, y - 0.1, x2, y + 0.1)
    if net_of(key) in spine:
        via("via2", spine[net_of(key)][0], y)
for net, (x, channels) in spine.items():
    ys = [y for key, y in track_y.items() if net_of(key) == net]
    rect("m3", x - 0.1, min(ys) - 0.15, x + 0.1, max(max(ys) + 0.15, min(ys) + 0.75))
for net in PORTS:
    if net in spine:
        ys = [y for key, y in track_y.items() if net_of(key) == net]
        top.shapes(index["m3label"]).insert(pya.DText(net, spine[net][0], max(ys)))
    else:
        top.shapes(index["m2label"]).insert(pya.DText(net, *first[net]))

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "layout"), exist_ok=True)
layout.write(os.path.join(root, "build", "layout", "wincomp.gds"))
box = top.dbbox()
print(f"wincomp: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2, "
      f"{len(spine)} spines")
