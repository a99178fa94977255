from sky130 import Sheet

# DEVICES
DEVICES = {  # gate, drain, source
    "XPD1": ("dpair", "pair_mid", "vdd"), "XPD2": ("dpair", "pair_mid", "vdd"),
    "XPD3": ("dpair", "dpair", "pair_mid"), "XPD4": ("dpair", "dpair", "pair_mid"),
    "XPO1": ("dpair", "out_mid", "vdd"), "XPO2": ("dpair", "iout", "out_mid"),
    "XRD1": ("dr", "rep_mid", "vdd"), "XRD2": ("dr", "rep_mid", "vdd"),
    "XRD3": ("dr", "dr", "rep_mid"), "XRD4": ("dr", "dr", "rep_mid"),
    "XRO1": ("dr", "sub_mid", "vdd"), "XRO2": ("dr", "sub", "sub_mid"),
    "XFD1": ("dref", "ref_mid", "vdd"), "XFD2": ("dref", "ref_mid", "vdd"),
    "XFD3": ("dref", "dref", "ref_mid"), "XFD4": ("dref", "dref", "ref_mid"),
    "XSD1": ("sub", "sub_low", "vss"), "XSD2": ("sub", "sub", "sub_low"),
    "XSO1": ("sub", "sink_low", "vss"), "XSO2": ("sub", "iout", "sink_low"),
    "Dpfet": ("vdd", "vdd", "vdd"), "Dnfet": ("vss", "vss", "vss"),
}
SIZES = {"pfet": ((20, 4), (20, 1.4), 5.4), "nfet": ((2, 8), (16, 4), 9.4)}  # lower W, L; upper W, L; pitch

# ARRAYS
# The pair, replica and reference diodes share one centroid, and the output and replica copies sit
# either side of it. The sink's halves stand side by side. The right half of each row is mirrored.
PFET_LOWER = ["Dpfet", "XFD1", "XRD1", "XPD1", "XPO1", "XRO1", "XPD2", "XRD2", "XFD2", "Dpfet"]
PFET_UPPER = ["Dpfet", "XFD3", "XRD3", "XPD3", "XPO2", "XRO2", "XPD4", "XRD4", "XFD4", "Dpfet"]
NFET_LOWER = ["Dnfet", "XSD1", "XSO1", "Dnfet"]
NFET_UPPER = ["Dnfet", "XSD2", "XSO2", "Dnfet"]
ROWS = {"pfet": (PFET_LOWER, PFET_UPPER), "nfet": (NFET_LOWER, NFET_UPPER)}

# ROUTING
# A column's two units share one poly gate and one li strap from the lower drain to the upper
# source, so the drawn gate is the upper unit's and the mid node is the lower unit's drain.
# The rails share a track: vdd over the pMOS, vss over the nMOS.
TAP_Y = -1.0
MID_Y = {"vdd": 20.9, "vss": 20.9, "pair_mid": 21.7, "rep_mid": 22.5, "ref_mid": 23.3}
NARROW_Y = 22.1
JOG_Y = 24.0
UPPER_Y = 24.6
TOP_Y = {net: UPPER_Y + 21.2 + 0.8 * i for i, net in enumerate(["dpair", "dr", "dref", "sub", "iout", "vdd"])}
TOP_Y["vss"] = TOP_Y["vdd"]

PFET_X1 = SIZES["pfet"][2] * len(PFET_LOWER)
NFET_X0 = PFET_X1 + 1.2
NFET_X1 = NFET_X0 + SIZES["nfet"][2] * len(NFET_LOWER)
ROW_X = {"pfet": 0.0, "nfet": NFET_X0}
RAIL_X = {"vdd": -0.6, "vss": NFET_X1 + 0.6}

sheet = Sheet("mirror")
box, square, label, via, contacts = sheet.box, sheet.square, sheet.label, sheet.via, sheet.contacts
taps = {}  # (zone, net): x of each via onto a track


def tap(zone, net, x, y):
    if zone == "top" and net in RAIL_X:
        return  # the li lands on the top well tap's li
    via(x, y, "li", "met1")
    taps.setdefault((zone, net), []).append(x)


def well_tap(net, left, right, y):
    box("tap", left, y - 0.25, right, y + 0.25)
    box("nsdm" if net == "vdd" else "psdm", left - 0.125, y - 0.375, right + 0.125, y + 0.375)
    box("li", left + 0.085, y - 0.165, right - 0.085, y + 0.165)
    box("met1", left, y - 0.2, right, y + 0.2)
    count = max(1, int(right - left))
    for i in range(count):
        x = (left + right) / 2 + i - (count - 1) / 2
        square("licon", x, y, 0.17)
        square("mcon", x, y, 0.17)


