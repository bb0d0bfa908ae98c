from draw import Canvas, Mos, capacitor, resistor, resistor_v, tap

# CELL FRAME
TOP = 100.0
VSS_RAIL = (2.0, 4.0)
VDD_RAIL = (96.0, 98.0)
INTERFACE = {"IN": 40.0, "TAP1": 44.0, "TAP2": 48.0, "TAP5": 52.0, "TAP10": 56.0}


# OP-AMP
# Each drain group is two fingers. The second row is the first one's complement, so both
# devices take every position once and share one centroid.
PAIR_GROUPS = ["ABBAABBAAB", "BAABBAABBA"]
PAIR_ROWS = [(25.0, "n"), (48.3, "s")]                          # bottom edge, side facing the other row
CC_X, CC_Y = 1.0, 24.0
OUTPUT_X = 51.5                                                 # column of O through the op-amp
OPAMP_WIDTH = 60.0


def pair_row(cv, x, y, inner, groups):
    outer = "s" if inner == "n" else "n"
    drains = {"A": "MIRROR", "B": "STAGE1"}
    rows = ["TAIL" if r % 2 or r in (0, 22) else drains[groups[(r - 2) // 2]] for r in range(23)]
    gates, heads = [], []
    for f in range(22):
        side = "D" if f in (0, 21) else groups[(f - 1) // 2]
        gates.append({"D": "TAIL", "A": "IN", "B": "VREF"}[side])
        heads.append(outer if side == "B" else inner)
    row = Mos(cv, "p", x, y, 2.0, 20.0, rows, gates, heads)

    # dummies shorted to the tail through their own end rows
    band = row.head_band(inner)
    for first, last in [(0, 1), (21, 22)]:
        cv.metal("TAIL", 1, row.strip(first) - 0.15, band[0], row.strip(last) + 0.15, band[1])
        for r in (first, last):
            low, high = min(band[0], y + 10), max(band[1], y + 10)
            cv.metal("TAIL", 1, row.strip(r) - 0.15, low, row.strip(r) + 0.15, high)

    # gate buses and tracks
    low, high = row.head_band(inner, 0.8)
    cv.metal("IN", 1, row.gate(1) - 0.64, low, row.gate(20) + 0.64, high)
    low, high = row.head_band(outer, 1.0)
    cv.metal("VREF", 1, row.gate(1) - 0.64, low, row.gate(20) + 0.64, high)
    cv.hwire("VREF", 2, (low + high) / 2, x - 4.5, row.gate(20), high - low)
    order = ["MIRROR", "TAIL", "STAGE1"] if inner == "n" else ["STAGE1", "TAIL", "MIRROR"]
    for net, dy in zip(order, (3.0, 10.0, 17.0)):
        cv.hwire(net, 2, y + dy, row.strip(0), row.strip(22), 1.0)
    return row


def opamp(cv, x0):
    X = lambda x: x0 + x

    # input pair between tail taps
    rows = [pair_row(cv, X(3.0), *place, groups) for place, groups in zip(PAIR_ROWS, PAIR_GROUPS)]
    left, right = rows[0].strip(0) - 0.15, rows[0].strip(22) + 0.15
    bottom, top = PAIR_ROWS[0][0], PAIR_ROWS[1][0] + 20.0
    middle = (bottom + 20.0 + PAIR_ROWS[1][0]) / 2
    for y in (bottom - 1.65, middle, top + 1.65):
        tap(cv, "TAIL", left, y - 0.35, right, y + 0.35, True)
    for r in (0, 22):
        cv.metal("TAIL", 1, rows[0].strip(r) - 0.15, bottom - 2.0, rows[0].strip(r) + 0.15, top + 2.0)
    cv.box("NWell", left - 0.7, bottom - 2.7, right + 0.7, top + 2.7)
    cv.box("ThickGateOx", left - 0.7, bottom - 2.7, right + 0.7, top + 2.7)
    cv.metal("IN", 2, rows[0].gate(1) - 0.64, bottom + 20.3, rows[0].gate(8), PAIR_ROWS[1][0] - 0.3)
    cv.hwire("IN", 2, middle, X(1.5), rows[0].gate(1))
    cv.vwire("IN", 3, X(1.5), INTERFACE["IN"], middle)
    cv.hwire("IN", 2, INTERFACE["IN"], X(-3.0), X(1.5), 1.0)

    # mirror (ABBA) and second stage
    mirror = Mos(cv, "n", X(3.0), 7.0, 10.0, 10.0, ["MIRROR", "VSS", "STAGE1", "VSS", "MIRROR"],
                 ["MIRROR"] * 4, "nnnn")
    second = Mos(cv, "n", X(47.0), 7.0, 1.0, 10.0, ["VSS", "O", "VSS", "O", "VSS"], ["STAGE1"] * 4, "nnnn")
    for device, net in [(mirror, "MIRROR"), (second, "STAGE1")]:
        low, high = device.head_band("n")
        cv.metal(net, 1, device.gate(0) - 0.64, low, device.gate(3) + 0.64, high)
    for device, strips in [(mirror, [1, 3]), (second, [0, 2, 4])]:
        for r in strips:
            cv.vwire("VSS", 1, device.strip(r), VSS_RAIL[0] + 1.0, device.y, 0.3)
    cv.hwire("MIRROR", 2, 9.5, mirror.strip(0), mirror.strip(4), 1.0)
    cv.hwire("STAGE1", 2, 14.5, mirror.strip(0), X(53.2), 1.0)
    cv.hwire("O", 2, 12.0, second.strip(0), second.strip(4), 1.0)
    tap(cv, "VSS", X(3.0), 5.0, X(53.0), 6.0, False)
    cv.box("ThickGateOx", X(2.5), 4.6, X(53.5), 18.0)

    # compensation resistor
    resistor(cv, X(CC_X + 1.5), 19.3, 2.0, 50.0, ["MILLER", "STAGE1"])
    cv.hwire("STAGE1", 2, 20.3, X(48.0), X(CC_X + 51.93), 0.5)

    # tail and output sources
    tail = Mos(cv, "p", X(18.0), 80.0, 2.0, 12.0, ["VDD", "TAIL", "VDD", "TAIL", "VDD"], ["VBP"] * 4, "ssss")
    output = Mos(cv, "p", X(42.0), 80.0, 2.0, 12.0, ["VDD", "O"] * 3, ["VBP"] * 5, "sssss")
    cv.metal("VBP", 1, tail.gate(0) - 0.64, 78.35, output.gate(4) + 0.64, 79.75)
    cv.hwire("VBP", 2, 78.6, tail.gate(0), X(OPAMP_WIDTH))
    for device in (tail, output):
        for r in (0, 2, 4):
            cv.vwire("VDD", 1, device.strip(r), device.top, VDD_RAIL[1] - 1.0, 0.3)
    cv.hwire("TAIL", 2, 86.0, tail.strip(0), tail.strip(4), 1.0)
    cv.hwire("O", 2, 86.0, output.strip(0), output.strip(5), 1.0)
    tap(cv, "VDD", X(17.0), 93.4, X(55.0), 94.4, True)
    cv.box("NWell", X(16.3), 78.6, X(55.7), 95.1)
    cv.box("ThickGateOx", X(16.3), 78.6, X(55.7), 95.1)

    # column wires
    cv.vwire("MIRROR", 3, X(10.0), 9.5, rows[1].y + 17.0)
    cv.stack("MIRROR", X(10.0), mirror.top + 0.415, 2, 2)
    cv.vwire("STAGE1", 3, X(48.0), 14.5, rows[1].y + 3.0)
    cv.stack("STAGE1", X(48.0), second.top + 0.415, 2, 2)
    cv.vwire("TAIL", 3, X(22.0), rows[0].y + 10.0, 86.0)
    cv.vwire("O", 3, X(OUTPUT_X), 12.0, 86.0)

    # Miller capacitor over the op-amp, its top plate brought down to the resistor
    capacitor(cv, X(CC_X), CC_Y, 58.0)
    plate = X(CC_X + 0.02)
    cv.stack("MILLER", plate + 1.2, 20.3, 2, 4)
    cv.metal("MILLER", 5, plate, 19.1, plate + 2.4, 21.5)
    cv.metal("MILLER", 6, plate, 19.1, plate + 2.4, CC_Y + 2.0)
    cv.metal("O", 5, X(CC_X - 0.6), CC_Y - 0.6, X(CC_X + 58.6), CC_Y + 58.6, draw=False)
    cv.stack("O", X(OUTPUT_X), 60.0, 3, 4)


# KELVIN TAPS
TAP_NETS = ["TAP1", "TAP2", "TAP5", "TAP10"]                    # selected by GSEL0 to GSEL3
TAP_PITCH = 9.0
TAPS_WIDTH = 4 * TAP_PITCH + 2.5


def taps(cv, x0):
    for k, net in enumerate(TAP_NETS):
        cx = x0 + k * TAP_PITCH
        select, deselect = "GSEL%d" % k, "GSELB%d" % k

        # force and sense gates of one tap, PMOS above and NMOS below the interface wires
        pforce = Mos(cv, "p", cx, 62.0, 0.45, 5.0, ["O", net] * 3 + ["O"], [deselect] * 6, "ssssss")
        psense = Mos(cv, "p", cx + 6.3, 62.0, 0.45, 6.0, [net, "OUTCH"], [deselect], "s")
        nforce = Mos(cv, "n", cx, 30.0, 0.45, 5.0, ["O", net, "O"], [select] * 2, "nn")
        nsense = Mos(cv, "n", cx + 3.0, 33.0, 0.45, 2.0, [net, "OUTCH"], [select], "n")
        cv.metal(deselect, 1, pforce.gate(0) - 0.3, 61.0, psense.gate(0) + 0.3, 61.75)
        cv.metal(select, 1, nforce.gate(0) - 0.3, 35.25, nsense.gate(0) + 0.3, 36.0)
        cv.hwire(net, 2, 64.5, pforce.strip(0), psense.strip(0), 0.6)
        cv.hwire(net, 2, 33.6, nforce.strip(0), nsense.strip(0), 0.6)
        cv.vwire(net, 3, cx + 2.4, 33.6, 64.5)
        cv.stack(select, cx + 1.0, 35.625, 2, 4)
        cv.stack(deselect, cx + 5.0, 61.375, 2, 4)

    # shared rows
    end = x0 + 4 * TAP_PITCH
    for net, y in [("O", 63.0), ("OUTCH", 66.0), ("O", 31.0), ("OUTCH", 34.5)]:
        cv.hwire(net, 2, y, x0 + 0.15, end + (1.5 if net == "O" else 0.5), 0.6)
    cv.vwire("OUTCH", 3, end + 0.5, 34.5, 66.0)
    cv.vwire("O", 3, end + 1.5, 31.0, 63.0)

    # wells and ties
    tap(cv, "VDD", x0, 69.0, end - 1.5, 69.7, True)
    tap(cv, "VSS", x0, 28.3, end - 1.5, 29.0, False)
    for x in (x0 + 4.5, x0 + 22.5):
        cv.vwire("VDD", 1, x, 69.35, VDD_RAIL[1] - 1.0, 0.6)
        cv.vwire("VSS", 1, x, VSS_RAIL[0] + 1.0, 28.65, 0.6)
    cv.box("NWell", x0 - 0.7, 60.3, end, 70.4)
    cv.box("ThickGateOx", x0 - 0.7, 60.3, end, 70.4)
    cv.box("ThickGateOx", x0 - 0.5, 27.8, end, 36.7)


# MUX HALF
MUX_WIDTH = 34.0
MUX_LINES = {"VBN": 21.5, "SN": 23.0, "DN": 24.5, "SP": 26.0, "DP": 27.5, "VSS": 29.5, "VDD": 31.75}
INPUT_X = 12.4                                                  # column of OUTCH into the mux half


# The column buffer's shared half is this drawing without the row inverter. Its caller names
# ROW VDD and ROWB VSS, and the ties below hold its switches on.
def muxhalf(cv, x0, shared=False):
    X = lambda x: x0 + x
    L = {net: X(x) for net, x in MUX_LINES.items()}

    # NMOS row: inverter, switches, input device and tail
    inverter_n = Mos(cv, "n", X(0.0), 11.0, 0.45, 1.0, ["VSS", "ROWB"], ["ROW"], "n", drawn=not shared)
    switch_sn = Mos(cv, "n", X(2.5), 8.0, 0.45, 4.0, ["NDEG", "SN"], ["ROW"], "n")
    switch_sp = Mos(cv, "n", X(5.0), 8.0, 0.45, 4.0, ["PDEG", "SP"], ["ROW"], "n")
    switch_dp = Mos(cv, "n", X(7.5), 8.0, 0.45, 4.0, ["DP", "PDRAIN"], ["ROW"], "n")
    input_n = Mos(cv, "n", X(10.0), 7.0, 1.0, 5.0, ["NTAIL", "NDRAIN", "NTAIL"], ["OUTCH"] * 2, "nn")
    tail_n = Mos(cv, "n", X(14.5), 8.0, 2.0, 4.0, ["VSS", "NTAIL", "VSS"], ["VBN"] * 2, "nn")
    cv.metal("ROW", 1, inverter_n.gate(0) - 0.3, 12.25, switch_dp.gate(0) + 0.3, 13.65)
    cv.metal("OUTCH", 1, input_n.gate(0) - 0.3, 12.25, input_n.gate(1) + 0.3, 13.0)
    cv.metal("VBN", 1, tail_n.gate(0) - 0.64, 12.25, tail_n.gate(1) + 0.64, 13.0)
    for device, strips in [(inverter_n, [] if shared else [0]), (tail_n, [0, 2])]:
        for r in strips:
            cv.vwire("VSS", 1, device.strip(r), VSS_RAIL[0] + 1.0, device.y, 0.3)
    cv.hwire("SN", 2, 8.5, switch_sn.strip(1), L["SN"])
    cv.hwire("SP", 2, 9.5, switch_sp.strip(1), L["SP"])
    cv.hwire("DP", 2, 10.5, switch_dp.strip(0), L["DP"])
    cv.hwire("NTAIL", 2, 11.5, input_n.strip(0), tail_n.strip(1))
    cv.hwire("VBN", 2, 12.625, tail_n.gate(0), L["VBN"])
    cv.hwire("ROW", 2, 13.4, X(-0.8), X(MUX_WIDTH - 0.3))
    cv.stack("ROWB", inverter_n.strip(1), 11.5, 2, 2)
    cv.stack("NDEG", switch_sn.strip(0), 10.0, 2, 2)
    cv.stack("PDEG", switch_sp.strip(0), 10.5, 2, 2)
    cv.stack("PDRAIN", switch_dp.strip(1), 11.5, 2, 2)
    cv.hwire("NDRAIN", 2, 7.5, X(11.0), input_n.strip(1))
    cv.stack("OUTCH", X(INPUT_X), 12.625, 2, 2)
    tap(cv, "VSS", X(-0.5), 5.3, X(20.0), 6.0, False)
    cv.box("ThickGateOx", X(-0.8), 4.8, X(20.3), 13.9)

    # PMOS row: inverter, switches and tail
    inverter_p = Mos(cv, "p", X(0.0), 80.0, 0.45, 2.0, ["VDD", "ROWB"], ["ROW"], "s", drawn=not shared)
    switch_sn_p = Mos(cv, "p", X(2.5), 80.0, 0.45, 8.0, ["NDEG", "SN"], ["ROWB"], "n")
    switch_sp_p = Mos(cv, "p", X(5.0), 80.0, 0.45, 8.0, ["PDEG", "SP"], ["ROWB"], "n")
    switch_dn = Mos(cv, "p", X(7.5), 80.0, 0.45, 8.0, ["NDRAIN", "DN"], ["ROWB"], "n")
    tail_p = Mos(cv, "p", X(14.5), 80.0, 2.0, 12.0, ["VDD", "PTAIL", "VDD"], ["VBP"] * 2, "ss")
    cv.metal("ROWB", 1, switch_sn_p.gate(0) - 0.3, 88.25, switch_dn.gate(0) + 0.3, 89.0)
    cv.metal("VBP", 1, tail_p.gate(0) - 0.64, 78.35, tail_p.gate(1) + 0.64, 79.75)
    for device, strips in [(inverter_p, [] if shared else [0]), (tail_p, [0, 2])]:
        for r in strips:
            cv.vwire("VDD", 1, device.strip(r), device.top, VDD_RAIL[1] - 1.0, 0.3)
    cv.hwire("SN", 2, 81.0, switch_sn_p.strip(1), L["SN"])
    cv.hwire("SP", 2, 82.5, switch_sp_p.strip(1), L["SP"])
    cv.hwire("DN", 2, 84.0, switch_dn.strip(1), L["DN"])
    cv.hwire("NDRAIN", 2, 86.5, switch_dn.strip(0), X(11.0))
    cv.hwire("ROWB", 2, 88.6, inverter_p.strip(1), switch_sn_p.gate(0))
    cv.hwire("ROW", 2, 79.585, X(-0.8), inverter_p.gate(0))
    cv.hwire("VBP", 2, 78.6, X(-2.5), tail_p.gate(1))
    cv.stack("NDEG", switch_sn_p.strip(0), 85.0, 2, 2)
    cv.stack("PDEG", switch_sp_p.strip(0), 85.0, 2, 2)
    cv.stack("ROWB", inverter_p.strip(1), 81.0, 2, 2)
    cv.stack("PTAIL", tail_p.strip(1), 86.0, 2, 2)
    tap(cv, "VDD", X(-0.5), 93.4, X(20.0), 94.4, True)
    cv.box("NWell", X(-1.2), 77.7, X(20.7), 95.1)
    cv.box("ThickGateOx", X(-1.2), 77.7, X(20.7), 95.1)

    # PMOS input device in its own well
    input_p = Mos(cv, "p", X(10.0), 40.0, 1.0, 7.5, ["PTAIL", "PDRAIN"] * 2 + ["PTAIL"], ["OUTCH"] * 4,
                  "ssss")
    cv.metal("OUTCH", 1, input_p.gate(0) - 0.3, 39.0, input_p.gate(3) + 0.3, 39.75)
    cv.stack("OUTCH", X(INPUT_X), 39.375, 2, 2)
    for r in (0, 2, 4):
        cv.vwire("PTAIL", 1, input_p.strip(r), input_p.top, 48.85, 0.3)
    cv.hwire("PDRAIN", 2, 42.0, switch_dp.strip(1), input_p.strip(3))
    cv.hwire("PTAIL", 2, 45.5, input_p.strip(0), tail_p.strip(1))
    tap(cv, "PTAIL", X(10.0), 48.5, X(15.82), 49.2, True)
    cv.box("NWell", X(9.3), 38.3, X(16.52), 49.9)
    cv.box("ThickGateOx", X(9.3), 38.3, X(16.52), 49.9)

    # degeneration resistors
    resistor_v(cv, X(6.3), 20.0, 1.0, 9.4, ["NTAIL", "NDEG"])
    resistor_v(cv, X(15.0), 25.0, 1.0, 9.4, ["PDEG", "PTAIL"])
    cv.hwire("NTAIL", 2, 19.72, X(6.8), X(13.6))
    cv.hwire("NDEG", 2, 29.68, switch_sn.strip(0), X(6.8))
    cv.hwire("PDEG", 2, 24.72, switch_sp.strip(0), X(15.5))
    cv.hwire("PTAIL", 2, 34.68, X(15.5), tail_p.strip(1))

    # column wires
    cv.vwire("ROW", 3, X(-0.8), 13.4, 79.585)
    cv.vwire("ROWB", 3, inverter_n.strip(1), 11.5, 88.6)
    cv.vwire("NDEG", 3, switch_sn.strip(0), 10.0, 85.0)
    cv.vwire("PDEG", 3, switch_sp.strip(0), 10.5, 85.0)
    cv.vwire("PDRAIN", 3, switch_dp.strip(1), 11.5, 42.0)
    cv.vwire("NDRAIN", 3, X(11.0), 7.5, 86.5)
    cv.vwire("OUTCH", 3, X(INPUT_X), 12.625, 50.0)
    cv.vwire("NTAIL", 3, X(13.6), 11.5, 19.72)
    cv.vwire("PTAIL", 3, tail_p.strip(1), 34.68, 86.0)
    for net, y in [("SN", 8.5), ("SP", 9.5), ("DP", 10.5), ("VBN", 12.625),
                   ("SN", 81.0), ("SP", 82.5), ("DN", 84.0)]:
        cv.stack(net, L[net], y, 3, 3)
    cv.stack("VSS", L["VSS"], 3.0, 2, 3)
    cv.stack("VDD", L["VDD"], 97.0, 2, 3)

    # switches held on
    if shared:
        cv.stack("VDD", L["VDD"], 13.4, 3, 3)
        cv.vwire("VSS", 2, inverter_n.strip(1), VSS_RAIL[0] + 1.0, 11.5)


# FEEDBACK CAPACITOR
CF_SIDE = 66.5
CF_GAP = 2.0
CF_Y = (TOP - CF_SIDE) / 2


def feedback(cv, right):
    left = right - 3 * CF_SIDE - 2 * CF_GAP
    capacitor(cv, left, CF_Y, CF_SIDE, 3, CF_GAP)
    cv.metal("O", 5, left - 0.6, CF_Y - 0.6, right + 0.6, CF_Y + CF_SIDE + 0.6)
    cv.metal("IN", 6, left + 0.1, CF_Y + 0.1, right - 0.1, CF_Y + CF_SIDE - 0.1)


# FRAME
def rails(cv, x1, x2):
    cv.metal("VSS", 1, x1, VSS_RAIL[0], x2, VSS_RAIL[1])
    cv.metal("VDD", 1, x1, VDD_RAIL[0], x2, VDD_RAIL[1])


def line(cv, net, level, x, width=0.8):
    cv.metal(net, level, x - width / 2, 0.0, x + width / 2, TOP)


# REGION A
TAPS_X = 5.0
OPAMP_X = TAPS_X + TAPS_WIDTH + 3.5
MUX_X = OPAMP_X + OPAMP_WIDTH + 2.5
WIDTH = MUX_X + MUX_WIDTH
LINES = dict([("GSEL%d" % k, (4, TAPS_X + k * TAP_PITCH + 1.0)) for k in range(4)] +
             [("GSELB%d" % k, (4, TAPS_X + k * TAP_PITCH + 5.0)) for k in range(4)] +
             [("VREF", (3, OPAMP_X - 1.5)), ("VBP", (3, OPAMP_X + OPAMP_WIDTH))] +
             [(net, (4, MUX_X + x)) for net, x in MUX_LINES.items()])
WIDE_LINES = ("VDD", "VSS")


def draw(layout, cell, xb):
    if xb < 3 * CF_SIDE + 2 * CF_GAP + 1.6:
        raise ValueError("region S is %g um wide, too narrow to carry the feedback capacitor" % xb)
    cv = Canvas(layout, cell)
    rails(cv, xb - 0.5, xb + WIDTH)
    for net, (level, x) in LINES.items():
        line(cv, net, level, xb + x, 1.6 if net in WIDE_LINES else 0.8)

    # leaves
    feedback(cv, xb - 1.0)
    taps(cv, xb + TAPS_X)
    opamp(cv, xb + OPAMP_X)
    muxhalf(cv, xb + MUX_X)

    # string interface, the inverting input brought up to the top plates
    for net, y in INTERFACE.items():
        end = OPAMP_X - 2.5 if net == "IN" else TAPS_X + TAP_NETS.index(net) * TAP_PITCH + 2.4
        cv.hwire(net, 2, y, xb - 0.5, xb + end, 1.0)
    y = INTERFACE["IN"]
    cv.stack("IN", xb + 2.5, y, 2, 4)
    cv.metal("IN", 5, xb + 1.0, y - 1.5, xb + 4.0, y + 1.5)
    cv.metal("IN", 6, xb - 4.0, y - 1.8, xb + 4.0, y + 1.8)

    # output to the taps and both bottom plates, sense line to the column half
    cv.hwire("O", 2, 31.0, xb + TAPS_X + TAPS_WIDTH - 1.0, xb + OPAMP_X + OUTPUT_X, 0.6)
    cv.metal("O", 5, xb - 1.0, 55.0, xb + OPAMP_X + CC_X, 65.0)          # under the slit limit of 30 um
    cv.stack("OUTCH", xb + TAPS_X + TAPS_WIDTH - 2.0, 50.0, 3, 4)
    cv.hwire("OUTCH", 4, 50.0, xb + TAPS_X + TAPS_WIDTH - 2.0, xb + MUX_X + INPUT_X)
    cv.stack("OUTCH", xb + MUX_X + INPUT_X, 50.0, 3, 3)

    # ports
    cv.label("IN", 2, xb + 4.5, y)
    cv.label("ROW", 2, xb + WIDTH - 0.5, 13.4)
    for net, (level, x) in LINES.items():
        cv.label(net, level, xb + x, 99.0)

    cv.check()
    cv.connect()
    return WIDTH
