"""Sizes, rows, wells, banks, rings and the command line shared by the cell layouts."""

import argparse
from pathlib import Path

import klayout.db as db

from layout.primitives import (CONTACTED_ACTIV, CONTACTED_POLY, OUTER_SD, RING_WIDTH, SAL_OVER_POLY, TAP_WIDTH, dbox,
                               dummy_mos, guard_ring, mos, nwell, rppd, snap, snap_up, tap, via, wire)
from skyspiral import kit
from skyspiral.sizes import SIZES, SizesError, count, number, read_table

ROOT = Path(__file__).resolve().parents[1]

UNIT_GAP = 0.40        # Activ to Activ within a row
ROW_GAP = 1.40         # between the facing Activ edges of two rows with gate heads between them
TAP_CLEAR = 0.75       # Activ edge to a tap across a gate head
NTAP_CLEAR = 0.50      # PMOS Activ to an NWell tap with no gate head between them
WELL_MARGIN = 0.50     # NWell beyond the PMOS Activ, below the row
WELL_OVER_TAP = 0.30   # NWell beyond its tap
BANK_TO_TAP = 0.35     # substrate tap pSD to the bank's EXTBlock
BANK_CLEAR = 1.00      # NWell and transistor rows to a resistor bank
BLOCK_SIDE = 0.30      # pSD and EXTBlock beyond the rppd poly
SEGMENT_SPACE = 2 * SAL_OVER_POLY  # poly to poly in the bank, so that the SalBlocks abut
RING_MARGIN = 0.60     # drawn contents to the inner edge of the guard ring
RISER_PITCH = 0.60     # Metal3 risers side by side
TRACK_PITCH = 0.60     # Metal2 tracks side by side
TRACK_INSET = 0.45     # Activ edge to the outer Metal2 tracks, for the Metal1 endcap at the via
EPSILON = 1e-9


# drawn minima of widths, with the reason that an exit message gives
CONTACTED = (CONTACTED_ACTIV, "the narrowest contacted Activ")
CONTACTED_HEAD = (CONTACTED_POLY, "the narrowest rppd head that holds a contact")
WELL_POST = (snap_up(kit.rule("Act.d") / TAP_WIDTH), "the shortest NWell tap post beside the mirror that meets Act.d")


class LayoutError(ValueError):
    """Sizes that the drawing cannot hold."""


def track_room(lines):
    """Narrowest Activ that holds the given number of Metal2 tracks."""
    return 0.0 if lines == 1 else (lines - 1) * TRACK_PITCH + 2 * TRACK_INSET


def check_size(key, value, model, minima=()):
    """A width or length, checked against the kit's range for model and against the drawn minima."""
    size = key[-1]
    low, high = kit.device_range(model)[size]
    lows = [(low, f"the kit's smallest {size.upper()} of {model}")] + list(minima)
    below = [(bound, reason) for bound, reason in lows if value < bound - EPSILON]
    if below:
        bound, reason = max(below)
        raise SizesError(f"{key} = {value:g} um is below {bound:g} um, {reason}")
    if value > high + EPSILON:
        raise SizesError(f"{key} = {value:g} um is above {high:g} um, the kit's largest {size.upper()} of {model}")
    return value


def read_cell(path, cell, parts, counts, minima):
    """Width, length and counts of a cell's parts from its table of the sizes file.

    parts maps a part ("pair") to the device that bounds its sizes, minima a key
    to its drawn minima, or to a function of the counts that gives them.
    """
    where = f"{path} [{cell}] "
    table = read_table(path, cell)
    sizes = {key: count(table, key, where) for key in counts}
    for part, model in parts.items():
        for size in ("w", "l"):
            key = f"{part}_{size}"
            bounds = minima.get(key, [])
            if callable(bounds):
                bounds = bounds(sizes)
            sizes[key] = check_size(key, number(table, key, where), model, bounds)
    return sizes


