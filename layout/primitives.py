"""Drawing primitives for IHP SG13G2 in klayout.db, in um."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from skyspiral.kit import layer, rule

# layers drawn, by the kit's names
LAYERS = {name: layer(name) for name in (
    "Activ", "GatPoly", "Cont", "pSD", "SalBlock", "NWell", "EXTBlock", "PolyRes", "TEXT",
    "Metal1", "Metal1.pin", "Metal1.text", "Via1",
    "Metal2", "Metal2.pin", "Metal2.text", "Via2",
    "Metal3", "Metal3.pin", "Metal3.text",
)}

GRID = rule("grid")

# kit rules
CONT = rule("Cnt.a")
CONT_SPACE = rule("Cnt.b")
ACTIV_OVER_CONT = rule("Cnt.c")
POLY_OVER_CONT = rule("Cnt.d")
GATE_ENDCAP = rule("Gat.c")
M1_ENDCAP = rule("M1.c1")
VIAS = {1: ("Via1", rule("V1.a")), 2: ("Via2", rule("Vn.a"))}
VIA_ENDCAP = max(rule("Mn.c1"), rule("Vn.c1"))
PSD_OVER_PFET_GATE = rule("pSD.i")
RPPD_MIN_W = rule("Rppd.a")
RPPD_PSD_OVER_POLY = rule("Rppd.b")
SAL_TO_CONT = rule("Rppd.c")
EXT_OVER_POLY = rule("Rppd.d")
SAL_OVER_POLY = rule("Sal.c")

# drawing choices
CONT_PITCH = CONT + CONT_SPACE
GATE_TO_CONT = rule("Cnt.f") + 0.03  # S/D contact to gate edge
OUTER_SD = 0.40              # S/D length at the ends of a device
INNER_SD = CONT + 2 * GATE_TO_CONT
HEAD_GAP = PSD_OVER_PFET_GATE + 0.04  # Activ edge to gate contact, clear of the pfet's pSD
HEAD_REACH = HEAD_GAP + CONT + POLY_OVER_CONT  # Activ edge to the far edge of a gate head
MIN_STRIP = 0.36             # a via with its endcaps, and above M1.d
TAP_OVER_CONT = 0.10
TAP_WIDTH = CONT + 2 * TAP_OVER_CONT
RING_WIDTH = TAP_WIDTH
RING_PITCH = CONT_PITCH + 0.02  # ring contact centres
PLUS_OVER_TAP = 0.10         # pSD around P+ taps, above pSD.c1 and Cnt.g2
TRACK = 0.30                 # Metal2 and Metal3 wires
PAD = 0.40                   # intermediate via landing, above M2.d and M3.d
VIA_REACH = max(size for _, size in VIAS.values()) / 2 + VIA_ENDCAP  # wire end beyond a via centre

# narrowest Activ and rppd poly that hold a contact
CONTACTED_ACTIV = CONT + 2 * ACTIV_OVER_CONT
CONTACTED_POLY = CONT + 2 * POLY_OVER_CONT


def snap(value):
    return round(value / GRID) * GRID


def snap_up(value):
    return math.ceil(value / GRID - 1e-9) * GRID


def dbox(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def fit(start, stop, size, pitch):
    """Lower edges of as many squares of size as fit in [start, stop] at pitch, centred."""
    count = int(math.floor((stop - start - size) / pitch + 1e-9)) + 1
    if count < 1:
        raise ValueError(f"no {size} um square fits between {start:.3f} and {stop:.3f}")
    first = snap(start + (stop - start - (size + (count - 1) * pitch)) / 2)
    return [snap(first + index * pitch) for index in range(count)]


class Painter:
    """Shapes of one cell, drawn by layer name in um."""

    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        box = dbox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def rect(self, name, box):
        return self.box(name, box.left, box.bottom, box.right, box.top)

    def text(self, name, string, x, y):
        self.cell.shapes(self.layer(name)).insert(db.DText(string, db.DTrans(snap(x), snap(y))))


@dataclass
class Mos:
    name: str
    kind: str
    w: float
    l: float
    fingers: int
    activ: db.DBox
    gate_pad: db.DBox
    sources: list = field(default_factory=list)
    drains: list = field(default_factory=list)


def _strips(paint, columns, y, w):
    """Contacted M1 strips over the S/D regions at the given contact columns, left to right."""
    rows = fit(y + ACTIV_OVER_CONT, y + w - ACTIV_OVER_CONT, CONT, CONT_PITCH)
    low, high = rows[0] - M1_ENDCAP, rows[-1] + CONT + M1_ENDCAP
    if high - low < MIN_STRIP:
        middle = (low + high) / 2
        low, high = middle - MIN_STRIP / 2, middle + MIN_STRIP / 2
    strips = []
    for column in columns:
        for row in rows:
            paint.box("Cont", column, row, column + CONT, row + CONT)
        strips.append(paint.box("Metal1", column - M1_ENDCAP, low, column + CONT + M1_ENDCAP, high))
    return strips


def _head_rows(y, w, gate):
    """Near and far edge of the gate contacts and of the poly head above or below an Activ."""
    if gate not in ("top", "bottom"):
        raise ValueError(f"gate side must be top or bottom, not {gate!r}")
    sign = 1 if gate == "top" else -1
    edge = y + w if gate == "top" else y
    cut_near = edge + sign * HEAD_GAP
    cut_far = cut_near + sign * CONT
    return sign, cut_near, cut_far, cut_near - sign * POLY_OVER_CONT, cut_far + sign * POLY_OVER_CONT


def _finger(paint, start, l, y, w, gate):
    """One gate finger across the Activ, reaching its head or, with gate None, the endcaps only."""
    if gate is None:
        paint.box("GatPoly", start, y - GATE_ENDCAP, start + l, y + w + GATE_ENDCAP)
        return
    head_far = _head_rows(y, w, gate)[4]
    if gate == "top":
        paint.box("GatPoly", start, y - GATE_ENDCAP, start + l, head_far)
    else:
        paint.box("GatPoly", start, head_far, start + l, y + w + GATE_ENDCAP)


def _head(paint, left, right, y, w, gate):
    """A contacted poly head over [left, right] beside the Activ. Returns its Metal1 pad."""
    sign, cut_near, cut_far, head_near, head_far = _head_rows(y, w, gate)
    if right - left < CONTACTED_POLY:
        middle = (left + right) / 2
        left = middle - CONT / 2 - POLY_OVER_CONT
        right = middle + CONT / 2 + POLY_OVER_CONT
    paint.box("GatPoly", left, head_near, right, head_far)
    for column in fit(left + POLY_OVER_CONT, right - POLY_OVER_CONT, CONT, CONT_PITCH):
        paint.box("Cont", column, cut_near, column + CONT, cut_far)
    return paint.box("Metal1", left + POLY_OVER_CONT - M1_ENDCAP, cut_near - sign * M1_ENDCAP,
                     right - POLY_OVER_CONT + M1_ENDCAP, cut_far + sign * M1_ENDCAP)


def mos(paint, kind, w, l, x, y, fingers=1, gate="top", flip=False, name=""):
    """One sg13_lv_nmos (kind "n") or sg13_lv_pmos (kind "p") with its Activ at (x, y).

    Gates run vertically. Contacted S/D regions alternate source and drain from
    the left, or drain and source with flip. The gate contacts sit in a poly
    head above or below the Activ. A PMOS gets its pSD here, its NWell from the
    caller.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"unknown MOS kind {kind!r}")
    if gate not in ("top", "bottom"):
        raise ValueError(f"gate side must be top or bottom, not {gate!r}")
    length = 2 * OUTER_SD + fingers * l + (fingers - 1) * INNER_SD
    activ = paint.box("Activ", x, y, x + length, y + w)

    gates = [snap(x + OUTER_SD + index * (l + INNER_SD)) for index in range(fingers)]
    columns = [x + OUTER_SD - GATE_TO_CONT - CONT]
    columns += [start + l + GATE_TO_CONT for start in gates[:-1]]
    columns.append(x + length - OUTER_SD + GATE_TO_CONT)

    # source and drain strips
    sources, drains = [], []
    for index, strip in enumerate(_strips(paint, columns, y, w)):
        (drains if (index % 2 == 1) != flip else sources).append(strip)

    # gate fingers and head
    for start in gates:
        _finger(paint, start, l, y, w, gate)
    pad = _head(paint, gates[0], gates[-1] + l, y, w, gate)

    if kind == "p":
        paint.box("pSD", x - PSD_OVER_PFET_GATE, y - PSD_OVER_PFET_GATE,
                  x + length + PSD_OVER_PFET_GATE, y + w + PSD_OVER_PFET_GATE)
    if name:
        paint.text("TEXT", name, (x + x + length) / 2, y + w / 2)
    return Mos(name, kind, w, l, fingers, activ, pad, sources, drains)


