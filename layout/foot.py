import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import amplifier
from amplifier import MUX_X, TOP, VDD_RAIL, VSS_RAIL
from draw import Canvas, Mos, capacitor, resistor, resistor_v, tap
from lerpot_channel import XB

# FRAME
WIDTH = XB + amplifier.WIDTH
HEIGHT = TOP
MUX0 = XB + MUX_X
TRACKS = {net: (level, XB + x) for net, (level, x) in amplifier.LINES.items() if net != "VREF"}
WIDE = amplifier.WIDE_LINES

# The shared half is the channel's mux half with its row switches held on. Its drain
# switches feed the folding nodes, and the output drives its inputs.
SHARED_NETS = {"ROW": "VDD", "ROWB": "VSS", "OUTCH": "OUT", "DN": "NFOLD", "DP": "PFOLD"}


def rails(cv):
    cv.metal("VSS", 1, 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    cv.metal("VDD", 1, 0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])


def track(cv, net, bottom, top=HEIGHT):
    level, x = TRACKS[net]
    half = (1.6 if net in WIDE else 0.8) / 2
    cv.metal(net, level, x - half, bottom, x + half, top)


def diode(cv, net, device, strip, finger, side):
    # strip carried over the gap to its own gate head
    low, high = device.head_band(side)
    edge = device.top if side == "n" else device.y
    x, gate, half = device.strip(strip), device.gate(finger), device.head_half()
    cv.metal(net, 1, x - 0.15, min(edge, low), x + 0.15, max(edge, high))
    cv.metal(net, 1, min(x - 0.15, gate - half), low, max(x + 0.15, gate + half), high)


def gate_bus(cv, net, devices, side, reach=0.0, left=None, right=None):
    first, last = devices[0], devices[-1]
    low, high = first[0].head_band(side)
    low, high = (low, high + reach) if side == "n" else (low - reach, high)
    x1 = first[0].gate(first[1]) - first[0].head_half() if left is None else left
    x2 = last[0].gate(last[1]) + last[0].head_half() if right is None else right
    cv.metal(net, 1, x1, low, x2, high)
    return (low + high) / 2


def to_rail(cv, net, device, strips, y):
    edge = device.top if y > device.y else device.y
    for r in strips:
        cv.vwire(net, 1, device.strip(r), edge, y, 0.3)


def tie_dummies(cv, net, device, pairs, side):
    low, high = device.head_band(side)
    for first, last in pairs:
        cv.metal(net, 1, device.strip(first) - 0.15, low, device.strip(last) + 0.15, high)


def top_plate(cv, net, island, reach):
    # Metal5 island, and a TopMetal1 strip from it to a point inside the top plate
    (x, y), (u, v) = island, reach
    cv.metal(net, 5, x - 1.2, y - 1.2, x + 1.2, y + 1.2)
    cv.metal(net, 6, min(x, u) - 1.2, min(y, v) - 1.2, max(x, u) + 1.2, max(y, v) + 1.2)


def pads(cv, net, points):
    for x, y in points:
        cv.stack(net, x, y, 2, 2)


def abba(rail, a, b):
    return [rail, rail, a, rail, b, rail, b, rail, a, rail, rail]


# COLUMN LINES
# DN and DP turn into the summing stage at the top and the bottom. PFOLD leaves the shared
# half's pad under the DP line and steps right to pass the DP turn.
def column_lines(cv):
    for net in ("VSS", "VDD"):
        track(cv, net, 0.0)
    track(cv, "VBP", 78.2)
    track(cv, "VBN", 12.2)
    track(cv, "SN", 8.1)
    track(cv, "SP", 9.1)
    track(cv, "DN", 90.1)
    track(cv, "DP", 5.9)
    cv.stack("DN", TRACKS["DN"][1], 90.5, 2, 4)
    cv.stack("DP", TRACKS["DP"][1], DP_Y, 3, 4)
    x = TRACKS["DP"][1]
    cv.hwire("PFOLD", 3, 10.5, x, x + 1.0)
    cv.vwire("PFOLD", 3, x + 1.0, PFOLD_Y, 10.5)
    cv.hwire("PFOLD", 3, PFOLD_Y, LEFT_LEG + 0.15, x + 1.0)
    cv.hwire("DP", 3, DP_Y, RIGHT_LEG + 0.15, x)


# SUMMING STAGE
# Each leg of the folded cascode is a column of devices whose strips line up, so one
# Metal3 riser per net picks up every strip of it. Both cascode rows are ABBA in pairs of
# fingers on the same columns, and Metal2 tracks take their strips to the risers.
FOLD_X = 498.0                                                  # source and mirror arrays
LEFT_LEG = 499.0                                                # LEFTP and PFOLD, then MIRROR
RIGHT_LEG = 509.0                                               # GATEP and DP, then GATEN
PFOLD_Y, DP_Y = 5.0, 6.3
CASCODES = [(498.5, "A"), (502.5, "B"), (506.5, "B"), (510.5, "A")]
ABN_X = 494.15
VDD_X = 497.3
VBP_X, VBP_Y = 496.0, 54.0
STACKP_X = 538.03
DUMMY_LEFT = CASCODES[0][0] - 2.62                              # one finger, at the units' own spacing
DUMMY_RIGHT = CASCODES[-1][0] + 4.0


