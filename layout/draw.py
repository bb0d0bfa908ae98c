from contextlib import contextmanager

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = [None, "Via1", "Via2", "Via3", "Via4", "TopVia1"]
CUT_RULES = [None, (0.19, 0.22, 0.05), (0.19, 0.22, 0.05), (0.19, 0.22, 0.05),
             (0.19, 0.22, 0.05), (0.42, 0.42, 0.42)]           # size, space, enclosure
SPACE = [None, 0.18, 0.21, 0.21, 0.21, 0.21, 1.64]
PITCH_EXTRA = 0.38                                             # contact row plus gate spacing
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# CANVAS
# pya is taken when a canvas is made, so that tests can import the scripts without KLayout.
class Canvas:
    def __init__(self, layout, cell):
        import pya
        self.pya = pya
        self.layout = layout
        self.cell = cell
        self.wires = []
        self.aliases = {}

    @contextmanager
    def renamed(self, aliases):
        self.aliases = dict(aliases)
        try:
            yield self
        finally:
            self.aliases = {}

    def box(self, name, x1, y1, x2, y2, purpose=None):
        layer, datatype = LAYERS[name]
        index = self.layout.layer(layer, purpose if purpose is not None else datatype)
        box = self.pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(index).insert(box)

    def metal(self, net, level, x1, y1, x2, y2, draw=True):
        box = self.pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if draw:
            self.box(METALS[level], box.left, box.bottom, box.right, box.top)
        self.wires.append((self.aliases.get(net, net), level, box))

    def hwire(self, net, level, y, x1, x2, width=0.5):
        self.metal(net, level, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, net, level, x, y1, y2, width=0.5):
        self.metal(net, level, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def stack(self, net, x, y, bottom, top, size=0.5):
        for level in range(bottom, top + 1):
            half = max(size, 1.64 if level == 6 else 0) / 2
            self.metal(net, level, x - half, y - half, x + half, y + half)

    def text(self, net, level, x, y):
        layer = LAYERS[METALS[level]][0]
        self.cell.shapes(self.layout.layer(layer, 25)).insert(self.pya.DText(net, self.pya.DTrans(x, y)))

    def label(self, net, level, x, y):
        self.text(net, level, x, y)
        self.box(METALS[level], x - 0.1, y - 0.1, x + 0.1, y + 0.1, purpose=2)

    def pcell(self, name, params, x, y, rotation=0):
        variant = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        transform = self.pya.DTrans(rotation, False, x, y)
        self.cell.insert(self.pya.DCellInstArray(variant.cell_index(), transform)).flatten()
        if variant.parent_cells() == 0:
            self.layout.delete_cell(variant.cell_index())

    def cuts(self, level, box, placed):
        size, space, margin = CUT_RULES[level]
        pitch = size + space
        counts = [int((extent - 2 * margin - 0.005 + space) / pitch + 1e-6) for extent in (box.width(), box.height())]
        if min(counts) < 1:
            return
        origin = [snap(low + (extent - n * pitch + space) / 2)
                  for low, extent, n in zip((box.left, box.bottom), (box.width(), box.height()), counts)]
        for i in range(counts[0]):
            for j in range(counts[1]):
                x, y = origin[0] + i * pitch, origin[1] + j * pitch
                cut = self.pya.DBox(x, y, x + size, y + size)
                key = (round(cut.left / pitch), round(cut.bottom / pitch))
                near = [placed.get((key[0] + a, key[1] + b), []) for a in (-1, 0, 1) for b in (-1, 0, 1)]
                if any(cut.enlarged(space - 0.001, space - 0.001).overlaps(other) for group in near for other in group):
                    continue
                placed.setdefault(key, []).append(cut)
                self.box(CUTS[level], cut.left, cut.bottom, cut.right, cut.top)

    def connect(self):
        placed = {level: {} for level in range(1, 6)}
        by_level = {}
        for net, level, box in self.wires:
            by_level.setdefault((net, level), []).append(box)
        for (net, level), boxes in by_level.items():
            for box in boxes:
                for upper in by_level.get((net, level + 1), []):
                    overlap = box & upper
                    if not overlap.empty() and overlap.width() > 0 and overlap.height() > 0:
                        self.cuts(level, overlap, placed[level])

    def check(self):
        faults = []
        for i, (net, level, box) in enumerate(self.wires):
            grown = box.enlarged(SPACE[level] - 0.001, SPACE[level] - 0.001)
            for net2, level2, box2 in self.wires[i + 1:]:
                if level2 == level and net2 != net and grown.overlaps(box2):
                    faults.append("%s: %s %s against %s %s" % (METALS[level], net, box, net2, box2))
        if faults:
            raise RuntimeError("wires too close:\n" + "\n".join(faults))


# DEVICES
# rows are the strip nets from the left. A Mos that is not drawn keeps its geometry, so that
# wires laid out around it stay where they are.
class Mos:
    def __init__(self, cv, kind, x, y, l, finger, rows, gates, heads, drawn=True):
        self.x, self.y, self.l, self.finger = x, y, l, finger
        self.pitch = l + PITCH_EXTRA
        self.top = y + finger
        if not drawn:
            return
        fingers = len(rows) - 1
        name = "pmosHV" if kind == "p" else "nmosHV"
        cv.pcell(name, {"w": "%gu" % (finger * fingers), "l": "%gu" % l, "ng": fingers}, x, y)
        for r, net in enumerate(rows):
            if net:
                cv.metal(net, 1, self.strip(r) - 0.15, y, self.strip(r) + 0.15, y + finger)
        for f, (net, head) in enumerate(zip(gates, heads)):
            self.head(cv, net, f, head)

    def strip(self, r):
        return self.x + 0.15 + r * self.pitch

    def gate(self, f):
        return self.x + 0.34 + f * self.pitch + self.l / 2

    def head(self, cv, net, f, side):
        edge, sign = (self.y + self.finger, 1) if side == "n" else (self.y, -1)
        left = self.x + 0.34 + f * self.pitch
        cv.box("GatPoly", left, edge, left + self.l, edge + sign * 0.6)
        count = self.contacts()
        span = count * 0.16 + (count - 1) * 0.18
        start = left + (self.l - span) / 2
        for i in range(count):
            cv.box("Cont", start + i * 0.34, edge + sign * 0.32, start + i * 0.34 + 0.16, edge + sign * 0.48)
        half = self.head_half()
        cv.metal(net, 1, left + self.l / 2 - half, edge + sign * 0.25, left + self.l / 2 + half, edge + sign * 0.58)

    def contacts(self):
        return max(1, int((self.l - 0.6 + 0.18) // 0.34 + 1e-9))

    def head_half(self):
        count = self.contacts()
        return max(0.15, (count * 0.16 + (count - 1) * 0.18) / 2 + 0.05)

    def head_band(self, side, depth=0.58):
        edge = self.y + self.finger if side == "n" else self.y
        return (edge + 0.25, edge + depth) if side == "n" else (edge - depth, edge - 0.25)


def tap(cv, net, x1, y1, x2, y2, well):
    cv.box("Activ", x1, y1, x2, y2)
    if well:
        cv.box("NWell", x1 - 0.62, y1 - 0.62, x2 + 0.62, y2 + 0.62)
    else:
        cv.box("pSD", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    nx = int((x2 - x1 - 0.14 + 0.18) // 0.34)
    ny = int((y2 - y1 - 0.14 + 0.18) // 0.34)
    sx = x1 + (x2 - x1 - (nx * 0.34 - 0.18)) / 2
    sy = y1 + (y2 - y1 - (ny * 0.34 - 0.18)) / 2
    for i in range(nx):
        for j in range(ny):
            cv.box("Cont", sx + i * 0.34, sy + j * 0.34, sx + i * 0.34 + 0.16, sy + j * 0.34 + 0.16)
    cv.metal(net, 1, x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


def resistor(cv, x, y, w, l, nets):
    # Laid horizontally from x to x + l, bottom edge at y; nets are the (left, right) ends.
    cv.pcell("rppd", {"w": "%gu" % w, "l": "%gu" % l, "b": 0}, x + l, y, rotation=1)
    cv.metal(nets[0], 1, x - 0.43, y + 0.02, x - 0.13, y + w - 0.02, draw=False)
    cv.metal(nets[1], 1, x + l + 0.13, y + 0.02, x + l + 0.43, y + w - 0.02, draw=False)


def resistor_v(cv, x, y, w, l, nets):
    # Laid vertically from y to y + l; nets are the (bottom, top) ends.
    cv.pcell("rppd", {"w": "%gu" % w, "l": "%gu" % l, "b": 0}, x, y)
    cv.metal(nets[0], 1, x + 0.02, y - 0.43, x + w - 0.02, y - 0.13, draw=False)
    cv.metal(nets[1], 1, x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43, draw=False)


def capacitor(cv, x, y, side, count=1, gap=2.0):
    # Plates in a row from x; each plate's Metal5 is its bottom plate and TopMetal1 its top plate.
    for i in range(count):
        cv.pcell("cmim", {"w": "%gu" % side, "l": "%gu" % side}, x + i * (side + gap), y)
