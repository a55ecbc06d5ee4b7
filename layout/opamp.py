# Integrator op-amp layout
import os
import sys

import klayout.db as db

# Placement list, rows stacked from the bottom. A transistor row is ("n" or "p", its
# well or substrate net, strips); a strip is one diffusion given as (finger width,
# length, columns and gates in order with the gates in brackets). The last row holds
# the passives: ("res", width, length, "end end") and ("mim", w, l, "top bottom").
PAIR = ("a [a] a [inn] s [inp] x [inp] s [inn] a [inn] s [inp] x [inp] s [gc] d "
        "[gc] s [inn] a [inn] s [inp] x [inp] s [inn] a [inn] s [inp] x [x] x")

ROWS = [
    ("n", "vss", [
        (0.42, 0.5, "pdb [pd] vss [pd] ib"),                                # XMNI XMDB
        (0.42, 0.5, "gn [pd] vss"),                                         # XMDN
        (2, 1, "pb [ib] vss [ib] ib [ib] vss"),                             # XMNP XMNB
        (2, 1, "vss [gn] out [gn] vss [gn] out [gn] vss [gn] out [gn] vss"),  # XMNO
        (4, 0.5, "sf [pdb] vss"),                                           # XMDS
        (0.42, 8, "ib [pdb] gr1 [pdb] gr2 [pdb] gr3 [pdb] gr4 [pdb] gn"),   # XMR1..5
    ]),
    ("n", "vss", [
        (3, 2, PAIR),                                                       # XM1 XM2 XMF
        (2, 1, "sf [d] s [d] sf [d] s [d] sf"),                             # XMSH
    ]),
    ("p", "vdd", [
        (2, 4, "pb [pb] vdd [pb] d"),                                       # XMPB XMPF
        (4, 1, "a [a] a [a] vdd [a] x [a] vdd [a] a [a] a"),            # XMLA XMLB
        (14, 1, "vdd [x] out"),                                             # XMPO
        (0.42, 0.5, "x [pdb] vdd [pd] pdb"),                                # XMDX XMPI
        (0.42, 0.5, "pb [pdb] vdd [pdb] a"),                                # XMDP XMDA
    ]),
    ("p", "mp", [
        (0.42, 2, "inp [mp] mp [mp] gc"),                                   # XMRP1 XMRP2
    ]),
    ("p", "mn", [
        (0.42, 2, "inn [mn] mn [mn] gc"),                                   # XMRN1 XMRN2
    ]),
    ("passive", None, [
        ("res", 0.35, 16, "x cz"),                                          # XRZ
        ("mim", 8.5, 8.5, "gc inp"),                                        # XCCP
        ("mim", 8.5, 8.5, "gc inn"),                                        # XCCN
        ("mim", 14, 14, "gn x"),                                            # XCB
        ("mim", 22.2, 22.2, "cz out"),                                      # XCC
    ]),
]

PORTS = "inp inn out ib pd vdd vss".split()

# Riser order in the spine, left to right. The inputs sit between quiet nets, away from
# out, x and gn, to keep the output's coupling into them low. Nets not listed follow.
SPINE = "pd pdb pb vss inp gc inn sf d a x gn out".split()

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20),
}

# Pitches and clearances (um)
TRACK_PITCH = 0.5
TRACK_GAP = 0.7          # diffusion or ring to the nearest track
STRIP_GAP = 0.7
RING_WIDTH = 0.41
RISER_PITCH = 0.8
ROW_GAP = {"n": 1.5, "p": 2.0, "passive": 1.5}
ITEM_GAP = 2.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("opamp")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def nm(value):
    return int(round(value * 200.0)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer_index[layer]).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Contacts and vias
def mcon(x, y):
    square("mcon", x, y, 0.17)


def via1(x, y):
    square("via1", x, y, 0.15)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("met2", x, y, 0.37)


