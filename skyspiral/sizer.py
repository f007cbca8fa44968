"""Device sizes of the chaos core from the ratio chain, the gm/ID tables and the designer's choices.

    python3 -m skyspiral.sizer -o design/sizes.toml [--check]
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from skyspiral import gmid, hystsizer, kit, lead, spec, trim
from skyspiral.chain import ChainError, design_point, targets
from skyspiral.files import read_toml, write_beside
from skyspiral.sizes import SIZES, SizesError, count, number
from skyspiral.system import System

ROOT = Path(__file__).resolve().parents[1]
CHOICES = Path("design") / "choices.toml"
BUDGET = Path("design") / "budget.toml"
GENERATOR = "python3 -m skyspiral.sizer"

# drawn sizes are rounded to this grid, in um
GRID_UM = 0.01

# table drain-source voltage of each role: the pair and tails sit near 0.2 V at the
# low end of their span, the mirror diode at its own VSG
TABLE_VDS = {"pair": 0.6, "tail": 0.2, "mirror": 0.6}
MODELS = {"pair": "sg13_lv_nmos", "tail": "sg13_lv_nmos", "mirror": "sg13_lv_pmos", "switch": "sg13_lv_nmos"}

# codes of the G6 trim that the sizer predicts: both ends and the nominal code
G6_CODES = (0, 8, 15)
G6_NOMINAL = 8
# bisection of R_deg for the middle of the G6 range
RANGE_STEPS = 80

# bisection of the constant-gm tail current at a corner
LAW_STEPS = 60


class SizerError(ValueError):
    """A choice, table or target from which no sizes follow."""


@dataclass(frozen=True)
class Device:
    role: str
    model: str
    w: float
    l: float
    units: int
    gm_id: float

    @property
    def width_side(self):
        return self.w * self.units


def choices(path=ROOT / CHOICES, cell="ota_lin"):
    table = read_toml(path, SizerError).get(cell)
    if not isinstance(table, dict):
        raise SizerError(f"{path}: no table [{cell}]")
    return table


def g6_share(path=ROOT / BUDGET):
    """gm6/gm1 at f0 at the middle of the G6 range, from the loop budget (make budget), which counts
    the node admittances and the excess phase of G1 and G2 at f0 (design review R16, R29)."""
    table = read_toml(path, SizerError).get("g6")
    value = table.get("share_of_gm1") if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1:
        raise SizerError(f"{path}: [g6] share_of_gm1 is {value!r}, not a number between 0 and 1")
    return float(value)


def density(table, length_um, gm_id, vds_v):
    """ID/W in A/um at which a device of length L runs at the given gm/ID, from a gm/ID table.

    The inverse of gmid.lookup: interpolated in log ID/W along each tabled length, and
    between lengths in log L. A gm/ID that the table does not reach is an error."""
    rows = table[np.isclose(table["vds_v"], vds_v, rtol=0, atol=1e-6)]
    if rows.empty:
        raise SizerError(f"VDS {vds_v} V is not tabled")
    lengths = np.unique(rows["length_um"])
    if not lengths.min() <= length_um <= lengths.max():
        raise SizerError(f"L = {length_um:g} um lies outside the tabled {lengths.min():g} to {lengths.max():g} um")
    shorter, longer = gmid.bracket(lengths, length_um)

    def along(length):
        curve = rows[rows["length_um"] == length].sort_values("vgs_v")
        ratio = curve["gm_id_per_v"].to_numpy()
        logs = np.log(curve["id_w_a_per_um"].to_numpy())
        # above the peak gm/ID only falls with current
        peak = int(np.argmax(ratio))
        ratio, logs = ratio[peak:], logs[peak:]
        if not ratio.min() <= gm_id <= ratio.max():
            raise SizerError(f"gm/ID {gm_id:g} /V lies outside {ratio.min():.3g} to {ratio.max():.3g} /V "
                             f"at L = {length:g} um")
        return float(np.interp(gm_id, ratio[::-1], logs[::-1]))

    if shorter == longer:
        return math.exp(along(shorter))
    share = math.log(length_um / shorter) / math.log(longer / shorter)
    return math.exp((1 - share) * along(shorter) + share * along(longer))


def on_grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 6)


def size_device(role, table, length_um, gm_id, units, current):
    """W of each unit of a device that carries current (A) a side at gm/ID."""
    if not gm_id > 0:
        raise SizerError(f"{role}: gm/ID must be positive, not {gm_id!r}")
    width = current / density(table, length_um, gm_id, TABLE_VDS[role])
    unit = on_grid(width / units)
    low, high = kit.device_range(MODELS[role])["w"]
    if not low <= unit <= high:
        raise SizerError(f"{role}: a unit of {unit:g} um lies outside the kit's {low:g} to {high:g} um")
    actual = gmid.lookup(table, length_um, current / (unit * units), TABLE_VDS[role])
    return Device(role, MODELS[role], unit, length_um, units, actual)


def segment_length(resistance, width_um, segments):
    """Drawn length of each rppd segment for a total resistance at the typical corner."""
    target = resistance / segments
    heads = kit.rppd_resistance(width_um, 0.0)
    per_um = kit.rppd_resistance(width_um, 1.0) - heads
    if target <= heads:
        raise SizerError(f"a segment of {target:.0f} ohm is below the {heads:.0f} ohm of its heads")
    return on_grid((target - heads) / per_um)


@dataclass(frozen=True)
class OtaLin:
    gm: float
    current: float
    pair: Device
    tail: Device
    mirror: Device
    deg_w: float
    deg_l: float
    deg_segments: int
    resistance: float
    source_v: float


def size_ota_lin(picks, point, folder=gmid.TABLES):
    where = "choices [ota_lin] "
    try:
        gm = targets(System(), point).gm1
        current = number(picks, "current_per_gm_v", where) * gm
        nmos = gmid.load("sg13_lv_nmos", "tt", folder=folder)
        pmos = gmid.load("sg13_lv_pmos", "tt", folder=folder)
        pair = size_device("pair", nmos, number(picks, "pair_l", where), number(picks, "pair_gm_id", where),
                           _even(picks, "pair_units"), current)
        tail = size_device("tail", nmos, number(picks, "tail_l", where), number(picks, "tail_gm_id", where),
                           _even(picks, "tail_units"), current)
        mirror = size_device("mirror", pmos, number(picks, "mirror_l", where),
                             number(picks, "mirror_gm_id", where), _even(picks, "mirror_units"), current)
        deg_w = number(picks, "deg_w", where)
        segments = count(picks, "deg_segments", where)
        source_v = number(picks, "source_v", where)
    except (SizesError, gmid.TableError) as error:
        raise SizerError(str(error)) from None

    # Gm = 2 / (R + 2/gm of one side)
    gm_side = pair.gm_id * current
    resistance = 2 / gm - 2 / gm_side
    if resistance <= 0:
        raise SizerError(f"the pair gives only {gm_side * 1e6:.2f} uS a side, under the {gm * 1e6:.2f} uS target")
    deg_l = segment_length(resistance, deg_w, segments)
    drawn = segments * kit.rppd_resistance(deg_w, deg_l)
    return OtaLin(gm=gm, current=current, pair=pair, tail=tail, mirror=mirror, deg_w=deg_w, deg_l=deg_l,
                  deg_segments=segments, resistance=drawn, source_v=source_v)


def _even(picks, key, cell="ota_lin"):
    value = count(picks, key, f"choices [{cell}] ")
    if value % 2:
        raise SizerError(f"choices [{cell}] {key} = {value} is odd; the layout places units ABBA")
    return value


# ota_g6

@dataclass(frozen=True)
class OtaG6:
    """G6 with one tail at the centre of its rppd chain. The tail is made of equal units, base
    of them always on and 2**i switched by bit i of the trim; unit_current is one unit's in A."""

    gm_middle: float
    unit_current: float
    base_units: int
    pair: Device
    tail: Device
    switch: Device
    mirror: Device
    deg_w: float
    deg_l: float
    deg_segments: int
    resistance: float

    def side_current(self, code):
        return trim.units_on(code, self.base_units) * self.unit_current / 2


