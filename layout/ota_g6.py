import sys
from dataclasses import dataclass, field

import klayout.db as db

from layout.common import (BANK_TO_TAP, CONTACTED, CONTACTED_HEAD, NTAP_CLEAR, RISER_PITCH, ROW_GAP, TAP_CLEAR,
                           TRACK_PITCH, UNIT_GAP, WELL_POST, LayoutError, bank, bus, chain, enclose, mirror_wiring,
                           read_cell, row, run, strip_centre, stubs, symmetric, tie, tie_down, tie_up, track,
                           track_room, tracks, turn, unit_length, well)
from layout.primitives import (CONT, GATE_ENDCAP, HEAD_GAP, HEAD_REACH, INNER_SD, PAD, PLUS_OVER_TAP, TAP_WIDTH,
                               VIA_REACH, Painter, dbox, port, series, snap, snap_up, tap, via, wire)
from skyspiral import kit

CELL = "ota_g6"

# the device whose size range bounds each part
PARTS = {"pair": "sg13_lv_nmos", "tail": "sg13_lv_nmos", "switch": "sg13_lv_nmos", "mirror": "sg13_lv_pmos",
         "deg": "rppd"}


@dataclass(frozen=True)
class Group:
    key: str       # unit count in the sizes table
    tag: str       # of the schematic's names, TB and SWB or T0 and SW0
    gate: str      # on the switches' gates
    node: str      # between each tail unit and its switch


GROUPS = (Group("base_units", "B", "VDD", "NB"),
          Group("trim0_units", "0", "G6TRIM0", "N0"),
          Group("trim1_units", "1", "G6TRIM1", "N1"),
          Group("trim2_units", "2", "G6TRIM2", "N2"),
          Group("trim3_units", "3", "G6TRIM3", "N3"))
COUNTS = ("pair_units", "mirror_units", "half_segments") + tuple(group.key for group in GROUPS)

UNIT_SPACE = snap_up(HEAD_REACH + kit.rule("Gat.b") + GATE_ENDCAP)  # tail Activ to Activ, a switch head between
DRAIN_TO_TAP = 0.50    # tail drain end of the array to the substrate tap
BANK_GAP = 0.70        # tail array to the bank's implants, room for a chain end's landing
EDGE_CLEAR = 0.80      # rows to the VDD riser at the left edge


def tail_tracks(sizes):
    """Metal2 tracks over the tail gates: each group's switch gate, and the node of each group of two or more."""
    return len(GROUPS) + sum(sizes[group.key] > 1 for group in GROUPS)


DRAWN_MINIMA = {
    "pair_w": [CONTACTED],
    "pair_l": [(snap_up(PAD + kit.rule("Mn.b") - INNER_SD), "the shortest pair gate between the via stacks on its "
                                                          "source and drain")],
    "tail_w": [CONTACTED],
    "switch_w": [CONTACTED],
    "mirror_w": [CONTACTED, WELL_POST],
    "deg_w": [CONTACTED_HEAD],
    "tail_l": lambda sizes: [(track_room(tail_tracks(sizes)),
                              f"the shortest tail gate under the tail array's {tail_tracks(sizes)} Metal2 tracks")],
}


def read_sizes(path):
    sizes = read_cell(path, CELL, PARTS, COUNTS, DRAWN_MINIMA)
    # each row is placed ABBA, which needs an even count a side for a common centroid
    for key in ("pair_units", "mirror_units"):
        if sizes[key] % 2:
            raise LayoutError(f"{key} = {sizes[key]} must be even, so that the row is placed ABBA about a "
                              f"common centroid")
    if sizes["half_segments"] % 2:
        raise LayoutError(f"half_segments = {sizes['half_segments']} must be even, so that both ends of the rppd "
                          f"chain and its centre tap face the tail array")
    odd = [group.key for group in GROUPS if sizes[group.key] % 2]
    if len(odd) > 1:
        raise LayoutError(f"{' and '.join(odd)} are odd, and at most one group can take the centre of a "
                          f"symmetric tail array")
    if abs(sizes["switch_w"] - sizes["tail_w"]) > 1e-9:
        raise LayoutError(f"switch_w = {sizes['switch_w']:g} um must equal tail_w = {sizes['tail_w']:g} um, "
                          f"because each switch sits on its tail unit's Activ")
    return sizes


def sequence(sizes):
    """Group of every tail unit from one end of the array to the other, mirror symmetric about its centre."""
    return symmetric({group: sizes[group.key] for group in GROUPS})


# tail array, drawn with the channels along x and turned into place