def run(cell, read, build, argv=None):
    """The command line of a cell's layout script: sizes in, GDS out, a one-line message on bad sizes."""
    parser = argparse.ArgumentParser(description=f"Draw the {cell} layout from design/sizes.toml.")
    parser.add_argument("-o", "--output", required=True, help="GDS file to write")
    parser.add_argument("--sizes", default=str(ROOT / SIZES), help="sizes file (default: design/sizes.toml)")
    args = parser.parse_args(argv)
    try:
        layout = build(read(args.sizes))
    except (SizesError, kit.KitError, LayoutError) as error:
        raise SystemExit(f"{cell} layout: {error}") from None
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = layout.top_cell().dbbox()
    print(f"{output}: {cell} {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
    return 0


# matched rows

def centroid(units, prefixes, label=None):
    """Device names in row order, ABBA for two units a side.

    label gives the name of a side's unit from its count, by default its
    prefix and a letter.
    """
    label = label or (lambda side, count: f"{prefixes[side]}{chr(ord('A') + count)}")
    order, seen = [], {1: 0, 2: 0}
    for index in range(units):
        for side in ((1, 2) if index % 2 == 0 else (2, 1)):
            order.append((side, label(side, seen[side])))
            seen[side] += 1
    return order


def symmetric(counts):
    """Groups in a mirror-symmetric order from a count of units for each.

    Every group then has its centroid at the centre, which the one group of
    odd count takes. Within each half the units of every group are spread as
    evenly as their counts allow.
    """
    halves = {group: number // 2 for group, number in counts.items()}
    total = sum(halves.values())
    slots = sorted(((index + 0.5) * total / number, order, group)
                   for order, (group, number) in enumerate(halves.items()) for index in range(number))
    half = [group for _, _, group in slots]
    middle = [group for group, number in counts.items() if number % 2]
    return half + middle + half[::-1]


def unit_length(l):
    return 2 * OUTER_SD + l


def row(paint, kind, w, l, x, y, units, prefixes, gates, dummy_gate, label=None):
    """A matched row with a dummy at each end, as (side, device) pairs and the dummies.

    Units in the right half are flipped, so that the row is mirror symmetric.
    """
    pitch = unit_length(l) + UNIT_GAP
    order = centroid(units, prefixes, label)
    dummies, devices = [], []
    dummies.append(dummy_mos(paint, kind, w, l, x, y, gate=dummy_gate))
    for index, (side, name) in enumerate(order):
        flip = index >= len(order) / 2
        devices.append((side, mos(paint, kind, w, l, x + (index + 1) * pitch, y, gate=gates[side], flip=flip,
                                  name=name)))
    dummies.append(dummy_mos(paint, kind, w, l, x + (len(order) + 1) * pitch, y, gate=dummy_gate))
    gaps = [snap(x + (index + 1) * pitch - UNIT_GAP / 2) for index in range(len(order) + 1)]
    return devices, dummies, gaps


def stubs(paint, strips, y):
    """Net and x of a via stack up to Metal3 at y on each (strip, net), in the order of the strips.

    Neighbouring strips of one net across a unit gap are joined in Metal1 and
    share one stack.
    """
    strips = sorted(strips, key=lambda entry: entry[0].left)
    found, index = [], 0
    while index < len(strips):
        strip, net = strips[index]
        if index + 1 < len(strips) and strips[index + 1][1] == net:
            other = strips[index + 1][0]
            paint.box("Metal1", strip.left, strip.bottom, other.right, strip.top)
            x = snap((strip_centre(strip) + strip_centre(other)) / 2)
            index += 2
        else:
            x = strip_centre(strip)
            index += 1
        via(paint, x, y, 1, 3)
        found.append((net, x))
    return found


def tracks(y, w, lines):
    """Centre lines of the given number of Metal2 tracks spread over an Activ of height w."""
    if lines == 1:
        return [snap(y + w / 2)]
    inset = max(TRACK_INSET, min(w / (lines + 1), (w - (lines - 1) * TRACK_PITCH) / 2))
    span = w - 2 * inset
    if span < (lines - 1) * TRACK_PITCH - EPSILON:
        raise LayoutError(f"an Activ {w} um high holds no {lines} Metal2 tracks")
    return [snap(y + inset + span * index / (lines - 1)) for index in range(lines)]


def track(paint, y, points):
    """A Metal2 track at y through the x of every via on it."""
    return wire(paint, 2, min(points), y, max(points), y)


def strip_centre(strip):
    return strip.center().x


def bus(paint, pads):
    """A Metal1 gate bus along a row of gate pads."""
    left = min(pad.left for pad in pads)
    right = max(pad.right for pad in pads)
    return paint.box("Metal1", left, pads[0].bottom, right, pads[0].top)


# PMOS mirror in its NWell

def well(paint, dummies, mirror_y, ntap_y):
    """NWell round a PMOS row, with a tap above the row and one beside each end.

    Returns the Metal1 of the tap above the row and the NWell.
    """
    mirror_left = min(device.activ.left for device in dummies)
    mirror_right = max(device.activ.right for device in dummies)
    well_left = mirror_left - NTAP_CLEAR - TAP_WIDTH
    well_right = mirror_right + NTAP_CLEAR + TAP_WIDTH
    vdd = tap(paint, "n", well_left, ntap_y, well_right, ntap_y + TAP_WIDTH)
    for x in (well_left, well_right - TAP_WIDTH):
        post = tap(paint, "n", x, mirror_y, x + TAP_WIDTH, ntap_y - NTAP_CLEAR)
        paint.box("Metal1", post.left, post.top, post.right, vdd.top)
    box = nwell(paint, dbox(well_left - WELL_OVER_TAP, mirror_y - WELL_MARGIN,
                            well_right + WELL_OVER_TAP, ntap_y + TAP_WIDTH + WELL_OVER_TAP))
    return vdd, box


def mirror_wiring(paint, mirrors, vdd, out_y):
    """Diode drains down to the gate bus, sources up to the tap, output drains onto vias at out_y.

    Returns the gate bus and the x of the output vias.
    """
    gate_bus = bus(paint, [device.gate_pad for _, device in mirrors])
    points = []
    for side, device in mirrors:
        for strip in device.sources:
            paint.box("Metal1", strip.left, strip.top, strip.right, vdd.top)
        for strip in device.drains:
            if side == 1:
                paint.box("Metal1", strip.left, gate_bus.bottom, strip.right, strip.top)
            else:
                via(paint, strip_centre(strip), out_y)
                points.append(strip_centre(strip))
    return gate_bus, points


def tie(paint, stack):
    """Every terminal of a dummy stack joined in Metal1. Returns the Metal1 over its S/D strips."""
    strips = stack.strips
    band = paint.box("Metal1", strips[0].left, strips[0].bottom, strips[-1].right, strips[0].top)
    for pad in stack.pads:
        if pad.bottom > band.top:
            paint.box("Metal1", pad.left, band.top, pad.right, pad.top)
        else:
            paint.box("Metal1", pad.left, pad.bottom, pad.right, band.bottom)
    return band


def tie_down(paint, devices, rail):
    """Every source and drain strip of the devices down to the bottom of a rail below them."""
    for device in devices:
        for strip in device.sources + device.drains:
            paint.box("Metal1", strip.left, rail.bottom, strip.right, strip.top)


def tie_up(paint, devices, rail):
    """Every source and drain strip of the devices up to the top of a rail above them."""
    for device in devices:
        for strip in device.sources + device.drains:
            paint.box("Metal1", strip.left, strip.top, strip.right, rail.top)


def turn(cell, left, top):
    """A quarter turn clockwise of cell, moved to put its bounding box's left edge at left and top edge at top."""
    box = db.DTrans(db.DTrans.R270) * cell.dbbox()
    return db.DTrans(db.DTrans.R270, db.DVector(snap(left - box.left), snap(top - box.top)))


# rppd bank

def bank(paint, w, l, segments, x, y, names=None):
    """segments rppd segments side by side with a dummy segment at each end, left to right."""
    pitch = w + SEGMENT_SPACE
    names = names or [f"R{index}" for index in range(1, segments + 1)]
    drawn = []
    for index in range(segments + 2):
        dummy = index in (0, segments + 1)
        drawn.append(rppd(paint, w, l, x + index * pitch, y, side=SEGMENT_SPACE / 2,
                          name="dummy" if dummy else names[index - 1]))
    return drawn


def chain(paint, segments):
    """The segments in series, bridged alternately at the top and the bottom."""
    for index in range(len(segments) - 1):
        one, two = segments[index], segments[index + 1]
        near, far = (one.top, two.top) if index % 2 == 0 else (one.bottom, two.bottom)
        paint.box("Metal1", near.left, near.bottom, far.right, far.top)


def enclose(paint, strips):
    """A guard ring round everything drawn so far, with the given Metal1 strips reaching down to it."""
    inner = paint.cell.dbbox().enlarged(RING_MARGIN, RING_MARGIN)
    for strip in strips:
        paint.box("Metal1", strip.left, inner.bottom - RING_WIDTH / 2, strip.right, strip.bottom)
    return guard_ring(paint, inner)
