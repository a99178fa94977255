from sky130 import Sheet

# DEVICES
# A chain is one diffusion: nets alternate with (L, gate); None is an uncontacted node
# between series gates. Wide devices of the schematic are split into parallel fingers. The replica
# diode, which sets both hold nodes' precharge level, is drawn in the copies' own finger units: with
# one W = 6 finger against the copies' W = 1 fingers the precharge missed by enough to move the
# residual by 0.3% of full scale at ss_hot.
# The n row is aligned at its top edge, so every stub into the channel is short. The logic
# sits past the replica diode, clear of the quiet buses.
CASCODES = [  # W, chain; cascodes of the copies, A B B A with dummies
    (4.0, ["vss", (2, "vss"), "vss"]),
    (4.0, ["a_low", (2, "cas_bias"), "iout"]),
    (4.0, ["b_low", (2, "cas_bias"), "b_drain"]),
    (4.0, ["b_drain", (2, "cas_bias"), "b_low"]),
    (4.0, ["iout", (2, "cas_bias"), "a_low"]),
    (4.0, ["vss", (2, "vss"), "vss"]),
]
# Copies A B B A with dummies, each copy's precharge, dummy and sample switch mirrored about the axis
COPIES = [
    (0.42, ["rep", (0.15, "rst_on"), "a_gate"]),
    (0.42, ["a_gate", (0.15, "track_b"), "a_gate"]),
    (0.84, ["iout", (0.15, "track"), "a_gate"]),
    (1.0, ["vss", (4, "vss"), "vss"]),
    (1.0, ["vss", (4, "a_gate"), "a_low"]),
    (1.0, ["vss", (4, "b_gate"), "b_low"]),
    (1.0, ["b_low", (4, "b_gate"), "vss"]),
    (1.0, ["a_low", (4, "a_gate"), "vss"]),
    (1.0, ["vss", (4, "vss"), "vss"]),
    (0.84, ["b_gate", (0.15, "track"), "rep"]),
    (0.42, ["b_gate", (0.15, "track_b"), "b_gate"]),
    (0.42, ["b_gate", (0.15, "rst_on"), "rep"]),
]
N_ROW = CASCODES + COPIES + [
    (1.0, ["iout", (0.15, "pass"), "out"]),
    (0.42, ["boot", (0.15, "pre_on"), "iout"]),
    (2.0, ["vss", (4, "cas_bias"), "cas_low"]),
    (1.0, ["cas_low", (2, "cas_bias"), "cas_bias"]),
] + [(1.0, ["vss", (4, "rep"), "rep_low"])] * 6 + [(4.0, ["rep_low", (2, "cas_bias"), "rep"])] * 6 + [
    (0.42, ["vss", (0.5, "track_b"), "track"]),
    (0.84, ["track_b", (0.5, "az"), None, (0.5, "pass_off"), "vss"]),
    (0.42, ["vss", (0.5, "track"), "pre_on"]),
    (0.42, ["vss", (0.5, "pre_b"), "pre_on"]),
    (0.42, ["vss", (0.5, "pre_on"), "pre_off"]),
    (0.42, ["vss", (0.5, "precharge"), "pre_b"]),
    (0.42, ["vss", (0.5, "rst"), "rst_b"]),
    (0.42, ["vss", (0.5, "rst_b"), "rst_on"]),
    (1.0, ["vss", (0.5, "hold_zero"), "pass_slow"]),
    "delay cap",
    (0.42, ["vss", (0.5, "pass_slow"), "pass_b"]),
    (0.42, ["vss", (0.5, "pass_b"), "pass"]),
    (0.42, ["vss", (0.5, "pass"), "pass_off"]),
]
P_ROW = [  # rep's and iout's devices first, above the cascodes, where no control bus runs
    (12.0, ["rep", (1, "bias"), None, (8, "bias"), "vdd"]),
    (1.0, ["iout", (1, "b_drain"), None, (8, "b_drain"), "vdd"]),
    (0.42, ["iout", (0.15, "pre_off"), "boot"]),
    (1.0, ["iout", (0.15, "pass_b"), "out"]),
    (1.0, ["b_drain", (1, "b_drain"), None, (8, "b_drain"), "vdd"]),
    (6.0, ["vdd", (8, "bias"), None, (1, "bias"), "bias"]),
    (1.0, ["vdd", (8, "bias"), None, (1, "bias"), "cas_bias"]),
    (0.42, ["vdd", (0.15, "en"), "bias"]),
    (0.5, ["vdd", (0.5, "az"), "track_b"]),
    (0.5, ["vdd", (0.5, "pass_off"), "track_b"]),
    (1.0, ["vdd", (0.5, "track_b"), "track"]),
    (1.0, ["vdd", (0.5, "pre_b"), None, (0.5, "track"), "pre_on"]),
    (1.0, ["vdd", (0.5, "pre_on"), "pre_off"]),
    (1.0, ["vdd", (0.5, "precharge"), "pre_b"]),
    (1.0, ["vdd", (0.5, "rst"), "rst_b"]),
    (1.0, ["vdd", (0.5, "rst_b"), "rst_on"]),
    (0.42, ["vdd", (2, "hold_zero"), "pass_slow"]),
    (1.0, ["vdd", (0.5, "pass_slow"), "pass_b"]),
    (1.0, ["vdd", (0.5, "pass_b"), "pass"]),
    (1.0, ["vdd", (0.5, "pass"), "pass_off"]),
]
LIMIT_LENGTH, LIMIT_WIDTH, LIMIT_LINES = 15, 0.42, 4  # two gates a line, eight in series

