from sky130 import Sheet

# DEVICES
# Fingers are drawn as separate islands so that each device's two fingers can sit
# mirrored about the centre of the row.
SIZES = {"follower": (3.0, 1.0, 3.0), "pair": (1.2, 6.0, 8.0), "switch": (0.42, 0.15, 2.0)}  # W, L, pitch
DEVICES = {  # kind, gate, drain, source
    "MA": ("follower", "fga", "vdd", "sa"), "MB": ("follower", "fgb", "vdd", "sb"),
    "MS": ("follower", "fgs", "vdd", "sr"), "M1": ("pair", "fg1", "dpair", "sb"),
    "M2": ("pair", "fg2", "dpair", "sa"), "MR1": ("pair", "fgr", "dr", "sr"),
    "MR2": ("pair", "fgr", "dr", "sr"), "SA": ("switch", "rga", "fga", "vba"),
    "SB": ("switch", "rga", "fgb", "vba"), "SS": ("switch", "rga", "fgs", "vba"),
    "S1": ("switch", "rgb", "fg1", "vb"), "S2": ("switch", "rgb", "fg2", "vb"),
    "SR": ("switch", "rgb", "fgr", "vb"),
    "Dswitch": ("switch", "vss", "vss", "vss"), "Dfollower": ("follower", "vss", "vss", "vss"),
    "Dpair": ("pair", "vss", "vss", "vss"),
}
# Switch leakage is each gate's only DC path and sets its droop, so the six single-finger switches
# sit mirrored at the centre of the row, drawn alike, within 5 um of every device's centroid.
LEFT = ["Dfollower", "MA", "MB", "MS", "Dpair", "MR1", "M1", "M2", "MR2", "Dpair", "Dswitch", "SA", "S1", "SS"]
RIGHT_SWITCH = {"SA": "SB", "S1": "S2", "SS": "SR"}
ROW = LEFT + [RIGHT_SWITCH.get(name, name) for name in reversed(LEFT)]

# ROUTING
# The reset gates swing by about 2.8 V in a few hundred ps, so they run between vdd and
# the substrate tap, away from dr and vb.
BUSES = ["dpair", "dr", "sa", "sb", "sr", "vb", "vba", "vdd", "rga", "rgb", "vss"]
# Mirrored gates get mirrored neighbours, so the tracks couple both halves alike.
TRACKS = ["fgs", "fga", "fg1", "fg2", "fgb", "fgr"]
BUS_Y = {net: -1.2 - 0.8 * i for i, net in enumerate(BUSES)}
TRACK_Y = {net: 4.5 + 1.5 * i for i, net in enumerate(TRACKS)}

# CAPACITOR ARRAY
# Each gate owns two units placed point-symmetric about the array centre.
# Rows list (floating gate, bottom-plate net) by column, and the bottom row holds the gates in reverse order.
CAP = 23.5
PLATE = CAP + 0.6
PITCH = PLATE + 2.0
TOP_ROW = [("fga", "in_p"), ("fg1", "in_p"), ("fgs", "vba"), ("fgr", "vba"), ("fg2", "in_n"), ("fgb", "in_n")]
BOTTOM_ROW = [("fgb", "vba"), ("fg2", "vb"), ("fgr", "vb"), ("fgs", "vba"), ("fg1", "vb"), ("fga", "vba")]
TOP_PLATE_Y = max(TRACK_Y.values()) + 2.5
BOTTOM_PLATE_Y = min(BUS_Y.values()) - 2.75 - PLATE
COLUMN_X = [(c - 2.5) * PITCH for c in range(6)]
EDGE_X = COLUMN_X[-1] + PLATE / 2 + 3.0

sheet = Sheet("fg_core")
box, square, label, via, contacts = sheet.box, sheet.square, sheet.label, sheet.via, sheet.contacts