def licon_column(x, y1, y2):
    """Contacts 0.17 um at 0.34 um pitch, centred between y1 and y2; returns the span."""
    count = max(1, int((y2 - y1 + 0.17 + 1e-6) // 0.34))
    span = count * 0.34 - 0.17
    start = y1 + nm((y2 - y1 - span) / 2) / 1000.0
    for index in range(count):
        square("licon", x, start + 0.085 + index * 0.34, 0.17)
    return start, start + span


# Strip parsing
def parse_strip(pattern):
    columns, gates = [], []
    for word in pattern.split():
        if word.startswith("["):
            gates.append(word.strip("[]"))
        else:
            columns.append(word)
    if len(columns) != len(gates) + 1:
        sys.exit("strip needs one more column than gates: " + pattern)
    return columns, gates


def strip_width(length, gate_count):
    return 2 * 0.285 + gate_count * length + (gate_count - 1) * 0.28


# Net usage across the whole layout, so single-use diffusion nodes stay uncontacted
def count_uses():
    uses = {}
    for kind, _, items in ROWS:
        for item in items:
            if kind == "passive":
                names = item[3].split()
            else:
                columns, gates = parse_strip(item[2])
                names = columns + gates
            for name in names:
                uses[name] = uses.get(name, 0) + 1
    return uses


USES = count_uses()


def row_connections(kind, ring_net, items, x0):
    """Place a row's devices left to right, return their connection points and the geometry to draw."""
    points = []          # (net, x, style) where style is li, poly or met2
    x = x0
    placed = []
    for item in items:
        if kind == "passive":
            placed.append((x, item))
            if item[0] == "res":
                points.append((item[3].split()[0], x + 0.635, "li"))
                points.append((item[3].split()[1], x + 1.585, "li"))
                x += 1.8 + ITEM_GAP
            else:
                width = item[1] + 0.28
                top_net, bottom_net = item[3].split()
                points.append((bottom_net, x + 0.65, "met2 0.55"))
                points.append((top_net, x + width - 0.7, "met2 0.2"))
                x += width + ITEM_GAP
        else:
            width, length, pattern = item
            columns, gates = parse_strip(pattern)
            placed.append((x, item))
            cursor = x + 0.285
            for index, gate in enumerate(gates):
                column_x = cursor - 0.14 if index else x + 0.145
                if USES[columns[index]] > 1:
                    points.append((columns[index], column_x, "li"))
                points.append((gate, cursor + length / 2, "poly"))
                cursor += length + 0.28
            if USES[columns[-1]] > 1:
                points.append((columns[-1], cursor - 0.28 + 0.14, "li"))
            x = cursor - 0.28 + 0.285 + STRIP_GAP
    if ring_net:
        points.append((ring_net, None, "ring"))
    return points, placed, x - STRIP_GAP


def assign_zones(points):
    """Give each net of a row a track above or below its diffusion, nearest first."""
    zones = {"top": [], "bottom": []}
    for net, _, _ in points:
        if net in zones["top"] or net in zones["bottom"]:
            continue
        side = "top" if len(zones["top"]) <= len(zones["bottom"]) else "bottom"
        zones[side].append(net)
    return zones


# Drawing of one transistor strip
def draw_strip(x, y_diff, item, kind, track_y):
    width, length, pattern = item
    columns, gates = parse_strip(pattern)
    x_end = x + strip_width(length, len(gates))
    rect("diff", x, y_diff, x_end, y_diff + width)

    cursor = x + 0.285
    column_xs = [x + 0.145]
    for gate in gates:
        rect("poly", cursor, y_diff - 0.15, cursor + length, y_diff + width + 0.15)
        gate_x = cursor + length / 2
        y_track = track_y[gate]
        if y_track > y_diff:
            rect("poly", cursor, y_diff + width, cursor + length, y_track + 0.165)
        else:
            rect("poly", cursor, y_track - 0.165, cursor + length, y_diff)
        square("licon", gate_x, y_track, 0.17)
        rect("li", gate_x - 0.085, y_track - 0.175, gate_x + 0.085, y_track + 0.175)
        mcon(gate_x, y_track)
        cursor += length + 0.28
        column_xs.append(cursor - 0.14)
    column_xs[-1] = x_end - 0.145

    for net, column_x in zip(columns, column_xs):
        if USES[net] < 2:
            continue
        low, high = licon_column(column_x, y_diff + 0.06, y_diff + width - 0.06)
        y_track = track_y[net]
        y1 = min(low - 0.08, y_track - 0.1)
        y2 = max(high + 0.08, y_track + 0.1)
        rect("li", column_x - 0.085, y1, column_x + 0.085, y2)
        mcon(column_x, y_track)
    return x_end


# Guard ring of taps, contacted all round
def draw_ring(x1, y1, x2, y2, implant):
    sides = [(x1, y1, x2, y1 + RING_WIDTH), (x1, y2 - RING_WIDTH, x2, y2),
             (x1, y1, x1 + RING_WIDTH, y2), (x2 - RING_WIDTH, y1, x2, y2)]
    half = RING_WIDTH / 2
    for sx1, sy1, sx2, sy2 in sides:
        rect("tap", sx1, sy1, sx2, sy2)
        rect(implant, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
    rect("li", x1 + half - 0.085, y1 + half - 0.085, x2 - half + 0.085, y1 + half + 0.085)
    rect("li", x1 + half - 0.085, y2 - half - 0.085, x2 - half + 0.085, y2 - half + 0.085)
    rect("li", x1 + half - 0.085, y1 + half - 0.085, x1 + half + 0.085, y2 - half + 0.085)
    rect("li", x2 - half - 0.085, y1 + half - 0.085, x2 - half + 0.085, y2 - half + 0.085)
    steps = int((x2 - x1 - 1.0) // 0.6)
    for index in range(steps + 1):
        square("licon", x1 + 0.5 + index * 0.6, y1 + half, 0.17)
        square("licon", x1 + 0.5 + index * 0.6, y2 - half, 0.17)
    steps = int((y2 - y1 - 1.0) // 0.6)
    for index in range(steps + 1):
        square("licon", x1 + half, y1 + 0.5 + index * 0.6, 0.17)
        square("licon", x2 - half, y1 + 0.5 + index * 0.6, 0.17)


# Poly resistor, upright, both heads brought down on li
def draw_resistor(x, y, item):
    _, width, length, _ = item
    poly_x1 = x + 0.46
    poly_x2 = poly_x1 + width
    body_y1 = y + 2.46
    body_y2 = body_y1 + length
    rect("poly", poly_x1, y + 0.3, poly_x2, body_y2 + 2.16)
    rect("polyres", poly_x1, body_y1, poly_x2, body_y2)
    for layer in ("rpm", "psdm", "npc"):
        rect(layer, x, y + 0.1, x + 1.27, body_y2 + 2.36)
    centre = (poly_x1 + poly_x2) / 2
    for head_y in (y + 0.3, body_y2):
        rect("licon", centre - 0.095, head_y + 0.08, centre + 0.095, head_y + 2.08)
        rect("li", poly_x1, head_y, poly_x2, head_y + 2.16)
    rect("li", poly_x1, body_y2 + 1.81, x + 1.67, body_y2 + 2.16)
    rect("li", x + 1.5, y, x + 1.67, body_y2 + 2.16)
    rect("li", poly_x1, y, poly_x2, y + 0.3)


# MIM capacitor on met3, top plate on met4 brought down to a met3 island
def draw_mim(x, y, item):
    _, width, length, _ = item
    plate = width + 0.28
    rect("met3", x, y + 2.0, x + plate, y + 2.28 + length)
    rect("capm", x + 0.14, y + 2.14, x + 0.14 + width, y + 2.14 + length)
    rect("met4", x + 0.14, y + 2.14, x + 0.14 + width, y + 2.14 + length)
    count_x = int((width - 0.6) // 1.0) + 1
    count_y = int((length - 0.6) // 1.0) + 1
    offset_x = (width - (count_x - 1) * 1.0) / 2
    offset_y = (length - (count_y - 1) * 1.0) / 2
    for i in range(count_x):
        for j in range(count_y):
            square("via3", x + 0.14 + nm(offset_x) / 1000 + i, y + 2.14 + nm(offset_y) / 1000 + j, 0.2)

    rect("met3", x + 0.4, y + 0.3, x + 0.9, y + 2.0)
    via2(x + 0.65, y + 0.55)

    rect("met3", x + plate - 1.0, y, x + plate - 0.4, y + 0.8)
    rect("met4", x + plate - 1.0, y + 0.3, x + plate - 0.4, y + 2.14)
    square("via3", x + plate - 0.7, y + 0.55, 0.2)
    via2(x + plate - 0.7, y + 0.2)


def output_path():
    """The GDS to write: klayout -rd gds=PATH, or the first argument."""
    if "gds" in globals():
        return globals()["gds"]
    paths = [argument for argument in sys.argv[1:] if argument.endswith(".gds")]
    return paths[0] if paths else "build/gds/opamp.gds"


def main():
    output = output_path()

    # nets that leave their row get a met2 riser in the spine
    rows_of = {}
    for index, (kind, ring_net, items) in enumerate(ROWS):
        points, _, _ = row_connections(kind, ring_net, items, 0.0)
        for net, _, _ in points:
            rows_of.setdefault(net, set()).add(index)
    crossing = sorted(net for net, rows in rows_of.items() if len(rows) > 1)
    spine_nets = [net for net in SPINE if net in crossing]
    spine_nets += [net for net in crossing if net not in spine_nets]
    x_left = 0.0
    spine_x = {net: x_left + RING_WIDTH + 0.7 + index * RISER_PITCH
               for index, net in enumerate(spine_nets)}
    x_devices = x_left + RING_WIDTH + 0.7 + len(spine_nets) * RISER_PITCH + 0.6

    print("spine nets: " + " ".join(spine_nets))
    track_points = {}    # net -> list of (x, y) where it meets a riser
    labels = {}
    y = 0.0
    for kind, ring_net, items in ROWS:
        points, placed, x_right = row_connections(kind, ring_net, items, x_devices)
        zones = assign_zones(points)
        track_y = {}

        if kind == "passive":
            nets = zones["top"] + zones["bottom"]
            for index, net in enumerate(nets):
                track_y[net] = y + 0.5 + index * TRACK_PITCH
            y_items = y + 0.5 + len(nets) * TRACK_PITCH + 0.6
            for x, item in placed:
                if item[0] == "res":
                    draw_resistor(x, y_items, item)
                else:
                    draw_mim(x, y_items, item)
            for net, x, style in points:
                if style == "li":
                    rect("li", x - 0.085, track_y[net] - 0.1, x + 0.085, y_items + 0.3)
                    mcon(x, track_y[net])
                else:
                    y_via = y_items + float(style.split()[1])
                    rect("met2", x - 0.13, track_y[net] - 0.16, x + 0.13, y_via)
                    via1(x, track_y[net])
            y_top = y_items + max(item[2] + 2.5 if item[0] == "mim" else item[2] + 5.0
                                  for _, item in placed)
            ring = None
        else:
            bottom, top_zone = zones["bottom"], zones["top"]
            y_ring = y
            y_diff = y_ring + RING_WIDTH + TRACK_GAP + max(len(bottom) - 1, 0) * TRACK_PITCH
            y_diff += TRACK_GAP if bottom else 0.3
            height = max(item[0] for _, item in placed)
            for index, net in enumerate(bottom):
                track_y[net] = y_diff - TRACK_GAP - index * TRACK_PITCH
            for index, net in enumerate(top_zone):
                track_y[net] = y_diff + height + TRACK_GAP + index * TRACK_PITCH
            y_ring_top = y_diff + height + (TRACK_GAP + (len(top_zone) - 1) * TRACK_PITCH
                                             if top_zone else 0.3) + TRACK_GAP + RING_WIDTH
            for x, item in placed:
                draw_strip(x, y_diff, item, kind, track_y)

            # implant over the diffusions, well and ring
            implant, ring_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
            rect(implant, x_devices - 0.125, y_diff - 0.125, x_right + 0.125, y_diff + height + 0.125)
            x_ring = x_right + 1.2
            draw_ring(x_left, y_ring, x_ring + RING_WIDTH, y_ring_top, ring_implant)
            if kind == "p":
                rect("nwell", x_left - 0.18, y_ring - 0.18, x_ring + RING_WIDTH + 0.18, y_ring_top + 0.18)
            # poly contacts sit in nitride openings, one for each zone
            for zone in (bottom, top_zone):
                gate_ys = [track_y[net] for net, _, style in points if style == "poly" and net in zone]
                if gate_ys:
                    rect("npc", x_devices, min(gate_ys) - 0.185, x_right, max(gate_ys) + 0.185)
            ring = x_ring + RING_WIDTH / 2
            y_top = y_ring_top

        # tracks on met1
        for net, y_track in track_y.items():
            xs = [x for n, x, _ in points if n == net and x is not None] or [ring - 1.0]
            x1, x2 = min(xs) - 0.2, max(xs) + 0.2
            if net in spine_x:
                x1 = min(x1, spine_x[net] - 0.16)
                via1(spine_x[net], y_track)
                track_points.setdefault(net, []).append(y_track)
            if net == ring_net and ring is not None:
                x2 = ring + 0.145
                mcon(ring, y_track)
            if x2 - x1 < 0.5:
                x2 = x1 + 0.5
            rect("met1", x1, y_track - 0.13, x2, y_track + 0.13)
            if net in PORTS and net not in labels:
                labels[net] = (x1 + 0.2, y_track)

        y = y_top + ROW_GAP[kind]

    # risers
    for net, ys in track_points.items():
        rect("met2", spine_x[net] - 0.13, min(ys) - 0.16, spine_x[net] + 0.13, max(ys) + 0.16)

    # port labels
    for net in PORTS:
        if net not in labels:
            sys.exit("port without a track: " + net)
        x, y_label = labels[net]
        top.shapes(layer_index["met1_label"]).insert(db.Text(net, db.Trans(nm(x), nm(y_label))))

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    box = top.bbox()
    print("wrote %s, %.2f x %.2f um" % (output, box.width() / 1000, box.height() / 1000))


main()
