# Integrator op-amp layout
import os
import sys

import klayout.db as db


def interleave(order, source, devices, dummies=True):
    """Strip pattern from a finger order such as "ABBA", where devices maps each letter to
    its (gate, drain). Columns alternate from a drain, so the two fingers on either side of
    an inner drain must belong to one device. Each end dummy is shorted to its column."""
    words = [devices[order[0]][1]]
    for index, letter in enumerate(order):
        gate, drain = devices[letter]
        if index % 2 == 0 and words[-1] != drain:
            sys.exit("finger %d of %s does not share the drain beside it" % (index + 1, order))
        words += ["[%s]" % gate, source if index % 2 == 0 else drain]
    if dummies:
        words = [words[0], "[%s]" % words[0]] + words + ["[%s]" % words[-1], words[-1]]
    return " ".join(words)


# Placement list, rows stacked from the bottom. A transistor row is ("n" or "p", the net
# of its substrate or well, strips) and may add an order of its tracks; a strip is one
# diffusion, (finger width, length, pattern), where the pattern lists columns and [gates]
# from left to right. The passive row holds ("res", width, length, "end end") and
# ("mim", w, l, "top bottom"), and may add its track order from the bottom, where "-"
# leaves a track free.
ROWS = [
    # pair and follower on one centroid, with a and b on either side of the strip
    # A free track beside a and b keeps their coupling low. Their capacitance costs phase
    # margin through the mirror pole and, on the side tied to x, through the nulling resistor.
    ("n", "vss", [
        (3, 2, interleave("FAABBAABBBBAABBAAF", "s", {"A": ("inn", "a"), "B": ("inp", "b"),
                                                     "F": ("gc", "d")})),    # XM1 XM2 XMF
        (2, 1, "sf [d] s [d] sf [d] s [d] sf"),                              # XMSH
        (4, 0.5, "sf [pdb] vss"),                                            # XMDS
    ], "a - s inn pdb / b - gc inp d vss"),
    # load chopper, nmos then pmos
    # Each row reads the same after a half turn with a and b, c0 and c1 exchanged, so both
    # clocks couple alike into a and b. The 0.15 um gates take the outermost tracks.
    ("n", "vss", [
        (2, 0.15, "x [c1] a"),                                               # XSX1N
        (0.42, 0.15, "a [c0] gl [c1] b"),                                    # XSG0N XSG1N
        (2, 0.15, "b [c0] x"),                                               # XSX0N
    ], "a x c0 / b gl c1 vss"),
    ("p", "vdd", [
        (2, 0.15, "x [c1b] a"),                                              # XSX1P
        (0.42, 0.15, "a [c0b] gl [c1b] b"),                                  # XSG0P XSG1P
        (2, 0.15, "b [c0b] x"),                                              # XSX0P
    ], "a x c0b / b gl c1b vdd"),
    # loads, output pmos, bias and power-down pmos
    ("p", "vdd", [
        (2, 4, "pb [pb] vdd [pb] d [pb] vdd"),                              # XMPB XMPF
        (1, 0.5, interleave("ABBA", "vdd", {"A": ("gl", "a"), "B": ("gl", "b")})),  # XMLA XMLB
        (1, 0.5, "vdd [x] out [x] vdd [x] out [x] vdd"),                     # XMPO
        (0.42, 0.5, "a [pdb] vdd [pdb] b"),                                  # XMDA XMDX
        (0.42, 0.5, "pb [pdb] vdd [pd] pdb"),                                # XMDP XMPI
    ], "a - pb gl d / b - pdb x vdd out"),
    # pseudo-resistors
    ("p", "mp", [
        (0.42, 2, "inp [mp] mp [mp] gc"),                                    # XMRP1 XMRP2
    ]),
    ("p", "mn", [
        (0.42, 2, "inn [mn] mn [mn] gc"),                                    # XMRN1 XMRN2
    ]),
    # output nmos with the bias diode, gate chain and power-down nmos
    # This row sits under the capacitors to keep the gn and out risers short.
    ("n", "vss", [
        (0.42, 0.5, "vss [pd] gn"),                                          # XMDN
        (2, 1, interleave("OOOOOOOBBOOBBOOOOOOO", "vss", {"O": ("gn", "out"), "B": ("ib", "ib")},
                          dummies=False)),                                   # XMNO XMNB
        (0.42, 8, "gn [pdb] gr4 [pdb] gr3 [pdb] gr2 [pdb] gr1 [pdb] ib"),    # XMR5..1
        (0.42, 0.5, "pdb [pd] vss [pd] ib"),                                 # XMNI XMDB
        (2, 1, "pb [ib] vss"),                                               # XMNP
    ], "gn pdb vss / out ib pd pb"),
    # nulling resistor and capacitors, the inputs on the far side of a free track
    ("passive", None, [
        ("mim", 8.5, 8.5, "gc inp"),                                         # XCCP
        ("mim", 8.5, 8.5, "gc inn"),                                         # XCCN
        ("res", 0.35, 27, "x cz"),                                           # XRZ
        ("mim", 22, 22, "gn x"),                                             # XCB
        ("mim", 21, 21, "cz out"),                                           # XCC
    ], "out cz x gn - inp gc inn"),
]

