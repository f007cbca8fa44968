import sys
from dataclasses import dataclass, field

import klayout.db as db

from layout.common import (BANK_CLEAR, BANK_TO_TAP, BLOCK_SIDE, CONTACTED, CONTACTED_HEAD, NTAP_CLEAR, RING_MARGIN,
                           RISER_PITCH, ROW_GAP, SEGMENT_SPACE, TAP_CLEAR, TRACK_PITCH, UNIT_GAP, WELL_MARGIN,
                           WELL_OVER_TAP, WELL_POST, LayoutError, bank, bus, centroid, chain, check_size,
                           mirror_wiring, read_cell, row, run, strip_centre, stubs, symmetric, tie, tie_down, tie_up,
                           track, track_room, tracks, unit_length, well)
from layout.primitives import (CONT, CONTACTED_ACTIV, GATE_ENDCAP, HEAD_GAP, HEAD_REACH, INNER_SD, OUTER_SD, PAD,
                               PLUS_OVER_TAP, PSD_OVER_PFET_GATE, RING_WIDTH, TAP_WIDTH, TRACK, VIA_REACH, VIAS,
                               Painter, dbox, dummy_mos, guard_ring, mos, nwell, port, rppd_span, series, snap,
                               snap_up, tap, via, wire)
from skyspiral import kit
from skyspiral.netlist import SUFFIXES
from skyspiral.sizes import number, read_table

CELL = "hyst"

# the device whose size range bounds each part
PARTS = {"unit": "sg13_lv_nmos", "pair": "sg13_lv_nmos", "deg": "rppd", "load": "rppd", "step_pair": "sg13_lv_nmos",
         "amp": "sg13_lv_nmos", "amp_load": "sg13_lv_pmos", "inv": "sg13_lv_nmos", "step": "sg13_lv_nmos",
         "replica_pair": "sg13_lv_nmos", "replica_tail": "sg13_lv_nmos", "replica_mirror": "sg13_lv_pmos",
         "replica_deg": "rppd", "shift": "rppd", "shift_mirror": "sg13_lv_pmos"}


@dataclass(frozen=True)
class Group:
    key: str       # unit count in the sizes table
    tag: str       # of the schematic's names, TB or T3
    gate: str      # on the switches' gates
    node: str      # between each tail unit and its switch


GROUPS = (Group("base_units", "B", "VDD", "NB"),
          Group("trim0_units", "0", "G4TRIM0", "N0"),
          Group("trim1_units", "1", "G4TRIM1", "N1"),
          Group("trim2_units", "2", "G4TRIM2", "N2"),
          Group("trim3_units", "3", "G4TRIM3", "N3"))


@dataclass(frozen=True)
class Sink:
    key: str       # unit count in the sizes table
    prefix: str    # of the schematic's names
    drain: str


# units on one gate sheet that sink into separate drains, the first drain's track nearest the units
OUT_TAIL = Sink("out_tail_units", "TO", "Z")
AMP_TAILS = (OUT_TAIL, Sink("amp_tail_units", "TA", "S5"), Sink("step_tail_units", "TS", "SG3"))
STEPS = (Sink("f2_units", "F2", "NF2"), Sink("f1_units", "F1", "NF1"))

COUNTS = ("pair_units", "amp_units", "half_segments", "load_segments", "replica_pair_units", "replica_tail_units",
          "replica_mirror_units", "replica_deg_segments") + tuple(group.key for group in GROUPS) + \
    tuple(sink.key for sink in AMP_TAILS + STEPS)

UNIT_SPACE = snap_up(HEAD_REACH + kit.rule("Gat.b") + GATE_ENDCAP)  # Activ to Activ with a gate head between
SHEET_GAP = 0.40       # Activ to Activ under one gate sheet
JOG_CLEAR = 0.45       # Activ end of an array to its first Metal2 track


def node_tracks(sizes):
    """Metal2 tracks over the G4 tail gates, one for the node of each group of two or more."""
    return sum(sizes[group.key] > 1 for group in GROUPS)


HALVES = (2 * CONTACTED_ACTIV, "twice the narrowest contacted Activ, because each unit is drawn as two halves")
BUS_CLEAR = snap_up(2 * (PAD + kit.rule("Mn.b") - HEAD_GAP - CONT / 2))
PAIR_BUS = (BUS_CLEAR, "the narrowest pair unit whose via stacks clear the VTH via on its gate bus")
DRAWN_MINIMA = {
    "unit_w": [CONTACTED],
    "pair_w": [CONTACTED, PAIR_BUS],
    "step_pair_w": [CONTACTED],
    "amp_w": [CONTACTED],
    "amp_load_w": [HALVES, (2 * WELL_POST[0], "twice the shortest NWell tap post beside the mirror that meets "
                                               "Act.d, because each unit is drawn as two halves")],
    "inv_w": [CONTACTED],
    "step_w": [CONTACTED],
    "replica_pair_w": [HALVES, (2 * BUS_CLEAR, "twice the narrowest pair unit whose via stacks clear the VTH via on "
                                               "its gate bus, because each unit is drawn as two halves")],
    "replica_tail_w": [CONTACTED],
    "replica_mirror_w": [CONTACTED, WELL_POST],
    "deg_w": [CONTACTED_HEAD],
    "load_w": [CONTACTED_HEAD],
    "replica_deg_w": [CONTACTED_HEAD],
    "shift_w": [CONTACTED_HEAD],
    "shift_mirror_w": [HALVES],
    "unit_l": lambda sizes: [(track_room(node_tracks(sizes)),
                              f"the shortest tail gate under the G4 tail array's {node_tracks(sizes)} Metal2 tracks")],
}

# sizes outside the part pattern, with the device that bounds each
EXTRA = {"switch_l": "sg13_lv_nmos", "f2_steer_w": "sg13_lv_nmos", "f1_steer_w": "sg13_lv_nmos",
         "steer_l": "sg13_lv_nmos"}
EXTRA_MINIMA = {"f2_steer_w": [CONTACTED], "f1_steer_w": [CONTACTED]}


def read_sizes(path):
    sizes = read_cell(path, CELL, PARTS, COUNTS, DRAWN_MINIMA)
    table = read_table(path, CELL)
    for key, model in EXTRA.items():
        sizes[key] = check_size(key, number(table, key, f"{path} [{CELL}] "), model, EXTRA_MINIMA.get(key, []))

    # each row is placed ABBA, which needs an even count a side for a common centroid
    for key in ("pair_units", "amp_units", "replica_tail_units", "replica_mirror_units", "load_segments"):
        if sizes[key] % 2:
            raise LayoutError(f"{key} = {sizes[key]} must be even, so that the row is placed ABBA about a "
                              f"common centroid")
    for key in ("half_segments", "replica_deg_segments"):
        if sizes[key] % 2:
            raise LayoutError(f"{key} = {sizes[key]} must be even, so that both ends of the rppd chain face "
                              f"its devices")
    for name, keys in (("G4 tail", [group.key for group in GROUPS]), ("step", [sink.key for sink in STEPS])):
        odd = [key for key in keys if sizes[key] % 2]
        if len(odd) > 1:
            raise LayoutError(f"{' and '.join(odd)} are odd, and at most one group can take the centre of the "
                              f"symmetric {name} array")
    for sink in AMP_TAILS[1:]:
        if sizes[sink.key] % 2:
            raise LayoutError(f"{sink.key} = {sizes[sink.key]} must be even, because the output sinks take the "
                              f"centre of the amplifier tail array")
    return sizes


# units across one gate sheet, drawn with the channels along x and turned into place

@dataclass
class Sheet:
    units: list                # (group, Stack) from one end to the other
    dummies: list
    heads: list                # Metal1 pads of the gate sheet, the first unit's before the last unit's
    lines: dict = field(default_factory=dict)
    strap: db.DBox = None
    ties: list = field(default_factory=list)

    @property
    def head(self):
        return self.heads[0]

    def sources(self):
        return [unit.strips[-1] for _, unit in self.units]