def g6_gm(resistance, pair_gm):
    """Gm of a degenerated pair from R and the pair's gm of one side, 2 / (R + 2/gm)."""
    return 2 / (resistance + 2 / pair_gm)


def size_ota_g6(picks, point, share, folder=gmid.TABLES):
    """ota_g6 whose range of codes 0 to 15 is centred on share times gm1. Its tail units mirror
    a VBN of their own, from a diode of the same unit, because a unit a fifth as wide as
    ota_lin's carries about 27% less than its width ratio at ota_lin's VBN (narrow-width effect)."""
    where = "choices [ota_g6] "
    try:
        middle = share * targets(System(), point).gm1
        current = number(picks, "current_per_gm_v", where) * middle
        base = count(picks, "base_units", where)
        nmos = gmid.load("sg13_lv_nmos", "tt", folder=folder)
        pmos = gmid.load("sg13_lv_pmos", "tt", folder=folder)
        pair = size_device("pair", nmos, number(picks, "pair_l", where), number(picks, "pair_gm_id", where),
                           _even(picks, "pair_units", "ota_g6"), current)
        mirror = size_device("mirror", pmos, number(picks, "mirror_l", where),
                             number(picks, "mirror_gm_id", where), _even(picks, "mirror_units", "ota_g6"), current)
        switch_l = number(picks, "switch_l", where)
        deg_w = number(picks, "deg_w", where)
        segments = _even(picks, "deg_segments", "ota_g6")
    except (SizesError, gmid.TableError) as error:
        raise SizerError(str(error)) from None

    # the middle of the range lies between codes 7 and 8, at base + 7.5 units
    unit = 2 * current / (base + (trim.CODES.stop - 1) / 2)
    try:
        tail = size_device("tail", nmos, number(picks, "tail_l", where), number(picks, "tail_gm_id", where), 1, unit)
    except (SizesError, gmid.TableError) as error:
        raise SizerError(str(error)) from None
    tail = Device("tail", tail.model, tail.w, tail.l, base + trim.CODES.stop - 1, tail.gm_id)
    switch = Device("switch", MODELS["switch"], tail.w, switch_l, tail.units, 0.0)

    ends = [g6_pair_gm(pair, trim.units_on(code, base) * unit / 2, nmos)
            for code in (trim.CODES.start, trim.CODES.stop - 1)]

    def centre(resistance):
        return sum(g6_gm(resistance, value) for value in ends) / 2

    if centre(0.0) <= middle:
        raise SizerError(f"the pair gives only {centre(0.0) * 1e6:.2f} uS at the middle of the range, "
                         f"under the {middle * 1e6:.2f} uS target")
    low_r, high_r = 0.0, 2 / middle
    for _ in range(RANGE_STEPS):
        between = (low_r + high_r) / 2
        if centre(between) > middle:
            low_r = between
        else:
            high_r = between
    deg_l = segment_length((low_r + high_r) / 2, deg_w, segments)
    drawn = segments * kit.rppd_resistance(deg_w, deg_l)
    return OtaG6(gm_middle=middle, unit_current=unit, base_units=base, pair=pair, tail=tail, switch=switch,
                 mirror=mirror, deg_w=deg_w, deg_l=deg_l, deg_segments=segments, resistance=drawn)