@dataclass
class Stack:
    name: str
    w: float
    lengths: list
    activ: db.DBox
    gates: list
    pads: list
    strips: list


def series(paint, w, lengths, x, y, heads, name=""):
    """sg13_lv_nmos devices in series on one Activ at (x, y), one gate for each length.

    Every S/D region between and beside the gates is contacted. heads gives the
    side of each gate's own contact head, "top" or "bottom", or None for a gate
    that the caller contacts.
    """
    if len(heads) != len(lengths):
        raise ValueError("series needs one head side for each gate")
    length = 2 * OUTER_SD + sum(lengths) + (len(lengths) - 1) * INNER_SD
    activ = paint.box("Activ", x, y, x + length, y + w)

    gates, start = [], x + OUTER_SD
    for l in lengths:
        gates.append(snap(start))
        start += l + INNER_SD
    columns = [x + OUTER_SD - GATE_TO_CONT - CONT]
    columns += [gate + l + GATE_TO_CONT for gate, l in zip(gates[:-1], lengths[:-1])]
    columns.append(x + length - OUTER_SD + GATE_TO_CONT)
    strips = _strips(paint, columns, y, w)

    pads = []
    for gate, l, side in zip(gates, lengths, heads):
        _finger(paint, gate, l, y, w, side)
        pads.append(None if side is None else _head(paint, gate, gate + l, y, w, side))
    if name:
        paint.text("TEXT", name, x + length / 2, y + w / 2)
    return Stack(name, w, list(lengths), activ, gates, pads, strips)