# ROUTING
# The hold nodes run below the n row, away from the channel and its logic; every
# other net has a met1 bus in the channel between the rows. rep and iout run lowest,
# under the vss bus on the substrate tap, so their stubs from the n row are short.
# A control riser that must pass their buses jumps them in met3, and their stubs from
# the p row come down in met3, so no control line runs beside them in met1 or met2.
# track and track_b swing against each other, so a static net runs between them.
# Both sit just above vss, so their stubs run only briefly beside the switches' iout and rep
# stubs. Run higher, that coupling let track_b's rising edge push charge through the
# still-closed switches, past what the dummies cancel.
BUSES = ["bias", "pass_b", "pre_off", "cas_bias", "b_drain", "out", "boot", "cas_low", "rep_low", "a_low", "b_low",
         "pass_off", "az", "rst", "rst_b", "rst_on", "hold_zero", "pass_slow", "pass", "precharge", "pre_b", "pre_on",
         "track_b", "en", "track", "vss", "rep", "iout"]
QUIET = {"rep", "iout"}
STATIC = {"vss", "bias", "cas_bias", "b_drain", "out", "boot", "cas_low", "rep_low", "a_low", "b_low"}
HOLD_Y = {"b_gate": -1.3, "a_gate": -2.1}
N_TOP = max(item[0] for item in N_ROW if item != "delay cap")
BUS_Y = {net: N_TOP + 1.4 + 0.7 * i for i, net in enumerate(reversed(BUSES))}
JUMP_Y = BUS_Y["vss"] + 0.7
P_BOTTOM = max(BUS_Y.values()) + 1.1
TAP_Y = P_BOTTOM + max(width for width, _ in P_ROW) + 0.9
PORTS = ["vdd", "vss", "iout", "out", "boot", "rst", "az", "hold_zero", "precharge", "en"]

# CAPACITORS
HOLD_CAP, DELAY_CAP = 24.0, 5.0
CAP_TOP = -4.0

sheet = Sheet("zero")
box, square, label, via, contacts = sheet.box, sheet.square, sheet.label, sheet.via, sheet.contacts
stubs = {}
risers, chimneys, plates = [], {}, []


def channel_stub(x, y, net, row):
    if row == "p" and net in QUIET:
        box("li", x - 0.085, y - 0.55, x + 0.085, y + 0.3)
        via(x, y - 0.55, "li", "met3")
        chimneys.setdefault(net, []).append(x)
        return
    stubs.setdefault(net, []).append(x)
    if row == "n":
        box("li", x - 0.085, y - 0.4, x + 0.085, y)
        risers.append((x, y, net))
    else:
        box("li", x - 0.085, BUS_Y[net], x + 0.085, y + 0.3)
        via(x, BUS_Y[net], "li", "met1")


def shield(x, y0, y1, net):
    """A met2 plate on vss between a quiet bus and a control line passing over it in met3, clear
    of the other nets' met2 risers; plates of neighbouring jumps merge."""
    near = [rx - x for rx, ry, n in risers if n != net and rx not in jumped and ry < y1 and BUS_Y[n] > y0]
    left = min([-d for d in near if d < 0] + [0.925]) - 0.325
    right = min([d for d in near if d > 0] + [0.925]) - 0.325
    plates.append([x - left, x + right, y0, y1])
    via(x, BUS_Y["vss"], "met1", "met2")