def transistor(x, name, flip):
    """One finger with its diffusion bottom at y = 0, mirrored left to right when flipped."""
    kind, gate, drain, source = DEVICES[name]
    width, length, _ = SIZES[kind]
    side = length / 2 + 0.29
    box("diff", x - side, 0, x + side, width)
    box("nsdm", x - side - 0.125, -0.125, x + side + 0.125, width + 0.125)
    column = length / 2 + 0.14
    source_x, drain_x = (x + column, x - column) if flip else (x - column, x + column)
    for net, cx in ((source, source_x), (drain, drain_x)):
        contacts(cx, 0, width)
        if kind == "switch" and cx == drain_x and drain != "vss":
            box("li", cx - 0.085, -0.08, cx + 0.085, width + 0.565)
            via(cx, width + 0.4, "li", "met1")
            box("met1", cx - 0.15, width + 0.4, cx + 0.15, TRACK_Y[drain] + 0.16)
            via(cx, TRACK_Y[drain], "met1", "met3")
        else:
            box("li", cx - 0.085, BUS_Y[net], cx + 0.085, width + 0.08)
            if net != "vss":
                via(cx, BUS_Y[net], "li", "met1")

    # gate contact
    if kind == "switch":
        pad_x = x - 0.37 if flip else x + 0.37
        box("poly", x - length / 2, -0.615, x + length / 2, width + 0.13)
        box("poly", x, -0.615, pad_x + 0.165 * (pad_x - x) / 0.37, -0.285)
        square("licon", pad_x, -0.45, 0.17)
        square("npc", pad_x, -0.45, 0.37)
        box("li", pad_x - 0.085, BUS_Y[gate], pad_x + 0.085, -0.45)
        square("li", pad_x, -0.45, 0.33)
        if gate != "vss":
            via(pad_x, BUS_Y[gate], "li", "met1")
        return
    pad_y = width + 0.335
    box("poly", x - length / 2, -0.13, x + length / 2, width + 0.17)
    box("poly", x - max(length, 0.33) / 2, width + 0.17, x + max(length, 0.33) / 2, pad_y + 0.165)
    square("licon", x, pad_y, 0.17)
    square("npc", x, pad_y, 0.37)
    square("li", x, pad_y, 0.33)
    if gate == "vss":
        box("li", min(source_x, x) - 0.085, width, max(source_x, x) + 0.085, pad_y + 0.085)
        return
    via(x, pad_y, "li", "met1")
    box("met1", x - 0.15, pad_y, x + 0.15, TRACK_Y[gate] + 0.16)
    via(x, TRACK_Y[gate], "met1", "met3")


def capacitor(x, y, tab_x, facing):
    """One cap_mim_m3_1 unit, its top plate reached by a met4 tab on the edge that faces the devices.

    Met4 covers only the tab because Magic counts met4 over the bottom plate as wiring
    capacitance on top of the model's own.
    """
    box("met3", x - PLATE / 2, y - PLATE / 2, x + PLATE / 2, y + PLATE / 2)
    box("capm", x - CAP / 2, y - CAP / 2, x + CAP / 2, y + CAP / 2)
    edge = y + facing * (CAP / 2 - 0.5)
    box("met4", tab_x - 1.0, edge, tab_x + 1.0, edge - facing * 3.0)
    for i in range(4):
        for j in range(6):
            square("via3", tab_x - 0.6 + 0.4 * i, edge - facing * (0.4 + 0.44 * j), 0.2)


# DEVICE ROW
row_width = sum(SIZES[DEVICES[name][0]][2] for name in ROW)
x = -row_width / 2
for index, name in enumerate(ROW):
    pitch = SIZES[DEVICES[name][0]][2]
    transistor(x + pitch / 2, name, flip=index >= len(ROW) / 2)
    x += pitch

# BUSES AND SUBSTRATE TAP
# Dummies reach vss through the tap's li, which carries them to the met1 bus.
for net, y in BUS_Y.items():
    left = -EDGE_X - 0.75 if net == "vba" else -row_width / 2 - 1.0
    right = EDGE_X + 0.75 if net == "vb" else row_width / 2 + 1.0
    box("met1", left, y - 0.2, right, y + 0.2)
    label("met1", -row_width / 2 - 0.5, y, net)
tap_y = BUS_Y["vss"]
box("tap", -row_width / 2 - 1.0, tap_y - 0.25, row_width / 2 + 1.0, tap_y + 0.25)
box("psdm", -row_width / 2 - 1.125, tap_y - 0.375, row_width / 2 + 1.125, tap_y + 0.375)
box("li", -row_width / 2 - 1.0, tap_y - 0.25, row_width / 2 + 1.0, tap_y + 0.25)
for i in range(int(row_width) + 1):
    square("licon", -row_width / 2 + i, tap_y, 0.17)
    square("mcon", -row_width / 2 + i, tap_y, 0.17)