@dataclass
class TailArray:
    units: list
    dummies: list
    vbn: db.DBox
    strap: db.DBox
    lines: dict
    ties: list = field(default_factory=list)


def tail_array(paint, sizes, order):
    """Tail units stacked along y, each with its switch in series on its own Activ, a dummy at each end.

    The drain (SC) is at the left end of every Activ, the switch source (VSS)
    at the right. The tail gates form one poly sheet on VBN, contacted below
    the first unit. Each switch has its own head above its Activ.
    """
    w = sizes["tail_w"]
    lengths = [sizes["tail_l"], sizes["switch_l"]]
    pitch = snap(w + UNIT_SPACE)
    last = len(order) + 1

    dummies = [series(paint, w, lengths, 0.0, 0.0, ["bottom", "top"], name="dummy")]
    units = []
    seen = {group: 0 for group in GROUPS}
    for index, group in enumerate(order, start=1):
        name = f"T{group.tag}{chr(ord('A') + seen[group])}"
        seen[group] += 1
        heads = ["bottom" if index == 1 else None, "top"]
        units.append((group, series(paint, w, lengths, 0.0, index * pitch, heads, name=name)))
    dummies.append(series(paint, w, lengths, 0.0, last * pitch, ["top", "top"], name="dummy"))

    # VBN sheet over every tail gate
    first, final = units[0][1], units[-1][1]
    gate = first.gates[0]
    paint.box("GatPoly", gate, first.activ.bottom, gate + lengths[0], final.activ.top)

    # SC strap along the drains
    strap = paint.box("Metal1", first.strips[0].left, first.strips[0].bottom, final.strips[0].right,
                      final.strips[0].top)

    # switch gates and nodes to their tracks
    nets = [group.node for group in GROUPS if sizes[group.key] > 1] + [group.gate for group in GROUPS]
    columns = dict(zip(nets, tracks(gate, lengths[0], len(nets))))
    points = {net: [] for net in nets}
    for group, unit in units:
        pad = unit.pads[1]
        x, y = columns[group.gate], pad.center().y
        wire(paint, 1, x, y, pad.center().x, y, width=pad.height())
        via(paint, x, y)
        points[group.gate].append(y)
        if group.node in columns:
            node = unit.strips[1]
            x, y = columns[group.node], unit.activ.center().y
            wire(paint, 1, x, y, node.center().x, y)
            via(paint, x, y)
            points[group.node].append(y)

    # gate tracks run on to the array's outer end, where the ports are
    gates = {group.gate for group in GROUPS}
    lines = {}
    for net, x in columns.items():
        low = dummies[0].activ.bottom if net in gates else min(points[net])
        lines[net] = wire(paint, 2, x, low, x, max(points[net]))

    array = TailArray(units, dummies, first.pads[0], strap, lines)
    for dummy in dummies:
        array.ties.append(tie(paint, dummy))
    return array


# placement

@dataclass
class Placement:
    tail: TailArray
    tail_trans: db.DTrans
    bank: list
    bank_trans: db.DTrans
    pairs: list
    pair_dummies: list
    mirrors: list
    mirror_dummies: list
    pair_y: float
    mirror_y: float
    vdd: db.DBox
    vss: db.DBox

    @property
    def chain(self):
        return self.bank[1:-1]