# predictions at the corners

@dataclass(frozen=True)
class CornerPrediction:
    corner: str
    resistance: float
    current: float
    gm_pair: float
    gm: float
    go: float


def resistor_corner(row):
    return row.get("res", "typ")


def predict(cell, corners, folder=gmid.TABLES):
    """corners: the [[corner]] rows of the specification."""
    """gm, tail current and go at each corner, with the tails on a constant-gm law that
    holds the pair's gm times R_deg at its tt value."""
    held = cell.pair.gm_id * cell.current * cell.resistance
    results = []
    for row in corners:
        name, celsius = row["name"], float(row["temp"])
        resistance = cell.deg_segments * kit.rppd_resistance(cell.deg_w, cell.deg_l, resistor_corner(row), celsius)
        nmos = gmid.load("sg13_lv_nmos", name, folder=folder)
        pmos = gmid.load("sg13_lv_pmos", name, folder=folder)
        want = held / resistance

        def side_gm(current):
            return current * gmid.lookup(nmos, cell.pair.l, current / cell.pair.width_side, TABLE_VDS["pair"])

        low, high = cell.current / 8, cell.current * 8
        for _ in range(LAW_STEPS):
            middle = math.sqrt(low * high)
            if side_gm(middle) < want:
                low = middle
            else:
                high = middle
        current = math.sqrt(low * high)
        gm_pair = side_gm(current)
        gm = 2 / (resistance + 2 / gm_pair)

        def gds(table, device, vds):
            # the tables hold a device of WIDTH_UM; gds scales with width at one current density
            value = gmid.lookup(table, device.l, current / device.width_side, vds, "gds_s")
            return value * device.width_side / gmid.WIDTH_UM

        # with OUT at VR the INN-side pair device works at VDS = its own VGS, saturated at every
        # corner in the headroom run, so the 0.6 V table is the nearer one; its source sees R and
        # the other side's 1/gm
        pair_gds = gds(nmos, cell.pair, 0.6)
        go = gds(pmos, cell.mirror, 0.6) + 2 * pair_gds / (2 + gm_pair * resistance)
        results.append(CornerPrediction(name, resistance, current, gm_pair, gm, go))
    return results


