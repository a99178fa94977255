from sky130 import Sheet

# DEVICES
SIZES = {  # W, L, pitch
    "unit": (5.0, 1.0, 2.6), "pair": (4.0, 2.0, 3.6), "load": (16.0, 1.0, 2.6), "output": (8.0, 1.0, 2.6),
    "long": (0.42, 20.0, 21.6), "small": (0.42, 0.15, 1.6), "inverter": (0.84, 0.15, 1.6),
}
LVT = {"pair", "load", "output"}
DEVICES = {  # kind, gate, drain, source
    "XMT1": ("unit", "nbias", "tail", "vss"), "XMT2": ("unit", "nbias", "tail", "vss"),
    "XMT3": ("unit", "nbias", "tail", "vss"), "XMT4": ("unit", "nbias", "tail", "vss"),
    "XM9": ("unit", "nbias", "out", "vss"), "XM10": ("unit", "nbias", "out", "vss"),
    "XM11": ("unit", "nbias", "out", "vss"), "XM12": ("unit", "nbias", "out", "vss"),
    "XMDN": ("unit", "nbias", "down", "vss"), "XMIN": ("small", "down", "up", "vss"),
    "XMOFF": ("small", "down", "out", "vss"),
    "XM1a": ("pair", "inn", "mirror", "source1"), "XM1b": ("pair", "inn", "mirror", "source1"),
    "XM2a": ("pair", "inp", "stage1", "source2"), "XM2b": ("pair", "inp", "stage1", "source2"),
    "XM3": ("load", "mirror", "mirror", "vdd"), "XM4": ("load", "mirror", "stage1", "vdd"),
    "XM5": ("output", "stage1", "out", "vdd"), "XM6": ("output", "stage1", "out", "vdd"),
    "XM7": ("output", "stage1", "out", "vdd"), "XM8": ("output", "stage1", "out", "vdd"),
    "XMDP1": ("long", "vss", "down", "weak"), "XMDP2": ("long", "vss", "weak", "vdd"),
    "XMIP": ("inverter", "down", "up", "vdd"), "XMCUT": ("small", "up", "stage1", "vdd"),
    "Dpair": ("pair", "vss", "vss", "vss"), "Dload": ("load", "vdd", "vdd", "vdd"),
}
# Each schematic device of the pair (W = 8) is two parallel fingers, and each resistor two series
# halves whose top heads a met1 jumper joins; the match merges both back. Each half adds one head
# (about 0.6 kOhm in the model) to what the schematic's single strip has.
RESISTORS = {  # length, bottom head, top head
    "XRD1a": (9.5, "source1", None), "XRD1b": (9.5, "tail", None),
    "XRD2a": (9.5, "source2", None), "XRD2b": (9.5, "tail", None),
    "XRZa": (15.0, "zero_node", None), "XRZb": (15.0, "stage1", None), "Rdummy": (9.5, "vss", "vss"),
}
# The outer pair's jumper passes over the inner pair's heads, so the inner one sits lower.
JUMPERS = [("XRD1a", "XRD1b", 0.3), ("XRD2a", "XRD2b", 1.5), ("XRZa", "XRZb", 0.3)]  # halves, depth below top
RESISTOR_PITCH = 1.0
# Numbers are extra space. The pair and its degeneration are common-centroid (ABBA), the second
# finger or half of each device mirrored, and the output devices stand next to the Miller capacitor.
NMOS_ROW = ["XMOFF", "XM9", "XM10", "XM11", "XM12", "XMDN", "XMT1", "XMT2", "XMT3", "XMT4", 1.0,
            "Dpair", "XM1a", "XM2a", "XM2b", "XM1b", "Dpair", 2.0,
            "Rdummy", "XRD1a", "XRD2a", "XRD2b", "XRD1b", "Rdummy", 2.0, "XRZa", "XRZb", 2.0, "XMIN"]
PMOS_ROW = ["XM5", "XM6", "XM7", "XM8", "Dload", "XM3", "XM4", "Dload", 1.5, "XMCUT", "XMIP", 1.0,
            "XMDP2", "XMDP1"]
FLIPPED = {"XM2b", "XM1b", "XM4"}