def cascode_dummies(cv, kind, net, y, finger, rail):
    side = "n" if rail > y else "s"
    for x in (DUMMY_LEFT, DUMMY_RIGHT):
        dummy = Mos(cv, kind, x, y, 1.0, finger, [net, net], [net], side)
        to_rail(cv, net, dummy, [0, 1], rail)
        tie_dummies(cv, net, dummy, [(0, 1)], side)


def summing(cv):
    # mirror, PFOLD and DP in pairs of fingers, ABBA
    mirror = Mos(cv, "n", FOLD_X, 7.0, 2.0, 8.0, abba("VSS", "PFOLD", "DP"),
                 ["VSS"] + ["MIRROR"] * 8 + ["VSS"], "s" + "n" * 8 + "s")
    to_rail(cv, "VSS", mirror, [0, 1, 3, 5, 7, 9, 10], VSS_RAIL[0] + 1.0)
    tie_dummies(cv, "VSS", mirror, [(0, 1), (9, 10)], "s")
    mirror_y = gate_bus(cv, "MIRROR", [(mirror, 1), (mirror, 8)], "n", 0.4, left=LEFT_LEG + 1.2)
    cv.hwire("PFOLD", 2, 9.0, LEFT_LEG + 0.15, mirror.strip(8))
    cv.hwire("DP", 2, 12.0, mirror.strip(4), mirror.strip(6))
    tap(cv, "VSS", FOLD_X - 0.5, 5.3, 534.0, 6.0, False)

    # NMOS cascodes, ABBA in pairs of fingers
    legs = {"A": ["PFOLD", "MIRROR", "PFOLD"], "B": ["DP", "GATEN", "DP"]}
    cascodes = [Mos(cv, "n", x, 19.0, 1.0, 4.0, legs[kind], ["VBNC"] * 2, "ss") for x, kind in CASCODES]
    gate_bus(cv, "VBNC", [(cascodes[0], 0), (cascodes[-1], 1)], "s", 0.42)
    cv.stack("VBNC", 505.0, 18.375, 2, 4)
    cascode_dummies(cv, "n", "VSS", 19.0, 4.0, 36.55)
    cv.hwire("PFOLD", 2, 19.6, cascodes[0].strip(0), cascodes[-1].strip(2))
    cv.hwire("DP", 2, 20.6, cascodes[1].strip(0), cascodes[2].strip(2))
    cv.hwire("MIRROR", 2, 21.6, cascodes[0].strip(1), cascodes[-1].strip(1))
    cv.hwire("GATEN", 2, 22.6, cascodes[1].strip(1), RIGHT_LEG + 1.53)
    tap(cv, "VSS", DUMMY_LEFT, 36.2, 520.3, 36.9, False)

    # floating class-AB sources and their bias, NMOS
    xm24 = Mos(cv, "n", LEFT_LEG, 38.0, 1.0, 4.0, ["LEFTP", "MIRROR"], ["ABN"], "n")
    xm38 = Mos(cv, "n", 504.0, 38.0, 1.0, 4.0, ["STACKN", "ABN"], ["ABN"], "n")
    xm26 = Mos(cv, "n", RIGHT_LEG, 38.0, 1.0, 4.0, ["GATEP", "GATEN"], ["ABN"], "n")
    xm39 = Mos(cv, "n", 517.0, 38.0, 0.5, 5.0, ["STACKN", "VSS"], ["STACKN"], "n")
    xm40 = Mos(cv, "n", 519.42, 38.0, 2.0, 4.0, ["VSS", "ABP"], ["VBN"], "n")
    gate_bus(cv, "ABN", [(xm24, 0), (xm26, 0)], "n", left=ABN_X - 0.3)
    diode(cv, "ABN", xm38, 1, 0, "n")
    diode(cv, "STACKN", xm39, 0, 0, "n")
    cv.hwire("STACKN", 2, 38.5, xm38.strip(0), xm39.strip(0))
    cv.hwire("VSS", 2, 39.5, xm39.strip(1), xm40.strip(0))
    cv.stack("VBN", xm40.gate(0), 42.415, 2, 4)

    # floating class-AB sources and their bias, PMOS
    xm23 = Mos(cv, "p", LEFT_LEG, 47.0, 1.0, 12.0, ["LEFTP", "MIRROR"], ["ABP"], "n")
    xm41 = Mos(cv, "p", 504.0, 47.0, 1.0, 12.0, ["STACKP", "ABP"], ["ABP"], "n")
    xm25 = Mos(cv, "p", RIGHT_LEG, 47.0, 1.0, 12.0, ["GATEP", "GATEN"], ["ABP"], "n")
    gate_bus(cv, "ABP", [(xm23, 0), (xm25, 0)], "n", right=xm40.strip(1) + 0.25)
    diode(cv, "ABP", xm41, 1, 0, "n")
    cv.hwire("STACKP", 2, 52.0, xm41.strip(0), STACKP_X)

    # PMOS cascodes, ABBA in pairs of fingers
    legs = {"A": ["NFOLD", "LEFTP", "NFOLD"], "B": ["DN", "GATEP", "DN"]}
    cascodes = [Mos(cv, "p", x, 64.0, 1.0, 12.0, legs[kind], ["VBPC"] * 2, "ss") for x, kind in CASCODES]
    gate_bus(cv, "VBPC", [(cascodes[0], 0), (cascodes[-1], 1)], "s", 0.42)
    cv.stack("VBPC", 505.0, 63.375, 2, 4)
    cascode_dummies(cv, "p", "VDD", 64.0, 12.0, 60.95)
    cv.hwire("NFOLD", 2, 66.0, cascodes[0].strip(0), cascodes[-1].strip(2))
    cv.hwire("DN", 2, 68.5, cascodes[1].strip(0), cascodes[2].strip(2))
    cv.hwire("LEFTP", 2, 71.0, LEFT_LEG + 0.15, cascodes[-1].strip(1))
    cv.hwire("GATEP", 2, 73.5, cascodes[1].strip(1), RIGHT_LEG + 0.15)

    # current sources, NFOLD and DN in pairs of fingers, ABBA
    xm37 = Mos(cv, "p", 494.0, 80.0, 2.0, 12.0, ["ABN", "VDD"], ["VBP"], "s")
    sources = Mos(cv, "p", FOLD_X, 80.0, 2.0, 12.0, abba("VDD", "NFOLD", "DN"),
                  ["VDD"] + ["VBP"] * 8 + ["VDD"], "n" + "s" * 8 + "n")
    gate_bus(cv, "VBP", [(xm37, 0), (sources, 8)], "s", 1.07)
    to_rail(cv, "VDD", xm37, [1], VDD_RAIL[1] - 1.0)
    to_rail(cv, "VDD", sources, [0, 1, 3, 5, 7, 9, 10], VDD_RAIL[1] - 1.0)
    tie_dummies(cv, "VDD", sources, [(0, 1), (9, 10)], "n")
    cv.hwire("VBP", 2, 78.6, xm37.gate(0), MUX0 - 2.5)
    cv.hwire("NFOLD", 2, 84.0, sources.strip(2), MUX0 + 8.48)
    cv.hwire("DN", 2, 90.5, sources.strip(4), TRACKS["DN"][1])
    tap(cv, "VDD", 494.0, 93.4, 538.5, 94.4, True)
    tap(cv, "VDD", DUMMY_LEFT, 60.6, 522.0, 61.3, True)
    cv.hwire("VDD", 2, 60.95, VDD_X, FOLD_X + 1.0)
    cv.vwire("VDD", 3, VDD_X, 60.95, VDD_RAIL[1] - 1.0)
    cv.stack("VDD", VDD_X, VDD_RAIL[1] - 1.0, 1, 2)

    # risers
    leg = lambda x: (x + 0.15, x + 1.53)
    lp, mr = leg(LEFT_LEG)
    gp, gn = leg(RIGHT_LEG)
    cv.vwire("PFOLD", 3, lp, PFOLD_Y, 19.6)
    cv.vwire("LEFTP", 3, lp, 40.5, 71.0)
    cv.vwire("MIRROR", 3, mr, mirror_y, 53.0)
    cv.vwire("DP", 3, gp, DP_Y, 20.6)
    cv.vwire("GATEP", 3, gp, 40.5, 76.3)
    cv.vwire("GATEN", 3, gn, 13.5, 56.0)
    cv.vwire("VSS", 3, mirror.strip(9), 10.5, 39.5)
    cv.vwire("ABP", 3, xm40.strip(1), 40.5, 59.415)
    cv.vwire("ABN", 3, ABN_X, 42.415, 86.0)
    cv.vwire("VBP", 3, VBP_X, VBP_Y, 78.6)
    cv.vwire("NFOLD", 3, sources.strip(2), 66.0, 84.0)
    cv.vwire("DN", 3, sources.strip(4), 68.5, 90.5)
    pads(cv, "MIRROR", [(mr, mirror_y), (mr, 40.5), (mr, 53.0)])
    pads(cv, "GATEN", [(gn, 40.5), (gn, 56.0)])
    pads(cv, "LEFTP", [(lp, 40.5), (lp, 49.0)])
    pads(cv, "GATEP", [(gp, 40.5), (gp, 49.0)])
    pads(cv, "VSS", [(mirror.strip(9), 10.5), (mirror.strip(9), 36.55)])
    pads(cv, "ABP", [(xm40.strip(1), 40.5), (xm40.strip(1), 59.415)])
    pads(cv, "ABN", [(ABN_X, 42.415), (ABN_X, 86.0)])
    cv.stack("VBP", VBP_X, VBP_Y, 3, 4)

    # wells
    cv.box("NWell", 493.3, 45.4, 523.0, 95.1)
    cv.box("ThickGateOx", 493.3, 4.8, 523.0, 95.1)


