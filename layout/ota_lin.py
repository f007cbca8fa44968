import sys
from dataclasses import dataclass

import klayout.db as db

from layout.common import (BANK_CLEAR, BANK_TO_TAP, BLOCK_SIDE, CONTACTED, CONTACTED_HEAD, NTAP_CLEAR, RING_MARGIN,
                           RISER_PITCH, ROW_GAP, TAP_CLEAR, WELL_POST, LayoutError, bank, bus, chain, mirror_wiring,
                           read_cell, row, run, strip_centre, tie_down, tie_up, track, track_room, tracks, well)
from layout.primitives import (PLUS_OVER_TAP, RING_WIDTH, TAP_WIDTH, Painter, guard_ring, port, rppd_span, snap, tap,
                               via, wire)

CELL = "ota_lin"

# the device whose size range bounds each part
PARTS = {"pair": "sg13_lv_nmos", "tail": "sg13_lv_nmos", "mirror": "sg13_lv_pmos", "deg": "rppd"}
COUNTS = ("pair_units", "tail_units", "mirror_units", "deg_segments")

# widths below which the drawing breaks or fails a kit rule
DRAWN_MINIMA = {
    "pair_w": [CONTACTED, (track_room(4), "the narrowest Activ under the pair's four Metal2 tracks")],
    "tail_w": [CONTACTED, (track_room(2), "the narrowest Activ under the tail's two Metal2 tracks")],
    "mirror_w": [CONTACTED, WELL_POST],
    "deg_w": [CONTACTED_HEAD],
}


def read_sizes(path):
    sizes = read_cell(path, CELL, PARTS, COUNTS, DRAWN_MINIMA)
    # each row is placed ABBA, which needs an even count a side for a common centroid
    for key in ("pair_units", "tail_units", "mirror_units"):
        if sizes[key] % 2:
            raise LayoutError(f"{key} = {sizes[key]} must be even, so that the row is placed ABBA about a "
                              f"common centroid")
    if sizes["deg_segments"] % 2:
        raise LayoutError("deg_segments must be even, so that both ends of the rppd chain face the tail row")
    return sizes


def risers(pair_gaps, mirror_gaps):
    """x of the Metal3 risers of S1, S2, D1 and OUT, each in a gap between two units.

    D1 lands on the mirror's gate bus, so it takes a gap between the mirror's
    own units.
    """
    def free(candidates, taken):
        for x in candidates:
            if all(abs(x - other) >= RISER_PITCH for other in taken):
                return x
        raise LayoutError("the mirror row has no free gap for a vertical wire")

    s1, s2 = pair_gaps[0], pair_gaps[2]
    d1 = free(mirror_gaps[1:-1], [s1, s2])
    out = free(reversed(mirror_gaps[1:]), [s1, s2, d1])
    return s1, s2, d1, out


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

    vdd, nwell = well(paint, mirror_dummies, mirror_y, ntap_y)

    # rppd bank, dummy segments at both ends
    deg_l = sizes["deg_l"]
    pair_right = max(device.activ.right for device in pair_dummies)
    bank_x = snap(max(nwell.right, pair_right) + BANK_CLEAR + BLOCK_SIDE)
    head = (rppd_span(deg_l) - deg_l) / 2
    bank_y = snap(tap_y + TAP_WIDTH + PLUS_OVER_TAP + BANK_TO_TAP + BLOCK_SIDE + head)
    segments = bank(paint, sizes["deg_w"], deg_l, sizes["deg_segments"], bank_x, bank_y)

    # substrate tap between the tail and pair rows
    right = max(tail_dummies[-1].activ.right, segments[-1].body.right + BLOCK_SIDE)
    vss = tap(paint, "p", 0.0, tap_y, right, tap_y + TAP_WIDTH)

    return Placement(tail_y, pair_y, mirror_y, tails, pairs, mirrors, tail_dummies, pair_dummies,
                     mirror_dummies, pair_gaps, mirror_gaps, segments, vdd, vss)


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
    first, last = placed.chain[0].bottom.center(), placed.chain[-1].bottom.center()
    tail_points[1].append(first.x)
    tail_points[2].append(last.x)
    track(paint, t1_y, tail_points[1])
    track(paint, t2_y, tail_points[2])
    for end, y in ((first, t1_y), (last, t2_y)):
        wire(paint, 3, end.x, y, end.x, end.y)
        via(paint, end.x, y, 2, 3)
        via(paint, end.x, end.y, 1, 3)

    chain(paint, placed.chain)

    # mirror row: diode drains down to the gate bus, sources up to the tap
    mirror_out = snap(placed.mirror_y + sizes["mirror_w"] / 2)
    d1_bus, out_points = mirror_wiring(paint, placed.mirrors, placed.vdd, mirror_out)
    track(paint, mirror_out, [out_x] + out_points)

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
    tie_down(paint, placed.pair_dummies, vss)
    for device in placed.tail_dummies:
        for strip in device.sources + device.drains:
            paint.box("Metal1", strip.left, device.gate_pad.bottom, strip.right, vss.top)
    tie_up(paint, placed.mirror_dummies, vdd)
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
    return run(CELL, read_sizes, build, argv)


if __name__ == "__main__":
    sys.exit(main())
