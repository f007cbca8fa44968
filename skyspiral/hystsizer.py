"""Sizes of the hysteresis cell from the ratio chain, the gm/ID tables and design/choices.toml [hyst]."""

import math
from dataclasses import dataclass

import numpy as np

from skyspiral import gmid, kit, trim
from skyspiral.chain import targets
from skyspiral.sizes import SizesError, count, number
from skyspiral.system import System

# drain levels at which the units of each group work, for the gm/ID tables
DIODE_VDS = 0.2
HIGH_VDS = 0.6
NOMINAL_CODE = 8
# the ratio F1/F2 must come out of whole units within this share
RATIO_TOLERANCE = 1e-3


class HystSizerError(ValueError):
    """A choice or target from which no hysteresis sizes follow."""


@dataclass(frozen=True)
class Hyst:
    unit_w: float
    unit_l: float
    unit_current: float
    step_w: float
    step_l: float
    step_current: float
    f2_units: int
    f1_units: int
    pair_w: float
    pair_l: float
    pair_units: int
    pair_gm: float
    base_units: int
    step_tail_units: int
    step_tail_current: float
    deg_w: float
    deg_l: float
    half_segments: int
    deg_ohm: float
    load_w: float
    load_l: float
    load_segments: int
    load_ohm: float
    width: float
    gm4: float
    f2_step: float
    f1_step: float


def _width(table, length_um, current, gm_id, vds):
    rows = table[np.isclose(table["vds_v"], vds, rtol=0, atol=1e-6)]
    if rows.empty:
        raise HystSizerError(f"VDS {vds} V is not tabled")
    density = _density(rows, length_um, gm_id)
    return current / density


def _density(rows, length_um, gm_id):
    lengths = np.unique(rows["length_um"])
    if not np.any(np.isclose(lengths, length_um)):
        raise HystSizerError(f"L = {length_um:g} um is not a tabled length ({', '.join(f'{v:g}' for v in lengths)})")
    curve = rows[np.isclose(rows["length_um"], length_um)].sort_values("vgs_v")
    ratio = curve["gm_id_per_v"].to_numpy()
    logs = np.log(curve["id_w_a_per_um"].to_numpy())
    peak = int(np.argmax(ratio))
    ratio, logs = ratio[peak:], logs[peak:]
    if not ratio.min() <= gm_id <= ratio.max():
        raise HystSizerError(f"gm/ID {gm_id:g} /V lies outside {ratio.min():.3g} to {ratio.max():.3g} /V "
                             f"at L = {length_um:g} um")
    return math.exp(float(np.interp(gm_id, ratio[::-1], logs[::-1])))


def vds_gain(table, length_um, density):
    """ID at HIGH_VDS over ID at DIODE_VDS at the VGS where a unit carries density at DIODE_VDS.

    A tail unit mirrors a diode that sits at about DIODE_VDS, and one whose drain sits higher
    carries more by channel-length modulation."""
    levels = []
    for vds in (DIODE_VDS, HIGH_VDS):
        rows = table[np.isclose(table["vds_v"], vds, rtol=0, atol=1e-6)]
        curve = rows[np.isclose(rows["length_um"], length_um)].sort_values("vgs_v")
        if curve.empty:
            raise HystSizerError(f"no curve at L = {length_um:g} um and VDS {vds} V")
        levels.append((curve["vgs_v"].to_numpy(), np.log(curve["id_w_a_per_um"].to_numpy())))
    (vgs_low, logs_low), (vgs_high, logs_high) = levels
    vgs = float(np.interp(math.log(density), logs_low, vgs_low))
    return math.exp(float(np.interp(vgs, vgs_high, logs_high))) / density


def segment_length(resistance, width_um, segments):
    target = resistance / segments
    heads = kit.rppd_resistance(width_um, 0.0)
    per_um = kit.rppd_resistance(width_um, 1.0) - heads
    if target <= heads:
        raise HystSizerError(f"a segment of {target:.0f} ohm is below the {heads:.0f} ohm of its heads")
    return round(round((target - heads) / per_um / 0.01) * 0.01, 6)