PORTS = "inp inn out ib pd c0 c0b c1 c1b vdd vss".split()

# Riser order in the spine, left to right. The inputs sit between quiet nets and away
# from out, x and gn, and out stays clear of gn. a and b flank d, with gl and x outside
# them over about the same length. Nets not listed follow in name order.
SPINE = "out pd pdb pb vss inp gc inn gl a d b x gn vdd".split()

# Tracks drawn to the same length in every row, so that the chopped nodes carry the same wiring
BALANCED = [("a", "b")]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20),
}

# Pitches and clearances (um)
END_COLUMN = 0.285       # diffusion end to gate, around one contact
INNER_COLUMN = 0.28      # gate to gate, around one contact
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
    """Nearest point of the 5 nm grid, in database units."""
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
    """Contacts at 0.34 um pitch centred between y1 and y2; returns the span they cover."""
    count = max(1, int((y2 - y1 + 0.17 + 1e-6) // 0.34))
    span = count * 0.34 - 0.17
    start = y1 + nm((y2 - y1 - span) / 2) / 1000.0
    for index in range(count):
        square("licon", x, start + 0.085 + index * 0.34, 0.17)
    return start, start + span


def parse_strip(pattern):
    columns, gates = [], []
    for word in pattern.split():
        if word.startswith("["):
            gates.append(word.strip("[]"))
        else:
            columns.append(word)
    if len(columns) != len(gates) + 1:
        sys.exit("a strip needs one more column than gates: " + pattern)
    return columns, gates


def column_centres(x, length, gate_count):
    """Centres of the contact columns and of the gates of a strip that starts at x."""
    gate_xs = [x + END_COLUMN + index * (length + INNER_COLUMN) + length / 2
               for index in range(gate_count)]
    column_xs = [x + END_COLUMN - 0.14]
    column_xs += [gate + length / 2 + 0.14 for gate in gate_xs]
    return column_xs, gate_xs


def strip_width(length, gate_count):
    return 2 * END_COLUMN + gate_count * length + (gate_count - 1) * INNER_COLUMN


def resistor_width(width):
    return max(1.27, width + 0.92)


def count_uses():
    """Connections of each net; a diffusion node used once is left without contacts."""
    uses = {}
    for kind, _, items, *_ in ROWS:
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
    """Place a row's devices from x0; return their connection points, the placed items and the right end.

    A point is (net, x, style, height): li and poly come from a strip or a resistor head,
    met2 from a capacitor plate, whose via2 sits at height above the row's items."""
    points = []
    placed = []
    x = x0
    for item in items:
        placed.append((x, item))
        if kind == "passive" and item[0] == "res":
            outline = resistor_width(item[1])
            first, second = item[3].split()
            points.append((first, x + outline / 2, "li", 0))
            points.append((second, x + outline + 0.315, "li", 0))
            x += outline + 0.4 + ITEM_GAP
        elif kind == "passive":
            plate = item[1] + 0.28
            top_net, bottom_net = item[3].split()
            points.append((bottom_net, x + 0.65, "met2", 0.55))
            points.append((top_net, x + plate - 0.7, "met2", 0.2))
            x += plate + ITEM_GAP
        else:
            width, length, pattern = item
            if length < 0.15:
                sys.exit("gates under 0.15 um are below the kit's minimum: " + pattern)
            columns, gates = parse_strip(pattern)
            column_xs, gate_xs = column_centres(x, length, len(gates))
            for net, column_x in zip(columns, column_xs):
                if USES[net] > 1:
                    points.append((net, column_x, "li", 0))
            for net, gate_x in zip(gates, gate_xs):
                points.append((net, gate_x, "poly", 0))
            x += strip_width(length, len(gates)) + STRIP_GAP
    if ring_net:
        points.append((ring_net, None, "ring", 0))
    right = x - (ITEM_GAP if kind == "passive" else STRIP_GAP)
    return points, placed, right


def assign_zones(points, order):
    """Give each net of a row a track above or below the diffusion, nearest first. The
    order "nets above / nets below" places those it names, where "-" leaves a track free;
    the others fill in."""
    zones = {"top": [], "bottom": []}
    if order:
        upper, lower = order.split("/")
        zones["top"], zones["bottom"] = upper.split(), lower.split()
    for net, _, _, _ in points:
        if net in zones["top"] or net in zones["bottom"]:
            continue
        side = "top" if len(zones["top"]) <= len(zones["bottom"]) else "bottom"
        zones[side].append(net)
    return zones


def check_short_gate(pattern, gate, neighbours, track_y, y_track, y_middle):
    """A gate under 0.4 um leaves no room for li beside its contact, so each column next to
    it must turn to its track before the gate's own track, or on the other side."""
    for net in neighbours:
        if USES[net] < 2:
            continue
        column_y = track_y[net]
        same_side = (column_y > y_middle) == (y_track > y_middle)
        if same_side and abs(column_y - y_middle) > abs(y_track - y_middle):
            sys.exit("track of %s lies beyond the short gate %s in %s: order the gate's track "
                     "outside it" % (net, gate, pattern))


def draw_strip(x, y_row, height, item, track_y):
    """One diffusion, centred in its row, with its gates and contact columns, each taken to
    its net's track."""
    width, length, pattern = item
    columns, gates = parse_strip(pattern)
    column_xs, gate_xs = column_centres(x, length, len(gates))
    y_diff = y_row + nm((height - width) / 2) / 1000.0
    y_middle = y_row + height / 2
    rect("diff", x, y_diff, x + strip_width(length, len(gates)), y_diff + width)

    # draw the gates and their contacts on the track
    for index, (net, gate_x) in enumerate(zip(gates, gate_xs)):
        left, right = gate_x - length / 2, gate_x + length / 2
        y_track = track_y[net]
        rect("poly", left, y_diff - 0.15, right, y_diff + width + 0.15)
        if y_track > y_diff:
            rect("poly", left, y_diff + width, right, y_track + 0.165)
        else:
            rect("poly", left, y_track - 0.165, right, y_diff)
        if length < 0.4:
            check_short_gate(pattern, net, columns[index:index + 2], track_y, y_track, y_middle)
        if length < 0.27:
            rect("poly", gate_x - 0.135, y_track - 0.165, gate_x + 0.135, y_track + 0.165)
        square("licon", gate_x, y_track, 0.17)
        rect("li", gate_x - 0.085, y_track - 0.175, gate_x + 0.085, y_track + 0.175)
        mcon(gate_x, y_track)

    # draw the source and drain columns
    for net, column_x in zip(columns, column_xs):
        if USES[net] < 2:
            continue
        low, high = licon_column(column_x, y_diff + 0.06, y_diff + width - 0.06)
        y_track = track_y[net]
        rect("li", column_x - 0.085, min(low - 0.08, y_track - 0.1),
             column_x + 0.085, max(high + 0.08, y_track + 0.1))
        mcon(column_x, y_track)


def draw_ring(x1, y1, x2, y2, implant):
    """Tap ring, contacted all round on li."""
    half = RING_WIDTH / 2
    sides = [(x1, y1, x2, y1 + RING_WIDTH), (x1, y2 - RING_WIDTH, x2, y2),
             (x1, y1, x1 + RING_WIDTH, y2), (x2 - RING_WIDTH, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        rect("tap", sx1, sy1, sx2, sy2)
        rect(implant, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
        rect("li", sx1 + half - 0.085, sy1 + half - 0.085, sx2 - half + 0.085, sy2 - half + 0.085)
    for index in range(int((x2 - x1 - 1.0) // 0.6) + 1):
        square("licon", x1 + 0.5 + index * 0.6, y1 + half, 0.17)
        square("licon", x1 + 0.5 + index * 0.6, y2 - half, 0.17)
    for index in range(int((y2 - y1 - 1.0) // 0.6) + 1):
        square("licon", x1 + half, y1 + 0.5 + index * 0.6, 0.17)
        square("licon", x2 - half, y1 + 0.5 + index * 0.6, 0.17)


def draw_resistor(x, y, item):
    """Upright res_high_po; the lower head drops to its track and the upper one returns beside the body.

    Magic takes the head as the poly under rpm outside the body marker, and it needs
    2.16 um of head beyond the body."""
    _, width, length, _ = item
    outline = resistor_width(width)
    poly_x1 = x + (outline - width) / 2
    poly_x2 = poly_x1 + width
    centre = x + outline / 2
    body_y1 = y + 2.46
    body_y2 = body_y1 + length
    rect("poly", poly_x1, y + 0.3, poly_x2, body_y2 + 2.16)
    rect("polyres", poly_x1, body_y1, poly_x2, body_y2)
    for layer in ("rpm", "psdm", "npc"):
        rect(layer, x, y + 0.1, x + outline, body_y2 + 2.36)

    # draw the slotted head contacts
    for head_y in (y + 0.3, body_y2):
        rect("licon", centre - 0.095, head_y + 0.08, centre + 0.095, head_y + 2.08)
        rect("li", poly_x1, head_y, poly_x2, head_y + 2.16)
    rect("li", poly_x1, y, poly_x2, y + 0.3)

    # return the upper head beside the body
    return_x = x + outline + 0.315
    rect("li", poly_x1, body_y2 + 1.81, return_x + 0.085, body_y2 + 2.16)
    rect("li", return_x - 0.085, y, return_x + 0.085, body_y2 + 2.16)


def draw_mim(x, y, item):
    """MIM on met3 with its top plate on met4, brought down to a met3 island.

    The island stays 1.2 um clear of the bottom plate (capm.2b)."""
    _, width, length, _ = item
    plate = width + 0.28
    rect("met3", x, y + 2.0, x + plate, y + 2.28 + length)
    rect("capm", x + 0.14, y + 2.14, x + 0.14 + width, y + 2.14 + length)
    rect("met4", x + 0.14, y + 2.14, x + 0.14 + width, y + 2.14 + length)

    # fill the top plate with via3 at 1 um pitch
    count_x = int((width - 0.6) // 1.0) + 1
    count_y = int((length - 0.6) // 1.0) + 1
    offset_x = nm((width - (count_x - 1) * 1.0) / 2) / 1000.0
    offset_y = nm((length - (count_y - 1) * 1.0) / 2) / 1000.0
    for i in range(count_x):
        for j in range(count_y):
            square("via3", x + 0.14 + offset_x + i, y + 2.14 + offset_y + j, 0.2)

    # bottom plate tab and top plate island, each with its via2
    rect("met3", x + 0.4, y + 0.3, x + 0.9, y + 2.0)
    via2(x + 0.65, y + 0.55)
    rect("met3", x + plate - 1.0, y, x + plate - 0.4, y + 0.8)
    rect("met4", x + plate - 1.0, y + 0.3, x + plate - 0.4, y + 2.14)
    square("via3", x + plate - 0.7, y + 0.55, 0.2)
    via2(x + plate - 0.7, y + 0.2)


def draw_transistor_row(y, kind, ring_net, order, points, placed, x_left, x_devices, x_right):
    """Tracks, strips, implant, ring and well of one row; returns the track heights, ring centre and top."""
    zones = assign_zones(points, order)
    bottom, upper = zones["bottom"], zones["top"]
    height = max(item[0] for _, item in placed)
    y_diff = y + RING_WIDTH + TRACK_GAP
    y_diff += (len(bottom) - 1) * TRACK_PITCH + TRACK_GAP if bottom else 0.3
    track_y = {}
    for index, net in enumerate(bottom):
        if net != "-":
            track_y[net] = y_diff - TRACK_GAP - index * TRACK_PITCH
    for index, net in enumerate(upper):
        if net != "-":
            track_y[net] = y_diff + height + TRACK_GAP + index * TRACK_PITCH
    y_top = y_diff + height + TRACK_GAP + RING_WIDTH
    y_top += TRACK_GAP + (len(upper) - 1) * TRACK_PITCH if upper else 0.3

    for x, item in placed:
        draw_strip(x, y_diff, height, item, track_y)

    # cover the diffusions, then ring the row
    implant, ring_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    rect(implant, x_devices - 0.125, y_diff - 0.125, x_right + 0.125, y_diff + height + 0.125)
    x_ring = x_right + 1.2 + RING_WIDTH
    draw_ring(x_left, y, x_ring, y_top, ring_implant)
    if kind == "p":
        rect("nwell", x_left - 0.18, y - 0.18, x_ring + 0.18, y_top + 0.18)

    # open the nitride over each zone's poly contacts
    for zone in (bottom, upper):
        gate_ys = [track_y[net] for net, _, style, _ in points if style == "poly" and net in zone]
        if gate_ys:
            rect("npc", x_devices, min(gate_ys) - 0.185, x_right, max(gate_ys) + 0.185)
    return track_y, x_ring - RING_WIDTH / 2, y_top


def draw_passive_row(y, points, placed, order):
    """Tracks under the resistor and capacitors; returns the track heights and the row's top."""
    slots = order.split() if order else []
    for net, _, _, _ in points:
        if net not in slots:
            slots.append(net)
    track_y = {net: y + 0.5 + index * TRACK_PITCH
               for index, net in enumerate(slots) if net != "-"}
    y_items = y + 0.5 + len(slots) * TRACK_PITCH + 0.6

    for x, item in placed:
        if item[0] == "res":
            draw_resistor(x, y_items, item)
        else:
            draw_mim(x, y_items, item)

    # drop each terminal to its track
    for net, x, style, height in points:
        if style == "li":
            rect("li", x - 0.085, track_y[net] - 0.1, x + 0.085, y_items + 0.3)
            mcon(x, track_y[net])
        else:
            rect("met2", x - 0.13, track_y[net] - 0.16, x + 0.13, y_items + height)
            via1(x, track_y[net])
    tops = [item[2] + (2.5 if item[0] == "mim" else 5.0) for _, item in placed]
    return track_y, y_items + max(tops)


def output_path():
    """The GDS to write: klayout -rd gds=PATH, or the first argument ending in .gds."""
    if "gds" in globals():
        return globals()["gds"]
    paths = [argument for argument in sys.argv[1:] if argument.endswith(".gds")]
    return paths[0] if paths else "build/gds/opamp.gds"


def main():
    output = output_path()

    # give every net that leaves its row a met2 riser in the spine
    rows_of = {}
    for index, (kind, ring_net, items, *_) in enumerate(ROWS):
        points, _, _ = row_connections(kind, ring_net, items, 0.0)
        for net, _, _, _ in points:
            rows_of.setdefault(net, set()).add(index)
    crossing = sorted(net for net, rows in rows_of.items() if len(rows) > 1)
    spine_nets = [net for net in SPINE if net in crossing]
    spine_nets += [net for net in crossing if net not in spine_nets]
    x_left = 0.0
    spine_x = {net: x_left + RING_WIDTH + 0.7 + index * RISER_PITCH
               for index, net in enumerate(spine_nets)}
    x_devices = x_left + RING_WIDTH + 0.7 + len(spine_nets) * RISER_PITCH + 0.6
    print("spine: " + " ".join(spine_nets))

    # draw the rows from the bottom, each with its tracks on met1
    riser_ys = {}
    labels = {}
    y = 0.0
    for kind, ring_net, items, *order in ROWS:
        points, placed, x_right = row_connections(kind, ring_net, items, x_devices)
        if kind == "passive":
            track_y, y_top = draw_passive_row(y, points, placed, order and order[0])
            ring = None
        else:
            track_y, ring, y_top = draw_transistor_row(y, kind, ring_net, order and order[0],
                                                       points, placed, x_left, x_devices, x_right)
        print("row %-7s %5.1f to %5.1f um, %5.1f um wide, %d tracks"
              % (kind, y, y_top, x_right - x_left, len(track_y)))

        spans = {}
        for net in track_y:
            xs = [x for name, x, _, _ in points if name == net and x is not None] or [ring - 1.0]
            spans[net] = [min(xs) - 0.2, max(xs) + 0.2]
        for pair in BALANCED:
            if all(net in spans for net in pair):
                common = [min(spans[net][0] for net in pair), max(spans[net][1] for net in pair)]
                for net in pair:
                    spans[net] = list(common)

        for net, y_track in track_y.items():
            x1, x2 = spans[net]
            if net in spine_x:
                x1 = min(x1, spine_x[net] - 0.16)
                via1(spine_x[net], y_track)
                riser_ys.setdefault(net, []).append(y_track)
            if net == ring_net:
                x2 = ring + 0.145
                mcon(ring, y_track)
            x2 = max(x2, x1 + 0.5)
            rect("met1", x1, y_track - 0.13, x2, y_track + 0.13)
            if net in PORTS and net not in labels:
                labels[net] = (x1 + 0.2, y_track)
        y = y_top + ROW_GAP[kind]

    # draw the risers
    for net, ys in riser_ys.items():
        rect("met2", spine_x[net] - 0.13, min(ys) - 0.16, spine_x[net] + 0.13, max(ys) + 0.16)

    # label the ports on their tracks
    for net in PORTS:
        if net not in labels:
            sys.exit("port %s has no track" % net)
        x, y_label = labels[net]
        top.shapes(layer_index["met1_label"]).insert(db.Text(net, db.Trans(nm(x), nm(y_label))))

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    box = top.bbox()
    print("wrote %s, %.2f x %.2f um" % (output, box.width() / 1000, box.height() / 1000))


main()