def dummy_mos(paint, kind, w, l, x, y, fingers=1, gate="top", name="dummy"):
    """A MOS as mos() draws it, with gate, source and drain joined in Metal1."""
    device = mos(paint, kind, w, l, x, y, fingers, gate, name=name)
    strips = device.sources + device.drains
    left = min(strip.left for strip in strips)
    right = max(strip.right for strip in strips)
    pad = device.gate_pad
    paint.box("Metal1", left, pad.bottom, right, pad.top)
    for strip in strips:
        if gate == "top":
            paint.box("Metal1", strip.left, strip.bottom, strip.right, pad.top)
        else:
            paint.box("Metal1", strip.left, pad.bottom, strip.right, strip.top)
    return device


def tap(paint, kind, x1, y1, x2, y2):
    """A body tap: P+ ("p", substrate) or N+ ("n", NWell from the caller). Returns its Metal1."""
    activ = dbox(x1, y1, x2, y2)
    paint.rect("Activ", activ)
    if kind == "p":
        paint.box("pSD", x1 - PLUS_OVER_TAP, y1 - PLUS_OVER_TAP, x2 + PLUS_OVER_TAP, y2 + PLUS_OVER_TAP)
    elif kind != "n":
        raise ValueError(f"unknown tap kind {kind!r}")
    horizontal = activ.width() >= activ.height()
    if horizontal:
        middle = snap((y1 + y2 - CONT) / 2)
        for column in fit(x1 + TAP_OVER_CONT, x2 - TAP_OVER_CONT, CONT, CONT_PITCH):
            paint.box("Cont", column, middle, column + CONT, middle + CONT)
        return paint.box("Metal1", x1 + M1_ENDCAP, middle - M1_ENDCAP, x2 - M1_ENDCAP, middle + CONT + M1_ENDCAP)
    middle = snap((x1 + x2 - CONT) / 2)
    for row in fit(y1 + TAP_OVER_CONT, y2 - TAP_OVER_CONT, CONT, CONT_PITCH):
        paint.box("Cont", middle, row, middle + CONT, row + CONT)
    return paint.box("Metal1", middle - M1_ENDCAP, y1 + M1_ENDCAP, middle + CONT + M1_ENDCAP, y2 - M1_ENDCAP)


def nwell(paint, box):
    return paint.rect("NWell", box)


@dataclass
class Resistor:
    name: str
    w: float
    l: float
    body: db.DBox
    bottom: db.DBox
    top: db.DBox