def size_hyst(picks, point, folder=gmid.TABLES):
    where = "choices [hyst] "
    chain = targets(System(), point)
    system = System().normalised()
    try:
        nmos = gmid.load("sg13_lv_nmos", "tt", folder=folder)
        unit_current = 1e-6 * number(picks, "unit_current_ua", where)
        unit_l = number(picks, "unit_l", where)
        unit_w = round(_width(nmos, unit_l, unit_current, number(picks, "unit_gm_id", where), DIODE_VDS), 2)
        f2_units = count(picks, "f2_units", where)
        step_l = number(picks, "step_l", where)
        pair_l = number(picks, "pair_l", where)
        pair_units = count(picks, "pair_units", where)
        base_units = count(picks, "base_units", where)
        step_tail_units = count(picks, "step_tail_units", where)
        deg_w = number(picks, "deg_w", where)
        half_segments = count(picks, "half_segments", where)
        load_w = number(picks, "load_w", where)
        load_segments = count(picks, "load_segments", where)
        load_drop = number(picks, "load_drop_v", where)
        step_gm_id = number(picks, "step_gm_id", where)
        pair_gm_id = number(picks, "pair_gm_id", where)
    except (SizesError, gmid.TableError) as error:
        raise HystSizerError(str(error)) from None

    # F1 and F2 from whole units of one step sink
    f1_exact = f2_units * system.a2 / system.a1
    f1_units = round(f1_exact)
    if abs(f1_units / f1_exact - 1) > RATIO_TOLERANCE:
        raise HystSizerError(f"{f2_units} F2 units give F1 {f1_exact:g} units, not a whole number within "
                             f"{RATIO_TOLERANCE:.1%}")
    step_current = chain.f2_step / f2_units
    step_w = round(_width(nmos, step_l, step_current, step_gm_id, HIGH_VDS), 2)

    # G4 at the nominal code, and the step of G3 from tail units whose drains sit near VDD
    tail = trim.units_on(NOMINAL_CODE, base_units) * unit_current
    pair_w = round(_width(nmos, pair_l, tail / 2, pair_gm_id, HIGH_VDS) / pair_units, 2)
    pair_gm = tail / 2 * gmid.lookup(nmos, pair_l, tail / 2 / (pair_w * pair_units), HIGH_VDS)
    step_tail_current = step_tail_units * unit_current * vds_gain(nmos, unit_l, unit_current / unit_w)

    # width = step / gm4 with gm4 = 2 / (R + 2 / gm of one side)
    width = chain.width
    resistance = 2 * width / step_tail_current - 2 / pair_gm
    if resistance <= 0:
        raise HystSizerError(f"the G4 pair alone gives a width of {step_tail_current * pair_gm / 2 * 1e3:.1f} mV "
                             f"over the {width * 1e3:.1f} mV target, so no degeneration is left")
    deg_l = segment_length(resistance, deg_w, 2 * half_segments)
    deg_ohm = 2 * half_segments * kit.rppd_resistance(deg_w, deg_l)
    gm4 = 2 / (deg_ohm + 2 / pair_gm)

    # the load on the step side carries half the G4 tail and the G3 step in the low state
    load_ohm = load_drop / (tail / 2 + step_tail_current)
    load_l = segment_length(load_ohm, load_w, load_segments)
    load_drawn = load_segments * kit.rppd_resistance(load_w, load_l)
    return Hyst(unit_w=unit_w, unit_l=unit_l, unit_current=unit_current, step_w=step_w, step_l=step_l,
                step_current=step_current, f2_units=f2_units, f1_units=f1_units, pair_w=pair_w, pair_l=pair_l,
                pair_units=pair_units, pair_gm=pair_gm, base_units=base_units, step_tail_units=step_tail_units,
                step_tail_current=step_tail_current, deg_w=deg_w, deg_l=deg_l, half_segments=half_segments,
                deg_ohm=deg_ohm, load_w=load_w, load_l=load_l, load_segments=load_segments, load_ohm=load_drawn,
                width=step_tail_current / gm4, gm4=gm4, f2_step=chain.f2_step, f1_step=f1_units * step_current)


def threshold_shift(point, lin_tt):
    """VRP - VR that puts VTH on V1_eq. G1 holds V2_eq = VR + s U on its output, the replica holds its
    own input level, and the difference moves the offset by go/gm times s U."""
    chain = targets(System(), point)
    return abs(chain.v2_eq) * lin_tt.go / lin_tt.gm