# OUTPUT STAGE
# Both Miller capacitors have their bottom plates on OUT. Each top plate comes down beside
# its capacitor to the zero resistor through a Metal5 island.
MILLER_SIDE = 31.1
MILLER_X = 525.5
MILLER_Y = (58.0, 20.0)                                         # C1 (ZEROP), C2 (ZERON)
OUT_X = 535.0


def output(cv):
    # class-AB pair and the PMOS stack diode
    xm43 = Mos(cv, "p", 527.0, 77.0, 0.5, 15.0, ["VDD", "OUT"] * 4, ["GATEP"] * 7, "s" * 7)
    xm42 = Mos(cv, "p", 537.0, 77.0, 0.5, 15.0, ["VDD", "STACKP"], ["STACKP"], "s")
    xm44 = Mos(cv, "n", 527.0, 7.0, 0.5, 5.0, ["VSS", "OUT"] * 4, ["GATEN"] * 7, "n" * 7)
    gate_bus(cv, "GATEP", [(xm43, 0), (xm43, 6)], "s", 0.52)
    gate_bus(cv, "GATEN", [(xm44, 0), (xm44, 6)], "n", 1.17)
    diode(cv, "STACKP", xm42, 1, 0, "s")
    to_rail(cv, "VDD", xm43, [0, 2, 4, 6], VDD_RAIL[1] - 1.0)
    to_rail(cv, "VDD", xm42, [0], VDD_RAIL[1] - 1.0)
    to_rail(cv, "VSS", xm44, [0, 2, 4, 6], VSS_RAIL[0] + 1.0)
    cv.hwire("OUT", 2, 87.5, xm43.strip(1), OUT_X)
    cv.hwire("OUT", 2, 9.5, xm44.strip(1), OUT_X)
    cv.vwire("OUT", 3, OUT_X, 9.5, 87.5)
    cv.metal("OUT", 4, OUT_X - 0.25, 0.0, OUT_X + 0.25, 9.75)
    cv.hwire("OUT", 4, 50.0, OUT_X, MUX0 + amplifier.INPUT_X)
    cv.stack("OUT", MUX0 + amplifier.INPUT_X, 50.0, 3, 3)
    cv.stack("OUT", OUT_X, 70.0, 4, 4)
    cv.vwire("STACKP", 3, STACKP_X, 52.0, 80.0)
    cv.stack("STACKP", STACKP_X, 80.0, 2, 2)

    # gate lines from the legs
    cv.hwire("GATEP", 2, 76.3, RIGHT_LEG + 0.15, xm43.gate(0))
    cv.hwire("GATEN", 2, 13.5, RIGHT_LEG + 1.53, xm44.gate(0))

    # zero resistors and Miller capacitors
    resistor_v(cv, 549.5, 31.58, 1.0, 22.94, ["GATEP", "ZEROP"])
    resistor_v(cv, 529.5, 30.98, 1.0, 22.94, ["GATEN", "ZERON"])
    cv.hwire("GATEP", 2, 45.0, RIGHT_LEG + 0.15, 550.0)
    cv.vwire("GATEP", 3, 550.0, 31.3, 45.0)
    cv.stack("GATEP", 550.0, 31.3, 2, 2)
    cv.hwire("GATEN", 2, 30.7, RIGHT_LEG + 1.53, 530.0)
    for y in MILLER_Y:
        capacitor(cv, MILLER_X, y, MILLER_SIDE)
        cv.metal("OUT", 5, MILLER_X - 0.6, y - 0.6, MILLER_X + MILLER_SIDE + 0.6, y + MILLER_SIDE + 0.6, draw=False)
    for net, island, reach in [("ZEROP", (550.0, 54.8), (550.0, 58.8)), ("ZERON", (530.0, 54.2), (530.0, 50.2))]:
        cv.stack(net, *island, 2, 4)
        top_plate(cv, net, island, reach)

    # wells
    cv.box("NWell", 523.0, 75.3, 539.5, 95.1)
    cv.box("ThickGateOx", 523.0, 75.3, 539.5, 95.1)
    cv.box("ThickGateOx", 523.0, 4.8, 534.5, 14.4)