def riser(x, y, net, jump):
    if jump:
        # a gate beside a quiet contact moves its stack 0.4 um aside when the far side is free
        quiet = [rx - x for rx, _, n in risers if n in QUIET and abs(rx - x) < 0.6]
        step = -0.4 if quiet and quiet[0] > 0 else 0.4
        if quiet and not any(0 < (rx - x) / step < 2.4 for rx, _, _ in risers):
            box("li", min(x, x + step) - 0.165, y - 0.165, max(x, x + step) + 0.165, y + 0.165)
            x += step
        via(x, y, "li", "met3")
        box("met3", x - 0.15, y, x + 0.15, JUMP_Y)
        via(x, JUMP_Y, "met2", "met3")
        box("met2", x - 0.1, JUMP_Y, x + 0.1, BUS_Y[net])
        shield(x, y + 0.35, BUS_Y["vss"] + 0.2, net)
    else:
        via(x, y, "li", "met2")
        box("met2", x - 0.1, y, x + 0.1, BUS_Y[net])
    via(x, BUS_Y[net], "met1", "met2")


def chimney(net, xs):
    """The p row stubs of a quiet net joined in met3 and taken down, over a vss plate, between two
    n row risers where no control bus runs."""
    top = P_BOTTOM - 0.55
    edges = sorted({rx for rx, _, _ in risers})
    gaps = [(a + b) / 2 for a, b in zip(edges, edges[1:]) if b - a > 1.0]
    controls = [(min(nx) - 3.0, max(nx) + 3.0) for n, nx in stubs.items() if n in BUS_Y and n not in QUIET | STATIC]
    gaps = [gx for gx in gaps if min(abs(gx - x) for x in xs) > 0.8 and not any(a < gx < b for a, b in controls)]
    land = min(gaps, key=lambda gx: abs(gx - sum(xs) / len(xs)))
    stubs[net].append(land)
    box("met3", min(xs + [land]) - 0.15, top - 0.15, max(xs + [land]) + 0.15, top + 0.15)
    box("met3", land - 0.15, BUS_Y[net], land + 0.15, top)
    via(land, BUS_Y[net], "met1", "met3")
    shield(land, BUS_Y["vss"] - 0.2, P_BOTTOM - 0.9, net)
    return min(xs + [land]), max(xs + [land])


def far_stub(x, y, net, row):
    if row == "n":
        stubs.setdefault(net, []).append(x)
        box("li", x - 0.085, HOLD_Y[net], x + 0.085, y + 0.3)
        via(x, HOLD_Y[net], "li", "met1")
    else:
        box("li", x - 0.085, y - 0.3, x + 0.085, TAP_Y)


def chain(x0, y0, width, items, row):
    """One diffusion from x0 with its bottom at y0; returns its right edge."""
    far = {"a_gate", "b_gate"} if row == "n" else {"vdd"}
    edge, toward = (y0 + width, 1) if row == "n" else (y0, -1)
    far_edge = y0 if row == "n" else y0 + width
    x, last = x0 + 0.145, None
    for item in items:
        if isinstance(item, tuple):
            length, gate = item
            left = x + max(0.14, 0.55 - length / 2) if last is None else last + max(0.3, 0.7 - (length + last_length) / 2)
            centre, last, last_length = left + length / 2, left + length, length
            box("poly", left, y0 - 0.13, last, y0 + width + 0.13)
            pad_edge, step = (far_edge, -toward) if gate in far else (edge, toward)
            pad_y = pad_edge + 0.45 * step
            box("poly", left, pad_edge, last, pad_y)
            pad = max(length, 0.33) / 2
            box("poly", centre - pad, pad_y - 0.165, centre + pad, pad_y + 0.165)
            square("licon", centre, pad_y, 0.17)
            square("npc", centre, pad_y, 0.37)
            square("li", centre, pad_y, 0.33)
            (far_stub if gate in far else channel_stub)(centre, pad_y, gate, row)
        elif item is not None:
            if last is not None:
                x = last + max(0.14, 0.55 - last_length / 2)
            contacts(x, y0, y0 + width)
            box("li", x - 0.085, y0 - 0.1, x + 0.085, y0 + width + 0.1)
            if item in far:
                far_stub(x, far_edge, item, row)
            else:
                channel_stub(x, edge + 0.4 if row == "n" else edge, item, row)
            right = x + 0.145
    box("diff", x0, y0, right, y0 + width)
    return right


