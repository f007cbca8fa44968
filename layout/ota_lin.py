import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from layout.primitives import (CONTACTED_ACTIV, CONTACTED_POLY, OUTER_SD, PLUS_OVER_TAP, RING_WIDTH,
                               SAL_OVER_POLY, TAP_WIDTH, Painter, dbox, dummy_mos, guard_ring, mos, nwell,
                               port, rppd, rppd_span, snap, snap_up, tap, via, wire)
from skyspiral import kit
from skyspiral.sizes import SIZES, SizesError, count, number, read_table

ROOT = Path(__file__).resolve().parents[1]
CELL = "ota_lin"

# the device whose size range bounds each part
PARTS = {"pair": "sg13_lv_nmos", "tail": "sg13_lv_nmos", "mirror": "sg13_lv_pmos", "deg": "rppd"}
COUNTS = ("pair_units", "tail_units", "mirror_units", "deg_segments")

UNIT_GAP = 0.40        # Activ to Activ within a row
ROW_GAP = 1.40         # between the facing Activ edges of two rows with gate heads between them
TAP_CLEAR = 0.75       # Activ edge to a tap across a gate head
NTAP_CLEAR = 0.50      # PMOS Activ to an NWell tap with no gate head between them
WELL_MARGIN = 0.50     # NWell beyond the PMOS Activ, below the row
WELL_OVER_TAP = 0.30   # NWell beyond its tap
BANK_CLEAR = 1.00      # NWell and pair row to the resistor bank
BANK_TO_TAP = 0.35     # substrate tap pSD to the bank's EXTBlock
BLOCK_SIDE = 0.30      # pSD and EXTBlock beyond the rppd poly
SEGMENT_SPACE = 2 * SAL_OVER_POLY  # poly to poly in the bank, so that the SalBlocks abut
RING_MARGIN = 0.60     # drawn contents to the inner edge of the guard ring
RISER_PITCH = 0.60     # Metal3 risers side by side
TRACK_PITCH = 0.60     # Metal2 tracks side by side
TRACK_INSET = 0.45     # Activ edge to the outer Metal2 tracks, for the Metal1 endcap at the via
EPSILON = 1e-9


def fail(message):
    raise SystemExit(f"ota_lin layout: {message}")


def track_room(lines):
    """Narrowest Activ that holds the given number of Metal2 tracks."""
    return 0.0 if lines == 1 else (lines - 1) * TRACK_PITCH + 2 * TRACK_INSET


# widths below which the drawing breaks or fails a kit rule
DRAWN_MINIMA = {
    "pair_w": [(CONTACTED_ACTIV, "the narrowest contacted Activ"),
               (track_room(4), "the narrowest Activ under the pair's four Metal2 tracks")],
    "tail_w": [(CONTACTED_ACTIV, "the narrowest contacted Activ"),
               (track_room(2), "the narrowest Activ under the tail's two Metal2 tracks")],
    "mirror_w": [(CONTACTED_ACTIV, "the narrowest contacted Activ"),
                 (snap_up(kit.rule("Act.d") / TAP_WIDTH),
                  "the shortest NWell tap post beside the mirror that meets Act.d")],
    "deg_w": [(CONTACTED_POLY, "the narrowest rppd head that holds a contact")],
}


def check_size(key, value, model):
    """A width or length, checked against the kit's range for model and against the drawn minimum."""
    size = key[-1]
    low, high = kit.device_range(model)[size]
    lows = [(low, f"the kit's smallest {size.upper()} of {model}")] + DRAWN_MINIMA.get(key, [])
    below = [(bound, reason) for bound, reason in lows if value < bound - EPSILON]
    if below:
        bound, reason = max(below)
        raise SizesError(f"{key} = {value:g} um is below {bound:g} um, {reason}")
    if value > high + EPSILON:
        raise SizesError(f"{key} = {value:g} um is above {high:g} um, the kit's largest {size.upper()} of {model}")
    return value


def read_sizes(path):
    where = f"{path} [{CELL}] "
    try:
        table = read_table(path, CELL)
        sizes = {}
        for part, model in PARTS.items():
            for size in ("w", "l"):
                key = f"{part}_{size}"
                sizes[key] = check_size(key, number(table, key, where), model)
        for key in COUNTS:
            sizes[key] = count(table, key, where)
    except (SizesError, kit.KitError) as error:
        fail(error)
    # each row is placed ABBA, which needs an even count a side for a common centroid
    for key in ("pair_units", "tail_units", "mirror_units"):
        if sizes[key] % 2:
            fail(f"{key} = {sizes[key]} must be even, so that the row is placed ABBA about a common centroid")
    if sizes["deg_segments"] % 2:
        fail("deg_segments must be even, so that both ends of the rppd chain face the tail row")
    return sizes