def doubled(cell):
    """ota_g6 with the widths of the pair, the tail and switch units and the rppd doubled and the mirror
    kept, as the planted fault G6 width doubled draws it. Each unit then carries twice the current
    from the same VBN."""
    def wider(device):
        return Device(device.role, device.model, 2 * device.w, device.l, device.units, device.gm_id)

    resistance = cell.deg_segments * kit.rppd_resistance(2 * cell.deg_w, cell.deg_l)
    return OtaG6(gm_middle=cell.gm_middle, unit_current=2 * cell.unit_current, base_units=cell.base_units,
                 pair=wider(cell.pair), tail=wider(cell.tail), switch=wider(cell.switch),
                 mirror=cell.mirror, deg_w=2 * cell.deg_w, deg_l=cell.deg_l,
                 deg_segments=cell.deg_segments, resistance=resistance)


def g6_pair_gm(pair, side_current, table):
    """gm of one side of the pair at a side current, from a gm/ID table."""
    return side_current * gmid.lookup(table, pair.l, side_current / pair.width_side, TABLE_VDS["pair"])


def g6_gm_at(cell, code, table, resistance=None, unit=None):
    """gm of ota_g6 at a code from a gm/ID table, at the cell's own R and unit current unless given."""
    resistance = cell.resistance if resistance is None else resistance
    unit = cell.unit_current if unit is None else unit
    return g6_gm(resistance, g6_pair_gm(cell.pair, trim.units_on(code, cell.base_units) * unit / 2, table))


@dataclass(frozen=True)
class G6Prediction:
    corner: str
    resistance: float
    unit_current: float
    gm: dict


def predict_g6(cell, lin_predictions, lin, folder=gmid.TABLES):
    """gm of ota_g6 at codes 0, 8 and 15 at each corner, with the unit current on the constant-gm
    law of ota_lin's tails."""
    results = []
    tt = next(row for row in lin_predictions if row.corner == "tt")
    for row in lin_predictions:
        nmos = gmid.load("sg13_lv_nmos", row.corner, folder=folder)
        resistance = cell.resistance * row.resistance / lin.resistance
        unit = cell.unit_current * row.current / tt.current
        gm = {code: g6_gm_at(cell, code, nmos, resistance, unit) for code in G6_CODES}
        results.append(G6Prediction(row.corner, resistance, unit, gm))
    return results


# random offset