def capacitor(x, y, size, tab_x, tab_top):
    """One cap_mim_m3_1, its top plate reached by a met4 tab from tab_top down to 3 um inside the top edge."""
    box("capm", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    edge = y + size / 2 - 0.5
    box("met4", tab_x - 1.0, edge - 3.0, tab_x + 1.0, edge)
    box("met4", tab_x - 0.3, edge, tab_x + 0.3, tab_top)
    for i in range(4):
        for j in range(6 if size > 10 else 4):
            square("via3", tab_x - 0.6 + 0.4 * i, edge - 0.4 - 0.44 * j, 0.2)


# N ROW
x = 0.0
delay_x = None
for device in N_ROW:
    if device == "delay cap":
        delay_x = x + 0.6
        x += 1.5
        continue
    if device is COPIES[0]:
        copies_left = x
    x = chain(x, N_TOP - device[0], device[0], device[1], "n") + 0.27
    if device is COPIES[-1]:
        axis = (copies_left + x - 0.27) / 2
n_right = x - 0.27
box("nsdm", -0.125, -0.125, n_right + 0.125, N_TOP + 0.125)

# P ROW AND NWELL
x = 0.0
for width, items in P_ROW:
    x = chain(x, P_BOTTOM, width, items, "p") + 0.27
p_right = x - 0.27
box("psdm", -0.125, P_BOTTOM - 0.125, p_right + 0.125, P_BOTTOM + max(width for width, _ in P_ROW) + 0.125)
box("nwell", -0.4, P_BOTTOM - 0.4, p_right + 0.4, TAP_Y + 0.45)
box("tap", -0.2, TAP_Y - 0.25, p_right + 0.2, TAP_Y + 0.25)
box("nsdm", -0.325, TAP_Y - 0.375, p_right + 0.325, TAP_Y + 0.375)
box("li", -0.2, TAP_Y - 0.25, p_right + 0.2, TAP_Y + 0.25)
box("met1", -0.2, TAP_Y - 0.25, p_right + 0.2, TAP_Y + 0.25)
for i in range(int(p_right)):
    square("licon", 0.3 + i, TAP_Y, 0.17)
    square("mcon", 0.3 + i, TAP_Y, 0.17)
label("met1", 0.3, TAP_Y, "vdd")

# CURRENT LIMIT
# Two 15 um gates cross four diffusion lines; the lines join at alternate ends into one series stack.
x0 = p_right + 2.0
left_contact = x0 + 0.6
gate_left = [left_contact + 0.14, left_contact + 0.14 + LIMIT_LENGTH + 0.3]
right_contact = gate_left[1] + LIMIT_LENGTH + 0.14
line_y = [P_BOTTOM + 1.2 * k for k in range(LIMIT_LINES)]
top = line_y[-1] + LIMIT_WIDTH
for y in line_y:
    box("diff", left_contact - 0.145, y, right_contact + 0.145, y + LIMIT_WIDTH)
box("nsdm", left_contact - 0.27, P_BOTTOM - 0.125, right_contact + 0.27, top + 0.125)
for left in gate_left:
    centre = left + LIMIT_LENGTH / 2
    box("poly", left, P_BOTTOM - 0.45, left + LIMIT_LENGTH, top + 0.13)
    square("licon", centre, P_BOTTOM - 0.45, 0.17)
    square("npc", centre, P_BOTTOM - 0.45, 0.37)
    square("li", centre, P_BOTTOM - 0.45, 0.33)
    box("poly", centre - 0.165, P_BOTTOM - 0.615, centre + 0.165, P_BOTTOM - 0.285)
    channel_stub(centre, P_BOTTOM - 0.45, "en", "p")
joins = {(0, "right"): 1, (1, "left"): 2, (2, "right"): 3}
for k, y in enumerate(line_y):
    for side, cx in (("left", left_contact), ("right", right_contact)):
        contacts(cx, y, y + LIMIT_WIDTH)
        box("li", cx - 0.085, y - 0.1, cx + 0.085, y + LIMIT_WIDTH + 0.1)
        if (k, side) in joins:
            box("li", cx - 0.085, y, cx + 0.085, line_y[joins[k, side]] + LIMIT_WIDTH)
channel_stub(left_contact, P_BOTTOM, "bias", "p")
box("li", x0 - 0.085, line_y[-1] + 0.05, left_contact, line_y[-1] + 0.37)
limit_tap = top + 0.8
box("li", x0 - 0.085, BUS_Y["vss"], x0 + 0.085, limit_tap)
box("tap", x0 - 0.25, limit_tap - 0.25, right_contact, limit_tap + 0.25)
box("psdm", x0 - 0.375, limit_tap - 0.375, right_contact + 0.125, limit_tap + 0.375)
box("li", x0 - 0.085, limit_tap - 0.25, right_contact, limit_tap + 0.25)
for i in range(int(right_contact - x0)):
    square("licon", x0 + 0.3 + i, limit_tap, 0.17)
via(x0, BUS_Y["vss"], "li", "met1")
stubs["vss"].append(x0)

# CAPACITORS
# The hold capacitors sit mirrored under the copies, each reached from its own hold track.
plate = HOLD_CAP + 0.6
offset = plate / 2 + 0.6
hold_centre_y = CAP_TOP - plate / 2
for net, sign in (("a_gate", -1), ("b_gate", 1)):
    tab_x = axis + sign * offset
    stubs[net].append(tab_x)
    via(tab_x, HOLD_Y[net], "met1", "met4")
    capacitor(tab_x, hold_centre_y, HOLD_CAP, tab_x, HOLD_Y[net])
delay_y = CAP_TOP - DELAY_CAP / 2 - 0.3
delay_centre = max(delay_x, axis + offset + plate / 2 + 1.5 + DELAY_CAP / 2)
capacitor(delay_centre, delay_y, DELAY_CAP, delay_centre, delay_y)
box("met4", delay_x - 0.3, delay_y, delay_centre + 0.3, delay_y + 0.6)
box("met4", delay_x - 0.3, delay_y, delay_x + 0.3, BUS_Y["pass_slow"])
via(delay_x, BUS_Y["pass_slow"], "met1", "met4")
stubs["pass_slow"].append(delay_x)
# bottom plates are one met3 sheet on vss, joined to the vss bus past the right end of the rows
edge_x = max(n_right, delay_centre + DELAY_CAP / 2) + 1.0
box("met3", axis - offset - plate / 2, CAP_TOP - plate, edge_x + 0.25, CAP_TOP)
box("met3", edge_x - 0.25, CAP_TOP - 1.0, edge_x + 0.25, BUS_Y["vss"])
via(edge_x, BUS_Y["vss"], "met1", "met3")
stubs["vss"].append(edge_x)

# ROUTES
quiet_spans = [(min(stubs[n]) - 1, max(stubs[n]) + 1) for n in QUIET]
jumped = [x for x, _, net in risers if net not in QUIET | STATIC and any(a < x < b for a, b in quiet_spans)]
for x, y, net in risers:
    riser(x, y, net, x in jumped)
spans = sorted(chimney(net, xs) for net, xs in chimneys.items())
assert spans[0][1] + 0.6 < spans[1][0], spans
merged = []
for plate in sorted(plates):
    if merged and merged[-1][2:] == plate[2:] and plate[0] < merged[-1][1] + 0.3:
        merged[-1][1] = max(merged[-1][1], plate[1])
    else:
        merged.append(plate)
for left, right, y0, y1 in merged:
    box("met2", left, y0, right, y1)

# BUSES AND SUBSTRATE TAP
for net, xs in stubs.items():
    y = BUS_Y.get(net, HOLD_Y.get(net))
    if y is None:
        continue
    box("met1", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
    label("met1", min(xs), y, net)
left, right = min(stubs["vss"]), max(stubs["vss"])
tap_y = BUS_Y["vss"]
box("tap", left, tap_y - 0.25, right, tap_y + 0.25)
box("psdm", left - 0.125, tap_y - 0.375, right + 0.125, tap_y + 0.375)
box("li", left, tap_y - 0.25, right, tap_y + 0.25)
for i in range(int(right - left)):
    square("licon", left + 0.5 + i, tap_y, 0.17)
    if min(abs(left + 0.5 + i - x) for x in stubs["vss"]) > 0.5:
        square("mcon", left + 0.5 + i, tap_y, 0.17)

sheet.write()
