"""The benches of the hysteresis cell, each in one ngspice session for each corner and sample: the G4
calibration, then the thresholds and steps at the trimmed code, or the delays against slope there.

    python3 -m skyspiral.hystbench                  the signoff command of the thresholds, in $SIGNOFF_DIR
    python3 -m skyspiral.hystbench delays           the signoff command of the delays, in $SIGNOFF_DIR
    python3 -m skyspiral.hystbench include -o build/benches/hyst_bias.spi
"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from skyspiral import calibrate, headroom, kit, spec, trim
from skyspiral.bench import SETTINGS, BenchError, bias, tail_diodes, vr_replica
from skyspiral.files import read_toml, write_beside
from skyspiral.measure import MeasureError, centre_slope, check_grid, crossings, read_wrdata, zero_crossing
from skyspiral.session import Session, SessionError, prepare
from skyspiral.sizes import SIZES, SizesError, count, number, read_table, spice_number
from skyspiral.system import PAPER
from skyspiral.trim import TrimError

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = Path("benches") / "hyst_bias.spi"
GENERATOR = "python3 -m skyspiral.hystbench include"
LIN_NETLIST = ROOT / "cells" / "ota_lin.spice"
CELL = "hyst"
PREFIX = "G4TRIM"
DECK = "hyst.sp"
LOG = "hyst_runs.txt"

TRAN_COLUMNS = ("time", "vin", "i(vf1)", "i(vf2)")
GM_COLUMNS = ("v-sweep", "i(vout2)")
V1_COLUMNS = ("v-sweep", "i(vout1)")
SAVED = "v(in) v(vr) vf1#branch vf2#branch vout1#branch vout2#branch"
OUTPUTS = ("f1", "f2")
# F1 over F2, -a2 over -a1 of (10.3.25)
STEP_RATIO = PAPER["a2"] / PAPER["a1"]
# an output that moves by less than this between its held states is taken as not switching
LEAST_STEP_A = 1e-8


class HystBenchError(MeasureError):
    """A setting, run or waveform of the hysteresis bench from which no figure follows."""


class EarlySwitch(HystBenchError):
    """A switch before its window had settled, so the window must begin further from the threshold."""

    def __init__(self, message, rising):
        super().__init__(message)
        self.rising = rising


# settings and sizes

@dataclass(frozen=True)
class Settings:
    """Levels of IN in V from VR, slopes in V/s, times in s."""

    low: float
    high: float
    fast: float
    windows: tuple
    margins: tuple
    window_end: float
    settle: float
    edge: float
    top_hold: float
    window_holds: tuple
    start_below: float
    lag_exponent: float
    slow_step: float
    retries: int
    ramps: tuple
    delay_up: float
    delay_down: float
    approach: float
    ramp_lead: float
    ramp_after: float
    ramp_steps: tuple
    gm_span: float
    gm_step: float
    v1_span: float
    v1_step: float


def _signed(table, key, where):
    value = table.get(key)
    if value is None:
        raise HystBenchError(f"{where}no key {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HystBenchError(f"{where}{key} is not a number: {value!r}")
    return float(value)


def _numbers(table, key, where, zero=False):
    """A list of positive numbers, or of numbers of 0 or more."""
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise HystBenchError(f"{where}{key} must be a list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (value >= 0 if zero else value > 0):
            kind = "a number of 0 or more" if zero else "a positive number"
            raise HystBenchError(f"{where}{key} holds {value!r}, not {kind}")
    return tuple(float(value) for value in values)


def settings(path=ROOT / SETTINGS):
    where = f"{path}: [hyst] "
    per_ns, ns, mv = 1e6, 1e-9, 1e-3
    try:
        table = read_table(path, "hyst")
        found = Settings(
            low=_signed(table, "low_v", where),
            high=_signed(table, "high_v", where),
            fast=per_ns * number(table, "fast_mv_per_ns", where),
            windows=tuple(per_ns * value for value in _numbers(table, "window_mv_per_ns", where)),
            margins=tuple(mv * value for value in _numbers(table, "window_margin_mv", where)),
            window_end=mv * number(table, "window_end_mv", where),
            settle=ns * number(table, "settle_ns", where),
            edge=ns * number(table, "edge_ns", where),
            top_hold=ns * number(table, "top_hold_ns", where),
            window_holds=tuple(ns * value for value in _numbers(table, "window_hold_ns", where, zero=True)),
            start_below=mv * number(table, "start_below_mv", where),
            lag_exponent=number(table, "lag_exponent", where),
            slow_step=ns * number(table, "slow_step_ns", where),
            retries=count(table, "retries", where),
            ramps=tuple(per_ns * value for value in _numbers(table, "ramp_mv_per_ns", where)),
            delay_up=per_ns * number(table, "delay_up_mv_per_ns", where),
            delay_down=per_ns * number(table, "delay_down_mv_per_ns", where),
            approach=per_ns * number(table, "approach_mv_per_ns", where),
            ramp_lead=ns * number(table, "ramp_lead_ns", where),
            ramp_after=ns * number(table, "ramp_after_ns", where),
            ramp_steps=tuple(ns * value for value in _numbers(table, "ramp_step_ns", where)),
            gm_span=number(table, "gm_span_v", where),
            gm_step=number(table, "gm_step_v", where),
            v1_span=number(table, "v1_span_v", where),
            v1_step=number(table, "v1_step_v", where))
    except SizesError as error:
        raise HystBenchError(str(error)) from None
    if not found.low < 0 < found.high:
        raise HystBenchError(f"{where}low_v must lie below VR and high_v above it")
    if len(found.windows) < 2 or not len(found.margins) == len(found.window_holds) == len(found.windows):
        raise HystBenchError(f"{where}window_mv_per_ns needs two slopes or more, and window_margin_mv and "
                             "window_hold_ns one value for each")
    if not all(slower < faster for faster, slower in zip((found.fast, *found.windows), found.windows)):
        raise HystBenchError(f"{where}each window slope must lie under fast_mv_per_ns and the slope before it")
    if not found.lag_exponent <= 1:
        raise HystBenchError(f"{where}lag_exponent must lie above 0 and at most 1")
    if len(found.ramp_steps) != len(found.ramps):
        raise HystBenchError(f"{where}ramp_step_ns needs one step for each of ramp_mv_per_ns")
    for name in ("delay_up", "delay_down"):
        if getattr(found, name) not in found.ramps:
            raise HystBenchError(f"{where}{name}_mv_per_ns is not one of ramp_mv_per_ns")
    for name, span, step in (("gm", found.gm_span, found.gm_step), ("v1", found.v1_span, found.v1_step)):
        points = 2 * span / step
        if abs(points - round(points)) > 1e-6:
            raise HystBenchError(f"{where}{name}_step_v does not divide 2 * {name}_span_v")
    return found


@dataclass(frozen=True)
class StandIns:
    """Sizes in um and currents in uA of the VBH and VBS stand-ins, and the op-amp of the VBS one."""

    unit_w: float
    unit_l: float
    unit_current_ua: float
    step_w: float
    step_l: float
    step_current_ua: float
    f2_units: int
    steer_w: float
    steer_l: float
    reference_w: float
    reference_l: float
    reference_ua: float
    gain: float
    drain_pf: float
    diode_units: int


def stand_ins(sizes=ROOT / SIZES, bench_settings=ROOT / SETTINGS):
    try:
        cell, lin = read_table(sizes, CELL), read_table(sizes, "ota_lin")
        where = f"{sizes}: [{CELL}] "
        own = read_table(bench_settings, "hyst_bias")
        bench_where = f"{bench_settings}: [hyst_bias] "
        return StandIns(unit_w=number(cell, "unit_w", where),
                        unit_l=number(cell, "unit_l", where),
                        unit_current_ua=number(cell, "unit_current_ua", where),
                        step_w=number(cell, "step_w", where),
                        step_l=number(cell, "step_l", where),
                        step_current_ua=number(cell, "step_unit_current_ua", where),
                        f2_units=count(cell, "f2_units", where),
                        steer_w=number(cell, "f2_steer_w", where),
                        steer_l=number(cell, "steer_l", where),
                        reference_w=number(lin, "deg_w", f"{sizes}: [ota_lin] "),
                        reference_l=number(lin, "deg_l", f"{sizes}: [ota_lin] "),
                        reference_ua=number(own, "reference_current_ua", bench_where),
                        gain=number(own, "opamp_gain", bench_where),
                        drain_pf=number(own, "drain_cap_pf", bench_where),
                        diode_units=count(own, "vbh_diode_units", bench_where))
    except SizesError as error:
        raise HystBenchError(str(error)) from None


@dataclass(frozen=True)
class DesignPoint:
    c_pf: float
    shift: float


def design_point(sizes=ROOT / SIZES):
    try:
        table = read_table(sizes, "design_point")
        return DesignPoint(c_pf=number(table, "c_pf", f"{sizes}: [design_point] "),
                           shift=_signed(table, "shift", f"{sizes}: [design_point] "))
    except SizesError as error:
        raise HystBenchError(str(error)) from None


def tail_current_ua(corner, sizes=ROOT / SIZES):
    """ota_lin's tail current at a corner, from its constant-gm law in [[ota_lin_corner]]."""
    rows = read_toml(sizes, HystBenchError).get("ota_lin_corner")
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == corner] if isinstance(rows, list) else []
    if len(found) != 1:
        raise HystBenchError(f"{sizes}: {len(found)} [[ota_lin_corner]] rows named {corner!r}, expected 1; "
                             "the bench knows ota_lin's tail current only at those corners")
    try:
        return number(found[0], "tail_current_ua", f"{sizes}: [[ota_lin_corner]] {corner} ")
    except SizesError as error:
        raise HystBenchError(str(error)) from None