def place(paint, sizes):
    """Tail array and bank side by side at the bottom, substrate tap, pair row, mirror row in its NWell."""
    layout = paint.layout

    # tail array, its drain end at y = 0
    tail_cell = layout.create_cell(f"{CELL}_tail")
    tail = tail_array(Painter(tail_cell), sizes, sequence(sizes))
    tail_trans = turn(tail_cell, 0.0, 0.0)
    paint.cell.insert(db.DCellInstArray(tail_cell.cell_index(), tail_trans))
    tail_right = (tail_trans * tail_cell.dbbox()).right

    # bank beside it, the chain ends and the centre tap at its left end
    tap_y = snap(DRAIN_TO_TAP)
    bank_cell = layout.create_cell(f"{CELL}_bank")
    bank_paint = Painter(bank_cell)
    segments = bank(bank_paint, sizes["deg_w"], sizes["deg_l"], 2 * sizes["half_segments"], 0.0, 0.0)
    chain(bank_paint, segments[1:-1])
    bank_trans = turn(bank_cell, tail_right + BANK_GAP, tap_y - PLUS_OVER_TAP - BANK_TO_TAP)
    paint.cell.insert(db.DCellInstArray(bank_cell.cell_index(), bank_trans))
    bank_right = (bank_trans * bank_cell.dbbox()).right

    # pair row above the substrate tap, mirror row centred over it
    pair_w, pair_l = sizes["pair_w"], sizes["pair_l"]
    mirror_w, mirror_l = sizes["mirror_w"], sizes["mirror_l"]
    pair_y = snap(tap_y + TAP_WIDTH + TAP_CLEAR)
    pairs, pair_dummies, _ = row(paint, "n", pair_w, pair_l, 0.0, pair_y, sizes["pair_units"],
                                 {1: "M1", 2: "M2"}, {1: "top", 2: "bottom"}, "top")
    pair_right = pair_dummies[-1].activ.right
    bus_drop = HEAD_GAP + CONT / 2
    mirror_y = snap(max(pair_y + pair_w + ROW_GAP, out_line(pair_y, pair_w) + TRACK_PITCH + bus_drop))
    units = sizes["mirror_units"] + 2
    span = units * unit_length(mirror_l) + (units - 1) * UNIT_GAP
    mirrors, mirror_dummies, _ = row(paint, "p", mirror_w, mirror_l, snap((pair_right - span) / 2), mirror_y,
                                     sizes["mirror_units"], {1: "M3", 2: "M4"}, {1: "bottom", 2: "bottom"},
                                     "bottom")
    vdd, _ = well(paint, mirror_dummies, mirror_y, snap(mirror_y + mirror_w + NTAP_CLEAR))

    vss = tap(paint, "p", 0.0, tap_y, max(pair_right, bank_right), tap_y + TAP_WIDTH)
    return Placement(tail, tail_trans, segments, bank_trans, pairs, pair_dummies, mirrors, mirror_dummies,
                     pair_y, mirror_y, vdd, vss)


def via_line(pair_y, pair_w):
    """Height of the vias on the pair's sources and drains."""
    return snap(pair_y + pair_w / 2)


def out_line(pair_y, pair_w):
    return snap(via_line(pair_y, pair_w) + TRACK_PITCH)


# wiring

def pair_stubs(paint, pairs, y):
    """Net and x of a via stack up to Metal3 on every source and drain of the pair row."""
    nets = {1: ("S1", "D1"), 2: ("S2", "OUT")}
    strips = []
    for side, device in pairs:
        source, drain = nets[side]
        strips += [(strip, source) for strip in device.sources] + [(strip, drain) for strip in device.drains]
    return stubs(paint, strips, y)