def sheet(paint, w, lengths, order, labels, gap, ends=("first",)):
    """Units stacked along y, each a series stack on its own Activ, with the first gate of every unit on one poly
    sheet and a dummy at each end.

    The sheet is contacted beside the first unit, the last or both, as ends
    names them. Every further gate has its own head above its Activ.
    """
    extra = ["top"] * (len(lengths) - 1)
    dummies = [series(paint, w, lengths, 0.0, 0.0, ["bottom"] + extra, name="dummy")]
    y = snap(w + UNIT_SPACE)
    units, heads = [], []
    for index, (group, label) in enumerate(zip(order, labels)):
        last = index == len(order) - 1
        head = None
        if index == 0 and "first" in ends:
            head = "bottom"
        elif last and "last" in ends:
            head = "top"
        unit = series(paint, w, lengths, 0.0, y, [head] + extra, name=label)
        if head:
            heads.append(unit.pads[0])
        units.append((group, unit))
        y = snap(y + w + (UNIT_SPACE if last else gap))
    dummies.append(series(paint, w, lengths, 0.0, y, ["top"] * len(lengths), name="dummy"))

    first, final = units[0][1], units[-1][1]
    gate = first.gates[0]
    paint.box("GatPoly", gate, first.activ.bottom, gate + lengths[0], final.activ.top)
    return Sheet(units, dummies, heads, ties=[tie(paint, dummy) for dummy in dummies])


def labelled(order, prefix):
    """Schematic name of every unit of a symmetric order, counted within each group."""
    seen = {}
    labels = []
    for group in order:
        labels.append(f"{prefix(group)}{SUFFIXES[seen.get(group, 0)]}")
        seen[group] = seen.get(group, 0) + 1
    return labels


def drain_tracks(paint, array, nets):
    """Every drain jogged out in Metal1 beyond the array's drain end to a Metal2 track of its net."""
    columns = {net: snap(-JOG_CLEAR - index * TRACK_PITCH) for index, net in enumerate(nets)}
    points = {net: [] for net in nets}
    for sink, unit in array.units:
        strip = unit.strips[0]
        x = columns[sink.drain]
        paint.box("Metal1", x - VIA_REACH, strip.bottom, strip.left, strip.top)
        via(paint, x, strip.center().y)
        points[sink.drain].append(strip.center().y)
    array.lines = {net: wire(paint, 2, x, min(points[net]), x, max(points[net])) for net, x in columns.items()}


def sinks(paint, sizes, kinds, order, w, l, ends=("first",)):
    """An array of one-gate sink units of the given kinds in the given order, with their drain tracks."""
    array = sheet(paint, w, [l], order, labelled(order, lambda sink: sink.prefix), SHEET_GAP, ends)
    drain_tracks(paint, array, [sink.drain for sink in kinds])
    return array


def amp_order(sizes):
    """The output sinks side by side at the centre of the amplifier tail array, where their drain Z stays short,
    and the amplifier's and the step's tails spread symmetrically about them."""
    spread = symmetric({sink: sizes[sink.key] for sink in AMP_TAILS[1:]})
    half = len(spread) // 2
    return spread[:half] + [OUT_TAIL] * sizes[OUT_TAIL.key] + spread[half:]


# PK1 and PK2 of the threshold shift, a diode and its copy into VRP
SHIFT_MIRROR = (Sink(None, "PK1", "PK"), Sink(None, "PK2", "VRP"))


def shift_mirror(paint, sizes):
    """PK1 and PK2 as halves, ABBA across one gate sheet, their drains on tracks of PK and VRP and the sheet's head
    on PK."""
    w, l = snap(sizes["shift_mirror_w"] / 2), sizes["shift_mirror_l"]
    diode, output = SHIFT_MIRROR
    order = [diode, output, output, diode]
    array = sheet(paint, w, [l], order, [side.prefix for side in order], SHEET_GAP)
    for stack in [unit for _, unit in array.units] + array.dummies:
        activ = stack.activ
        paint.box("pSD", activ.left - PSD_OVER_PFET_GATE, activ.bottom - PSD_OVER_PFET_GATE,
                  activ.right + PSD_OVER_PFET_GATE, activ.top + PSD_OVER_PFET_GATE)
    drain_tracks(paint, array, [diode.drain, output.drain])

    # the diode's gate on its drains' track
    line, pad = array.lines[diode.drain], array.head
    x, y = line.center().x, pad.center().y
    paint.box("Metal1", x - VIA_REACH, pad.bottom, pad.left, pad.top)
    via(paint, x, y)
    array.lines[diode.drain] = wire(paint, 2, x, y, x, line.top - VIA_REACH)
    return array


def g4_tail(paint, sizes):
    """The G4 tail units over their series switches, the drains strapped as SC4.

    Node tracks run over the tail gates, and the switches' gates are jogged
    out in Metal1 between the units to tracks beyond the source end.
    """
    w, lengths = sizes["unit_w"], [sizes["unit_l"], sizes["switch_l"]]
    order = symmetric({group: sizes[group.key] for group in GROUPS})
    array = sheet(paint, w, lengths, order, labelled(order, lambda group: f"T{group.tag}"), UNIT_SPACE,
                  ends=("last",))
    first, final = array.units[0][1], array.units[-1][1]
    array.strap = paint.box("Metal1", first.strips[0].left, first.strips[0].bottom, final.strips[0].right,
                            final.strips[0].top)

    # nodes to their tracks over the tail gates
    nodes = [group.node for group in GROUPS if sizes[group.key] > 1]
    columns = dict(zip(nodes, tracks(first.gates[0], lengths[0], len(nodes))))
    points = {net: [] for net in nodes}
    for group, unit in array.units:
        if group.node in columns:
            x, y = columns[group.node], unit.activ.center().y
            wire(paint, 1, x, y, unit.strips[1].center().x, y)
            via(paint, x, y)
            points[group.node].append(y)

    # switch gates to their tracks beyond the sources
    gates = [group.gate for group in GROUPS]
    right = first.activ.right
    columns.update({net: snap(right + JOG_CLEAR + index * TRACK_PITCH) for index, net in enumerate(gates)})
    points.update({net: [] for net in gates})
    for group, unit in array.units:
        pad = unit.pads[1]
        x, y = columns[group.gate], pad.center().y
        wire(paint, 1, pad.center().x, y, x, y, width=pad.height())
        via(paint, x, y)
        points[group.gate].append(y)
    bottom = array.dummies[0].activ.bottom
    for net, x in columns.items():
        low = bottom if net in gates else min(points[net])
        array.lines[net] = wire(paint, 2, x, low, x, max(points[net]))
    return array


# rppd banks

@dataclass
class LoadBank:
    segments: list
    vdd: list      # Metal1 heads of the two VDD ends
    xa: db.DBox
    xb: db.DBox