@dataclass(frozen=True)
class Offset:
    pair_mv: float
    tail_mv: float
    mirror_mv: float

    @property
    def total_mv(self):
        return math.sqrt(self.pair_mv ** 2 + self.tail_mv ** 2 + self.mirror_mv ** 2)


def offset_sigma(cell, sigmas):
    """Input-referred random offset at tt from a matched pair's sigma of delta VGS (pair) and of
    delta I / I (tails and mirror); every current error is carried to the input by I/Gm.

    sigmas is the mismatch module (current_sigma, vgs_sigma), passed in so that a test can
    hold the sum to its parts."""
    carry = cell.current / cell.gm

    # a side of n units draws n times, so its sigma is a unit's over the root of n
    def side(function, device):
        return function(device.model, device.w, device.l, device.gm_id) / math.sqrt(device.units)

    pair = side(sigmas.vgs_sigma, cell.pair)
    tail = side(sigmas.current_sigma, cell.tail)
    mirror = side(sigmas.current_sigma, cell.mirror)
    return Offset(pair_mv=1e3 * pair, tail_mv=1e3 * carry * tail, mirror_mv=1e3 * carry * mirror)


@dataclass(frozen=True)
class G6Offset:
    pair_mv: float
    mirror_mv: float
    resistor_mv: float

    @property
    def total_mv(self):
        return math.sqrt(self.pair_mv ** 2 + self.mirror_mv ** 2 + self.resistor_mv ** 2)


def g6_offset_sigma(cell, sigmas, code=G6_NOMINAL):
    """Input-referred random offset of ota_g6 at a code. The centre tail carries common-mode
    current only, so its units drop out; the two halves of the rppd chain put the side current
    times their difference at the input."""
    side_current = cell.side_current(code)
    gm = g6_gm(cell.resistance, side_current * cell.pair.gm_id)
    carry = side_current / gm

    def side(function, device):
        return function(device.model, device.w, device.l, device.gm_id) / math.sqrt(device.units)

    half = cell.deg_segments // 2
    halves = sigmas.resistor_sigma(cell.deg_w, cell.deg_l) / math.sqrt(half)
    return G6Offset(pair_mv=1e3 * side(sigmas.vgs_sigma, cell.pair),
                    mirror_mv=1e3 * carry * side(sigmas.current_sigma, cell.mirror),
                    resistor_mv=1e3 * side_current * cell.resistance / 2 * halves)


# sizes.toml

def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return repr(round(float(value), 6))


def _table(name, pairs):
    return [f"[{name}]"] + [f"{key} = {_toml(value)}" for key, value in pairs] + [""]