def centroid(units, prefixes):
    """Device names in row order, ABBA for two units a side."""
    order, seen = [], {1: 0, 2: 0}
    for index in range(units):
        for side in ((1, 2) if index % 2 == 0 else (2, 1)):
            order.append((side, f"{prefixes[side]}{chr(ord('A') + seen[side])}"))
            seen[side] += 1
    return order


def unit_length(l):
    return 2 * OUTER_SD + l


def row(paint, kind, w, l, x, y, units, prefixes, gates, dummy_gate):
    """A matched row with a dummy at each end, as (side, device) pairs and the dummies.

    Units in the right half are flipped, so that the row is mirror symmetric.
    """
    pitch = unit_length(l) + UNIT_GAP
    order = centroid(units, prefixes)
    dummies, devices = [], []
    dummies.append(dummy_mos(paint, kind, w, l, x, y, gate=dummy_gate))
    for index, (side, name) in enumerate(order):
        flip = index >= len(order) / 2
        devices.append((side, mos(paint, kind, w, l, x + (index + 1) * pitch, y, gate=gates[side], flip=flip,
                                  name=name)))
    dummies.append(dummy_mos(paint, kind, w, l, x + (len(order) + 1) * pitch, y, gate=dummy_gate))
    gaps = [snap(x + (index + 1) * pitch - UNIT_GAP / 2) for index in range(len(order) + 1)]
    return devices, dummies, gaps


def tracks(y, w, lines):
    """Centre lines of the given number of Metal2 tracks spread over an Activ of height w."""
    if lines == 1:
        return [snap(y + w / 2)]
    inset = max(TRACK_INSET, min(w / (lines + 1), (w - (lines - 1) * TRACK_PITCH) / 2))
    span = w - 2 * inset
    if span < (lines - 1) * TRACK_PITCH - EPSILON:
        fail(f"an Activ {w} um high holds no {lines} Metal2 tracks")
    return [snap(y + inset + span * index / (lines - 1)) for index in range(lines)]


def track(paint, y, points):
    """A Metal2 track at y through the x of every via on it."""
    return wire(paint, 2, min(points), y, max(points), y)


def risers(pair_gaps, mirror_gaps):
    """x of the Metal3 risers of S1, S2, D1 and OUT, each in a gap between two units.

    D1 lands on the mirror's gate bus, so it takes a gap between the mirror's
    own units.
    """
    def free(candidates, taken):
        for x in candidates:
            if all(abs(x - other) >= RISER_PITCH for other in taken):
                return x
        fail("the mirror row has no free gap for a vertical wire")

    s1, s2 = pair_gaps[0], pair_gaps[2]
    d1 = free(mirror_gaps[1:-1], [s1, s2])
    out = free(reversed(mirror_gaps[1:]), [s1, s2, d1])
    return s1, s2, d1, out


def strip_centre(strip):
    return strip.center().x


def bus(paint, pads):
    """A Metal1 gate bus along a row of gate pads."""
    left = min(pad.left for pad in pads)
    right = max(pad.right for pad in pads)
    return paint.box("Metal1", left, pads[0].bottom, right, pads[0].top)


@dataclass
class Placement:
    tail_y: float
    pair_y: float
    mirror_y: float
    tails: list
    pairs: list
    mirrors: list
    tail_dummies: list
    pair_dummies: list
    mirror_dummies: list
    pair_gaps: list
    mirror_gaps: list
    bank: list
    vdd: db.DBox
    vss: db.DBox

    @property
    def chain(self):
        return self.bank[1:-1]