# ROUTING
# Source and drain columns run away from the channel to buses on met1, gates and the dummy resistors'
# top heads rise into the channel to tracks on met2, and met3 joiners left of the rows tie the three.
NMOS_BUSES = ["zero_node", "source1", "source2", "tail", "mirror", "stage1", "out", "down", "up", "vss"]
PMOS_BUSES = ["mirror", "stage1", "out", "down", "weak", "up", "vdd"]
# The inp track spans the inner fingers below the inn track, so the two never cross.
TRACKS = ["nbias", "inp", "inn", "vss", "down", "up", "stage1", "mirror"]
NMOS_BUS_Y = {net: -1.2 - 0.8 * i for i, net in enumerate(NMOS_BUSES)}
CHANNEL_Y = max(length for length, _, _ in RESISTORS.values()) + 5.6  # clear of the tallest head's via
TRACK_Y = {net: CHANNEL_Y + 0.8 * i for i, net in enumerate(TRACKS)}
PMOS_BASE = max(TRACK_Y.values()) + 17.4
PMOS_BUS_Y = {net: PMOS_BASE + 1.2 + 0.8 * i for i, net in enumerate(PMOS_BUSES)}
JOINERS = ["vss", "up", "down", "stage1", "mirror"]
JOIN_X = {net: -1.5 - 1.2 * i for i, net in enumerate(JOINERS)}
ZERO_X = min(JOIN_X.values()) - 1.2
OUT_X = ZERO_X - 1.2

# CAPACITOR PLACE
CAP = 64.0
CAP_X = OUT_X - 0.5 - CAP / 2
CAP_Y = NMOS_BUS_Y["vss"] + CAP / 2

sheet = Sheet("servo_amp")
box, square, label, via, contacts = sheet.box, sheet.square, sheet.label, sheet.via, sheet.contacts
risers = []


def riser(x, y0, y1, net):
    box("met1", x - 0.15, y0, x + 0.15, y1)
    via(x, y1, "met1", "met2")
    risers.append((x, min(y0, y1), max(y0, y1), net))


def transistor(x, name, flip, pmos):
    """One finger, its diffusion edge at the row's base and its gate towards the channel."""
    kind, gate, drain, source = DEVICES[name]
    width, length, _ = SIZES[kind]
    base, up, buses, tap = (PMOS_BASE, -1, PMOS_BUS_Y, "vdd") if pmos else (0.0, 1, NMOS_BUS_Y, "vss")

    def rect(layer, x0, y0, x1, y1):
        box(layer, x0, base + up * y0, x1, base + up * y1)

    side = length / 2 + 0.29
    rect("diff", x - side, 0, x + side, width)
    rect("psdm" if pmos else "nsdm", x - side - 0.125, -0.125, x + side + 0.125, width + 0.125)
    if kind in LVT:
        rect("lvtn", x - side - 0.18, -0.18, x + side + 0.18, width + 0.18)
    column = length / 2 + 0.14
    source_x, drain_x = (x + column, x - column) if flip else (x - column, x + column)
    for net, cx in ((source, source_x), (drain, drain_x)):
        contacts(cx, min(base, base + up * width), max(base, base + up * width))
        box("li", cx - 0.085, buses[net], cx + 0.085, base + up * (width + 0.08))
        if net != tap:
            via(cx, buses[net], "li", "met1")

    # gate contact
    pad = width + (0.45 if length < 0.3 else 0.335)
    rect("poly", x - length / 2, -0.13, x + length / 2, width + 0.17)
    rect("poly", x - max(length, 0.33) / 2, width + 0.17, x + max(length, 0.33) / 2, pad + 0.165)
    pad_y = base + up * pad
    square("licon", x, pad_y, 0.17)
    square("npc", x, pad_y, 0.37)
    square("li", x, pad_y, 0.33)
    if gate == tap:
        rect("li", min(source_x, x) - 0.085, width, max(source_x, x) + 0.085, pad + 0.085)
        return
    via(x, pad_y, "li", "met1")
    riser(x, pad_y, TRACK_Y[gate], gate)


def resistor(x, name):
    """One res_high_po strip standing on the nMOS row's base, heads contacted by licon slots."""
    length, bottom, top = RESISTORS[name]
    height = length + 4.16
    box("poly", x - 0.175, 0, x + 0.175, height)
    box("polyres", x - 0.175, 2.08, x + 0.175, height - 2.08)
    box("npc", x - 0.27, -0.095, x + 0.27, height + 0.095)
    box("psdm", x - 0.285, -0.11, x + 0.285, height + 0.11)
    box("rpm", x - 0.635, -0.2, x + 0.635, height + 0.2)
    for y in (0, height - 2.16):
        box("li", x - 0.175, y, x + 0.175, y + 2.16)
        box("licon", x - 0.095, y + 0.08, x + 0.095, y + 2.08)
    box("li", x - 0.085, NMOS_BUS_Y[bottom], x + 0.085, 0)
    if bottom != "vss":
        via(x, NMOS_BUS_Y[bottom], "li", "met1")
    if top:
        via(x, height - 0.3, "li", "met1")
        riser(x, height - 0.3, TRACK_Y[top], top)


def place(row, pmos):
    """Draws a row from x = 0 and returns the right edge of each name's last slot and each name's centre."""
    x, edges, centres = 0.0, {}, {}
    for item in row:
        if not isinstance(item, str):
            x += item
            continue
        pitch = RESISTOR_PITCH if item in RESISTORS else SIZES[DEVICES[item][0]][2]
        centres[item] = x + pitch / 2
        if item in RESISTORS:
            resistor(centres[item], item)
        else:
            transistor(centres[item], item, item in FLIPPED, pmos)
        x += pitch
        edges[item] = x
    return edges, centres


