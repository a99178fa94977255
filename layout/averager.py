from sky130 import Sheet

sheet = Sheet("averager")
box, square, label, via, contacts = sheet.box, sheet.square, sheet.label, sheet.via, sheet.contacts

# DEVICES
# Columns hold an nfet under a pfet that shares its gate net, so one poly line serves both.
# kind, W, L, gate, drain, source
COLUMNS = [
    (("n", 0.42, 0.15, "hold", "hold_b", "vss"), ("p", 1.0, 0.15, "hold", "hold_b", "vdd")),
    (("n", 1.0, 0.15, "clear_on", "out", "outref"), None),
    (("n", 0.42, 0.15, "clear", "clear_b", "vss"), ("p", 0.84, 0.15, "clear", "clear_b", "vdd")),
    (("n", 0.42, 0.15, "clear_b", "clear_on", "vss"), ("p", 0.84, 0.15, "clear_b", "clear_on", "vdd")),
    (("nlvt", 2.0, 0.15, "fast_b", "out", "ctop"), ("plvt", 4.0, 0.5, "fast_b", "boot", "ctop")),
    (("nlvt", 2.0, 0.5, "fast", "boot", "ctop"), ("plvt", 4.0, 0.35, "fast", "out", "ctop")),
    (("n", 0.42, 0.15, "fast", "fast_b", "vss"), ("p", 1.0, 0.15, "fast", "fast_b", "vdd")),
]
PITCH = 2.5

# BUSES
# nfets reach the buses below their row and pfets the buses above theirs; gates meet their tracks between the rows.
# The switch drivers' outputs keep to one side of each group, so a static bus lies between them and out and
# ctop: a driver edge on a neighbouring bus kicks out by a fraction of a mV through 2 fF.
N_BUSES = ["hold_b", "clear_b", "clear_on", "fast_b", "boot", "ctop", "out", "outref", "vss"]
TRACKS = ["hold_b", "hold", "clear_on", "clear", "clear_b", "fast_b", "fast"]
P_BUSES = ["out", "ctop", "boot", "fast_b", "clear_on", "clear_b", "hold_b", "vdd"]
N_Y = {net: -1.0 - 0.8 * i for i, net in enumerate(N_BUSES)}
TRACK_Y = {net: 3.0 + 0.8 * i for i, net in enumerate(TRACKS)}
P_ROW_Y = 9.0
P_Y = {net: 14.0 + 0.8 * i for i, net in enumerate(P_BUSES)}
ROW_RIGHT = PITCH * len(COLUMNS)

# met2 links between the three bus groups, left of the rows except ctop, which heads for the capacitors
LINK_X = {"hold_b": -0.8, "clear_b": -1.6, "clear_on": -2.4, "fast_b": -3.2, "boot": -4.0, "out": -4.8,
          "outref": -8.4, "ctop": ROW_RIGHT + 1.0}
BUS_LEFT = -6.6
VSS_X = -7.6

# RESISTOR BANK
# Four 124.4 um segments between two dummies, each head a 0.19 x 2 um contact. Segments alternate in
# direction, so out and res_end both leave at the left end.
SEGMENT = 124.4
STRIP = 1.2
BODY_X = -4.0
STRIPS = ["dummy", "out:res1", "res2:res1", "res2:res3", "res_end:res3", "dummy"]

# CAPACITORS
# One row of four units on a common vss bottom plate; the first holds out, the other three ctop.
CAP = 28.2
CAP_PITCH = CAP + 2.0
CAP_X = [ROW_RIGHT + 4.0 + CAP / 2 + CAP_PITCH * i for i in range(4)]
CAP_Y = N_Y["vss"] + CAP / 2 - 0.5
BANK_Y = CAP_Y + CAP / 2 + 5.0