def render(picks, cell, lin, lin_tt, point):
    """[hyst] and [hyst_target] of design/sizes.toml; lin is the sized ota_lin, whose half the replica
    is, and lin_tt its prediction at tt."""
    def reason(key):
        return picks.get(key, "")

    shift = threshold_shift(point, lin_tt)
    try:
        shift_w = number(picks, "shift_w", "choices [hyst] ")
        shift_l = segment_length(shift / cell.unit_current, shift_w, 1)
    except SizesError as error:
        raise HystSizerError(str(error)) from None

    fixed = {key: picks[key] for key in ("switch_l", "step_pair_w", "step_pair_l", "amp_w", "amp_l", "amp_units",
                                         "amp_load_w", "amp_load_l", "amp_tail_units", "out_tail_units",
                                         "inv_w", "inv_l", "steer_w", "steer_l", "shift_mirror_w", "shift_mirror_l")}
    if fixed["amp_tail_units"] != 2 * fixed["out_tail_units"]:
        raise HystSizerError("the output stage's sink must be half the amplifier's tail "
                             f"(out_tail_units {fixed['out_tail_units']}, amp_tail_units {fixed['amp_tail_units']}), "
                             "so that it balances at the mirror diode's level")
    rows = [
        ("topology", reason("topology")), ("topology_reason", reason("topology_reason")),
        ("unit_w", cell.unit_w), ("unit_l", cell.unit_l), ("unit_current_ua", round(cell.unit_current * 1e6, 5)),
        ("unit_law", "V/R of rppd: the bias cell feeds VBH from a diode of one unit at unit_current_ua, "
                     "a reference voltage over an rppd resistor, so that the hysteresis delay follows 1/omega0"),
        ("unit_reason", reason("unit_reason")),
        ("pair_w", cell.pair_w), ("pair_l", cell.pair_l), ("pair_units", cell.pair_units),
        ("pair_reason", reason("pair_reason")),
        ("base_units", cell.base_units),
        *((f"trim{bit}_units", trim.units_of_bit(bit)) for bit in reversed(range(trim.BITS))),
        ("switch_l", fixed["switch_l"]), ("base_reason", reason("base_reason")),
        ("deg_w", cell.deg_w), ("deg_l", cell.deg_l), ("half_segments", cell.half_segments),
        ("deg_ohm", round(cell.deg_ohm)), ("deg_reason", reason("deg_reason")),
        ("load_w", cell.load_w), ("load_l", cell.load_l), ("load_segments", cell.load_segments),
        ("load_ohm", round(cell.load_ohm)), ("load_reason", reason("load_reason")),
        ("step_pair_w", fixed["step_pair_w"]), ("step_pair_l", fixed["step_pair_l"]),
        ("step_tail_units", cell.step_tail_units), ("step_pair_reason", reason("step_pair_reason")),
        ("amp_w", fixed["amp_w"]), ("amp_l", fixed["amp_l"]), ("amp_units", fixed["amp_units"]),
        ("amp_load_w", fixed["amp_load_w"]),
        ("amp_load_l", fixed["amp_load_l"]), ("amp_tail_units", fixed["amp_tail_units"]),
        ("out_tail_units", fixed["out_tail_units"]), ("amp_reason", reason("amp_reason")),
        ("inv_w", fixed["inv_w"]), ("inv_l", fixed["inv_l"]),
        ("step_w", cell.step_w), ("step_l", cell.step_l), ("f2_units", cell.f2_units), ("f1_units", cell.f1_units),
        ("step_unit_current_ua", round(cell.step_current * 1e6, 5)),
        ("step_law", "V/R of rppd: the bias cell feeds VBS from one step unit at step_unit_current_ua, its drain "
                     "held at the level of the sinks' drains, so that U is a ratio of resistors"),
        ("step_reason", reason("step_reason")),
        ("f2_steer_w", fixed["steer_w"]), ("f1_steer_w", round(fixed["steer_w"] * cell.f1_units / cell.f2_units, 2)),
        ("steer_l", fixed["steer_l"]), ("steer_reason", reason("steer_reason")),
        ("replica_pair_w", lin.pair.w), ("replica_pair_l", lin.pair.l),
        ("replica_pair_units", lin.pair.units // 2),
        ("replica_tail_w", lin.tail.w), ("replica_tail_l", lin.tail.l), ("replica_tail_units", lin.tail.units // 2),
        ("replica_mirror_w", lin.mirror.w), ("replica_mirror_l", lin.mirror.l),
        ("replica_mirror_units", lin.mirror.units // 2),
        ("replica_deg_w", lin.deg_w), ("replica_deg_l", lin.deg_l), ("replica_deg_segments", 2 * lin.deg_segments),
        ("replica_reason", reason("replica_reason")),
        ("shift_w", shift_w), ("shift_l", shift_l),
        ("shift_mirror_w", fixed["shift_mirror_w"]), ("shift_mirror_l", fixed["shift_mirror_l"]),
        ("shift_reason", reason("shift_reason")),
    ]
    target = [
        ("width_mv", round(cell.width * 1e3, 3)), ("gm4_us", round(cell.gm4 * 1e6, 4)),
        ("pair_gm_us", round(cell.pair_gm * 1e6, 4)), ("step_tail_current_ua", round(cell.step_tail_current * 1e6, 4)),
        ("f2_step_ua", round(cell.f2_step * 1e6, 4)), ("f1_step_ua", round(cell.f1_step * 1e6, 4)),
        ("threshold_shift_mv", round(shift * 1e3, 4)),
        ("code", NOMINAL_CODE),
    ]
    return rows, target