def tap_strip(implant, y, right, bus):
    box("tap", -0.5, y - 0.25, right, y + 0.25)
    box(implant, -0.625, y - 0.375, right + 0.125, y + 0.375)
    box("li", -0.5, y - 0.25, right, y + 0.25)
    for i in range(int(right)):
        square("licon", 0.5 + i, y, 0.17)
        if bus:
            square("mcon", 0.5 + i, y, 0.17)


# ROWS AND TAPS
# The inner strips keep every diffusion within 15 um of a tap; an li strap left of the row ties
# each to its outer strip.
nmos_edges, nmos_centres = place(NMOS_ROW, pmos=False)
pmos_edges, _ = place(PMOS_ROW, pmos=True)
nmos_right, pmos_right = max(nmos_edges.values()), max(pmos_edges.values())
inner_taps = ((NMOS_BUS_Y["vss"], 9.3, nmos_right, nmos_edges["Dpair"], "psdm"),
              (PMOS_BUS_Y["vdd"], PMOS_BASE - 17.2, pmos_right, pmos_right, "nsdm"))
for outer, inner, right, inner_right, implant in inner_taps:
    tap_strip(implant, outer, right, bus=True)
    tap_strip(implant, inner, inner_right, bus=False)
    box("li", -0.5, outer, -0.2, inner)
box("nwell", -0.9, PMOS_BASE - 17.8, pmos_right + 0.4, PMOS_BUS_Y["vdd"] + 0.6)

# RESISTOR JUMPERS
for first, second, depth in JUMPERS:
    y = RESISTORS[first][0] + 4.16 - depth
    for name in (first, second):
        via(nmos_centres[name], y, "li", "met1")
    box("met1", nmos_centres[first], y - 0.16, nmos_centres[second], y + 0.16)

# BUSES AND TRACKS
for buses, right in ((NMOS_BUS_Y, nmos_right), (PMOS_BUS_Y, pmos_right)):
    for net, y in buses.items():
        left = {"out": OUT_X, "zero_node": ZERO_X}.get(net, JOIN_X.get(net, 0.0))
        box("met1", left - 0.4, y - 0.2, right, y + 0.2)
        label("met1", left, y, net)
for net, y in TRACK_Y.items():
    ends = [x for x, _, _, other in risers if other == net] + ([JOIN_X[net]] if net in JOIN_X else [])
    box("met2", min(ends) - 0.4, y - 0.2, max(ends) + 0.4, y + 0.2)
    label("met2", min(ends), y, net)

# JOINERS
for net, x in JOIN_X.items():
    stops = [y for buses in (NMOS_BUS_Y, PMOS_BUS_Y, TRACK_Y) for other, y in buses.items() if other == net]
    box("met3", x - 0.25, min(stops), x + 0.25, max(stops))
    for buses, bottom in ((NMOS_BUS_Y, "met1"), (PMOS_BUS_Y, "met1"), (TRACK_Y, "met2")):
        if net in buses:
            via(x, buses[net], bottom, "met3")

# MILLER CAPACITOR
# output bar into the bottom plate
box("met3", OUT_X - 0.25, NMOS_BUS_Y["out"], OUT_X + 0.25, PMOS_BUS_Y["out"])
for y in (NMOS_BUS_Y["out"], PMOS_BUS_Y["out"]):
    via(OUT_X, y, "met1", "met3")
box("met3", CAP_X - CAP / 2 - 0.3, CAP_Y - CAP / 2 - 0.3, CAP_X + CAP / 2 + 0.3, CAP_Y + CAP / 2 + 0.3)
box("capm", CAP_X - CAP / 2, CAP_Y - CAP / 2, CAP_X + CAP / 2, CAP_Y + CAP / 2)

# zero node up to the top plate
zero_y = NMOS_BUS_Y["zero_node"]
via(ZERO_X, zero_y, "met1", "met4")
edge = CAP_X + CAP / 2 - 0.5
box("met4", edge - 3.0, zero_y - 1.0, ZERO_X + 0.25, zero_y + 1.0)
for i in range(6):
    for j in range(4):
        square("via3", edge - 0.4 - 0.44 * i, zero_y - 0.6 + 0.4 * j, 0.2)

# RISER CHECK
# The track order keeps the two rows' risers apart only where their columns do not line up.
for i, (x, low, high, net) in enumerate(risers):
    for other_x, other_low, other_high, other in risers[i + 1:]:
        apart = abs(x - other_x) > 0.45 or high < other_low - 0.3 or other_high < low - 0.3
        assert net == other or apart, (net, other)

sheet.write()