# the include and the deck

def include_text(sizes=ROOT / SIZES, bench_settings=ROOT / SETTINGS):
    replica, parts = bias(sizes), stand_ins(sizes, bench_settings)
    reference_v = 1e-6 * parts.reference_ua * kit.rppd_resistance(parts.reference_w, parts.reference_l)

    def gain(current_ua):
        return spice_number(round(current_ua / parts.reference_ua, 9))

    def mos(name, drain, gate, width, length):
        return (f"{name} {drain} {gate} vss vss sg13_lv_nmos w={spice_number(width, 'u')} "
                f"l={spice_number(length, 'u')} ng=1 m=1")

    lines = [
        f"* generated by {GENERATOR} from {SIZES}, {SETTINGS} and the kit's rppd model; do not edit",
        "* itail is set by the bench for the run's corner",
        f".param vsrc={spice_number(replica.source_v)} vref_rppd={spice_number(round(reference_v, 9))}",
        "",
        *tail_diodes(replica),
        "",
        *vr_replica(replica),
        "",
        "* VBH and VBS follow V/R of rppd: vref_rppd over an rppd of the run's corner gives",
        f"* {spice_number(parts.reference_ua)} uA at tt and 27 C, which F sources copy into the stand-ins",
        ".subckt hyst_bias vbh vbs supply vss",
        "vref top vss {vref_rppd}",
        f"xref top sense vss rppd w={spice_number(parts.reference_w, 'u')} "
        f"l={spice_number(parts.reference_l, 'u')} m=1 b=0",
        "vsense sense vss 0",
        "",
        f"* {parts.diode_units} hysteresis tail units as a diode, each at the unit current",
        f"fhyst supply vbh vsense {gain(parts.diode_units * parts.unit_current_ua)}",
        *(mos(f"xdiode{index}", "vbh", "vbh", parts.unit_w, parts.unit_l) for index in range(parts.diode_units)),
        "",
        "* one step unit, its drain held at the source of a steering switch that carries the F2 step,",
        "* so that it sees the drain level of the cell's sinks",
        f"fstep supply drain vsense {gain(parts.step_current_ua)}",
        mos("xstep", "drain", "vbs", parts.step_w, parts.step_l),
        f"fsink steer vss vsense {gain(parts.f2_units * parts.step_current_ua)}",
        f"xsteer supply supply steer vss sg13_lv_nmos w={spice_number(parts.steer_w, 'u')} "
        f"l={spice_number(parts.steer_l, 'u')} ng=1 m=1",
        "",
        "* The op-amp's output is held between the rails, because unlimited it lets the operating point",
        "* settle with the gate hundreds of volts below VSS. The drain capacitor slows its loop to where",
        "* the time step resolves it, which trapezoidal integration otherwise turns into ringing.",
        f"bopamp vbs vss v = min(max({spice_number(parts.gain)} * (v(drain) - v(steer)), 0), v(supply, vss))",
        f"cdrain drain vss {spice_number(parts.drain_pf, 'p')}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def trim_params(code):
    return " ".join(f"{name.lower()}={level}" for name, level in trim.pins(PREFIX, code))


def deck_text(header, netlist, include, tail_ua, lin=None):
    """The bench's circuit. IN, the held outputs and the G1 and G2 pins are driven from VR, and the
    session sets the trim, the drive of IN and the level of G1's OUT."""
    pins = [name.lower() for name, _ in trim.pins(PREFIX, 0)]
    lines = [
        "* hysteresis cell: G4 calibration, thresholds, steps and delays",
        f".include {header}",
        f".include {netlist}",
        *([f".include {lin}"] if lin is not None else []),
        f".include {include}",
        f".param itail={spice_number(round(tail_ua, 6), 'u')}",
        f".param {trim_params(0)}",
        "* KLU solves the extracted netlist's thousands of RC nodes about four times as fast as SPARSE",
        ".option noinit klu",
        "",
        "* supplies; the stand-ins draw from their own",
        "vdd vdd 0 {vdd}",
        "vbias vbias 0 {vdd}",
        "",
        "xbias vbn vbias 0 ota_lin_bias",
        "xvr vr vbias 0 ota_lin_vr",
        "xstand vbh vbs vbias 0 hyst_bias",
        "",
        "* trim pins, MSB first",
        *(f"v{pin} {pin} 0 {{vdd * {pin}}}" for pin in pins),
        "",
        "* outputs held at VR",
        "vf1 f1 vr 0",
        "vf2 f2 vr 0",
        "vin in vr pwl(0 0 1 0)",
        f"xdut in f1 f2 vr vbn vbh vbs {' '.join(pins)} vdd 0 {CELL}",
        "",
        "* G2 for gm2, INP and OUT at VR",
        "vinn2 inn2 vr 0",
        "vout2 out2 vr 0",
        "xg2 vr inn2 out2 vbn vdd 0 ota_lin",
        "",
        "* G1 for V1_eq, INP at VR and OUT at V2_eq",
        "vinn1 inn1 vr 0",
        "vout1 out1 vr 0",
        "xg1 vr inn1 out1 vbn vdd 0 ota_lin",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def defines_ota_lin(netlist):
    return re.search(r"^\s*\.subckt\s+ota_lin\s", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE) is not None


# the drive of IN

class Drive:
    """A piecewise-linear IN from VR, in V against s."""

    def __init__(self, level):
        self.points = [(0.0, float(level))]

    @property
    def time(self):
        return self.points[-1][0]

    @property
    def level(self):
        return self.points[-1][1]

    def hold(self, duration):
        if duration > 0:
            self.points.append((self.time + duration, self.level))

    def ramp(self, level, slope):
        """Moves to level at slope and returns the segment's start and end times."""
        start = self.time
        if level != self.level:
            self.points.append((start + abs(level - self.level) / slope, float(level)))
        return start, self.time

    def vector(self):
        return " ".join(f"{value:.12g}" for point in self.points for value in point)


@dataclass(frozen=True)
class Window:
    """Where a switch of one direction must fall: settle after start and before end, in s."""

    start: float
    end: float
    rising: bool


def coarse_drive(found):
    """A triangle at fast_mv_per_ns from low to high and back, held at high for top_hold_ns, and the
    moment at the middle of that hold."""
    drive = Drive(found.low)
    up = Window(*drive.ramp(found.high, found.fast), True)
    drive.hold(found.top_hold)
    top = drive.time - 0.5 * found.top_hold
    down = Window(*drive.ramp(found.low, found.fast), False)
    return drive, up, down, top


def window_drive(found, slope, upper, lower, margins, hold, end=None):
    """Up through upper and then down through lower at slope, each window beginning its margin short
    of the last reading and ending window_end_mv past it, with fast_mv_per_ns in between and a hold
    before each window. The run starts start_below_mv under the last X_L, where the low state is the
    only one. end, where given, takes the place of window_end_mv."""
    end = found.window_end if end is None else end
    drive = Drive(_clip(found, lower - found.start_below))
    drive.ramp(_clip(found, upper - margins[True]), found.fast)
    drive.hold(hold)
    up = Window(*drive.ramp(_clip(found, upper + end), slope), True)
    drive.ramp(_clip(found, lower + margins[False]), found.fast)
    drive.hold(hold)
    down = Window(*drive.ramp(_clip(found, lower - end), slope), False)
    return drive, up, down


def ramp_drive(found, slope, threshold, rising):
    """From low for a switch up, or high for a switch down, at slope through threshold, from ramp_lead
    before it to ramp_after past it, and no slower than approach_mv_per_ns up to there."""
    sign = 1 if rising else -1
    drive = Drive(found.low if rising else found.high)
    drive.ramp(_clip(found, threshold - sign * slope * found.ramp_lead), max(found.approach, slope))
    window = Window(*drive.ramp(_clip(found, threshold + sign * slope * found.ramp_after), slope), rising)
    return drive, window


def _clip(found, level):
    return min(found.high, max(found.low, level))


# figures from the waveforms

@dataclass(frozen=True)
class Steps:
    """i(vf1) and i(vf2) in A with the state low and high; a sunk current reads negative."""

    f1_low: float
    f1_high: float
    f2_low: float
    f2_high: float

    def height(self, name):
        return getattr(self, f"{name}_low") - getattr(self, f"{name}_high")


def held_steps(table, top):
    """The outputs' currents at the start of a run, held at low, and at top, held at high. Each must
    sink more in the high state."""
    first = {name: float(table[f"i(v{name})"][0]) for name in OUTPUTS}
    held = {name: float(np.interp(top, table["time"], table[f"i(v{name})"])) for name in OUTPUTS}
    steps = Steps(f1_low=first["f1"], f1_high=held["f1"], f2_low=first["f2"], f2_high=held["f2"])
    for name in OUTPUTS:
        if not steps.height(name) > LEAST_STEP_A:
            raise HystBenchError(f"{name.upper()} sinks {1e6 * steps.height(name):.4g} uA more at high than at "
                                 "low, so the state did not change between them")
    return steps


def output_crossings(table, steps, name):
    """Where an output crosses half its step, with +1 where it turns to sinking."""
    low, high = getattr(steps, f"{name}_low"), getattr(steps, f"{name}_high")
    share = (low - table[f"i(v{name})"]) / (low - high)
    return crossings(table["time"], share, 0.5)


def output_state(table, steps, name, moment):
    """0 for the low state's current and 1 for the high state's, at moment."""
    low, high = getattr(steps, f"{name}_low"), getattr(steps, f"{name}_high")
    return float((low - np.interp(moment, table["time"], table[f"i(v{name})"])) / (low - high))


def _word(rising):
    return "up" if rising else "down"


def chattered(found, switches, edge):
    """Crossings that belong to no switch's edge, which is the edge time from the switch's first
    crossing on."""
    return sum(1 for moment, _ in found if not any(start <= moment <= start + edge for start in switches))


def switch_moments(table, steps, up, down, edge, settle=0.0):
    """The moments of the switch up and the switch down, each the later of the two outputs' first
    half-step crossing in its direction, and the count of crossings outside the switches' edges, in
    which an output chattered. The state must be high when the down window begins and low at the
    end, and each switch must come settle after its window's start and before its end."""
    moments, extra = {True: [], False: []}, 0
    for name in OUTPUTS:
        found = output_crossings(table, steps, name)
        rises = [moment for moment, direction in found if direction > 0]
        falls = [moment for moment, direction in found if direction < 0 and moment >= down.start]
        if not rises or not falls:
            raise HystBenchError(f"{name.upper()} did not cross half its step {'up' if not rises else 'down'}")
        if output_state(table, steps, name, down.start) < 0.5:
            raise HystBenchError(f"{name.upper()} had fallen back low when the window down began")
        if output_state(table, steps, name, table["time"][-1]) > 0.5:
            raise HystBenchError(f"{name.upper()} did not end low")
        moments[True].append(rises[0])
        moments[False].append(falls[0])
        extra += chattered(found, (rises[0], falls[0]), edge)
    for window in (up, down):
        moment = max(moments[window.rising])
        if moment < window.start + settle:
            raise EarlySwitch(f"the switch {_word(window.rising)} came {1e9 * (moment - window.start):.1f} ns "
                              f"after its window began, under the {1e9 * settle:.0f} ns to settle", window.rising)
        if moment > window.end:
            raise HystBenchError(f"the switch {_word(window.rising)} came "
                                 f"{1e9 * (moment - window.end):.1f} ns after its window ended")
    return max(moments[True]), max(moments[False]), extra


def level_at(table, moment):
    return float(np.interp(moment, table["time"], table["vin"]))


def zero_slope(readings, power):
    """The threshold at zero slope from the last two (slope, level) readings, for a lag past the
    threshold that grows as slope**power."""
    (fast, fast_level), (slow, slow_level) = readings[-2:]
    if not 0 < slow < fast:
        raise HystBenchError(f"readings at {fast:g} and then {slow:g} V/s, the later one must be slower")
    return slow_level - (fast_level - slow_level) / ((fast / slow) ** power - 1)


def ramp_delays(table, steps, threshold, window, edge):
    """Delay of each output from IN's crossing of threshold on the ramp to the output's first
    half-step crossing after the ramp began, in s, and the count of crossings past that switch's edge."""
    sign = 1 if window.rising else -1
    time, started = table["time"], table["time"] >= window.start
    passed = [moment for moment, direction in crossings(time[started], table["vin"][started], threshold)
              if direction == sign]
    if not passed:
        raise HystBenchError(f"IN did not pass {1e3 * threshold:.3f} mV {_word(window.rising)} on the ramp")
    delays, extra = {}, 0
    for name in OUTPUTS:
        if (output_state(table, steps, name, window.start) > 0.5) == window.rising:
            raise HystBenchError(f"{name.upper()} had switched {_word(window.rising)} before the ramp began")
        later = [(moment, direction) for moment, direction in output_crossings(table, steps, name)
                 if moment > window.start]
        if not later or later[0][1] != sign:
            raise HystBenchError(f"{name.upper()} did not switch {_word(window.rising)} on the ramp")
        if later[0][0] > window.end:
            raise HystBenchError(f"{name.upper()} switched {_word(window.rising)} after the ramp ended")
        delays[name] = later[0][0] - passed[0]
        extra += chattered(later, (later[0][0],), edge)
    return delays, extra


def slope_name(slope):
    """0.6 mV/ns, given in V/s, as 0p6 for a figure's name."""
    return f"{slope / 1e6:g}".replace(".", "p")


# the session

@dataclass(frozen=True)
class Hysteresis:
    """X_U and X_L in V from VR at zero slope, the steps, and every reading as (slope, X_U, X_L)."""

    upper: float
    lower: float
    steps: Steps
    readings: tuple

    @property
    def width(self):
        return self.upper - self.lower


class Run:
    """The runs of one corner or sample in one session."""

    def __init__(self, session, folder, found):
        self.session, self.folder, self.found = session, Path(folder), found
        self.measured, self.chatter, self.ramp_chatter, self.latest = {}, {}, 0, None
        (self.folder / LOG).write_text("")
        session.send("set wr_singlescale", "set wr_vecnames", "set numdgt=15")

    def note(self, text):
        with open(self.folder / LOG, "a") as log:
            log.write(text + "\n")

    def set_code(self, code):
        # alterparam takes one parameter a command
        self.session.send(*(f"alterparam {name.lower()}={level}" for name, level in trim.pins(PREFIX, code)),
                          "reset")

    def transient(self, drive, step, name):
        """One transient of drive into name.txt. A run that ngspice gives up with too small a time step
        is run once more at half the step, because the failure follows the sequence of steps rather
        than the circuit."""
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        started = time.monotonic()
        commands = [f"alter @vin[pwl] = [ {drive.vector()} ]", f"save {SAVED}", "",
                    "let vin = v(in) - v(vr)", f"wrdata {path.name} vin i(vf1) i(vf2)"]
        for attempt in range(2):
            commands[2] = f"tran {step:.6g} {drive.time:.12g} 0 {step:.6g}"
            try:
                self.session.send(*commands)
                break
            except SessionError as error:
                if attempt or "timestep too small" not in str(error).lower():
                    raise
                self.note(f"{name}: {error}; run again at half the step")
                step /= 2
        self.note(f"{name}: {1e6 * drive.time:.3f} us in {time.monotonic() - started:.2f} s")
        return read_wrdata(path, TRAN_COLUMNS)

    def sweep(self, source, span, step, current, columns, name):
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        self.session.send(f"save {SAVED}", f"dc {source} {-span:.9g} {span:.9g} {step:.9g}",
                          f"wrdata {path.name} {current}")
        table = read_wrdata(path, columns)
        check_grid(table["v-sweep"], span, step)
        return table["v-sweep"], table[current]

    def gm2(self):
        vd, current = self.sweep("vinn2", self.found.gm_span, self.found.gm_step, "i(vout2)", GM_COLUMNS,
                                 "hyst_gm2")
        return abs(centre_slope(vd, current))

    def v1_eq(self, v2_eq):
        """INN of G1 at zero output current with OUT at v2_eq, both in V from VR."""
        self.session.send(f"alter vout1 dc = {v2_eq:.9g}")
        vd, current = self.sweep("vinn1", self.found.v1_span, self.found.v1_step, "i(vout1)", V1_COLUMNS,
                                 "hyst_v1eq")
        return zero_crossing(vd, current)

    def hysteresis(self, code):
        """Both thresholds at code, from windows at each slower slope; a switch before its window settled
        starts that window twice as far back, up to retries times. The first code of a session begins
        with a coarse triangle, and a later one with its first window a margin either side of the last
        code's thresholds, or the triangle where that window finds none. A code is run once, because a
        second run of it in the same session repeats the first exactly."""
        self.set_code(code)
        if code not in self.measured:
            self.measured[code] = self._hysteresis(code)
            self.latest = self.measured[code]
        return self.measured[code]

    def _hysteresis(self, code):
        found = self.found
        if self.latest is not None:
            try:
                return self._windows(code, self.latest.steps, self.latest.upper, self.latest.lower,
                                     found.margins[0])
            except HystBenchError as error:
                self.note(f"code {code}: {error}; the coarse triangle runs")
        drive, up, down, top = coarse_drive(found)
        table = self.transient(drive, found.slow_step, f"hyst_c{code:02d}_coarse")
        steps = held_steps(table, top)
        *moments, extra = switch_moments(table, steps, up, down, found.edge)
        upper, lower = (level_at(table, moment) for moment in moments)
        result = self._windows(code, steps, upper, lower)
        self.chatter[code] += extra
        return result

    def _windows(self, code, steps, upper, lower, first_end=None):
        found = self.found
        self.chatter[code] = 0
        readings = []
        for stage, (slope, margin) in enumerate(zip(found.windows, found.margins), start=1):
            margins = {True: margin, False: margin}
            end = first_end if stage == 1 else None
            for attempt in range(found.retries + 1):
                drive, up, down = window_drive(found, slope, upper, lower, margins, found.window_holds[stage - 1],
                                               end)
                name = f"hyst_c{code:02d}_w{stage}" + (f"_{attempt}" if attempt else "")
                table = self.transient(drive, found.slow_step, name)
                try:
                    *moments, extra = switch_moments(table, steps, up, down, found.edge, found.settle)
                    self.chatter[code] += extra
                    break
                except EarlySwitch as early:
                    if attempt == found.retries:
                        raise
                    self.note(f"{name}: {early}; the margin {1e3 * margins[early.rising]:g} mV doubled")
                    margins[early.rising] *= 2
            upper, lower = (level_at(table, moment) for moment in moments)
            readings.append((slope, upper, lower))
            self.note(f"code {code} at {slope / 1e6:g} mV/ns: X_U {1e3 * upper:.4f} mV, X_L {1e3 * lower:.4f} mV")
        power = found.lag_exponent
        result = Hysteresis(upper=zero_slope([(slope, value) for slope, value, _ in readings], power),
                            lower=zero_slope([(slope, value) for slope, _, value in readings], power),
                            steps=steps, readings=tuple(readings))
        self.note(f"code {code} at zero slope: X_U {1e3 * result.upper:.4f} mV, X_L {1e3 * result.lower:.4f} mV")
        return result

    def delays(self, slope, hysteresis):
        """Rising delay at X_U and falling delay at X_L of each output, in s, by direction."""
        found = {}
        step = dict(zip(self.found.ramps, self.found.ramp_steps))[slope]
        for rising, threshold in ((True, hysteresis.upper), (False, hysteresis.lower)):
            drive, window = ramp_drive(self.found, slope, threshold, rising)
            table = self.transient(drive, step, f"hyst_ramp_{slope_name(slope)}_{_word(rising)}")
            found[rising], extra = ramp_delays(table, hysteresis.steps, threshold, window, self.found.edge)
            self.ramp_chatter += extra
        return found


# the bench

def width_norm(hysteresis, gm2):
    """(X_U - X_L) |gm2| / F2 step."""
    return hysteresis.width * gm2 / hysteresis.steps.height("f2")


BENCHES = ("thresholds", "delays")


def reversed_code(code):
    return int("".join(str(level) for level in trim.bits(code))[::-1], 2)


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise HystBenchError(f"{name} is not set")
    return value


def bench(sizes=ROOT / SIZES, bench_settings=ROOT / SETTINGS, include=ROOT / INCLUDE, kind="thresholds"):
    """The figures of one corner or sample of signoff's run, by name."""
    if kind not in BENCHES:
        raise HystBenchError(f"no bench kind {kind!r}; the kinds are {', '.join(BENCHES)}")
    folder = Path(_environment("SIGNOFF_DIR"))
    header, netlist = Path(_environment("SIGNOFF_HEADER")), Path(_environment("SIGNOFF_NETLIST"))
    tail = tail_current_ua(_environment("SIGNOFF_CORNER"), sizes)
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    return run_bench(folder, header, netlist, tail, kind, sample, sizes, bench_settings, include)


def run_bench(folder, header, netlist, tail, kind, sample=False, sizes=ROOT / SIZES, bench_settings=ROOT / SETTINGS,
              include=ROOT / INCLUDE):
    """The G4 calibration and then the thresholds, steps and X_L - V1_eq at the trimmed code and the
    width at the reversed code (kind "thresholds"; a mismatch sample leaves out the reversed code), or
    the delays against slope at the trimmed code (kind "delays"), in folder, ota_lin's tail at tail uA."""
    if kind not in BENCHES:
        raise HystBenchError(f"no bench kind {kind!r}; the kinds are {', '.join(BENCHES)}")
    folder, header, netlist = Path(folder), Path(header), Path(netlist)
    for path in (header, netlist, include):
        if not path.is_file():
            raise HystBenchError(f"{path}: no such file")
    found, point, target = settings(bench_settings), design_point(sizes), calibrate.g4_target()

    prepare(folder)
    lin = None if defines_ota_lin(netlist) else LIN_NETLIST
    (folder / DECK).write_text(deck_text(header, netlist, include, tail, lin))
    with Session(DECK, folder) as session:
        run = Run(session, folder, found)
        gm2 = run.gm2()

        def measure(code):
            found_width = width_norm(run.hysteresis(code), gm2)
            run.note(f"code {code}: width {found_width:.5f}")
            return found_width

        search = calibrate.successive_approximation(measure, target)
        trim_file = folder / calibrate.G4_FILE
        calibrate.write_trim(trim_file, search.code)
        code = calibrate.read_trim(trim_file)
        hysteresis = run.hysteresis(code)

        if kind == "delays":
            return delay_figures(run, hysteresis, gm2, point, code)
        unit = hysteresis.steps.height("f2") / gm2
        v1_eq = run.v1_eq(point.shift * unit)
        printed = figures(code, hysteresis, gm2, v1_eq)
        printed["chatter"] = run.chatter[code]
        if not sample:
            printed["width_reversed_norm"] = width_norm(run.hysteresis(reversed_code(code)), gm2)
    return printed


def delay_figures(run, hysteresis, gm2, point, code):
    """The delays of each ramp slope at the trimmed code, the two rows' delays times omega0, and the
    chatter of the ramps."""
    found = run.found
    omega0 = gm2 / (1e-12 * point.c_pf)
    delays = {slope: run.delays(slope, hysteresis) for slope in found.ramps}
    printed = {"code": code,
               "delay_up_norm": max(delays[found.delay_up][True].values()) * omega0,
               "delay_down_norm": max(delays[found.delay_down][False].values()) * omega0,
               "omega0_rad_per_us": 1e-6 * omega0,
               "chatter": run.ramp_chatter}
    for slope, both in delays.items():
        printed[f"delay_up_ns_{slope_name(slope)}"] = 1e9 * max(both[True].values())
        printed[f"delay_down_ns_{slope_name(slope)}"] = 1e9 * max(both[False].values())
    return printed


# the corner crossings

CROSSING_RUN = Path("build") / "hyst_crossings"
CROSSING_NETLIST = Path("build") / "signoff" / "chaos_core" / "netlists" / "hyst.spice"
CROSSING_GENERATOR = "python3 -m skyspiral.hystbench crossings"
# (figure, heading, digits, the [[spec]] row whose limits mark it, and whether the row bounds its magnitude)
CROSSING_COLUMNS = [
    ("code", "G4 code", 0, None, False),
    ("width_norm", "normalised width", 4, "hyst_cell_width", False),
    ("step_ratio_err_pct", "step ratio error (%)", 3, "hyst_step_ratio_err", False),
    ("xl_offset_mv", "X_L - V1_eq (mV)", 3, "hyst_xl_offset_abs", True),
    ("delay_up_norm", "rising delay x omega0 at 0.6 mV/ns", 4, "hyst_delay_up", False),
    ("delay_down_norm", "falling delay x omega0 at 2.6 mV/ns", 4, "hyst_delay_down", False),
    ("gm2_us", "gm2 (uS)", 2, None, False),
    ("chatter", "chatter, static runs and ramps", 0, None, False),
]


def row_limits(config=ROOT / spec.CONFIG):
    """(least, greatest) of each [[spec]] row that marks a crossing column, from the specification."""
    try:
        rows = {row.get("name"): row for row in spec.read(config)["spec"]}
    except spec.SpecError as error:
        raise HystBenchError(str(error)) from None
    found = {}
    for _, _, _, name, _ in CROSSING_COLUMNS:
        if name is None:
            continue
        if name not in rows:
            raise HystBenchError(f"the specification has no row {name}")
        found[name] = (rows[name].get("min"), rows[name].get("max"))
    return found


def crossing_header(condition, path):
    """The kit's corner sections of a crossing, as signoff writes a corner's header."""
    _, mos, res, vdd, temp = condition
    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    Path(path).write_text("\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_{mos}",
        f".lib {models / 'cornerRES.lib'} {res}",
        ".option seed=1",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]) + "\n")