def load_bank(paint, sizes):
    """The two load chains interleaved ABBA in one rppd bank.

    Each chain runs from its VDD end to its output at the top heads.
    Neighbouring segments of a chain are bridged in Metal1, the others in
    Metal2 over the segments between.
    """
    count = sizes["load_segments"]
    order = ["A", "B", "B", "A"] * (count // 2)
    seen = {"A": 0, "B": 0}
    labels = []
    for side in order:
        seen[side] += 1
        labels.append(f"RL{side}{seen[side]}")
    segments = bank(paint, sizes["load_w"], sizes["load_l"], 2 * count, 0.0, 0.0, names=labels)
    sides = {side: [index + 1 for index, each in enumerate(order) if each == side] for side in "AB"}

    jumps = {"top": [], "bottom": []}
    for members in sides.values():
        for link, (one, two) in enumerate(zip(members, members[1:])):
            end = "bottom" if link % 2 == 0 else "top"
            near, far = (getattr(segments[index], end) for index in sorted((one, two)))
            if abs(one - two) == 1:
                paint.box("Metal1", near.left, near.bottom, far.right, far.top)
                continue
            y = near.center().y
            for head in (near, far):
                via(paint, head.center().x, y)
            jumps[end].append(wire(paint, 2, near.center().x, y, far.center().x, y))
    space = kit.rule("Mn.b")
    for end, wires in jumps.items():
        wires.sort(key=lambda box: box.left)
        for one, two in zip(wires, wires[1:]):
            if two.left - one.right < space - 1e-9:
                raise LayoutError(f"the Metal2 bridges at the {end} of the load bank overlap")

    tops = {side: [segments[index].top for index in members] for side, members in sides.items()}
    return LoadBank(segments, [tops["A"][0], tops["B"][0]], tops["A"][-1], tops["B"][-1])


def deg_bank(paint, sizes):
    """The degeneration chain S4A to S4B with the tail tap SC4 at its centre, all at the bottom heads."""
    half = sizes["half_segments"]
    labels = [f"R4A{index}" for index in range(1, half + 1)] + [f"R4B{index}" for index in range(1, half + 1)]
    segments = bank(paint, sizes["deg_w"], sizes["deg_l"], 2 * half, 0.0, 0.0, names=labels)
    chain(paint, segments[1:-1])
    return segments


# replica of half an ota_lin, drawn as ota_lin is and mirrored into place

@dataclass
class Replica:
    tails: list
    tail_dummies: list
    vdd: db.DBox
    vrp: db.DBox
    vbn: db.DBox
    vth: db.DBox


def replica(paint, sizes):
    """Tail row, substrate tap, pair row of half units and the mirror in its NWell, with the rppd bank beside."""
    tail_w, tail_l = sizes["replica_tail_w"], sizes["replica_tail_l"]
    pair_w, pair_l = snap(sizes["replica_pair_w"] / 2), sizes["replica_pair_l"]
    mirror_w, mirror_l = sizes["replica_mirror_w"], sizes["replica_mirror_l"]

    tap_y = snap(tail_w + TAP_CLEAR)
    pair_y = snap(tap_y + TAP_WIDTH + TAP_CLEAR)
    tails, tail_dummies, _ = row(paint, "n", tail_w, tail_l, 0.0, 0.0, sizes["replica_tail_units"],
                                 {1: "RT1", 2: "RT2"}, {1: "top", 2: "top"}, "top")

    # each pair unit is drawn as two halves in parallel, so that one unit a side still has a common centroid
    def halves(side, count):
        return f"RM{side}{SUFFIXES[count // 2]}"

    pairs, pair_dummies, _ = row(paint, "n", pair_w, pair_l, 0.0, pair_y, 2 * sizes["replica_pair_units"],
                                 {1: "RM1", 2: "RM2"}, {1: "top", 2: "bottom"}, "top", label=halves)
    pair_right = pair_dummies[-1].activ.right
    via_y = snap(pair_y + pair_w / 2)
    out_y = snap(via_y + TRACK_PITCH)
    mirror_y = snap(max(pair_y + pair_w + ROW_GAP, out_y + TRACK_PITCH + HEAD_GAP + CONT / 2))
    units = 2 * sizes["replica_mirror_units"] + 2
    span = units * unit_length(mirror_l) + (units - 1) * UNIT_GAP
    mirrors, mirror_dummies, _ = row(paint, "p", mirror_w, mirror_l, snap((pair_right - span) / 2), mirror_y,
                                     sizes["replica_mirror_units"], {1: "RM3", 2: "RM4"},
                                     {1: "bottom", 2: "bottom"}, "bottom")
    vdd, well_box = well(paint, mirror_dummies, mirror_y, snap(mirror_y + mirror_w + NTAP_CLEAR))

    deg_l = sizes["replica_deg_l"]
    bank_x = snap(max(well_box.right, pair_right) + BANK_CLEAR + BLOCK_SIDE)
    head = (rppd_span(deg_l) - deg_l) / 2
    bank_y = snap(tap_y + TAP_WIDTH + PLUS_OVER_TAP + BANK_TO_TAP + BLOCK_SIDE + head)
    segments = bank(paint, sizes["replica_deg_w"], deg_l, sizes["replica_deg_segments"], bank_x, bank_y,
                    names=[f"RR{index}" for index in range(1, sizes["replica_deg_segments"] + 1)])
    right = max(tail_dummies[-1].activ.right, segments[-1].body.right + BLOCK_SIDE)
    vss = tap(paint, "p", 0.0, tap_y, right, tap_y + TAP_WIDTH)

    # mirror: diode drains on the gate bus, output drains on a track over the row
    mirror_out = snap(mirror_y + mirror_w / 2)
    d1_bus, out_points = mirror_wiring(paint, mirrors, vdd, mirror_out)
    d1_y = d1_bus.center().y
    diodes = [strip_centre(strip) for side, device in mirrors if side == 1 for strip in device.drains]
    for x in diodes:
        via(paint, x, d1_y)

    # pair: a Metal3 stub from every source down to the tail tracks, from every drain up
    s2_y, s1_y = tracks(0.0, tail_w, 2)
    nets = {1: ("S1R", "D1R"), 2: ("S2R", "VTH")}
    strips = []
    for side, device in pairs:
        source, drain = nets[side]
        strips += [(strip, source) for strip in device.sources] + [(strip, drain) for strip in device.drains]
    found = stubs(paint, strips, via_y)
    lines = {"S1R": s1_y, "S2R": s2_y, "D1R": d1_y, "VTH": out_y}
    points = {net: [x for name, x in found if name == net] for net in lines}
    for net, x in found:
        if net != "VTH" or len(points["VTH"]) > 1:
            wire(paint, 3, x, via_y, x, lines[net])
            via(paint, x, lines[net], 2, 3)
    if len(points["VTH"]) > 1:
        track(paint, out_y, points["VTH"])
    track(paint, d1_y, points["D1R"] + diodes)
    vrp = bus(paint, [device.gate_pad for side, device in pairs if side == 1])
    rm2 = bus(paint, [device.gate_pad for side, device in pairs if side == 2])

    # tail drains and the chain ends on the source tracks
    tail_nets = {1: "S1R", 2: "S2R"}
    for side, device in tails:
        for strip in device.drains:
            via(paint, strip_centre(strip), lines[tail_nets[side]])
            points[tail_nets[side]].append(strip_centre(strip))
    resistors = segments[1:-1]
    ends = {"S1R": resistors[0].bottom.center(), "S2R": resistors[-1].bottom.center()}
    for net, end in ends.items():
        points[net].append(end.x)
        wire(paint, 3, end.x, lines[net], end.x, end.y)
        via(paint, end.x, lines[net], 2, 3)
        via(paint, end.x, end.y, 1, 3)
    for net in ("S1R", "S2R"):
        track(paint, lines[net], points[net])
    chain(paint, resistors)

    # VTH: the stub nearest the centre drops to the RM2 gates and rises to the mirror's output
    centre = (pair_dummies[0].activ.left + pair_right) / 2
    vth_x = min(points["VTH"], key=lambda x: abs(x - centre))
    wire(paint, 3, vth_x, rm2.center().y, vth_x, mirror_out)
    via(paint, vth_x, rm2.center().y, 1, 3)
    via(paint, vth_x, mirror_out, 2, 3)
    vth = track(paint, mirror_out, out_points + [vth_x])
    vbn = bus(paint, [device.gate_pad for _, device in tails])

    # dummies to the rails
    tie_down(paint, pair_dummies, vss)
    for device in tail_dummies:
        for strip in device.sources + device.drains:
            paint.box("Metal1", strip.left, device.gate_pad.bottom, strip.right, vss.top)
    tie_up(paint, mirror_dummies, vdd)
    for segment in (segments[0], segments[-1]):
        paint.box("Metal1", segment.bottom.left, vss.bottom, segment.bottom.right, segment.top.top)
    return Replica([device for _, device in tails], tail_dummies, vdd, vrp, vbn, vth)


# rows drawn in place

def narrow_via(paint, x, y):
    """A via stack from Metal1 to Metal3 whose Metal2 landing is one track wide, for strips of a short gate."""
    for level in (1, 2):
        cut, size = VIAS[level]
        paint.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    height = snap_up(kit.rule("Mn.d") / TRACK)
    paint.box("Metal2", x - TRACK / 2, y - height / 2, x + TRACK / 2, y + height / 2)


def reach(paint, pad, y):
    """A gate pad extended in Metal1 to a via onto the Metal2 track at y."""
    x = pad.center().x
    paint.box("Metal1", pad.left, min(pad.bottom, y - VIA_REACH), pad.right, max(pad.top, y + VIA_REACH))
    via(paint, x, y)
    return x


def pmos_stack(paint, w, lengths, x, y, heads):
    stack = series(paint, w, lengths, x, y, heads)
    activ = stack.activ
    paint.box("pSD", activ.left - PSD_OVER_PFET_GATE, activ.bottom - PSD_OVER_PFET_GATE,
              activ.right + PSD_OVER_PFET_GATE, activ.top + PSD_OVER_PFET_GATE)
    return stack


def label_gates(paint, stack, labels):
    for gate, l, label in zip(stack.gates, stack.lengths, labels):
        paint.text("TEXT", label, gate + l / 2, stack.activ.center().y)


# the mirror row, ABBA, with AO's two halves beside it
LOAD_ROW = ("dummy", "AL1", "AL2", "AL2", "AL1", "dummy", "AO", "AO", "dummy")


@dataclass
class Columns:
    amp: float             # left end of the amplifier row
    g3: float
    loads: float           # left end of the mirror row
    z: float               # Z between AO's halves
    inv: float
    risers: float          # VDD down the right-hand side, H and HB beside it


def columns(sizes, x):
    """Where the amplifier, G3, the mirror row, the inverters and the supply and logic risers are placed, from the
    amplifier row's left end.

    G3 follows the amplifier row and Z's column follows G3, so that XB ends
    at G3 and keeps clear of Z.
    """
    amp_pitch = unit_length(sizes["amp_l"]) + UNIT_GAP
    load_pitch = unit_length(sizes["amp_load_l"]) + UNIT_GAP
    g3_length = 2 * OUTER_SD + 2 * sizes["step_pair_l"] + INNER_SD
    g3 = snap(x + (2 * sizes["amp_units"] + 2) * amp_pitch)
    z = snap(g3 + g3_length + RISER_PITCH)
    loads = snap(z - 7 * load_pitch + UNIT_GAP / 2)

    # the inverters' PMOS shares the mirror row's pSD, or stands clear of it
    beside = loads + len(LOAD_ROW) * load_pitch
    inv = max(beside, z + 2 * RISER_PITCH, g3 + g3_length + UNIT_GAP)
    if inv > beside + 1e-9:
        inv = max(inv, beside - UNIT_GAP + 2 * PSD_OVER_PFET_GATE + kit.rule("pSD.b"))
    inv = snap(inv)
    inv_right = inv + 2 * OUTER_SD + 2 * sizes["inv_l"] + INNER_SD
    risers = snap(inv_right + NTAP_CLEAR + TAP_WIDTH + WELL_OVER_TAP + JOG_CLEAR + VIA_REACH)
    return Columns(x, g3, loads, z, inv, risers)


@dataclass
class Logic:
    amp: list              # dummy, the pair's units in row order, dummy
    sides: list            # side of each unit, 1 for A1 and 2 for A2
    g3: object
    inv_n: object
    inv_p: object
    loads: list            # (name, Mos) of the mirror row
    ntap: db.DBox
    well: db.DBox
    columns: Columns
    y_p: float


def logic(paint, sizes, at_x, y_n, lines):
    """Amplifier pair, G3 and the inverters' NMOS in one row at y_n, the amplifier's mirror with the output stage
    and the inverters' PMOS in one NWell above the given tracks."""
    where = columns(sizes, at_x)
    amp_w, amp_l = sizes["amp_w"], sizes["amp_l"]
    pitch = unit_length(amp_l) + UNIT_GAP

    # amplifier pair ABBA, every other unit flipped so that neighbours share YD, S5 or Y across each gap
    order = centroid(sizes["amp_units"], {1: "A1", 2: "A2"})
    amp = [dummy_mos(paint, "n", amp_w, amp_l, at_x, y_n, gate="top")]
    for index, (_, name) in enumerate(order):
        amp.append(mos(paint, "n", amp_w, amp_l, at_x + (index + 1) * pitch, y_n, flip=index % 2 == 0, name=name))
    amp.append(dummy_mos(paint, "n", amp_w, amp_l, at_x + (len(order) + 1) * pitch, y_n, gate="top"))

    g3 = series(paint, sizes["step_pair_w"], [sizes["step_pair_l"]] * 2, where.g3, y_n, ["top", "top"])
    label_gates(paint, g3, ["G3B", "G3A"])

    # half units, the right half of each group flipped so that AO's halves share their Z strip
    load_w, load_l = snap(sizes["amp_load_w"] / 2), sizes["amp_load_l"]
    load_pitch = unit_length(load_l) + UNIT_GAP
    y_p = snap(lines["Y"] + TRACK_PITCH + HEAD_GAP + CONT / 2)
    loads = []
    for index, name in enumerate(LOAD_ROW):
        x = where.loads + index * load_pitch
        if name == "dummy":
            device = dummy_mos(paint, "p", load_w, load_l, x, y_p, gate="bottom")
        else:
            flip = index in (3, 4, 7)
            device = mos(paint, "p", load_w, load_l, x, y_p, gate="bottom", flip=flip, name=name)
        loads.append((name, device))

    inv = [sizes["inv_l"]] * 2
    inv_n = series(paint, sizes["inv_w"], inv, where.inv, y_n, ["top", "top"])
    inv_p = pmos_stack(paint, sizes["inv_w"], inv, where.inv, y_p, ["bottom", "bottom"])
    label_gates(paint, inv_n, ["I1N", "I2N"])
    label_gates(paint, inv_p, ["I1P", "I2P"])

    ntap, box = well(paint, [loads[0][1], inv_p], y_p, snap(y_p + load_w + NTAP_CLEAR))
    return Logic(amp, [side for side, _ in order], g3, inv_n, inv_p, loads, ntap, box, where, y_p)


@dataclass
class Steering:
    stacks: list           # F1 then F2, strips (F, NF, VDD), gates (H, HB)
    h: float
    hb: float
    vdd: float


def steering(paint, sizes, x, y):
    """SO1 and SD1 on one Activ sharing NF1, SO2 and SD2 on another sharing NF2."""
    lengths = [sizes["steer_l"]] * 2
    stacks = []
    for width, tag in ((sizes["f1_steer_w"], "1"), (sizes["f2_steer_w"], "2")):
        stack = series(paint, width, lengths, x, y, ["top", "bottom"])
        label_gates(paint, stack, [f"SO{tag}", f"SD{tag}"])
        stacks.append(stack)
        x = snap(stack.activ.right + UNIT_GAP)
    top = max(stack.activ.top for stack in stacks)
    h = snap(top + HEAD_GAP + CONT / 2 + TRACK_PITCH)
    return Steering(stacks, h, snap(y - HEAD_GAP - CONT / 2 - TRACK_PITCH), snap(h + TRACK_PITCH))


# placement

LOGIC_GAP = UNIT_GAP   # G4 pair row to the amplifier row, which go on as one row
ARRAY_GAP = 0.60       # G4 tail array to the amplifier tail array
RAIL_CLEAR = 0.50      # Activ ends of the arrays to the substrate rail between them
BLOCK_GAP = 1.00       # between blocks stacked in y
DEG_GAP = 1.50         # degeneration bank to the G4 pair row, room for the chain ends' three risers
VIA_SPREAD = 2.00      # vias along the replica's well tap to the VDD rail
NMOS_CLEAR = 1.00      # NWell to the Activ of an NMOS outside it


def insert(paint, cell, trans):
    paint.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def at(cell, rotation, left, bottom):
    """A transformation of cell by rotation that puts its bounding box's lower left corner at (left, bottom)."""
    box = db.DTrans(rotation) * cell.dbbox()
    return db.DTrans(rotation, db.DVector(snap(left - box.left), snap(bottom - box.bottom)))


def subcell(paint, name, draw):
    cell = paint.layout.create_cell(f"{CELL}_{name}")
    return cell, draw(Painter(cell))


@dataclass
class Placement:
    steps: Sheet
    steps_trans: db.DTrans
    steer: Steering
    rail: float
    tail: Sheet
    tail_trans: db.DTrans
    amp_tail: Sheet
    amp_trans: db.DTrans
    vss: db.DBox
    pairs: list
    pair_dummies: list
    pair_y: float
    lines: dict
    deg: list
    deg_trans: db.DTrans
    logic: Logic
    load: LoadBank
    load_trans: db.DTrans
    replica: Replica
    replica_trans: db.DTrans
    shift: Sheet
    shift_trans: db.DTrans
    tk: object
    rk: list
    vrp_x: float           # VRP's riser between RK and the shift mirror
    vrp_y: float           # VRP's track between the load bank and the replica


def place(paint, sizes):
    """The blocks from the bottom up: steps, the tail arrays, G4 and the amplifier, the threshold shift, the loads,
    the replica."""
    steps_cell, steps = subcell(paint, "steps", lambda p: sinks(p, sizes, STEPS, symmetric(
        {sink: sizes[sink.key] for sink in STEPS}), sizes["step_w"], sizes["step_l"]))
    tail_cell, tail = subcell(paint, "tail", lambda p: g4_tail(p, sizes))
    amp_cell, amp_tail = subcell(paint, "amp_tail", lambda p: sinks(p, sizes, AMP_TAILS, amp_order(sizes),
                                                                    sizes["unit_w"], sizes["unit_l"],
                                                                    ends=("first", "last")))
    deg_cell, deg = subcell(paint, "deg", lambda p: deg_bank(p, sizes))
    load_cell, load = subcell(paint, "load", lambda p: load_bank(p, sizes))
    replica_cell, rep = subcell(paint, "replica", lambda p: replica(p, sizes))
    shift_cell, shift = subcell(paint, "shift", lambda p: shift_mirror(p, sizes))

    # across: the load bank's right end sets the G4 pair's, which the amplifier and its risers follow
    pair_w, pair_l = sizes["pair_w"], sizes["pair_l"]
    units = 2 * sizes["pair_units"] + 2
    pair_span = units * unit_length(pair_l) + (units - 1) * UNIT_GAP
    load_box = db.DTrans(db.DTrans.R270) * load_cell.dbbox()
    deg_box = db.DTrans(db.DTrans.R90) * deg_cell.dbbox()
    where = columns(sizes, 0.0)
    well_left = where.loads - NTAP_CLEAR - TAP_WIDTH - WELL_OVER_TAP
    # the load bank ends short of the mirror's well and, with a long amplifier row, over its first dummy, which keeps
    # the XA and XB drops off the pair
    pair_to_load = LOGIC_GAP + min(well_left - BANK_CLEAR, unit_length(sizes["amp_l"]))
    pair_right = snap(max(load_box.width() - pair_to_load, deg_box.width() + DEG_GAP + pair_span))
    pair_x = snap(pair_right - pair_span)
    where = columns(sizes, snap(pair_right + LOGIC_GAP))
    right_edge = where.risers + 2 * RISER_PITCH + VIA_REACH

    # steps turned with their drains down, the steering switches beside them
    steps_trans = insert(paint, steps_cell, at(steps_cell, db.DTrans.R90, 0.0, 0.0))
    steps_box = steps_trans * steps_cell.dbbox()
    steps_top = max((steps_trans * unit.activ).top for _, unit in steps.units)
    nf_top = max((steps_trans * line).top for line in steps.lines.values())
    steer_y = snap(nf_top + 2 * TRACK_PITCH + HEAD_GAP + CONT)
    steer = steering(paint, sizes, snap(steps_box.right + 2 * UNIT_GAP), steer_y)
    rail = snap(steps_top + RAIL_CLEAR)

    # the amplifier tails under the amplifier, their output sinks as near Z as the right-hand side allows, and
    # the G4 tail array beside them, its drain strap under the degeneration bank's centre tap
    turned = db.DTrans(db.DTrans.R270)
    amp_width = (turned * amp_cell.dbbox()).width()
    amp_left = snap(min(where.z - amp_width / 2, right_edge - amp_width))
    tail_box = turned * tail_cell.dbbox()
    strap_left = (turned * tail.strap).left - tail_box.left
    deg_left = snap(pair_x - DEG_GAP - deg_box.width())
    end = db.DTrans(db.DTrans.R90) * deg[1].bottom
    centre_tap = snap(deg_left + end.center().x - deg_box.left) + 2 * RISER_PITCH
    tail_left = snap(min(amp_left - ARRAY_GAP - tail_box.width(), centre_tap - VIA_REACH - strap_left))
    bottom = snap(rail + TAP_WIDTH + RAIL_CLEAR)
    tail_trans = insert(paint, tail_cell, at(tail_cell, db.DTrans.R270, tail_left, bottom))
    tail_box = tail_trans * tail_cell.dbbox()
    drain_end = tail_box.top

    # the amplifier tails' gates clear above the switches' gates, so that layout/check.py keeps the switches out of
    # the rows of both arrays' units
    unit = tail.units[0][1]
    switches = tail_trans * dbox(unit.gates[1], unit.activ.bottom, unit.gates[1] + sizes["switch_l"], unit.activ.top)
    first = amp_tail.units[0][1]
    gate = turned * dbox(first.gates[0], first.activ.bottom, first.gates[0] + sizes["unit_l"], first.activ.top)
    amp_bottom = snap(switches.top + kit.rule("Gat.b") - (gate.bottom - (turned * amp_cell.dbbox()).bottom))
    amp_trans = insert(paint, amp_cell, at(amp_cell, db.DTrans.R270, amp_left, amp_bottom))
    amp_top = (amp_trans * amp_cell.dbbox()).top

    # substrate tap, then the G4 pair row and the amplifier, their lowest Metal2 clear of the tails' tracks
    lowest = min(pair_w / 2 - 2 * TRACK_PITCH - TRACK / 2,
                 min(sizes[key] for key in ("amp_w", "step_pair_w", "inv_w")) / 2 - PAD / 2)
    pair_y = snap(max(drain_end + RAIL_CLEAR, amp_top + kit.rule("M1.b")) + TAP_WIDTH + TAP_CLEAR)
    pair_y = snap(max(pair_y, amp_top + kit.rule("Mn.b") - lowest))
    tap_y = snap(pair_y - TAP_CLEAR - TAP_WIDTH)
    pairs, pair_dummies, _ = row(paint, "n", pair_w, pair_l, pair_x, pair_y, sizes["pair_units"],
                                 {1: "G4A", 2: "G4B"}, {1: "bottom", 2: "top"}, "top")

    # tracks over the rows, XA and XB a track apart; Z shares XA's level beside the inverters
    vth_y = snap(pair_y + pair_w + HEAD_GAP + CONT / 2)
    lines = {net: snap(vth_y + level * TRACK_PITCH) for net, level in (("XA", 1), ("XB", 3), ("HB", 4), ("H", 5),
                                                                         ("VDD", 6), ("Y", 7))}
    lines["Z"] = lines["XA"]
    lines["VTH"] = vth_y

    deg_trans = insert(paint, deg_cell, at(deg_cell, db.DTrans.R90, deg_left,
                                           snap(tap_y + TAP_WIDTH + PLUS_OVER_TAP + BANK_TO_TAP)))
    block = logic(paint, sizes, where.amp, pair_y, lines)

    # threshold shift over the mirror's well, PK1 and PK2 in a well joined to the mirror's and TK over them, both
    # ending at the far head of the amplifier tails' gate sheet, which brings TK its VBH
    vbh_x = snap((amp_trans * amp_tail.heads[-1]).center().x)
    activs = dbox(0.0, shift.dummies[0].activ.bottom, shift.dummies[0].activ.right, shift.dummies[-1].activ.top)
    span = turned * activs
    tap_top = block.well.top - WELL_OVER_TAP
    shift_trans = insert(paint, shift_cell, db.DTrans(db.DTrans.R270, db.DVector(
        snap(vbh_x - RISER_PITCH - WELL_MARGIN - span.right), snap(tap_top + NTAP_CLEAR - span.bottom))))
    shift_well = nwell(paint, (shift_trans * activs).enlarged(WELL_MARGIN, WELL_MARGIN))
    tk_x = snap(vbh_x - RISER_PITCH - unit_length(sizes["unit_l"]))
    tk = mos(paint, "n", sizes["unit_w"], sizes["unit_l"], tk_x, snap(shift_well.top + NMOS_CLEAR), flip=True,
             name="TK")

    # RK beside the load bank
    pitch = sizes["shift_w"] + SEGMENT_SPACE
    head = (rppd_span(sizes["shift_l"]) - sizes["shift_l"]) / 2
    rk_x = snap(pair_right + pair_to_load + BANK_CLEAR + BLOCK_SIDE)
    rk_right = rk_x + 2 * pitch + sizes["shift_w"] + BLOCK_SIDE
    if rk_right + BANK_CLEAR > min(shift_well.left, tk_x) + 1e-9:
        raise LayoutError("RK, PK1, PK2 and TK do not fit between the load bank and the VBH riser over the "
                          "mirror's well")
    rk = bank(paint, sizes["shift_w"], sizes["shift_l"], 1, rk_x,
              snap(block.well.top + BANK_CLEAR + BLOCK_SIDE + head), names=["RK"])
    vrp_x = snap(shift_well.left - BANK_CLEAR / 2)

    # the load bank over G4, its outputs at the right end
    deg_top = (deg_trans * deg_cell.dbbox()).top
    load_bottom = snap(max(deg_top, lines["XB"]) + BLOCK_GAP)
    load_trans = insert(paint, load_cell, at(load_cell, db.DTrans.R270, snap(pair_right + pair_to_load -
                                                                              load_box.width()), load_bottom))
    load_top = (load_trans * load_cell.dbbox()).top

    # the replica mirrored, its NWell facing the loads
    replica_bottom = snap(max(load_top, paint.cell.dbbox().top) + BLOCK_GAP)
    replica_trans = insert(paint, replica_cell, at(replica_cell, db.DTrans.M0, 0.0, replica_bottom))

    vrp_y = snap((load_top + replica_bottom) / 2)

    vss = tap(paint, "p", 0.0, tap_y, snap(where.risers - JOG_CLEAR - VIA_REACH), tap_y + TAP_WIDTH)
    return Placement(steps, steps_trans, steer, rail, tail, tail_trans, amp_tail, amp_trans, vss, pairs,
                     pair_dummies, pair_y, lines, deg, deg_trans, block, load, load_trans, rep, replica_trans,
                     shift, shift_trans, tk, rk, vrp_x, vrp_y)


# wiring

def line_to(paint, line, x):
    """A horizontal Metal2 track extended to reach a via at x."""
    return paint.box("Metal2", min(line.left, x - VIA_REACH), line.bottom, max(line.right, x + VIA_REACH), line.top)


def drop(paint, x, y1, y2, low=2, high=2):
    """A Metal3 wire at x from a via onto Metal(low) at y1 to one onto Metal(high) at y2."""
    wire(paint, 3, x, y1, x, y2)
    via(paint, x, y1, low, 3)
    via(paint, x, y2, high, 3)


def stub(paint, x, y1, y2):
    """A Metal3 wire at x from a via stack already at y1 to a via onto the Metal2 track at y2."""
    wire(paint, 3, x, y1, x, y2)
    via(paint, x, y2, 2, 3)


def route_pair(paint, placed, sizes, points):
    """G4 pair: Metal3 stubs to S4A and S4B below the row and to XA and XB above, and the chain ends.

    Returns the gate buses of IN and VTH.
    """
    lines = placed.lines
    via_y = snap(placed.pair_y + sizes["pair_w"] / 2)
    lines["S4B"] = snap(via_y - TRACK_PITCH)
    lines["S4A"] = snap(via_y - 2 * TRACK_PITCH)
    nets = {1: ("S4A", "XA"), 2: ("S4B", "XB")}
    strips = []
    for side, device in placed.pairs:
        source, drain = nets[side]
        strips += [(strip, source) for strip in device.sources] + [(strip, drain) for strip in device.drains]
    for net, x in stubs(paint, strips, via_y):
        stub(paint, x, via_y, lines[net])
        points[net].append(x)

    # chain ends: S4A lands on its head, S4B on a tab beside it, SC4 drops to the tail drains
    trans = placed.deg_trans
    resistors = placed.deg[1:-1]
    half = sizes["half_segments"]
    s4a, s4b = trans * resistors[0].bottom, trans * resistors[-1].bottom
    head_x = snap(s4a.center().x)
    tab_x = snap(head_x + RISER_PITCH)
    sc_x = snap(tab_x + RISER_PITCH)
    drop(paint, head_x, lines["S4A"], s4a.center().y, high=1)
    paint.box("Metal1", s4b.left, s4b.bottom, tab_x + VIA_REACH, s4b.top)
    drop(paint, tab_x, lines["S4B"], s4b.center().y, high=1)
    points["S4A"].append(head_x)
    points["S4B"].append(tab_x)
    for net in ("S4A", "S4B"):
        track(paint, lines[net], points[net])

    one, two = trans * resistors[half - 1].bottom, trans * resistors[half].bottom
    centre = snap((one.center().y + two.center().y) / 2)
    paint.box("Metal1", one.left, centre - TRACK / 2, sc_x + VIA_REACH, centre + TRACK / 2)
    strap = placed.tail_trans * placed.tail.strap
    if not strap.left + VIA_REACH <= sc_x <= strap.right - VIA_REACH:
        raise LayoutError("the degeneration bank's centre tap lies beyond the G4 tail array's drains")
    drop(paint, sc_x, strap.center().y, centre, low=1, high=1)

    inn = bus(paint, [device.gate_pad for side, device in placed.pairs if side == 1])
    vth = bus(paint, [device.gate_pad for side, device in placed.pairs if side == 2])
    return inn, vth


def route_amplifier(paint, placed, sizes, points):
    """The amplifier pair, G3, the inverters and the mirror row, and their tails below."""
    lines = placed.lines
    block = placed.logic
    tails = {net: placed.amp_trans * line for net, line in placed.amp_tail.lines.items()}

    # amplifier pair: YD at the ends and Y at the centre up to the mirror row, S5 down to its tails, gates to XA
    # and XB
    units = list(zip(block.sides, block.amp[1:-1]))
    amp_via = snap(placed.pair_y + sizes["amp_w"] / 2)
    drains = {1: "YD", 2: "Y"}
    strips = []
    for side, device in units:
        strips += [(strip, "S5") for strip in device.sources] + [(strip, drains[side]) for strip in device.drains]
    amp = stubs(paint, strips, amp_via)
    for side, device in units:
        net = "XA" if side == 1 else "XB"
        points[net].append(reach(paint, device.gate_pad, lines[net]))

    # G3: XB up, SG3 down to its tails, VDD up, gates to HB and H
    g3 = placed.logic.g3
    g3_via = snap(placed.pair_y + sizes["step_pair_w"] / 2)
    xb, sg3, vdd = (strip_centre(strip) for strip in g3.strips)
    for x in (xb, sg3, vdd):
        narrow_via(paint, x, g3_via)
    stub(paint, xb, g3_via, lines["XB"])
    stub(paint, vdd, g3_via, lines["VDD"])
    points["XB"].append(xb)
    points["VDD"].append(vdd)
    points["HB"].append(reach(paint, g3.pads[0], lines["HB"]))
    points["H"].append(reach(paint, g3.pads[1], lines["H"]))

    # inverters: drains joined in Metal3 across the rows, gates in Metal1
    inv_n, inv_p = block.inv_n, block.inv_p
    n_via = snap(placed.pair_y + sizes["inv_w"] / 2)
    p_via = snap(block.y_p + sizes["inv_w"] / 2)
    for index, net in ((0, "HB"), (2, "H")):
        x = strip_centre(inv_n.strips[index])
        drop(paint, x, n_via, p_via, low=1, high=1)
        via(paint, x, lines[net], 2, 3)
        points[net].append(x)
    for low, high in zip(inv_n.pads, inv_p.pads):
        paint.box("Metal1", low.left, low.bottom, low.right, high.top)
    z_gate = snap(inv_n.pads[0].center().x)
    via(paint, z_gate, lines["Z"])
    hb_gate = snap(inv_n.pads[1].center().x)
    via(paint, hb_gate, lines["HB"])
    points["HB"].append(hb_gate)
    paint.box("Metal1", inv_n.strips[1].left, placed.vss.bottom, inv_n.strips[1].right, inv_n.strips[1].top)
    paint.box("Metal1", inv_p.strips[1].left, inv_p.strips[1].bottom, inv_p.strips[1].right, block.ntap.top)

    # mirror row: sources up, diodes down to the YD bus, AO's gates down to Y, AL2's drains down to Y in Metal3
    loads = [(name, device) for name, device in block.loads if name != "dummy"]
    tie_up(paint, [device for name, device in block.loads if name == "dummy"], block.ntap)
    for name, device in loads:
        for strip in device.sources:
            paint.box("Metal1", strip.left, strip.top, strip.right, block.ntap.top)
        if name == "AL1":
            for strip in device.drains:
                paint.box("Metal1", strip.left, device.gate_pad.bottom, strip.right, strip.top)
    yd_bus = bus(paint, [device.gate_pad for name, device in loads if name != "AO"])
    y_points = [reach(paint, device.gate_pad, lines["Y"]) for name, device in loads if name == "AO"]
    load_via = snap(block.y_p + sizes["amp_load_w"] / 4)
    drains = [(strip, "Z" if name == "AO" else "Y") for name, device in loads if name != "AL1"
              for strip in device.drains]
    found = stubs(paint, drains, load_via)
    for net, x in found:
        if net == "Y":
            stub(paint, x, load_via, lines["Y"])
            y_points.append(x)
    # YD rises a riser pitch in from each end of the row, away from the XA and XB drops beyond it
    yd_y = yd_bus.center().y
    ends = {amp[0][1]: RISER_PITCH, amp[-1][1]: -RISER_PITCH}
    for net, x in amp:
        if net == "Y":
            stub(paint, x, amp_via, lines["Y"])
            y_points.append(x)
        elif net == "YD":
            riser = snap(x + ends.get(x, 0.0))
            landing = snap(min(max(riser, yd_bus.left + VIA_REACH), yd_bus.right - VIA_REACH))
            wire(paint, 3, x, amp_via, riser, amp_via)
            wire(paint, 3, riser, amp_via, riser, yd_y)
            wire(paint, 3, riser, yd_y, landing, yd_y)
            via(paint, landing, yd_y, 1, 3)
    track(paint, lines["Y"], y_points)

    # Z: one Metal3 column from the output sinks' track through the inverters' track to AO's drains
    z = next(x for net, x in found if net == "Z")
    wire(paint, 3, z, tails["Z"].center().y, z, load_via)
    via(paint, z, tails["Z"].center().y, 2, 3)
    via(paint, z, lines["Z"], 2, 3)
    track(paint, lines["Z"], [z, z_gate])
    line_to(paint, tails["Z"], z)

    # S5 and SG3 down to their tails
    downs = [(net, x, amp_via) for net, x in amp if net == "S5"] + [("SG3", sg3, g3_via)]
    for net, x, y in downs:
        wire(paint, 3, x, tails[net].center().y, x, y)
        via(paint, x, tails[net].center().y, 2, 3)
        line_to(paint, tails[net], x)


def route_loads(paint, placed, points):
    """XA and XB from the load bank's outputs down to their tracks, which are then drawn."""
    lines = placed.lines
    trans = placed.load_trans
    xa, xb = trans * placed.load.xa, trans * placed.load.xb

    # XA drops from its own head and XB a riser pitch beside it, which keeps both clear of the amplifier's YD
    xa_x = snap(xa.center().x)
    for net, head, x in (("XA", xa, xa_x), ("XB", xb, snap(xa_x + RISER_PITCH))):
        paint.box("Metal1", head.left, head.bottom, x + VIA_REACH, head.top)
        drop(paint, x, lines[net], head.center().y, high=1)
        points[net].append(x)
        track(paint, lines[net], points[net])


def route_supply(paint, placed, points):
    """VDD along the replica's well tap and down the right-hand side with H and HB to the steering switches."""
    lines = placed.lines
    block = placed.logic
    vdd_x = block.columns.risers
    h_x, hb_x = snap(vdd_x + RISER_PITCH), snap(vdd_x + 2 * RISER_PITCH)

    # the rail over the replica's well tap, and the load bank's VDD ends up to it
    ntap = placed.replica_trans * placed.replica.vdd
    rail_y = snap(ntap.center().y)
    ends = [placed.load_trans * head for head in placed.load.vdd]
    top = max(ends, key=lambda box: box.top)
    low = min(ends, key=lambda box: box.bottom)
    end_x = snap(max(head.right for head in ends) + JOG_CLEAR)
    paint.box("Metal1", low.left, low.bottom, top.right, top.top)
    paint.box("Metal1", top.left, top.bottom, end_x + VIA_REACH, top.top)
    drop(paint, end_x, top.center().y, rail_y, low=1)
    count = max(1, int(ntap.width() // VIA_SPREAD))
    for index in range(count):
        via(paint, snap(ntap.left + ntap.width() * (index + 0.5) / count), rail_y)
    track(paint, rail_y, [snap(ntap.left + VIA_REACH), vdd_x, end_x])

    # steering switches: NF1 and NF2 down to the steps' tracks, gates and VDD up and down to their own tracks
    steer = placed.steer
    for stack, net in zip(steer.stacks, ("NF1", "NF2")):
        x = strip_centre(stack.strips[1])
        line = placed.steps_trans * placed.steps.lines[net]
        drop(paint, x, line.center().y, stack.activ.center().y, high=1)
        line_to(paint, line, x)
    for y, x, shapes in ((steer.h, h_x, [stack.pads[0] for stack in steer.stacks]),
                         (steer.hb, hb_x, [stack.pads[1] for stack in steer.stacks]),
                         (steer.vdd, vdd_x, [stack.strips[2] for stack in steer.stacks])):
        track(paint, y, [reach(paint, shape, y) for shape in shapes] + [x])

    # the risers
    track(paint, lines["H"], points["H"] + [h_x])
    track(paint, lines["HB"], points["HB"] + [hb_x])
    track(paint, lines["VDD"], points["VDD"] + [vdd_x])
    drop(paint, h_x, steer.h, lines["H"])
    drop(paint, hb_x, steer.hb, lines["HB"])
    drop(paint, vdd_x, steer.vdd, rail_y)
    tail_vdd = placed.tail_trans * placed.tail.lines["VDD"]
    line_to(paint, tail_vdd, vdd_x)
    for y in (lines["VDD"], tail_vdd.center().y):
        via(paint, vdd_x, y, 2, 3)
    paint.box("Metal1", block.ntap.right, block.ntap.bottom, vdd_x + VIA_REACH, block.ntap.top)
    via(paint, vdd_x, block.ntap.center().y, 1, 3)


def route_shift(paint, placed):
    """VBH up to TK, PK from the shift mirror to TK's drain, VRP from the mirror and RK to the replica's input, and
    the sources and dummies to the mirror row's well tap."""
    block, trans = placed.logic, placed.shift_trans
    shift, tk, rk = placed.shift, placed.tk, placed.rk
    lines = {net: trans * line for net, line in shift.lines.items()}

    # VBH from the far head of the amplifier tails' gate sheet
    head = placed.amp_trans * placed.amp_tail.heads[-1]
    x, pad = snap(head.center().x), tk.gate_pad
    paint.box("Metal1", pad.left, pad.bottom, x + VIA_REACH, pad.top)
    drop(paint, x, head.center().y, pad.center().y, low=1, high=1)

    # PK down to TK's drain
    drain = tk.drains[0]
    x = strip_centre(drain)
    line_to(paint, lines["PK"], x)
    drop(paint, x, lines["PK"].center().y, drain.center().y, high=1)

    # VRP from the mirror's track and RK's upper head to a track under the replica, which runs to the RM1 gates
    resistor = rk[1]
    y = placed.vrp_y
    line_to(paint, lines["VRP"], placed.vrp_x)
    drop(paint, placed.vrp_x, lines["VRP"].center().y, y)
    end = resistor.top
    drop(paint, snap(end.center().x), end.center().y, y, low=1)
    gates = placed.replica_trans * placed.replica.vrp
    vth_x = snap(next(device for side, device in placed.pairs if side == 2).gate_pad.center().x)
    landing = snap(gates.right - VIA_REACH)
    riser = snap(max(landing, vth_x) + RISER_PITCH)
    drop(paint, riser, y, gates.center().y)
    wire(paint, 2, landing, gates.center().y, riser, gates.center().y)
    via(paint, landing, gates.center().y)
    wire(paint, 2, riser, y, placed.vrp_x, y)

    # sources and dummies of the shift mirror, and RK's dummy segments, down to the well tap
    ntap = block.ntap
    for strip in shift.sources() + shift.ties:
        box = trans * strip
        paint.box("Metal1", box.left, ntap.bottom, box.right, box.top)
    for segment in (rk[0], rk[-1]):
        paint.box("Metal1", segment.bottom.left, ntap.bottom, segment.bottom.right, segment.top.top)
    return resistor.bottom


def route(paint, placed, sizes):
    """Signal and supply wiring. Returns the port shapes as name: (metal, box)."""
    points = {net: [] for net in ("S4A", "S4B", "XA", "XB", "HB", "H", "VDD")}
    inn, vth = route_pair(paint, placed, sizes, points)
    route_amplifier(paint, placed, sizes, points)
    route_loads(paint, placed, points)
    route_supply(paint, placed, points)
    vr = route_shift(paint, placed)

    # VTH from the replica's mirror down to the first G4B gate
    rep, trans = placed.replica, placed.replica_trans
    vth_x = snap(next(device for side, device in placed.pairs if side == 2).gate_pad.center().x)
    line = trans * rep.vth
    line_to(paint, line, vth_x)
    drop(paint, vth_x, vth.center().y, line.center().y, low=1)

    # VBH between the two tail arrays' gate heads
    heads = [placed.tail_trans * placed.tail.head, placed.amp_trans * placed.amp_tail.head]
    y = snap(max(head.bottom for head in heads) + VIA_REACH)
    for head in heads:
        via(paint, head.center().x, y, 1, 3)
    wire(paint, 3, heads[0].center().x, y, heads[1].center().x, y)

    ports = {"IN": (1, inn), "VR": (1, vr), "VBN": (1, trans * rep.vbn), "VBH": (1, heads[0]),
             "VBS": (1, placed.steps_trans * placed.steps.head)}
    for stack, name in zip(placed.steer.stacks, ("F1", "F2")):
        ports[name] = (1, stack.strips[0])
    for group in GROUPS[1:]:
        line = placed.tail_trans * placed.tail.lines[group.gate]
        ports[group.gate] = (2, dbox(line.left, line.bottom, line.left + line.height(), line.top))
    ports["VDD"] = (1, placed.logic.ntap)
    ports["VSS"] = (1, placed.vss)
    return ports


def enclose(paint, placed):
    """Substrate rails across the cell, the sources and dummies that reach them, and the guard ring."""
    inner = paint.cell.dbbox().enlarged(RING_MARGIN, RING_MARGIN)
    centre_left, centre_right = inner.left - RING_WIDTH / 2, inner.right + RING_WIDTH / 2

    # the rail between the steps and the tail arrays
    rail = tap(paint, "p", inner.left, placed.rail, inner.right, snap(placed.rail + TAP_WIDTH))
    steps = placed.steps_trans
    for strip in placed.steps.sources() + placed.steps.ties:
        box = steps * strip
        paint.box("Metal1", box.left, box.top, box.right, rail.top)
    for array, trans in ((placed.tail, placed.tail_trans), (placed.amp_tail, placed.amp_trans)):
        for strip in array.sources() + array.ties:
            box = trans * strip
            paint.box("Metal1", box.left, rail.bottom, box.right, box.bottom)

    # the tap under G4 and the amplifier
    vss = placed.vss
    tie_down(paint, placed.pair_dummies, vss)
    tie_down(paint, [placed.logic.amp[0], placed.logic.amp[-1]], vss)
    for box in (rail, vss):
        paint.box("Metal1", centre_left, box.bottom, centre_right, box.top)

    # dummy segments of the banks to the left side of the ring
    for segments, trans in ((placed.deg, placed.deg_trans), (placed.load.segments, placed.load_trans)):
        for segment in (segments[0], segments[-1]):
            ends = [trans * segment.bottom, trans * segment.top]
            left = min(ends, key=lambda box: box.left)
            right = max(ends, key=lambda box: box.right)
            paint.box("Metal1", centre_left, left.bottom, right.right, left.top)

    # TK's source across to the right side of the ring
    source = placed.tk.sources[0]
    paint.box("Metal1", source.left, source.bottom, centre_right, source.top)

    # the replica's tails up to the top of the ring
    rep, trans = placed.replica, placed.replica_trans
    strips = [strip for device in rep.tails for strip in device.sources]
    strips += [strip for device in rep.tail_dummies for strip in device.sources + device.drains]
    for strip in strips:
        box = trans * strip
        paint.box("Metal1", box.left, box.bottom, box.right, inner.top + RING_WIDTH / 2)
    return guard_ring(paint, inner)


def build(sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    paint = Painter(layout.create_cell(CELL))

    placed = place(paint, sizes)
    ports = route(paint, placed, sizes)
    enclose(paint, placed)
    for name, (level, box) in ports.items():
        port(paint, name, level, box)
    paint.cell.flatten(-1, True)
    return layout


def main(argv=None):
    return run(CELL, read_sizes, build, argv)


if __name__ == "__main__":
    sys.exit(main())