def mos(x, y0, device, up):
    """One finger with its diffusion from y0 upwards; contacts run to buses below (nfet) or above (pfet)."""
    kind, width, length, gate, drain, source = device
    side = length / 2 + 0.29
    implant = "nsdm" if kind.startswith("n") else "psdm"
    box("diff", x - side, y0, x + side, y0 + width)
    box(implant, x - side - 0.125, y0 - 0.125, x + side + 0.125, y0 + width + 0.125)
    if kind.endswith("lvt"):
        box("lvtn", x - side - 0.18, y0 - 0.18, x + side + 0.18, y0 + width + 0.18)
    buses = P_Y if up else N_Y
    for net, cx in ((source, x - length / 2 - 0.14), (drain, x + length / 2 + 0.14)):
        contacts(cx, y0, y0 + width)
        if up:
            box("li", cx - 0.085, y0 - 0.08, cx + 0.085, buses[net])
        else:
            box("li", cx - 0.085, buses[net], cx + 0.085, y0 + width + 0.08)
        if net not in ("vss", "vdd"):
            via(cx, buses[net], "li", "met1")
    if up:
        box("poly", x - length / 2, TRACK_Y[gate], x + length / 2, y0 + width + 0.13)
    else:
        box("poly", x - length / 2, y0 - 0.13, x + length / 2, TRACK_Y[gate])


def gate_contact(x, net):
    box("poly", x - 0.165, TRACK_Y[net] - 0.165, x + 0.165, TRACK_Y[net] + 0.165)
    square("licon", x, TRACK_Y[net], 0.17)
    square("npc", x, TRACK_Y[net], 0.37)
    via(x, TRACK_Y[net], "li", "met1")


def strip(y, ends):
    """One res_high_po segment along x with its two heads, li and met1 on each head."""
    x0, x1 = BODY_X, BODY_X + SEGMENT
    box("poly", x0 - 2.08, y - 0.175, x1 + 2.08, y + 0.175)
    box("polyres", x0, y - 0.175, x1, y + 0.175)
    for edge, outward in ((x0, -1), (x1, 1)):
        box("licon", edge, y - 0.095, edge + 2.0 * outward, y + 0.095)
        box("li", edge + 0.08 * -outward, y - 0.175, edge + 2.08 * outward, y + 0.175)
    for net, edge, outward in ((ends[0], x0, -1), (ends[1], x1, 1)):
        if net in ("out", "dummy"):
            for i in range(6):
                square("mcon", edge + outward * (0.095 + 0.36 * i), y, 0.17)
            box("met1", edge - 0.055 * outward, y - 0.145, edge + 2.05 * outward, y + 0.145)


# TRANSISTOR ROWS
for i, (nfet, pfet) in enumerate(COLUMNS):
    x = PITCH * (i + 0.5)
    mos(x, 0.0, nfet, up=False)
    gate_contact(x, nfet[3])
    if pfet:
        mos(x, P_ROW_Y, pfet, up=True)

# SUBSTRATE AND WELL TAPS
for net, y, well_tap in (("vss", N_Y["vss"], "psdm"), ("vdd", P_Y["vdd"], "nsdm")):
    box("tap", BUS_LEFT, y - 0.25, ROW_RIGHT, y + 0.25)
    box(well_tap, BUS_LEFT - 0.125, y - 0.375, ROW_RIGHT + 0.125, y + 0.375)
    box("li", BUS_LEFT, y - 0.25, ROW_RIGHT, y + 0.25)
    for k in range(int(ROW_RIGHT - BUS_LEFT)):
        square("licon", BUS_LEFT + 0.5 + k, y, 0.17)
        square("mcon", BUS_LEFT + 0.5 + k, y, 0.17)
box("nwell", BUS_LEFT - 0.3, P_ROW_Y - 0.5, ROW_RIGHT + 0.3, P_Y["vdd"] + 0.6)

# BUSES, TRACKS AND LINKS
# Each line stops at its own link, so the links of out and outref, furthest left, cross no switching line.
def bus_left(net):
    if net in ("vss", "vdd"):
        return BUS_LEFT
    return min(LINK_X.get(net, PITCH / 2), PITCH / 2 - 1.0) - 0.3


for group in (N_Y, TRACK_Y, P_Y):
    for net, y in group.items():
        right = LINK_X["ctop"] + 0.5 if net == "ctop" else ROW_RIGHT
        box("met1", bus_left(net), y - 0.16, right, y + 0.16)