def render_g6(picks, cell, predictions, offset, table):
    lines = _table("ota_g6", [
        ("pair_w", cell.pair.w), ("pair_l", cell.pair.l), ("pair_units", cell.pair.units),
        ("pair_reason", picks.get("pair_reason", "")),
        ("tail_w", cell.tail.w), ("tail_l", cell.tail.l),
        ("base_units", cell.base_units),
        *((f"trim{bit}_units", trim.units_of_bit(bit)) for bit in reversed(range(trim.BITS))),
        ("unit_current_ua", round(cell.unit_current * 1e6, 5)),
        ("base_reason", picks.get("base_reason", "")),
        ("tail_law", "the bias cell feeds VBN of ota_g6 from a diode of one tail unit at unit_current_ua, "
                     "which follows the constant-gm law of ota_lin's tails"),
        ("switch_w", cell.switch.w), ("switch_l", cell.switch.l),
        ("switch_reason", picks.get("switch_reason", "")),
        ("mirror_w", cell.mirror.w), ("mirror_l", cell.mirror.l), ("mirror_units", cell.mirror.units),
        ("mirror_reason", picks.get("mirror_reason", "")),
        ("deg_w", cell.deg_w), ("deg_l", cell.deg_l), ("half_segments", cell.deg_segments // 2),
        ("deg_ohm", round(cell.resistance)),
        ("deg_reason", picks.get("deg_reason", "")),
        ("topology", picks.get("topology", "")),
        ("topology_reason", picks.get("topology_reason", "")),
        ("current_reason", picks.get("current_reason", "")),
    ])
    tt = next(row for row in predictions if row.corner == "tt")
    lines += _table("ota_g6_target", [
        ("gm_middle_us", round(cell.gm_middle * 1e6, 4)),
        *((f"gm_code{code}_us", round(tt.gm[code] * 1e6, 4)) for code in G6_CODES),
        ("pair_gm_id", round(cell.pair.gm_id, 3)), ("mirror_gm_id", round(cell.mirror.gm_id, 3)),
        ("offset_sigma_mv", round(offset.total_mv, 3)), ("offset_pair_mv", round(offset.pair_mv, 3)),
        ("offset_mirror_mv", round(offset.mirror_mv, 3)), ("offset_resistor_mv", round(offset.resistor_mv, 3)),
        ("doubled_code0_us", round(g6_gm_at(doubled(cell), trim.CODES.start, table) * 1e6, 4)),
    ])
    for row in predictions:
        lines += ["[[ota_g6_corner]]", f"name = {_toml(row.corner)}", f"deg_ohm = {round(row.resistance)}",
                  f"unit_current_ua = {_toml(row.unit_current * 1e6)}",
                  *(f"gm_code{code}_us = {_toml(row.gm[code] * 1e6)}" for code in G6_CODES), ""]
    return lines


def render_lead(found, delays, picks, point):
    delay = delays[picks["follows"]]
    omega0 = 2 * math.pi * point.f0
    if found.capped:
        reason = (f"{picks['c_over_delay']:g} times the {picks['follows']} delay would give c = "
                  f"{1e9 * found.wanted:.2f} ns and c omega0 = {found.wanted * omega0:.3f}, over the chatter limit "
                  f"of {picks['c_omega0_max']:g}, so c sits at the limit and follows {found.c / delay:.2f} times "
                  "the delay")
    else:
        reason = f"{picks['c_over_delay']:g} times the {picks['follows']} delay, under the chatter limit"
    return _table("lead", [
        ("c_ns", round(1e9 * found.c, 3)), ("r_ohm", round(found.resistance)),
        ("c_omega0", round(found.c * omega0, 4)), ("follows", picks["follows"]),
        ("delay_ns", round(1e9 * delay, 3)), ("reason", reason),
    ])


def render(point, picks, cell, predictions, offset, source=CHOICES, g6=None, hyst=None, lead_lines=None):
    lines = [f"# generated by {GENERATOR} from {source}, {BUDGET} and the gm/ID and mismatch tables; "
             "do not edit",
             "# Widths and lengths in um, currents in uA, resistances in ohm, conductances in uS.",
             "# The netlister, the layout scripts and the bench include read the sizes from this file alone.",
             ""]
    lines += _table("design_point", [("u_v", point.unit), ("f0_mhz", point.f0 / 1e6),
                                     ("c_pf", point.capacitance * 1e12), ("shift", point.shift)])
    lines += _table("ota_lin", [
        ("pair_w", cell.pair.w), ("pair_l", cell.pair.l), ("pair_units", cell.pair.units),
        ("pair_reason", picks.get("pair_reason", "")),
        ("tail_w", cell.tail.w), ("tail_l", cell.tail.l), ("tail_units", cell.tail.units),
        ("tail_current_ua", round(cell.current * 1e6, 4)),
        ("tail_reason", picks.get("tail_reason", "")),
        ("tail_law", "constant gm: the tail current of each OTA holds the pair's gm times R_deg at its tt value, "
                     "so that Gm follows 1/R of rppd like omega0 = g/C"),
        ("mirror_w", cell.mirror.w), ("mirror_l", cell.mirror.l), ("mirror_units", cell.mirror.units),
        ("mirror_reason", picks.get("mirror_reason", "")),
        ("deg_w", cell.deg_w), ("deg_l", cell.deg_l), ("deg_segments", cell.deg_segments),
        ("deg_ohm", round(cell.resistance)),
        ("deg_reason", picks.get("deg_reason", "")),
        ("topology", picks.get("topology", "")),
        ("topology_reason", picks.get("topology_reason", "")),
        ("current_reason", picks.get("current_reason", "")),
    ])
    lines += _table("vr", [("source_v", cell.source_v), ("source_reason", picks.get("source_reason", ""))])
    lines += _table("ota_lin_target", [
        ("gm_us", round(cell.gm * 1e6, 4)), ("pair_gm_id", round(cell.pair.gm_id, 3)),
        ("tail_gm_id", round(cell.tail.gm_id, 3)), ("mirror_gm_id", round(cell.mirror.gm_id, 3)),
        ("offset_sigma_mv", round(offset.total_mv, 3)), ("offset_pair_mv", round(offset.pair_mv, 3)),
        ("offset_tail_mv", round(offset.tail_mv, 3)), ("offset_mirror_mv", round(offset.mirror_mv, 3)),
    ])
    for row in predictions:
        lines += [f"[[ota_lin_corner]]", f"name = {_toml(row.corner)}",
                  f"deg_ohm = {round(row.resistance)}", f"tail_current_ua = {_toml(row.current * 1e6)}",
                  f"gm_pair_us = {_toml(row.gm_pair * 1e6)}", f"gm_us = {_toml(row.gm * 1e6)}",
                  f"go_us = {_toml(row.go * 1e6)}", ""]
    if g6 is not None:
        lines += render_g6(*g6)
    if hyst is not None:
        rows, target = hyst
        lines += _table("hyst", rows) + _table("hyst_target", target)
    if lead_lines is not None:
        lines += lead_lines
    return "\n".join(lines).rstrip("\n") + "\n"


def build(choices_path=ROOT / CHOICES, config=ROOT / spec.CONFIG, folder=gmid.TABLES, sigmas=None,
          budget=ROOT / BUDGET, lead_path=ROOT / lead.LEAD):
    try:
        point = design_point(choices_path)
    except ChainError as error:
        raise SizerError(str(error)) from None
    picks = choices(choices_path)
    cell = size_ota_lin(picks, point, folder)
    try:
        corners = spec.read(config)["corner"]
    except spec.SpecError as error:
        raise SizerError(str(error)) from None
    predictions = predict(cell, corners, folder)
    if sigmas is None:
        from skyspiral import mismatch as sigmas
    offset = offset_sigma(cell, sigmas)

    g6_picks = choices(choices_path, "ota_g6")
    g6 = size_ota_g6(g6_picks, point, g6_share(budget), folder)
    g6_predictions = predict_g6(g6, predictions, cell, folder)
    g6_offset = g6_offset_sigma(g6, sigmas)
    nmos = gmid.load("sg13_lv_nmos", "tt", folder=folder)

    hyst_picks = choices(choices_path, "hyst")
    try:
        tt = next(row for row in predictions if row.corner == "tt")
        hyst = hystsizer.render(hyst_picks, hystsizer.size_hyst(hyst_picks, point, folder), cell, tt, point)
    except KeyError as error:
        raise SizerError(f"{choices_path}: [hyst] has no {error.args[0]}") from None
    except hystsizer.HystSizerError as error:
        raise SizerError(str(error)) from None
    try:
        delays, lead_picks = lead.read(lead_path), lead.picks()
        found = lead.size_lead(lead_picks, delays, point.capacitance, 2 * math.pi * point.f0)
    except lead.LeadError as error:
        raise SizerError(str(error)) from None
    return render(point, picks, cell, predictions, offset, g6=(g6_picks, g6, g6_predictions, g6_offset, nmos),
                  hyst=hyst, lead_lines=render_lead(found, delays, lead_picks, point))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("-o", "--output", default=str(ROOT / SIZES))
    parser.add_argument("--choices", default=str(ROOT / CHOICES))
    arguments = parser.parse_args(argv)
    try:
        text = build(Path(arguments.choices))
    except (SizerError, SizesError, gmid.TableError, kit.KitError, spec.SpecError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_beside(arguments.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