# BIAS
# Both mirrors are common-centroid rows with a dummy at each end. Every inner drain strip
# serves two fingers, so the NMOS row of 2 um fingers runs CASC VBN VBN VBPC VBPC VBN VBN CASC
# and the PMOS pair VBP VBNC VBNC VBP, the orders that keep each row in one diffusion. Each
# capacitor's top plate meets its own bias line through a Metal5 island beside it.
BIAS_X = 89.5
IREF_X = BIAS_X + 8.0
CAPACITORS = [                                                 # net, rail, x, y, side, island, reach
    ("VBN", "VSS", 8.0, 11.0, 40.0, (50.4, 42.4), (47.2, 42.4)),
    ("VBNC", "VSS", 55.0, 11.0, 25.0, (82.4, 18.375), (79.2, 18.375)),
    ("VBP", "VDD", 8.0, 57.0, 40.0, (21.2, 54.0), (21.2, 58.8)),
    ("VBPC", "VDD", 55.0, 72.0, 25.0, (61.2, 63.4), (61.2, 73.8)),
]
BIAS_LINES = {"VBNC": 18.375, "VBN": 42.4, "VBP": VBP_Y, "VBPC": 63.4}
RESISTORS = [("NDIODE", "VBNC", 130.0, 6.5), ("PDIODE", "VBPC", 134.0, 9.5)]
RESISTOR_L = 300.0
MIRROR_ROW = ["CASC", "VSS", "VBN", "VSS", "VBPC", "VSS", "VBN", "VSS", "CASC"]
PAIR_ROW = ["VBP", "VDD", "VBNC", "VDD", "VBP"]