for net, x in LINK_X.items():
    ys = [group[net] for group in (N_Y, TRACK_Y, P_Y) if net in group]
    for y in ys:
        via(x, y, "met1", "met2")
    if len(ys) > 1:
        box("met2", x - 0.15, min(ys), x + 0.15, max(ys))
box("met1", VSS_X - 0.5, N_Y["vss"] - 0.16, BUS_LEFT, N_Y["vss"] + 0.16)

# RESISTOR BANK
for k, ends in enumerate(STRIPS):
    strip(BANK_Y + STRIP * k, ends.split(":") if ends != "dummy" else ("dummy", "dummy"))
bank_top = BANK_Y + STRIP * (len(STRIPS) - 1)
box("rpm", BODY_X - 2.28, BANK_Y - 0.635, BODY_X + SEGMENT + 2.28, bank_top + 0.635)
box("psdm", BODY_X - 2.4, BANK_Y - 0.75, BODY_X + SEGMENT + 2.4, bank_top + 0.75)
box("npc", BODY_X - 2.175, BANK_Y - 0.27, BODY_X + SEGMENT + 2.175, bank_top + 0.27)

# series joins on li, alternately at the right and left heads
for k in range(1, 4):
    y = BANK_Y + STRIP * k
    edge, outward = (BODY_X + SEGMENT, 1) if k % 2 else (BODY_X, -1)
    box("li", edge + 0.5 * outward, y, edge + 1.5 * outward, y + STRIP)

# out drops from its left head onto its link
out_head_y = BANK_Y + STRIP
via(LINK_X["out"], out_head_y, "met1", "met2")
box("met2", LINK_X["out"] - 0.15, P_Y["out"], LINK_X["out"] + 0.15, out_head_y)

# HOLD SWITCH
# While hold is high res_end floats and charges to V(out) from the held capacitor, so every fF on it costs
# about 0.017% of full scale at each refresh. The switch therefore sits at res_end's head, and the long wire
# down to the row carries outref, which the host drives.
switch_x, switch_y = BODY_X - 3.065, BANK_Y + STRIP * 4
gate_y = switch_y - 1.0
box("diff", switch_x - 0.365, switch_y - 0.5, switch_x + 0.365, switch_y + 0.5)
box("nsdm", switch_x - 0.49, switch_y - 0.625, switch_x + 0.49, switch_y + 0.625)
for cx in (switch_x - 0.215, switch_x + 0.215):
    contacts(cx, switch_y - 0.5, switch_y + 0.5)
    box("li", cx - 0.085, switch_y - 0.58, cx + 0.085, switch_y + 0.58)
box("li", switch_x + 0.13, switch_y - 0.085, BODY_X - 2.0, switch_y + 0.085)
via(switch_x - 0.215, switch_y, "li", "met1")
box("met1", LINK_X["outref"], switch_y - 0.16, switch_x - 0.215, switch_y + 0.16)
via(LINK_X["outref"], switch_y, "met1", "met2")
box("met2", LINK_X["outref"] - 0.15, N_Y["outref"], LINK_X["outref"] + 0.15, switch_y)
box("poly", switch_x - 0.075, gate_y, switch_x + 0.075, switch_y + 0.63)
box("poly", switch_x - 0.165, gate_y - 0.165, switch_x + 0.165, gate_y + 0.165)
square("licon", switch_x, gate_y, 0.17)
square("npc", switch_x, gate_y, 0.37)
via(switch_x, gate_y, "li", "met1")

# its own substrate tap, on the upper dummy's vss line
tap_y = switch_y + 1.15
box("tap", switch_x - 0.25, tap_y - 0.25, switch_x + 0.25, tap_y + 0.25)
box("psdm", switch_x - 0.375, tap_y - 0.375, BODY_X - 2.4, tap_y + 0.375)
square("licon", switch_x, tap_y, 0.17)
via(switch_x, tap_y, "li", "met1")