def column(x, kind, lower, upper, flip):
    """A self-cascode column: lower unit on y = 0, upper unit above it, gate contact on top."""
    (low_width, low_length), (up_width, up_length), _ = SIZES[kind]
    implant = "psdm" if kind == "pfet" else "nsdm"
    side = -1 if flip else 1
    for y, width, length in ((0, low_width, low_length), (UPPER_Y, up_width, up_length)):
        edge = length / 2 + 0.29
        box("diff", x - edge, y, x + edge, y + width)
        box(implant, x - edge - 0.125, y - 0.125, x + edge + 0.125, y + width + 0.125)
        for cx in (x - length / 2 - 0.14, x + length / 2 + 0.14):
            contacts(cx, y, y + width)
    low = side * (low_length / 2 + 0.14)
    up = side * (up_length / 2 + 0.14)
    up_top = UPPER_Y + up_width

    # gate
    pad_y = up_top + 0.335
    box("poly", x - low_length / 2, -0.13, x + low_length / 2, NARROW_Y)
    box("poly", x - up_length / 2, NARROW_Y, x + up_length / 2, pad_y + 0.165)
    square("licon", x, pad_y, 0.17)
    square("npc", x, pad_y, 0.37)
    square("li", x, pad_y, 0.33)
    gate = DEVICES[upper][0]
    box("li", x - 0.085, pad_y, x + 0.085, TOP_Y[gate])
    tap("top", gate, x, TOP_Y[gate])

    # lower source to the well or substrate tap
    box("li", x - low - 0.085, TAP_Y, x - low + 0.085, low_width + 0.08)

    # strap from the lower drain to the upper source
    box("li", x + low - 0.085, -0.08, x + low + 0.085, JOG_Y + 0.085)
    box("li", x + low, JOG_Y - 0.085, x + up, JOG_Y + 0.085)
    box("li", x + up - 0.085, JOG_Y - 0.085, x + up + 0.085, up_top + 0.08)
    mid = DEVICES[lower][1]
    if mid in MID_Y:
        tap("mid", mid, x + low, MID_Y[mid])

    # upper drain
    drain = DEVICES[upper][1]
    box("li", x - up - 0.085, UPPER_Y - 0.08, x - up + 0.085, TOP_Y[drain])
    tap("top", drain, x - up, TOP_Y[drain])


# COLUMNS
for kind, (lower_row, upper_row) in ROWS.items():
    pitch = SIZES[kind][2]
    for index, (lower, upper) in enumerate(zip(lower_row, upper_row)):
        column(ROW_X[kind] + (index + 0.5) * pitch, kind, lower, upper, flip=index >= len(lower_row) / 2)

# TRACKS
# The rail tracks run out to a vertical rail at the block's edge.
for (zone, net), xs in taps.items():
    y = (MID_Y if zone == "mid" else TOP_Y)[net]
    left, right = min(xs) - 0.3, max(xs) + 0.3
    if net in RAIL_X:
        left, right = min(left, RAIL_X[net] - 0.2), max(right, RAIL_X[net] + 0.2)
    box("met1", left, y - 0.2, right, y + 0.2)
for net in ("dpair", "dr", "dref", "iout"):
    label("met1", min(taps[("top", net)]), TOP_Y[net], net)

# WELL AND SUBSTRATE TAPS
# Every diffusion must lie within 15 um of a tap, so the 20 um rows get taps below, between and
# above them; the middle ones sit between the columns under the rail track.
for net, kind, left, right in (("vdd", "pfet", -1.0, PFET_X1), ("vss", "nfet", NFET_X0, NFET_X1 + 1.0)):
    for y in (TAP_Y, TOP_Y[net]):
        well_tap(net, left, right, y)
    for i in range(1, len(ROWS[kind][0])):
        x = ROW_X[kind] + i * SIZES[kind][2]
        well_tap(net, x - 0.25, x + 0.25, MID_Y[net])
    box("met1", RAIL_X[net] - 0.2, TAP_Y, RAIL_X[net] + 0.2, TOP_Y[net])
    label("met1", RAIL_X[net], TAP_Y, net)
box("nwell", -1.3, TAP_Y - 0.45, PFET_X1 + 0.3, TOP_Y["vdd"] + 0.45)
box("lvtn", 0, -0.3, PFET_X1, UPPER_Y + SIZES["pfet"][1][0] + 0.3)

sheet.write()