def crossing_tail(condition, sizes=ROOT / SIZES):
    """ota_lin's tail current of the specification's corner with the crossing's transistors. The
    sizer predicts the law only at those corners, and G1 and G2 serve to normalise the width and
    find V1_eq, which the bench measures on them."""
    _, mos, _, _, _ = condition
    names = [name for name, corner in spec.corners().items() if corner["process"] == mos]
    if not names:
        raise HystBenchError(f"no corner of the specification has {mos} transistors")
    return names[0], tail_current_ua(names[0], sizes)


def _crossing_task(index, condition, kind, netlist):
    folder = ROOT / CROSSING_RUN / f"{index}_{kind}"
    folder.mkdir(parents=True, exist_ok=True)
    crossing_header(condition, folder / "header.spice")
    _, tail = crossing_tail(condition)
    return run_bench(folder, folder / "header.spice", netlist, tail, kind)


def crossing_rows(netlist, jobs):
    try:
        conditions = headroom.crossing_conditions(headroom.corners())
    except headroom.HeadroomError as error:
        raise HystBenchError(str(error)) from None
    if not Path(netlist).is_file():
        raise HystBenchError(f"{netlist}: no such file, run signoff first")
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {(index, kind): pool.submit(_crossing_task, index, condition, kind, Path(netlist).resolve())
                   for index, condition in enumerate(conditions) for kind in BENCHES}
        results = {key: future.result() for key, future in futures.items()}
    rows = []
    for index, condition in enumerate(conditions):
        merged = dict(results[(index, "thresholds")])
        delays = results[(index, "delays")]
        merged["delay_up_norm"], merged["delay_down_norm"] = delays["delay_up_norm"], delays["delay_down_norm"]
        merged["chatter"] += delays["chatter"]
        if delays["code"] != merged["code"]:
            raise HystBenchError(f"{condition[0]}: the two benches calibrated to codes {merged['code']} and "
                                 f"{delays['code']}")
        rows.append((condition[0], crossing_tail(condition)[0], merged))
    return rows