# FLOATING-GATE TRACKS
# Top-row units reach their track from above, bottom-row units from below, 2 um either side of the column.
track_ends = {net: [] for net in TRACKS}
for c, x in enumerate(COLUMN_X):
    top_gate, bottom_gate = TOP_ROW[c][0], BOTTOM_ROW[c][0]
    box("met4", x - 2.4, TRACK_Y[top_gate], x - 1.6, TOP_PLATE_Y + 1.0)
    box("met4", x + 1.6, TRACK_Y[bottom_gate], x + 2.4, BOTTOM_PLATE_Y + PLATE - 1.0)
    via(x - 2, TRACK_Y[top_gate], "met3", "met4")
    via(x + 2, TRACK_Y[bottom_gate], "met3", "met4")
    track_ends[top_gate].append(x - 2)
    track_ends[bottom_gate].append(x + 2)
for net, y in TRACK_Y.items():
    left, right = min(track_ends[net]), max(track_ends[net])
    box("met3", min(left, -row_width / 2) - 0.25, y - 0.25, max(right, row_width / 2) + 0.25, y + 0.25)

# CAPACITORS AND BOTTOM PLATES
top_y = TOP_PLATE_Y + PLATE / 2
bottom_y = BOTTOM_PLATE_Y + PLATE / 2
for c, x in enumerate(COLUMN_X):
    capacitor(x, top_y, x - 2, -1)
    capacitor(x, bottom_y, x + 2, 1)

# top row bottom plates of one net join above the array
bar_y = TOP_PLATE_Y + PLATE
for c, x in enumerate(COLUMN_X):
    net = TOP_ROW[c][1]
    if c > 0 and TOP_ROW[c - 1][1] == net:
        box("met3", COLUMN_X[c - 1] - 1.0, bar_y, x + 1.0, bar_y + 2.0)
    elif net != "vba":
        label("met3", x, bar_y + 1.0, net)
top_vba = [x for x, (_, net) in zip(COLUMN_X, TOP_ROW) if net == "vba"]
x_vba = (min(top_vba) + max(top_vba)) / 2
for dx in (-0.5, 0.5):
    via(x_vba + dx, bar_y + 1.0, "met3", "met4")
box("met4", x_vba - 1.0, bar_y + 0.5, x_vba + 1.0, bar_y + 4.0)
box("met4", -EDGE_X - 1.0, bar_y + 3.0, x_vba + 1.0, bar_y + 4.0)
box("met4", -EDGE_X - 1.0, bar_y + 4.0, -EDGE_X, BOTTOM_PLATE_Y - 5.0)
via(-EDGE_X - 0.5, BUS_Y["vba"], "met1", "met4")

# bottom row plates drop to the vb and vba buses on met4
bus_y = {"vb": BOTTOM_PLATE_Y - 2.5, "vba": BOTTOM_PLATE_Y - 4.5}
for c, x in enumerate(COLUMN_X):
    net = BOTTOM_ROW[c][1]
    box("met3", x - 1.0, BOTTOM_PLATE_Y, x + 1.0, bus_y[net] - 0.5)
    for dx in (-0.5, 0.5):
        via(x + dx, bus_y[net], "met3", "met4")
bottom_x = {net: [x for x, (_, other) in zip(COLUMN_X, BOTTOM_ROW) if other == net] for net in bus_y}
box("met4", min(bottom_x["vb"]) - 1.0, bus_y["vb"] - 0.5, EDGE_X + 1.0, bus_y["vb"] + 0.5)
box("met4", -EDGE_X - 1.0, bus_y["vba"] - 0.5, max(bottom_x["vba"]) + 1.0, bus_y["vba"] + 0.5)
box("met4", EDGE_X, bus_y["vb"] - 0.5, EDGE_X + 1.0, BUS_Y["vb"] + 0.25)
via(EDGE_X + 0.5, BUS_Y["vb"], "met1", "met4")

sheet.write()