def bias(cv):
    # NMOS mirror and cascode
    left = Mos(cv, "n", BIAS_X - 3.66, 18.0, 2.0, 2.0, ["VSS", "VSS"], ["VSS"], "s")
    mirror = Mos(cv, "n", BIAS_X, 18.0, 2.0, 2.0, MIRROR_ROW, ["VBN"] * 8, "n" * 8)
    right = Mos(cv, "n", BIAS_X + 20.32, 18.0, 2.0, 2.0, ["VSS", "VSS"], ["VSS"], "s")
    xm5 = Mos(cv, "n", BIAS_X, 26.0, 2.0, 2.0, ["CASC", "VBP"], ["IREF"], "n")
    xm1 = Mos(cv, "n", BIAS_X + 4.76, 24.0, 2.0, 4.0, ["VBN", "IREF"], ["IREF"], "n")
    xm8 = Mos(cv, "n", BIAS_X + 24.5, 16.0, 1.0, 4.0, ["NDIODE", "VSS"], ["NDIODE"], "n")
    for device in (left, right):
        to_rail(cv, "VSS", device, [0, 1], 13.65)
        tie_dummies(cv, "VSS", device, [(0, 1)], "s")
    to_rail(cv, "VSS", mirror, [1, 3, 5, 7], 13.65)
    to_rail(cv, "VSS", xm8, [1], 13.65)
    vbn_y = gate_bus(cv, "VBN", [(mirror, 0), (mirror, 7)], "n", 0.42)
    cv.vwire("VBN", 1, mirror.strip(2), mirror.top, xm1.y, 0.3)
    cv.vwire("VBN", 1, mirror.strip(6), mirror.top, vbn_y, 0.3)
    cv.vwire("CASC", 1, mirror.strip(0), mirror.top, xm5.y, 0.3)
    cv.hwire("CASC", 2, 18.45, mirror.strip(0), mirror.strip(8))
    gate_bus(cv, "IREF", [(xm5, 0), (xm1, 0)], "n", right=IREF_X + 0.25)
    diode(cv, "IREF", xm1, 1, 0, "n")
    diode(cv, "NDIODE", xm8, 0, 0, "n")
    tap(cv, "VSS", BIAS_X - 4.0, 13.3, BIAS_X + 27.0, 14.0, False)
    cv.vwire("VSS", 1, BIAS_X - 3.5, VSS_RAIL[0] + 1.0, 13.65)

    # PMOS mirror, VBP diode and VBNC, and the PDIODE diode
    left = Mos(cv, "p", BIAS_X - 3.66, 39.0, 2.0, 6.0, ["VDD", "VDD"], ["VDD"], "n")
    pair = Mos(cv, "p", BIAS_X, 39.0, 2.0, 6.0, PAIR_ROW, ["VBP"] * 4, "ssss")
    right = Mos(cv, "p", BIAS_X + 10.8, 39.0, 2.0, 6.0, ["VDD", "VDD"], ["VDD"], "n")
    xm10 = Mos(cv, "p", BIAS_X + 15.0, 36.0, 1.0, 12.0, ["PDIODE", "VDD"], ["PDIODE"], "s")
    for device in (left, right):
        to_rail(cv, "VDD", device, [0, 1], 49.65)
        tie_dummies(cv, "VDD", device, [(0, 1)], "n")
    to_rail(cv, "VDD", pair, [1, 3], 49.65)
    to_rail(cv, "VDD", xm10, [1], 49.65)
    vbp_y = gate_bus(cv, "VBP", [(pair, 0), (pair, 3)], "s", 0.42, left=pair.strip(0) - 0.15,
                     right=pair.strip(4) + 0.15)
    for strip in (0, 4):
        cv.vwire("VBP", 1, pair.strip(strip), pair.y, vbp_y, 0.3)
    diode(cv, "PDIODE", xm10, 0, 0, "s")
    tap(cv, "VDD", BIAS_X - 4.0, 49.3, BIAS_X + 17.5, 50.0, True)
    cv.vwire("VDD", 1, BIAS_X - 3.5, 49.65, VDD_RAIL[1] - 1.0)

    # risers to the bias lines
    cv.vwire("VBN", 3, BIAS_X + 1.0, vbn_y, BIAS_LINES["VBN"])
    cv.stack("VBN", BIAS_X + 1.0, vbn_y, 2, 2)
    cv.vwire("VBP", 3, xm5.strip(1), 27.0, BIAS_LINES["VBP"])
    pads(cv, "VBP", [(xm5.strip(1), 27.0), (xm5.strip(1), vbp_y)])
    cv.vwire("VBNC", 3, pair.strip(2), BIAS_LINES["VBNC"], 42.0)
    pads(cv, "VBNC", [(pair.strip(2), 42.0)])
    cv.vwire("VBPC", 3, mirror.strip(4), 19.55, BIAS_LINES["VBPC"])
    pads(cv, "VBPC", [(mirror.strip(4), 19.55)])
    cv.metal("IREF", 3, IREF_X - 0.25, 0.0, IREF_X + 0.25, 28.665)
    pads(cv, "IREF", [(IREF_X, 28.415)])
    for net, x in [("VBN", BIAS_X + 1.0), ("VBP", xm5.strip(1)), ("VBNC", pair.strip(2)), ("VBPC", mirror.strip(4))]:
        cv.stack(net, x, BIAS_LINES[net], 4, 4)

    # diodes to the resistor ends
    cv.vwire("NDIODE", 3, xm8.strip(0), 7.0, 17.0)
    pads(cv, "NDIODE", [(xm8.strip(0), 17.0)])
    cv.vwire("PDIODE", 3, xm10.strip(0), 10.0, 37.0)
    pads(cv, "PDIODE", [(xm10.strip(0), 37.0)])
    for (low, high, x, y), device in zip(RESISTORS, (xm8, xm10)):
        resistor(cv, x, y, 1.0, RESISTOR_L, [low, high])
        cv.hwire(low, 2, y + 0.5, device.strip(0), x - 0.28)
        end = x + RESISTOR_L + 0.28
        cv.stack(high, end, y + 0.5, 2, 2)
        cv.vwire(high, 3, end, y + 0.5, BIAS_LINES[high])
        cv.stack(high, end, BIAS_LINES[high], 4, 4)

    # wells
    cv.box("NWell", BIAS_X - 4.5, 34.8, BIAS_X + 18.3, 50.7)
    cv.box("ThickGateOx", BIAS_X - 4.5, 12.8, BIAS_X + 27.5, 50.7)

    # capacitors and bias lines
    for net, rail, x, y, side, island, reach in CAPACITORS:
        capacitor(cv, x, y, side)
        cv.metal(rail, 5, x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6, draw=False)
        tie = x + 4.0
        if rail == "VSS":
            cv.stack("VSS", tie, VSS_RAIL[0] + 1.0, 2, 3)
            cv.vwire("VSS", 4, tie, VSS_RAIL[0] + 1.0, y + 0.5)
        else:
            cv.stack("VDD", tie, VDD_RAIL[1] - 1.0, 2, 4)
        top_plate(cv, net, island, reach)
    for net, y in BIAS_LINES.items():
        start = next(island[0] for name, *_, island, _ in CAPACITORS if name == net)
        end = {"VBN": TRACKS["VBN"][1], "VBP": VBP_X, "VBNC": 505.0, "VBPC": 505.0}[net]
        cv.hwire(net, 4, y, start, end)