def outside(value, limit):
    if limit is None:
        return False
    least, greatest = limit
    return (least is not None and value < least) or (greatest is not None and value > greatest)


def crossing_text(rows, netlist, limits=None):
    limits = row_limits() if limits is None else limits
    heading = ["crossing", "ota_lin tail of", *(title for _, title, _, _, _ in CROSSING_COLUMNS)]
    body = []
    for label, corner, values in rows:
        cells = [label, corner]
        for figure, _, digits, row, magnitude in CROSSING_COLUMNS:
            value = values[figure]
            text = f"{value:.{digits}f}"
            marked = row is not None and outside(abs(value) if magnitude else value, limits[row])
            cells.append(f"**{text}**" if marked else text)
        body.append(cells)
    widths = [max(len(row[column]) for row in [heading, *body]) for column in range(len(heading))]
    rule = "  ".join("=" * width for width in widths)
    lines = [f".. generated by {CROSSING_GENERATOR} from {netlist}; do not edit", "",
             rule, "  ".join(cell.ljust(width) for cell, width in zip(heading, widths)).rstrip(), rule,
             *("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body),
             rule, ""]
    return "\n".join(lines)


def figures(code, hysteresis, gm2, v1_eq):
    f1, f2 = hysteresis.steps.height("f1"), hysteresis.steps.height("f2")
    offset = hysteresis.lower - v1_eq
    return {
        "width_norm": width_norm(hysteresis, gm2),
        "step_ratio_err_pct": 100 * abs(f1 / f2 / STEP_RATIO - 1),
        "xl_offset_mv": 1e3 * offset,
        "xl_offset_abs_mv": 1e3 * abs(offset),
        "code": code,
        "xl_mv": 1e3 * hysteresis.lower,
        "xu_mv": 1e3 * hysteresis.upper,
        "width_mv": 1e3 * hysteresis.width,
        "f1_step_ua": 1e6 * f1,
        "f2_step_ua": 1e6 * f2,
        "gm2_us": 1e6 * gm2,
        "u_mv": 1e3 * f2 / gm2,
        "v1_eq_mv": 1e3 * v1_eq,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skyspiral.hystbench")
    commands = parser.add_subparsers(dest="command")
    written = commands.add_parser("include", help="write the stand-ins' include")
    written.add_argument("-o", "--output", required=True)
    commands.add_parser("delays", help="the signoff command of the delays, run in $SIGNOFF_DIR")
    crossed = commands.add_parser("crossings", help="both benches at the corner crossings, into a table")
    crossed.add_argument("-o", "--output", required=True)
    crossed.add_argument("--netlist", default=str(CROSSING_NETLIST))
    crossed.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "include":
            write_beside(arguments.output, include_text())
            return 0
        if arguments.command == "crossings":
            write_beside(arguments.output, crossing_text(crossing_rows(arguments.netlist, arguments.jobs),
                                                         arguments.netlist))
            return 0
        printed = bench(kind=arguments.command or "thresholds")
    except (MeasureError, SessionError, TrimError, BenchError, SizesError, kit.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