# hold_b rises from its link, crosses to the left on met3 under the bank and comes down to the gate
hold_x, hold_y = LINK_X["outref"] - 1.0, CAP_Y + CAP / 2 + 3.0
box("met2", LINK_X["hold_b"] - 0.15, P_Y["hold_b"], LINK_X["hold_b"] + 0.15, hold_y)
via(LINK_X["hold_b"], hold_y, "met2", "met3")
box("met3", hold_x - 0.25, hold_y - 0.25, LINK_X["hold_b"] + 0.25, hold_y + 0.25)
via(hold_x, hold_y, "met2", "met3")
box("met2", hold_x - 0.15, hold_y, hold_x + 0.15, gate_y)
via(hold_x, gate_y, "met1", "met2")
box("met1", hold_x, gate_y - 0.16, switch_x, gate_y + 0.16)

# dummies to vss, on the left through a met2 rail and on the right through the capacitor plate
for y in (BANK_Y, bank_top):
    box("met1", VSS_X, y - 0.145, BODY_X - 2.0, y + 0.145)
    via(VSS_X, y, "met1", "met2")
box("met2", VSS_X - 0.15, N_Y["vss"], VSS_X + 0.15, bank_top)
via(VSS_X, N_Y["vss"], "met1", "met2")
right_x = BODY_X + SEGMENT + 1.0
box("met1", right_x - 0.3, CAP_Y + CAP / 2 + 1.0, right_x + 0.3, bank_top)

# CAPACITORS
plate_top = CAP_Y + CAP / 2 + 0.5
box("met3", CAP_X[0] - CAP / 2 - 0.5, CAP_Y - CAP / 2 - 0.5, CAP_X[-1] + CAP / 2 + 0.5, plate_top)
box("met3", right_x - 0.5, plate_top - 0.5, right_x + 0.5, plate_top + 1.0)
via(right_x, plate_top + 0.5, "met1", "met3")
sheet_left = CAP_X[0] - CAP / 2 - 0.5
box("met1", ROW_RIGHT, N_Y["vss"] - 0.16, sheet_left, N_Y["vss"] + 0.16)
box("met3", LINK_X["ctop"] + 0.8, N_Y["vss"] - 0.5, sheet_left, N_Y["vss"] + 1.5)
for dy in (0.0, 1.0):
    via(LINK_X["ctop"] + 1.4, N_Y["vss"] + dy, "met1", "met3")
    if dy:
        box("met1", LINK_X["ctop"] + 1.2, N_Y["vss"], LINK_X["ctop"] + 1.6, N_Y["vss"] + dy)
for x in CAP_X:
    box("capm", x - CAP / 2, CAP_Y - CAP / 2, x + CAP / 2, CAP_Y + CAP / 2)

# top-plate tabs: out's unit faces the switches over the static buses, the ctop units face the bank
tab_y = CAP_Y + CAP / 2 - 0.5
for x in CAP_X[1:]:
    box("met4", x - 1.0, tab_y - 3.0, x + 1.0, plate_top + 2.5)
    for i in range(4):
        for j in range(6):
            square("via3", x - 0.6 + 0.4 * i, tab_y - 0.4 - 0.44 * j, 0.2)
ctop_y = plate_top + 2.0
box("met4", LINK_X["ctop"] - 0.5, ctop_y - 0.5, CAP_X[-1] + 1.0, ctop_y + 0.5)
box("met2", LINK_X["ctop"] - 0.15, P_Y["ctop"], LINK_X["ctop"] + 0.15, ctop_y)
via(LINK_X["ctop"], ctop_y, "met2", "met4")

edge_x = CAP_X[0] - CAP / 2 + 0.5
out_y = N_Y["outref"]
box("met4", edge_x + 3.0, out_y - 1.0, LINK_X["out"] - 0.5, out_y + 1.0)
for i in range(6):
    for j in range(4):
        square("via3", edge_x + 0.4 + 0.44 * i, out_y - 0.6 + 0.4 * j, 0.2)
via(LINK_X["out"], out_y, "met2", "met4")
box("met2", LINK_X["out"] - 0.15, out_y, LINK_X["out"] + 0.15, N_Y["out"])

# PORTS
for net in ("out", "outref", "boot", "vss"):
    label("met1", bus_left(net) + 0.2, N_Y[net], net)
for net in ("hold", "clear", "fast"):
    label("met1", bus_left(net) + 0.2, TRACK_Y[net], net)
label("met1", BUS_LEFT + 0.3, P_Y["vdd"], "vdd")

sheet.write()