def place(paint, sizes):
    """Rows, NWell with its taps, rppd bank and substrate tap."""
    pair_w, pair_l = sizes["pair_w"], sizes["pair_l"]
    tail_w, tail_l = sizes["tail_w"], sizes["tail_l"]
    mirror_w, mirror_l = sizes["mirror_w"], sizes["mirror_l"]

    # rows, bottom to top
    tail_y = 0.0
    tap_y = snap(tail_y + tail_w + TAP_CLEAR)
    pair_y = snap(tap_y + TAP_WIDTH + TAP_CLEAR)
    mirror_y = snap(pair_y + pair_w + ROW_GAP)
    ntap_y = snap(mirror_y + mirror_w + NTAP_CLEAR)

    tails, tail_dummies, _ = row(paint, "n", tail_w, tail_l, 0.0, tail_y, sizes["tail_units"],
                                 {1: "T1", 2: "T2"}, {1: "top", 2: "top"}, "top")
    pairs, pair_dummies, pair_gaps = row(paint, "n", pair_w, pair_l, 0.0, pair_y, sizes["pair_units"],
                                         {1: "M1", 2: "M2"}, {1: "top", 2: "bottom"}, "top")
    mirrors, mirror_dummies, mirror_gaps = row(paint, "p", mirror_w, mirror_l, 0.0, mirror_y,
                                               sizes["mirror_units"], {1: "M3", 2: "M4"},
                                               {1: "bottom", 2: "bottom"}, "bottom")

    # nwell with a tap above the row and one beside each end
    mirror_left = min(device.activ.left for device in mirror_dummies)
    mirror_right = max(device.activ.right for device in mirror_dummies)
    well_left = mirror_left - NTAP_CLEAR - TAP_WIDTH
    well_right = mirror_right + NTAP_CLEAR + TAP_WIDTH
    vdd = tap(paint, "n", well_left, ntap_y, well_right, ntap_y + TAP_WIDTH)
    for x in (well_left, well_right - TAP_WIDTH):
        post = tap(paint, "n", x, mirror_y, x + TAP_WIDTH, ntap_y - NTAP_CLEAR)
        paint.box("Metal1", post.left, post.top, post.right, vdd.top)
    well = nwell(paint, dbox(well_left - WELL_OVER_TAP, mirror_y - WELL_MARGIN,
                             well_right + WELL_OVER_TAP, ntap_y + TAP_WIDTH + WELL_OVER_TAP))

    # rppd bank, dummy segments at both ends
    segments = sizes["deg_segments"]
    deg_w, deg_l = sizes["deg_w"], sizes["deg_l"]
    pitch = deg_w + SEGMENT_SPACE
    pair_right = max(device.activ.right for device in pair_dummies)
    bank_x = snap(max(well.right, pair_right) + BANK_CLEAR + BLOCK_SIDE)
    head = (rppd_span(deg_l) - deg_l) / 2
    bank_y = snap(tap_y + TAP_WIDTH + PLUS_OVER_TAP + BANK_TO_TAP + BLOCK_SIDE + head)
    bank = []
    for index in range(segments + 2):
        dummy = index in (0, segments + 1)
        bank.append(rppd(paint, deg_w, deg_l, bank_x + index * pitch, bank_y, side=SEGMENT_SPACE / 2,
                         name="dummy" if dummy else f"R{index}"))

    # substrate tap between the tail and pair rows
    right = max(tail_dummies[-1].activ.right, bank[-1].body.right + BLOCK_SIDE)
    vss = tap(paint, "p", 0.0, tap_y, right, tap_y + TAP_WIDTH)

    return Placement(tail_y, pair_y, mirror_y, tails, pairs, mirrors, tail_dummies, pair_dummies,
                     mirror_dummies, pair_gaps, mirror_gaps, bank, vdd, vss)


