# Shared drawing helpers for the sikpa core
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "TV2": (133, 0), "TM2": (134, 0), "MIM": (36, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]

# cut between each metal and the next: size, space, enclosure below, enclosure above
CUTS = {
    "M1": ("V1", 0.19, 0.29, 0.05, 0.05),
    "M2": ("V2", 0.19, 0.29, 0.05, 0.05),
    "M3": ("V3", 0.19, 0.29, 0.05, 0.05),
    "M4": ("V4", 0.19, 0.29, 0.05, 0.05),
    "M5": ("TV1", 0.42, 0.48, 0.1, 0.42),
    "TM1": ("TV2", 0.9, 1.06, 0.5, 0.5),
}

LIBRARY = "SG13_dev"


def nm(value):
    return int(round(value * 1000))


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def device(layout, name, **params):
    """One variant of a kit PCell, with every value given as the kit writes it ('2u')."""
    cell = layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"no PCell {name} in {LIBRARY}")
    return cell


class Placed:
    """A device placed in a block; maps the PCell's own coordinates into the block's."""

    def __init__(self, instance):
        self.instance = instance
        self.trans = instance.dcplx_trans

    def at(self, x, y):
        point = self.trans * pya.DPoint(x, y)
        return point.x, point.y

    def box(self, x1, y1, x2, y2):
        box = self.trans * pya.DBox(x1, y1, x2, y2)
        return box.left, box.bottom, box.right, box.top


def place(cell, child, x, y, rotation=0, mirror=False):
    trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    return Placed(cell.insert(pya.DCellInstArray(child.cell_index(), trans)))


def rect(cell, name, x1, y1, x2, y2):
    box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(box)


def cuts(cell, metal, x1, y1, x2, y2):
    """An array of cuts from metal to the next one up, centred in the box, with both metals drawn."""
    name, size, space, below, above = CUTS[metal]
    upper = METALS[METALS.index(metal) + 1]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    rect(cell, metal, x1, y1, x2, y2)
    rect(cell, upper, x1, y1, x2, y2)
    margin = max(below, above)
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin + space) / pitch + 1e-6))
    rows = max(1, int((y2 - y1 - 2 * margin + space) / pitch + 1e-6))
    if x2 - x1 < size + 2 * margin - 1e-6 or y2 - y1 < size + 2 * margin - 1e-6:
        raise ValueError(f"{metal} cut box {x1},{y1},{x2},{y2} is too small")
    left = (x1 + x2 - (columns * pitch - space)) / 2
    bottom = (y1 + y2 - (rows * pitch - space)) / 2
    # snap to the 5 nm grid so that no cut lands off grid
    left, bottom = round(left / 0.005) * 0.005, round(bottom / 0.005) * 0.005
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, name, x, y, x + size, y + size)


def stack(cell, bottom, top, x1, y1, x2, y2):
    """Cuts and metal from one metal up to another over the same box."""
    for metal in METALS[METALS.index(bottom):METALS.index(top)]:
        cuts(cell, metal, x1, y1, x2, y2)


def label(cell, metal, text, x, y, size=0.5):
    """A port: a pin shape and its text on the metal's pin and label purposes, over drawn metal."""
    number = LAYERS[metal][0]
    layout = cell.layout()
    x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
    half = size / 2
    cell.shapes(layout.layer(number, 2)).insert(pya.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half)))
    cell.shapes(layout.layer(number, 25)).insert(pya.Text(text, pya.Trans(pya.Point(nm(x), nm(y)))))


# Device rows on fixed tracks
#
# A block is drawn as rows of devices. Each row has a channel below it, where every source and
# drain strip, tap and lower resistor head drops straight down in Metal1 to its net's Metal2
# track, and a channel above it for gates and upper resistor heads. Each net has one track in
# each channel that it uses, and one Metal3 riser left of the rows that joins those tracks. The
# places follow from the order of the rows and devices alone, so nothing is searched.

TRACK = 0.6  # pitch of ordinary tracks
TRACK_WIDTH = 0.3


class Item:
    high = ("g", "top", "c", "plus")
    rotation = 0
    below = above = 0.0  # metal that the kit cell does not hold

    def channel(self, key):
        return 1 if key in self.high else 0


class Mos(Item):
    def __init__(self, kind, drain, gate, source, w, l, ng=1):
        self.kind, self.nets = kind, {"d": drain, "g": gate, "s": source}
        self.params = {"w": f"{w}u", "l": f"{l}u", "ng": ng}


def nmos(drain, gate, source, w, l=0.45, ng=1):
    """A thick-oxide NMOS of a device row."""
    return Mos("nmosHV", drain, gate, source, w, l, ng)


def pmos(drain, gate, source, w, l=0.45, ng=1):
    """A thick-oxide PMOS of a device row."""
    return Mos("pmosHV", drain, gate, source, w, l, ng)