# DECODER
# Every select line has a slice: the NAND of its two gain inputs, the SEL inverter, and two
# current-starved inverters that drive GSEL and GSELB slowly into their MIM loads. Each P and
# N pair shares one column, so its output strips meet on one riser.
DECODER = {                                                    # P width, N width, length
    "input": (3.0, 1.0, 0.45),
    "reference": (1.0, 1.0, 2.0),
    "nand": (3.0, 2.0, 0.45),
    "select": (1.0, 0.45, 0.45),
    "source": (1.0, 1.0, 2.0),
    "switch": (0.45, 0.45, 0.45),
    "source_bar": (2.0, 2.0, 2.0),
    "switch_bar": (0.45, 0.45, 0.45),
}
LONG = (0.45, 40.0)                                             # the reference's long NMOS, width and length
SELECT_SIDE, BAR_SIDE = 18.2, 25.8                              # MIM loads of GSEL and GSELB
INPUTS = [("G1B", "G0B"), ("G1B", "GAIN0"), ("GAIN1", "G0B"), ("GAIN1", "GAIN0")]

DECODER_X = 330.0
DECODER_N = 76.5                                                # NMOS row, on a VSS tap
DECODER_GAP = 1.1
CHANNEL = ["NG", "GAIN1", "G1B", "GAIN0", "G0B", "NS", "SEL", "PG"]
CHANNEL_PITCH = 0.8
LOADS_X = 140.0
LOADS_TOP = 55.0
ISLAND_Y = 58.5
TRACK_Y = 64.5                                                  # GSELB3 lowest, so no track crosses a line


def column(cv, x, name, p_rows, n_rows, p_gates, n_gates, y_p):
    wp, wn, l = DECODER[name]
    fingers = len(p_rows) - 1
    p = Mos(cv, "p", x, y_p, l, wp, p_rows, p_gates, "s" * fingers)
    n = Mos(cv, "n", x, DECODER_N, l, wn, n_rows, n_gates, "n" * fingers)
    return p, n, x + fingers * (l + 0.38) + 0.3 + DECODER_GAP