def route(paint, placed, sizes):
    """Signal wiring. Returns the port shapes as name: (metal, box)."""
    pair_w = sizes["pair_w"]
    via_y = via_line(placed.pair_y, pair_w)
    out_y = out_line(placed.pair_y, pair_w)
    s2_y, s1_y = snap(via_y - TRACK_PITCH), snap(via_y - 2 * TRACK_PITCH)

    # mirror row: diode drains down to the gate bus, output drains on a track over the row
    mirror_out = snap(placed.mirror_y + sizes["mirror_w"] / 2)
    d1_bus, out_points = mirror_wiring(paint, placed.mirrors, placed.vdd, mirror_out)
    d1_y = d1_bus.center().y
    diodes = [strip_centre(strip) for side, device in placed.mirrors if side == 1 for strip in device.drains]
    for x in diodes:
        via(paint, x, d1_y)

    # pair row: Metal3 from every source and drain to its net's track, sources below, drains above
    stubs = pair_stubs(paint, placed.pairs, via_y)
    lines = {"S1": s1_y, "S2": s2_y, "D1": d1_y, "OUT": out_y}
    points = {net: [x for name, x in stubs if name == net] for net in lines}
    for net, x in stubs:
        if net != "OUT" or len(points["OUT"]) > 1:
            wire(paint, 3, x, via_y, x, lines[net])
            via(paint, x, lines[net], 2, 3)
    if len(points["OUT"]) > 1:
        track(paint, out_y, points["OUT"])
    inp = bus(paint, [device.gate_pad for side, device in placed.pairs if side == 1])
    inn = bus(paint, [device.gate_pad for side, device in placed.pairs if side == 2])
    track(paint, d1_y, points["D1"] + diodes)

    # OUT rises to the mirror's output track from the stub nearest the row's centre
    centre = (placed.pair_dummies[0].activ.left + placed.pair_dummies[-1].activ.right) / 2
    out_x = min(points["OUT"], key=lambda x: abs(x - centre))
    wire(paint, 3, out_x, via_y, out_x, mirror_out)
    via(paint, out_x, mirror_out, 2, 3)
    out = track(paint, mirror_out, out_points + [out_x])

    # chain ends: one lands on its head, the other on a Metal1 tab beside it
    top_end = placed.bank_trans * placed.chain[0].bottom
    bottom_end = placed.bank_trans * placed.chain[-1].bottom
    head_x = top_end.center().x
    tab_x = snap(head_x - RISER_PITCH)

    # S2 passes the S1 track on its way down, clear of S1's stubs
    def clear(x):
        return all(abs(x - other) >= RISER_PITCH - 1e-9 for other in points["S1"])

    if clear(head_x):
        ends = {"S2": (head_x, top_end), "S1": (tab_x, bottom_end)}
    elif clear(tab_x):
        ends = {"S2": (tab_x, bottom_end), "S1": (head_x, top_end)}
    else:
        raise LayoutError("the S1 stubs of the pair row leave S2 no way down to the rppd chain")
    for net, (x, end) in ends.items():
        if end is bottom_end:
            paint.box("Metal1", x - VIA_REACH, end.bottom, end.left, end.top)
        y = end.center().y
        wire(paint, 3, x, lines[net], x, y)
        via(paint, x, lines[net], 2, 3)
        via(paint, x, y, 1, 3)
        track(paint, lines[net], points[net] + [x])

    # centre tap to the tail drains in Metal2, round the chain end's landing
    half = sizes["half_segments"]
    tap_one = placed.bank_trans * placed.chain[half - 1].bottom
    tap_two = placed.bank_trans * placed.chain[half].bottom
    centre_y = snap((tap_one.center().y + tap_two.center().y) / 2)
    strap = placed.tail_trans * placed.tail.strap
    strap_x = (placed.tail_trans * placed.tail.units[-1][1].activ).center().x
    sc_x = snap(tab_x - RISER_PITCH)
    sc_y = strap.center().y
    via(paint, strap_x, sc_y)
    wire(paint, 2, strap_x, sc_y, sc_x, sc_y)
    wire(paint, 2, sc_x, sc_y, sc_x, centre_y)
    wire(paint, 2, sc_x, centre_y, head_x, centre_y)
    via(paint, head_x, centre_y)

    # base switches' gates rise to VDD at the left edge
    tail_lines = {net: placed.tail_trans * box for net, box in placed.tail.lines.items()}
    base = tail_lines["VDD"]
    vdd = placed.vdd
    x = snap(min(base.left, placed.pair_dummies[0].activ.left) - EDGE_CLEAR)
    paint.box("Metal2", x - VIA_REACH, base.bottom, base.left, base.top)
    paint.box("Metal1", x - VIA_REACH, vdd.bottom, vdd.left, vdd.top)
    wire(paint, 3, x, base.center().y, x, vdd.center().y)
    via(paint, x, base.center().y, 2, 3)
    via(paint, x, vdd.center().y, 1, 3)

    ports = {"INP": (1, inp), "INN": (1, inn), "OUT": (2, out), "VBN": (1, placed.tail_trans * placed.tail.vbn)}
    for group in GROUPS[1:]:
        line = tail_lines[group.gate]
        ports[group.gate] = (2, dbox(line.left, line.bottom, line.left + line.height(), line.top))
    ports["VDD"] = (1, vdd)
    ports["VSS"] = (1, placed.vss)
    return ports


def tie_dummies(paint, placed):
    """Dummy devices and dummy rppd segments to their rails. Returns the Metal1 that reaches down to the ring."""
    vss = placed.vss
    tie_down(paint, placed.pair_dummies, vss)
    tie_up(paint, placed.mirror_dummies, placed.vdd)
    ties = [placed.tail_trans * band for band in placed.tail.ties]
    for band in ties:
        paint.box("Metal1", band.left, band.top, band.right, vss.top)

    top, bottom = (placed.bank_trans * dbox(segment.bottom.left, segment.bottom.bottom, segment.top.right,
                                           segment.top.top) for segment in (placed.bank[0], placed.bank[-1]))
    paint.rect("Metal1", top)
    paint.box("Metal1", top.left, top.top, top.right, vss.top)
    return ties + [paint.rect("Metal1", bottom)]


def build(sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    paint = Painter(layout.create_cell(CELL))

    placed = place(paint, sizes)
    ports = route(paint, placed, sizes)
    down = tie_dummies(paint, placed)
    sources = [placed.tail_trans * unit.strips[-1] for _, unit in placed.tail.units]
    enclose(paint, sources + down)
    for name, (level, box) in ports.items():
        port(paint, name, level, box)
    paint.cell.flatten(-1, True)
    return layout


def main(argv=None):
    return run(CELL, read_sizes, build, argv)


if __name__ == "__main__":
    sys.exit(main())