class Res(Item):
    """A resistor standing in its row, or lying (both heads down) when it is long."""

    def __init__(self, kind, bottom, top, w, l, lying=False):
        self.kind, self.nets = kind, {"bottom": bottom, "top": top}
        self.params = {"w": f"{w}u", "l": f"{l}u"} | ({} if kind == "rsil" else {"b": 0})
        if lying:
            self.rotation, self.high = 90, ()


class Tap(Item):
    def __init__(self, kind, net):
        self.kind, self.nets = kind, {"tap": net}
        self.params = {"w": "1u", "l": "1u"}


class Npn(Item):
    def __init__(self, collector, base, emitter):
        self.kind, self.nets = "npn13G2", {"c": collector, "b": base, "e": emitter}
        self.params = {"Nx": 1}


class Cap(Item):
    """cmim with a Metal5 tab below for the bottom plate and a TopMetal1 tab above for the top plate."""

    def __init__(self, plus, minus, w, l):
        self.kind, self.nets = "cmim", {"plus": plus, "minus": minus}
        self.params = {"w": f"{w}u", "l": f"{l}u"}
        self.below, self.above = 1.6, 2.4


def _shapes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))
    return sorted((box.to_dtype(0.001) for box in (polygon.bbox() for polygon in region.merged().each())),
                  key=lambda box: (box.left, box.bottom))


class Row:
    """Devices side by side with their active areas on one baseline."""

    def __init__(self, items, gap=1.2, well=None, thick=True):
        self.items, self.gap, self.well, self.thick = items, gap, well, thick


def draw_rows(cell, rows, widths=None, x0=0.0, y0=0.0):
    """Place the rows from y0 upwards and strap them; returns {net: [(metal, x, y), ...]} label spots."""
    layout = cell.layout()
    widths = widths or {}

    # devices of each row, and the nets of the channels below and above it
    plans = []
    for row in rows:
        placed, low, high, x = [], [], [], x0
        for item in row.items:
            child = device(layout, item.kind, **item.params)
            turn = pya.DCplxTrans(1.0, item.rotation, False, 0, 0)
            activ = _shapes(child, "Activ") if not item.rotation else []
            box = turn * child.dbbox()
            lower = (min(shape.bottom for shape in activ) if activ else box.bottom) - item.below
            item.height = box.top + item.above - lower
            placed.append((item, child, x - box.left, lower))
            x += box.width() + row.gap
            for key, net in item.nets.items():
                target = high if item.channel(key) else low
                if net not in target:
                    target.append(net)
        plans.append((row, placed, low, high))

    # tracks, bottom up
    track_y, cursor = {}, y0
    for index, (row, placed, low, high) in enumerate(plans):
        for channel, nets in ((2 * index, low), (2 * index + 1, high)):
            if channel % 2:
                row.base = cursor + 1.0
                row.top = row.base + max(item.height for item, child, dx, lower in placed)
                cursor = row.top + 1.0
            for net in nets:
                width = widths.get(net, TRACK_WIDTH)
                track_y[(channel, net)] = cursor + width / 2
                cursor += width + TRACK - TRACK_WIDTH
        cursor += 1.5

    # place and drop every terminal onto its track
    extent = {}
    for index, (row, placed, low, high) in enumerate(plans):
        for item, child, dx, lower in placed:
            spot = place(cell, child, dx, row.base - lower, rotation=item.rotation)
            for key, x, start, width, metal in _terminals(item, child, spot):
                net = item.nets[key]
                channel = 2 * index + item.channel(key)
                ty, half = track_y[(channel, net)], widths.get(net, TRACK_WIDTH) / 2
                rect(cell, metal, x - width / 2, min(start, ty - half), x + width / 2, max(start, ty + half))
                cuts(cell, "M1" if metal == "M1" else "M2", x - 0.15, ty - half, x + 0.15, ty + half)
                span = extent.setdefault((channel, net), [x, x])
                span[0], span[1] = min(span[0], x), max(span[1], x)
        _wells(cell, row, placed)

    # each net's tracks, joined by its riser left of the rows
    nets = sorted({net for channel, net in extent}, key=lambda name: min(y for (c, n), y in track_y.items() if n == name and (c, n) in extent))
    risers = {net: x0 - 2.0 - number * TRACK for number, net in enumerate(nets)}
    spots = {}
    for (channel, net), (left, right) in extent.items():
        ty, half = track_y[(channel, net)], widths.get(net, TRACK_WIDTH) / 2
        rect(cell, "M2", risers[net] - 0.15, ty - half, right + 0.15, ty + half)
        cuts(cell, "M2", risers[net] - 0.15, ty - half, risers[net] + 0.15, ty + half)
        spots.setdefault(net, []).append(("M2", (risers[net] + left) / 2, ty))
    for net, x in risers.items():
        ys = [track_y[key] for key in extent if key[1] == net]
        rect(cell, "M3", x - 0.15, min(ys) - 0.3, x + 0.15, max(ys) + 0.3)
    return spots