def connector(cv, net, p, n, finger):
    # gate line through the channel, joined by a via to its own channel track
    x = p.gate(finger)
    cv.vwire(net, 1, x, n.head_band("n")[0] + 0.15, p.head_band("s")[1] - 0.15, 0.3)


def bias_gates(cv, p, n, track):
    cv.vwire("PG", 1, p.gate(0), track["PG"], p.head_band("s")[1] - 0.15, 0.3)
    cv.vwire("NG", 1, n.gate(0), n.head_band("n")[0] + 0.15, track["NG"], 0.3)


def riser(cv, net, x, ys):
    cv.vwire(net, 3, x, min(ys), max(ys))
    pads(cv, net, [(x, y) for y in ys])


def decoder(cv):
    heights = [DECODER[name][1] for name in DECODER] + [LONG[0]]
    bottom = DECODER_N + max(heights) + 0.58 + 0.46 + 0.25
    track = {net: bottom + i * CHANNEL_PITCH for i, net in enumerate(CHANNEL)}
    y_p = track["PG"] + 0.25 + 0.25 + 0.58
    assert y_p + max(DECODER[name][0] for name in DECODER) < 92.8, "decoder rows too tall for the foot"
    middle = lambda device: device.y + device.finger / 2
    y_low = DECODER_N + 0.225

    # VSS and the gain inputs on the left
    x = DECODER_X
    cv.vwire("VSS", 3, x - 2.5, VSS_RAIL[0] + 1.0, 74.95)
    cv.stack("VSS", x - 2.5, VSS_RAIL[0] + 1.0, 1, 2)
    pads(cv, "VSS", [(x - 2.5, 74.95)])
    for net, offset in [("GAIN1", -1.5), ("GAIN0", -0.7)]:
        cv.metal(net, 3, x + offset - 0.25, 0.0, x + offset + 0.25, track[net] + 0.25)
        pads(cv, net, [(x + offset, track[net])])

    # reference: the long NMOS sets the current of both diodes
    wl, ll = LONG
    long = Mos(cv, "n", x, DECODER_N, ll, wl, ["NG", "PG"], ["VDD"], "n")
    head = middle(long) + wl / 2 + 0.415
    cv.stack("VDD", long.gate(0), head, 2, 3)
    cv.vwire("VDD", 3, long.gate(0), head, VDD_RAIL[1] - 1.0)
    cv.stack("VDD", long.gate(0), VDD_RAIL[1] - 1.0, 1, 2)
    riser(cv, "NG", long.strip(0), [y_low, track["NG"]])
    riser(cv, "PG", long.strip(1), [y_low, track["PG"]])
    x = long.strip(1) + 0.15 + DECODER_GAP

    # input inverters
    left = {"NG": long.strip(0), "PG": long.strip(1), "GAIN1": DECODER_X - 1.5, "GAIN0": DECODER_X - 0.7}
    for gain, inverse in [("GAIN1", "G1B"), ("GAIN0", "G0B")]:
        p, n, x = column(cv, x, "input", ["VDD", inverse], ["VSS", inverse], [gain], [gain], y_p)
        left[inverse] = p.strip(1)
        connector(cv, gain, p, n, 0)
        riser(cv, inverse, p.strip(1), [middle(n), track[inverse], middle(p)])
        to_rail(cv, "VDD", p, [0], 93.9)
        to_rail(cv, "VSS", n, [0], 74.95)
    p, n, x = column(cv, x, "reference", ["VDD", "PG"], ["VSS", "NG"], ["PG"], ["NG"], y_p)
    bias_gates(cv, p, n, track)
    riser(cv, "PG", p.strip(1), [track["PG"], middle(p)])
    riser(cv, "NG", n.strip(1), [middle(n), track["NG"]])
    to_rail(cv, "VDD", p, [0], 93.9)
    to_rail(cv, "VSS", n, [0], 74.95)

    # slices
    outputs = {}
    for k, (a, b) in enumerate(INPUTS):
        gsel, gselb, ns, sel, hp, hn, hpb, hnb = ("GSEL%d" % k, "GSELB%d" % k, "NS%d" % k, "SEL%d" % k,
                                                  "HP%d" % k, "HN%d" % k, "HPB%d" % k, "HNB%d" % k)
        pab, nab, x = column(cv, x, "nand", [ns, "VDD", ns], [ns, "NM%d" % k, "VSS"], [a, b], [a, b], y_p)
        ps, nsel, x = column(cv, x, "select", ["VDD", sel], ["VSS", sel], [ns], [ns], y_p)
        pc, nc, x = column(cv, x, "source", ["VDD", hp], ["VSS", hn], ["PG"], ["NG"], y_p)
        pw, nw, x = column(cv, x, "switch", [hp, gsel], [hn, gsel], [ns], [ns], y_p)
        pcb, ncb, x = column(cv, x, "source_bar", ["VDD", hpb], ["VSS", hnb], ["PG"], ["NG"], y_p)
        pwb, nwb, x = column(cv, x, "switch_bar", [hpb, gselb], [hnb, gselb], [sel], [sel], y_p)
        x += 0.6

        # gates
        for net, p, n in [(a, pab, nab), (ns, ps, nsel), (ns, pw, nw), (sel, pwb, nwb)]:
            connector(cv, net, p, n, 0)
        connector(cv, b, pab, nab, 1)
        for p, n in [(pc, nc), (pcb, ncb)]:
            bias_gates(cv, p, n, track)
        cv.hwire(ns, 2, track["NS"], pab.strip(0), pw.gate(0))
        cv.hwire(sel, 2, track["SEL"], ps.strip(1), pwb.gate(0))

        # drains and the starved sources
        cv.hwire(ns, 2, middle(pab), pab.strip(0), pab.strip(2))
        riser(cv, ns, pab.strip(0), [middle(nab), track["NS"], middle(pab)])
        riser(cv, sel, ps.strip(1), [y_low, track["SEL"], middle(ps)])
        cv.hwire(hp, 2, y_p + 0.225, pc.strip(1), pw.strip(0))
        cv.hwire(hn, 2, y_low, nc.strip(1), nw.strip(0))
        cv.hwire(hpb, 2, y_p + 0.225, pcb.strip(1), pwb.strip(0))
        cv.hwire(hnb, 2, y_low, ncb.strip(1), nwb.strip(0))
        for p in (pab, ps, pc, pcb):
            to_rail(cv, "VDD", p, [1 if p is pab else 0], 93.9)
        for n in (nab, nsel, nc, ncb):
            to_rail(cv, "VSS", n, [2 if n is nab else 0], 74.95)
        outputs[gsel] = (pw.strip(1), y_p + 0.225)
        outputs[gselb] = (pwb.strip(1), y_p + 0.225)
    last = x

    # channel tracks
    for net, start in left.items():
        cv.hwire(net, 2, track[net], start, last - 1.5)

    # rails and wells
    tap(cv, "VSS", DECODER_X - 2.8, 74.6, last, 75.3, False)
    tap(cv, "VDD", DECODER_X + 41.0, 93.4, last, 94.4, True)
    for xv in (DECODER_X + 42.0, last - 1.0):
        cv.vwire("VDD", 1, xv, 93.9, VDD_RAIL[1] - 1.0, 0.6)
    cv.box("NWell", DECODER_X + 40.8, y_p - 1.5, last + 0.6, 95.1)
    cv.box("ThickGateOx", DECODER_X - 3.2, 74.0, last + 0.6, 95.1)

    # loads, and the tracks that join each output, its load and its column line
    selects = sorted((net for net in TRACKS if net.startswith("GSEL")), key=lambda net: TRACKS[net][1])
    x = LOADS_X
    for k in range(4):
        for net, side in [("GSEL%d" % k, SELECT_SIDE), ("GSELB%d" % k, BAR_SIDE)]:
            y = LOADS_TOP - side
            capacitor(cv, x, y, side)
            cv.metal("VSS", 5, x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6, draw=False)
            cv.stack("VSS", x + 3.0, VSS_RAIL[0] + 1.0, 1, 2)
            cv.vwire("VSS", 3, x + 3.0, VSS_RAIL[0] + 1.0, y + 1.0)
            cv.stack("VSS", x + 3.0, y + 1.0, 4, 4)
            island = (x + side / 2, ISLAND_Y)
            cv.stack(net, *island, 3, 4)
            top_plate(cv, net, island, (island[0], LOADS_TOP - 2.0))
            y_track = TRACK_Y + 7 - selects.index(net)
            cv.vwire(net, 3, island[0], ISLAND_Y, y_track)
            out_x, out_y = outputs[net]
            riser(cv, net, out_x, [y_track, y_low, out_y])
            cv.stack(net, out_x, y_track, 4, 4)
            cv.stack(net, island[0], y_track, 4, 4)
            cv.hwire(net, 4, y_track, island[0], TRACKS[net][1])
            track_bottom = y_track - 0.25
            level, xl = TRACKS[net]
            cv.metal(net, level, xl - 0.4, track_bottom, xl + 0.4, HEIGHT)
            x += side + 2.0


# PORTS
def ports(cv):
    for net, (level, x) in TRACKS.items():
        if net not in WIDE:
            cv.label(net, level, x, HEIGHT - 1.0)
    for net in WIDE:
        cv.label(net, 4, TRACKS[net][1], 1.0)
    cv.label("OUT", 4, OUT_X, 0.5)
    cv.label("IREF", 3, IREF_X, 0.5)
    cv.label("GAIN1", 3, DECODER_X - 1.5, 0.5)
    cv.label("GAIN0", 3, DECODER_X - 0.7, 0.5)


def build(path):
    import pya
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell("lerpot_foot")
    cv = Canvas(layout, cell)
    rails(cv)
    column_lines(cv)
    with cv.renamed(SHARED_NETS):
        amplifier.muxhalf(cv, MUX0, shared=True)
    summing(cv)
    output(cv)
    bias(cv)
    decoder(cv)
    ports(cv)
    cv.check()
    cv.connect()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(globals().get("out", "build/gds/lerpot_foot.gds"))
