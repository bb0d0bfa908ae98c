import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from draw import CUTS, METALS

# PLACEMENT
# Array rows are numbered from the bottom. Unit k's halves are mirrored about the
# array centre, and a dummy half fills each end row.
ROW_PITCH = 4.0
ROW_Y0 = 10.0
HALF_ROWS = {unit: (unit, 21 - unit) for unit in range(1, 11)}
DUMMY_ROWS = (0, 21)
TAPS = {"TAP1": 1, "TAP2": 2, "TAP5": 5, "TAP10": 10}

# RESISTORS
# Two drawn halves carry what the schematic's three base segments carry, heads included.
# Trim elements of 12.5 k and 25 k are drawn as two and four 6.25 k strips in series.
RPPD_W = 1.5
HALF_LENGTH = 214.14
HEAD = 0.28                                   # body end to the middle of its contact head
STRIPS = [(0.6, 1.5, 8.815), (0.6, 11.5, 17.9), (3.0, 1.5, 36.075)] + [
    (4.8 + 1.8 * n, 1.5, 36.075) for n in range(6)]

# FLOORPLAN
# The Metal4 lines from the array drop onto the unit columns every row pitch. Tier origins
# and the slot pitch keep the Metal3 trim lines 0.8 um or more (centre to centre) off those drops.
VSS_RAIL = (2.0, 4.0)
VDD_RAIL = (96.0, 98.0)
INTERFACE = {"IN": 40.0, "TAP1": 44.0, "TAP2": 48.0, "TAP5": 52.0, "TAP10": 56.0}
DRIVER_WIDTH = 14.0
COLUMN_WIDTH = 42.0
COLUMNS = 5
TIER_Y = (5.0, 49.0)
SLOT = 8.0
TAP_CHANNEL = 4.5
ARRAY_X = DRIVER_WIDTH + COLUMNS * COLUMN_WIDTH + TAP_CHANNEL
MID_TRACKS = ARRAY_X + HALF_LENGTH + 1.2
XB = math.ceil(MID_TRACKS + 10 * 0.6 + 1.0)

def row_y(row):
    return ROW_Y0 + ROW_PITCH * row


def unit_origin(unit):
    column, tier = divmod(unit - 1, 2)
    return DRIVER_WIDTH + (COLUMNS - 1 - column) * COLUMN_WIDTH, TIER_Y[tier], tier


def mid_track(unit):
    return MID_TRACKS + 0.6 * (10 - unit)