def _terminals(item, child, spot):
    """(terminal, x, y where its metal starts, stub width, stub metal) in block coordinates."""
    metal = _shapes(child, "M1")
    parent = spot.instance.parent_cell
    if isinstance(item, Mos):
        strips = sorted((box for box in metal if box.height() > box.width() or box.width() < 0.3), key=lambda box: box.left)
        drops = []
        for number, strip in enumerate(strips):
            x, y = spot.at(strip.center().x, strip.bottom)
            drops.append(("s" if number % 2 == 0 else "d", x, y + 0.08, 0.16, "M1"))
        fingers = _shapes(child, "GatPoly")
        top = max(box.top for box in fingers)
        for finger in fingers:
            centre, half = finger.center().x, max(finger.width() / 2, 0.15)
            left, bottom = spot.at(centre - half, top - 0.01)
            right, _ = spot.at(centre + half, top)
            rect(parent, "GatPoly", left, bottom, right, bottom + 0.45)
            rect(parent, "Cont", (left + right) / 2 - 0.08, bottom + 0.14, (left + right) / 2 + 0.08, bottom + 0.30)
        first, last = fingers[0], fingers[-1]
        left, bottom = spot.at(first.center().x - max(first.width() / 2, 0.15), top - 0.01)
        right, _ = spot.at(last.center().x + max(last.width() / 2, 0.15), top)
        rect(parent, "M1", left, bottom + 0.09, right, bottom + 0.35)
        x, _ = spot.at(first.center().x, top)
        drops.append(("g", x, bottom + 0.2, 0.2, "M1"))
        return drops
    if isinstance(item, Res):
        heads = sorted(metal, key=lambda box: box.bottom)
        low, high = heads[0], heads[-1]
        if item.rotation:
            # lying: both heads drop to the channel below
            return [("bottom", *_head(spot, low), 0.3, "M1"), ("top", *_head(spot, high), 0.3, "M1")]
        x, y = spot.at(low.center().x, low.top)
        drops = [("bottom", x, y, 0.3, "M1")]
        x, y = spot.at(high.center().x, high.bottom)
        return drops + [("top", x, y, 0.3, "M1")]
    if isinstance(item, Npn):
        x, y = spot.at(0.0, 1.13)
        drops = [("c", x, y, 0.3, "M1")]
        x, y = spot.at(-0.6, -1.14)
        drops.append(("b", x, y, 0.3, "M1"))
        cuts(parent, "M2", *spot.box(0.3, -0.6, 0.6, 0.6))
        x, y = spot.at(0.45, 0.0)
        return drops + [("e", x, y, 0.3, "M3")]
    if isinstance(item, Cap):
        plate = _shapes(child, "MIM")[0]
        centre, w, l = plate.center().x, plate.width(), plate.height()
        rect(parent, "M5", *spot.box(centre - 0.82, -2.2, centre + 0.82, -0.6))
        stack(parent, "M1", "M5", *spot.box(centre - 0.82, -2.2, centre + 0.82, -1.0))
        rect(parent, "TM1", *spot.box(centre - 0.82, l - 0.5, centre + 0.82, l + 3.0))
        stack(parent, "M1", "TM1", *spot.box(centre - 0.82, l + 1.2, centre + 0.82, l + 3.0))
        x, y = spot.at(centre, -1.6)
        drops = [("minus", x, y, 0.3, "M1")]
        x, y = spot.at(centre, l + 2.1)
        return drops + [("plus", x, y, 0.3, "M1")]
    box = metal[0]
    x, y = spot.at(box.center().x, box.center().y)
    return [("tap", x, y, 0.3, "M1")]


def _head(spot, head):
    left, bottom, right, top = spot.box(head.left, head.bottom, head.right, head.top)
    return (left + right) / 2, (bottom + top) / 2


def _wells(cell, row, placed):
    left = min(dx + child.dbbox().left for item, child, dx, lower in placed)
    right = max(dx + child.dbbox().right for item, child, dx, lower in placed)
    bottom, top = row.base - 0.62, row.top + 0.62
    if row.well:
        rect(cell, "NWell", left - 0.62, bottom, right + 0.62, top)
    if row.thick:
        rect(cell, "ThickGateOx", left - 0.62, bottom, right + 0.62, top)


def spare(cell, spots, net, x, y):
    """A labelled Metal2 stub for a port that the block passes by without using."""
    rect(cell, "M2", x - 0.6, y - 0.3, x + 0.6, y + 0.3)
    spots[net] = [("M2", x, y)]