def route(paint, placed, sizes):
    """Signal wiring of the rows and the rppd chain. Returns the port shapes as name: (metal, box)."""
    s2_y, s1_y, d1_y, out_y = tracks(placed.pair_y, sizes["pair_w"], 4)
    s1_x, s2_x, d1_x, out_x = risers(placed.pair_gaps, placed.mirror_gaps)

    # pair row: tracks over the Activ, gate buses above and below
    nets = {1: ("S1", "D1"), 2: ("S2", "OUT")}
    lines = {"S1": s1_y, "S2": s2_y, "D1": d1_y, "OUT": out_y}
    points = {"S1": [s1_x], "S2": [s2_x], "D1": [d1_x], "OUT": [out_x]}
    for side, device in placed.pairs:
        source, drain = nets[side]
        for net, strips in ((source, device.sources), (drain, device.drains)):
            for strip in strips:
                via(paint, strip_centre(strip), lines[net])
                points[net].append(strip_centre(strip))
    pair_tracks = {net: track(paint, lines[net], points[net]) for net in lines}
    inp = bus(paint, [device.gate_pad for side, device in placed.pairs if side == 1])
    inn = bus(paint, [device.gate_pad for side, device in placed.pairs if side == 2])

    # tail row: drains on tracks, sources down to the ring
    t2_y, t1_y = tracks(placed.tail_y, sizes["tail_w"], 2)
    tail_lines = {1: t1_y, 2: t2_y}
    tail_points = {1: [s1_x], 2: [s2_x]}
    for side, device in placed.tails:
        for strip in device.drains:
            via(paint, strip_centre(strip), tail_lines[side])
            tail_points[side].append(strip_centre(strip))
    vbn = bus(paint, [device.gate_pad for _, device in placed.tails])

    # chain ends rise from the tail tracks to the lower heads in Metal3
    chain = placed.chain
    first, last = chain[0].bottom.center(), chain[-1].bottom.center()
    tail_points[1].append(first.x)
    tail_points[2].append(last.x)
    track(paint, t1_y, tail_points[1])
    track(paint, t2_y, tail_points[2])
    for end, y in ((first, t1_y), (last, t2_y)):
        wire(paint, 3, end.x, y, end.x, end.y)
        via(paint, end.x, y, 2, 3)
        via(paint, end.x, end.y, 1, 3)

    # series chain, bridged alternately at the top and the bottom
    for index in range(len(chain) - 1):
        one, two = chain[index], chain[index + 1]
        near, far = (one.top, two.top) if index % 2 == 0 else (one.bottom, two.bottom)
        paint.box("Metal1", near.left, near.bottom, far.right, far.top)

    # mirror row: diode drains down to the gate bus, sources up to the tap
    d1_bus = bus(paint, [device.gate_pad for _, device in placed.mirrors])
    mirror_out = snap(placed.mirror_y + sizes["mirror_w"] / 2)
    out_points = [out_x]
    for side, device in placed.mirrors:
        for strip in device.sources:
            paint.box("Metal1", strip.left, strip.top, strip.right, placed.vdd.top)
        for strip in device.drains:
            if side == 1:
                paint.box("Metal1", strip.left, d1_bus.bottom, strip.right, strip.top)
            else:
                via(paint, strip_centre(strip), mirror_out)
                out_points.append(strip_centre(strip))
    track(paint, mirror_out, out_points)

    # vertical Metal3 between the rows
    for x, low, high, landing in ((s1_x, t1_y, s1_y, 2), (s2_x, t2_y, s2_y, 2),
                                  (d1_x, d1_y, d1_bus.center().y, 1), (out_x, out_y, mirror_out, 2)):
        wire(paint, 3, x, low, x, high)
        via(paint, x, low, 2, 3)
        via(paint, x, high, landing, 3)

    return {"INP": (1, inp), "INN": (1, inn), "OUT": (2, pair_tracks["OUT"]), "VBN": (1, vbn),
            "VDD": (1, placed.vdd), "VSS": (1, placed.vss)}


def tie_dummies(paint, placed):
    """Dummy devices and dummy rppd segments to their rails."""
    vss, vdd = placed.vss, placed.vdd
    for device in placed.pair_dummies:
        for strip in device.sources + device.drains:
            paint.box("Metal1", strip.left, vss.bottom, strip.right, strip.top)
    for device in placed.tail_dummies:
        for strip in device.sources + device.drains:
            paint.box("Metal1", strip.left, device.gate_pad.bottom, strip.right, vss.top)
    for device in placed.mirror_dummies:
        for strip in device.sources + device.drains:
            paint.box("Metal1", strip.left, strip.top, strip.right, vdd.top)
    for segment in (placed.bank[0], placed.bank[-1]):
        paint.box("Metal1", segment.bottom.left, vss.bottom, segment.bottom.right, segment.top.top)


def ring(paint, placed):
    """A guard ring round everything drawn so far, with the tail sources and dummies reaching down to it."""
    inner = paint.cell.dbbox().enlarged(RING_MARGIN, RING_MARGIN)
    strips = [strip for _, device in placed.tails for strip in device.sources]
    strips += [strip for device in placed.tail_dummies for strip in device.sources + device.drains]
    for strip in strips:
        paint.box("Metal1", strip.left, inner.bottom - RING_WIDTH / 2, strip.right, strip.bottom)

    guard_ring(paint, inner)


def build(sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    paint = Painter(layout.create_cell(CELL))

    placed = place(paint, sizes)
    ports = route(paint, placed, sizes)
    tie_dummies(paint, placed)
    ring(paint, placed)
    for name, (level, box) in ports.items():
        port(paint, name, level, box)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the ota_lin layout from design/sizes.toml.")
    parser.add_argument("-o", "--output", required=True, help="GDS file to write")
    parser.add_argument("--sizes", default=str(ROOT / SIZES), help="sizes file (default: design/sizes.toml)")
    args = parser.parse_args(argv)
    layout = build(read_sizes(args.sizes))
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = layout.top_cell().dbbox()
    print(f"{output}: {CELL} {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