def rppd(paint, w, l, x, y, side=None, name=""):
    """One straight rppd segment of body w x l with a contacted head at each end.

    (x, y) is the lower left corner of the body. The body is PolyRes under
    SalBlock, the heads are GatPoly, and pSD and EXTBlock cover both. side
    widens SalBlock, pSD and EXTBlock beyond the poly so that neighbours in a
    bank merge with them.
    """
    if w < RPPD_MIN_W:
        raise ValueError(f"rppd width {w} um is below {RPPD_MIN_W} um")
    sal_side = max(SAL_OVER_POLY, side or 0.0)
    block_side = max(sal_side, RPPD_PSD_OVER_POLY, EXT_OVER_POLY, side or 0.0)
    head = SAL_TO_CONT + CONT + POLY_OVER_CONT
    body = paint.box("PolyRes", x, y, x + w, y + l)
    paint.box("SalBlock", x - sal_side, y, x + w + sal_side, y + l)
    paint.box("GatPoly", x, y - head, x + w, y)
    paint.box("GatPoly", x, y + l, x + w, y + l + head)
    for layer in ("pSD", "EXTBlock"):
        paint.box(layer, x - block_side, y - head - block_side, x + w + block_side, y + l + head + block_side)

    heads = []
    for near, sign in ((y - SAL_TO_CONT, -1), (y + l + SAL_TO_CONT, 1)):
        far = near + sign * CONT
        for column in fit(x + POLY_OVER_CONT, x + w - POLY_OVER_CONT, CONT, CONT_PITCH):
            paint.box("Cont", column, near, column + CONT, far)
        heads.append(paint.box("Metal1", x + POLY_OVER_CONT - M1_ENDCAP, near - sign * M1_ENDCAP,
                               x + w - POLY_OVER_CONT + M1_ENDCAP, far + sign * M1_ENDCAP))
    if name:
        paint.text("TEXT", name, x + w / 2, y + l / 2)
    return Resistor(name, w, l, body, heads[0], heads[1])


def rppd_span(l):
    """Height of an rppd segment from the bottom of its lower head to the top of its upper head."""
    return l + 2 * (SAL_TO_CONT + CONT + POLY_OVER_CONT)


def guard_ring(paint, inner, width=RING_WIDTH, pitch=RING_PITCH):
    """A closed P+ ring (Activ and pSD) round inner, contacted all round and strapped in Metal1.

    Returns the ring's outer box.
    """
    outer = inner.enlarged(width, width)
    sides = [
        dbox(outer.left, outer.bottom, outer.right, inner.bottom),
        dbox(outer.left, inner.top, outer.right, outer.top),
        dbox(outer.left, inner.bottom, inner.left, inner.top),
        dbox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        paint.rect("Activ", side)
        paint.rect("pSD", side.enlarged(PLUS_OVER_TAP, PLUS_OVER_TAP))

    # contacts on the centre line, one in each corner
    half = width / 2
    left, right = outer.left + half, outer.right - half
    bottom, top = outer.bottom + half, outer.top - half
    centres = [(x, y) for y in (bottom, top) for x in spread(left, right, pitch)]
    centres += [(x, y) for x in (left, right) for y in spread(bottom, top, pitch)[1:-1]]
    for x, y in centres:
        paint.box("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)

    strap = CONT / 2 + M1_ENDCAP
    for x1, y1, x2, y2 in ((left, bottom, right, bottom), (left, top, right, top),
                           (left, bottom, left, top), (right, bottom, right, top)):
        paint.box("Metal1", x1 - strap, y1 - strap, x2 + strap, y2 + strap)
    return outer


def spread(start, stop, pitch):
    """Centres from start to stop, both included, spaced evenly at pitch or a little more."""
    steps = max(1, int(math.floor((stop - start) / pitch + 1e-9)))
    return [snap(start + (stop - start) * index / steps) for index in range(steps + 1)]


def via(paint, x, y, low=1, high=2):
    """Vias centred on (x, y) from Metal(low) to Metal(high), with landing pads on the metals between."""
    for level in range(low, high):
        cut, size = VIAS[level]
        paint.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if low < level:
            paint.box(f"Metal{level}", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def wire(paint, level, x1, y1, x2, y2, width=TRACK):
    """A straight Metal(level) wire between two via centres, reaching past each by a via endcap."""
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        return paint.box(f"Metal{level}", min(x1, x2) - VIA_REACH, y1 - half, max(x1, x2) + VIA_REACH, y1 + half)
    if abs(x1 - x2) < 1e-9:
        return paint.box(f"Metal{level}", x1 - half, min(y1, y2) - VIA_REACH, x1 + half, max(y1, y2) + VIA_REACH)
    raise ValueError("wires are horizontal or vertical")


def port(paint, name, level, box, size=None):
    """A port on Metal(level) inside the drawn metal box.

    Magic reads the label on the pin purpose as a port, the kit's KLayout LVS
    reads the one on the text purpose.
    """
    size = size or min(box.width(), box.height())
    centre = box.center()
    pin = dbox(centre.x - size / 2, centre.y - size / 2, centre.x + size / 2, centre.y + size / 2)
    paint.rect(f"Metal{level}.pin", pin)
    paint.text(f"Metal{level}.pin", name, centre.x, centre.y)
    paint.text(f"Metal{level}.text", name, centre.x, centre.y)
    return pin