class Canvas(draw.Canvas):
    def hline(self, level, y, x1, x2, width=0.3):
        self.box(METALS[level], min(x1, x2) - 0.15, y - width / 2, max(x1, x2) + 0.15, y + width / 2)

    def vline(self, level, x, y1, y2, width=0.3):
        self.box(METALS[level], x - width / 2, min(y1, y2) - 0.15, x + width / 2, max(y1, y2) + 0.15)

    def vias(self, x, y, bottom, top):
        for level in range(bottom, top):
            self.box(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(max(bottom, 2), top):
            self.box(METALS[level], x - 0.15, y - 0.25, x + 0.15, y + 0.25)


# DEVICES
def strip(cv, x, y, length):
    cv.pcell("rppd", {"w": "1.5u", "l": f"{length}u", "b": "0"}, x, y)


def row_half(cv, row, length=HALF_LENGTH):
    cv.pcell("rppd", {"w": "1.5u", "l": f"{length}u", "b": "0"}, ARRAY_X + length, row_y(row) - RPPD_W / 2, rotation=1)


def mos(cv, kind, width, fingers, x, y, gate_up):
    """A sg13_hv device with its gate fingers strapped above the channel."""
    cv.pcell(kind, {"w": f"{width}u", "l": "0.45u", "ng": str(fingers)}, x, y)
    finger = width / fingers
    first, last = x + 0.34, x + 0.34 + 0.83 * (fingers - 1) + 0.45
    cv.box("GatPoly", first, y + finger + 0.18, last, y + finger + 0.75)
    for n in range(fingers):
        centre = x + 0.565 + 0.83 * n
        cv.box("Cont", centre - 0.08, y + finger + 0.42, centre + 0.08, y + finger + 0.58)
    cv.box("Metal1", x + 0.415, y + finger + 0.35, x + 0.715 + 0.83 * (fingers - 1), y + finger + 0.65)
    centre = x + 0.565 + 0.83 * ((fingers - 1) // 2)
    if gate_up:
        cv.box("Metal1", centre - 0.145, y + finger + 0.35, centre + 0.145, y + finger + 1.345)
        return centre, y + finger + 1.2
    return centre, y + finger + 0.5


def terminals(x, fingers, outer):
    return [x + 0.15 + 0.83 * n for n in range(fingers + 1) if (n % 2 == 0) == outer]


def bar(cv, y, strips, x1=None, x2=None):
    """Metal2 bar over the drain or source strips of a device, with a via on each."""
    for x in strips:
        cv.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        cv.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    left = min(strips) if x1 is None else min(x1, min(strips))
    right = max(strips) if x2 is None else max(x2, max(strips))
    cv.box("Metal2", left - 0.145, y - 0.15, right + 0.145, y + 0.15)


def tie(cv, x, y1, y2, well):
    cv.box("Activ", x - 0.2, y1, x + 0.2, y2)
    if not well:
        cv.box("pSD", x - 0.3, y1 - 0.1, x + 0.3, y2 + 0.1)
    steps = int((y2 - y1 - 0.6) // 1.0)
    for n in range(steps + 1):
        y = y1 + 0.3 + n * 1.0
        cv.box("Cont", x - 0.08, y, x + 0.08, y + 0.16)
    cv.box("Metal1", x - 0.15, y1, x + 0.15, y2)


# TRIMMED UNIT
# Each slot holds one trim element's switches in a row: MNS, MNB, then MPB, MPS in the
# well. The low bar is N(j+1) on every device, the high bar E(j) at both ends and N(j)
# in the middle, where a Metal1 track brings N(j) up from the slot below.
NMOS_X = (19.0, 21.6)
PMOS_X = (26.22, 32.12)
GAP_TRACKS = (24.2, 24.9)
PTAP_X, NTAP_X = 17.6, 38.2
RIGHT_TRACKS = {("N5", 0): 39.6, ("N5", 1): 40.2, ("A", 0): 40.8, ("A", 1): 41.4}
EXIT_X = 18.4


def unit(cv, number):
    x0, y0, tier = unit_origin(number)
    slots = [y0 + 2.0 + SLOT * j for j in range(5)]

    # switches
    for j, ys in enumerate(slots):
        nms, nmb = (x0 + x for x in NMOS_X)
        pmb, pms = (x0 + x for x in PMOS_X)
        gates = {}
        gates["TRIM"] = [mos(cv, "nmosHV", 10, 2, nms, ys, False), mos(cv, "pmosHV", 30, 6, pmb, ys, False)]
        gates["TRIMB"] = [mos(cv, "nmosHV", 10, 2, nmb, ys, True), mos(cv, "pmosHV", 30, 6, pms, ys, True)]
        for name, y in (("TRIM", ys + 5.5), ("TRIMB", ys + 6.2)):
            for x, _ in gates[name]:
                cv.vias(x, y, 1, 3)

        low = terminals(nms, 2, True) + terminals(nmb, 2, True) + terminals(pmb, 6, True) + terminals(pms, 6, True)
        right = x0 + RIGHT_TRACKS[("N5", tier)] if j == 4 else None
        bar(cv, ys + 1.0, low, x1=x0 + EXIT_X, x2=right)
        bar(cv, ys + 4.0, terminals(nms, 2, False), x1=x0 + EXIT_X)
        bar(cv, ys + 4.0, terminals(nmb, 2, False) + terminals(pmb, 6, False))
        bar(cv, ys + 4.0, terminals(pms, 6, False))
        cv.box("pSD", pmb - 0.18, ys - 0.4, pms + 5.46, ys + 5.4)
        cv.vias(x0 + EXIT_X, ys + 4.0, 2, 3)
        cv.vias(pms + 2.64, ys + 4.0, 2, 3)
        cv.hline(3, ys + 4.0, x0 + EXIT_X, pms + 2.64)
        if j < 4:
            cv.vias(x0 + EXIT_X, ys + 1.0, 2, 3)

        gap = x0 + GAP_TRACKS[j % 2]
        start = slots[j - 1] + 1.0 if j else y0
        cv.vline(1, gap, start, ys + 4.0)
        cv.vias(gap, ys + 4.0, 1, 2)
        cv.vias(gap, start, 1, 3 if j == 0 else 2)

    # trim strips: XR0 under XR1, XR2, XR3 as two strips, XR4 as four
    for x, bottom, length in STRIPS:
        strip(cv, x0 + x, y0 + bottom, length)
    low, high = y0 + 1.5 - HEAD, y0 + 1.5 + 36.075 + HEAD
    for left, y in ((3, low), (5, low), (6, high), (7, low)):
        cv.box("Metal1", x0 + STRIPS[left][0] + 0.02, y - 0.15, x0 + STRIPS[left + 1][0] + 1.48, y + 0.15)

    # strip ends to their switch rows
    ends = [
        (0, 0.0, low, y0),                                          # A
        (0, -0.55, y0 + 1.5 + 8.815 + HEAD, slots[0] + 4),          # E0
        (1, 0.55, y0 + 11.5 - HEAD, slots[0] + 1),                  # N1
        (1, 0.0, y0 + 11.5 + 17.9 + HEAD, slots[1] + 4),            # E1
        (2, 0.0, low, slots[1] + 1),                                # N2
        (2, 0.0, high, slots[2] + 4),                               # E2
        (3, 0.0, high, slots[2] + 1),                               # N3
        (4, 0.0, high, slots[3] + 4),                               # E3
        (5, 0.0, high, slots[3] + 1),                               # N4
        (8, 0.0, high, slots[4] + 4),                               # E4
    ]
    for index, offset, head, jog in ends:
        x = x0 + STRIPS[index][0] + 0.75 + offset
        cv.vias(x, head, 1, 2)
        cv.vline(2, x, head, jog)
        cv.vias(x, jog, 2, 3)
        cv.hline(3, jog, x, x0 + EXIT_X if jog != y0 else x0 + RIGHT_TRACKS[("A", tier)])

    # unit ports on the right-hand tracks
    first, second = HALF_ROWS[number]
    a_y = INTERFACE["IN"] if number == 1 else row_y(HALF_ROWS[number - 1][1])
    cv.vias(x0 + RIGHT_TRACKS[("A", tier)], y0, 2, 3)
    cv.vline(2, x0 + RIGHT_TRACKS[("A", tier)], y0, a_y)
    cv.vline(2, x0 + RIGHT_TRACKS[("N5", tier)], slots[4] + 1.0, row_y(first))
    cv.vias(x0 + RIGHT_TRACKS[("A", tier)], a_y, 2, 4)
    cv.vias(x0 + RIGHT_TRACKS[("N5", tier)], row_y(first), 2, 4)
    cv.hline(4, row_y(first), x0 + RIGHT_TRACKS[("N5", tier)], ARRAY_X - HEAD)

    # base halves, joined at the far end
    for row in (first, second):
        row_half(cv, row)
        cv.vias(ARRAY_X - HEAD, row_y(row), 1, 4)
        cv.box("Metal1", ARRAY_X + HALF_LENGTH, row_y(row) - 0.2, mid_track(number) + 0.15, row_y(row) + 0.2)
        cv.vias(mid_track(number), row_y(row), 1, 3)
    cv.vline(3, mid_track(number), row_y(first), row_y(second))

    # the far half's head goes on to the next unit
    if number < 10:
        nx0, ny0, ntier = unit_origin(number + 1)
        cv.hline(4, row_y(second), nx0 + RIGHT_TRACKS[("A", ntier)], ARRAY_X - HEAD)
    return x0 + RIGHT_TRACKS[("A", tier)], a_y


def gate_lines(cv, x1, x2):
    """The trim lines of both tiers across every unit column."""
    for tier_y in TIER_Y:
        for j in range(5):
            ys = tier_y + 2.0 + SLOT * j
            cv.hline(3, ys + 5.5, x1, x2)
            cv.hline(3, ys + 6.2, x1, x2)


def ties(cv, x1, x2):
    for column in range(COLUMNS):
        x0 = DRIVER_WIDTH + column * COLUMN_WIDTH
        tie(cv, x0 + PTAP_X, VSS_RAIL[0], 94.0, well=False)
        tie(cv, x0 + NTAP_X, 6.0, VDD_RAIL[1], well=True)
        cv.box("ThickGateOx", x0 + 18.3, 5.0, x0 + 39.7, 99.2)
        cv.box("NWell", x0 + 25.6, 5.2, x0 + 39.1, 99.0)
    cv.box("Metal1", x1, VSS_RAIL[0], x2, VSS_RAIL[1])
    cv.box("Metal1", x1, VDD_RAIL[0], x2, VDD_RAIL[1])


def dummies(cv):
    for row, rail in zip(DUMMY_ROWS, (VSS_RAIL[1] - 0.1, VDD_RAIL[0] + 0.1)):
        row_half(cv, row)
        for x in (ARRAY_X - HEAD, ARRAY_X + HALF_LENGTH + HEAD):
            cv.box("Metal1", x - 0.2, min(row_y(row), rail), x + 0.2, max(row_y(row), rail))


# TRIM DRIVERS
# Five inverters make TRIMB from TRIM. Each trim line has a riser that joins its two tiers.
RISER_X = [7.8 + 0.6 * n for n in range(10)]


def riser(j, inverted):
    return RISER_X[2 * j + inverted]


def drivers(cv):
    for j in range(5):
        ys = TIER_Y[0] + 2.0 + SLOT * j
        for inverted in (0, 1):
            x, y = riser(j, inverted), ys + 5.5 + 0.7 * inverted
            cv.vline(2, x, ys + 2.5 - 1.5 * inverted, y + TIER_Y[1] - TIER_Y[0])
            cv.vias(x, y, 2, 3)
            cv.vias(x, y + TIER_Y[1] - TIER_Y[0], 2, 3)
        gate_n = mos(cv, "nmosHV", 2, 1, 1.6, ys, False)
        gate_p = mos(cv, "pmosHV", 6, 1, 4.3, ys, False)
        cv.vias(gate_n[0], gate_n[1], 1, 3)
        cv.vias(gate_p[0], gate_p[1], 1, 3)
        cv.vline(3, gate_p[0], gate_n[1], gate_p[1])
        cv.hline(3, gate_n[1], gate_n[0], riser(j, 0))
        cv.vias(riser(j, 0), gate_n[1], 2, 3)
        bar(cv, ys + 1.0, [2.58, 5.28])
        cv.vias(2.58, ys + 1.0, 2, 3)
        cv.hline(3, ys + 1.0, 2.58, riser(j, 1))
        cv.vias(riser(j, 1), ys + 1.0, 2, 3)
        bar(cv, ys + 0.5, [1.75], x1=0.8)
        cv.vias(0.8, ys + 0.5, 1, 2)
        bar(cv, ys + 3.0, [4.45], x2=6.2)
        cv.vias(6.2, ys + 3.0, 1, 2)
        cv.text(f"TRIM{j}", 2, riser(j, 0), ys + 5.5 + 22.0)
    tie(cv, 0.8, VSS_RAIL[0], 94.0, well=False)
    tie(cv, 6.2, 6.0, VDD_RAIL[1], well=True)
    cv.box("ThickGateOx", 1.3, 5.0, 7.3, 99.2)
    cv.box("NWell", 3.6, 5.2, 7.1, 99.0)


# INTERFACE
def interface(cv, in_drop):
    """IN and the tap heads brought down to their Metal2 lines, which run on to region A."""
    x = ARRAY_X - TAP_CHANNEL + 0.5
    cv.vias(x, INTERFACE["IN"], 2, 4)
    cv.hline(4, INTERFACE["IN"], in_drop[0], x)
    cv.hline(2, INTERFACE["IN"], x, XB + 0.5, width=1.0)
    for n, (name, number) in enumerate(TAPS.items()):
        xv = x + 0.7 * (n + 1)
        y = row_y(HALF_ROWS[number][1])
        cv.vias(xv, y, 3, 4)
        cv.vline(3, xv, y, INTERFACE[name])
        cv.vias(xv, INTERFACE[name], 2, 3)
        cv.hline(2, INTERFACE[name], xv, XB + 0.5, width=1.0)
        if number == 10:
            cv.hline(4, y, xv, ARRAY_X - HEAD)


def region_s(cv):
    in_drop = [unit(cv, number) for number in HALF_ROWS][0]
    gate_lines(cv, RISER_X[0], DRIVER_WIDTH + COLUMNS * COLUMN_WIDTH)
    ties(cv, 0.0, XB + 0.5)
    dummies(cv)
    drivers(cv)
    interface(cv, in_drop)


def build(path):
    import amplifier
    import pya
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell("lerpot_channel")
    region_s(Canvas(layout, cell))
    amplifier.draw(layout, cell, XB)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(globals().get("out", "build/gds/lerpot_channel.gds"))
