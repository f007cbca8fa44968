"""The trim-reach study: the G6 values that null the jump of the break method.

python3 -m skyspiral.trimreach -o doc/trim_reach.rst [--trim design/trim.toml]
"""

import argparse
import math
import multiprocessing
import sys
import time
from dataclasses import dataclass, replace
from itertools import product
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from tqdm import tqdm

from skyspiral import chain, lyapunov
from skyspiral.delaymap import (SCAN_COUNT, SCAN_STEP, SCAN_TOP, Circuit, DelayMap, MapError, NullError,
                                break_at, null, sigma_eff)
from skyspiral.files import read_toml, write_beside
from skyspiral.returnmap import BREAK_FIT_OFFSETS, FREE_RUN_START, LI_YORKE_STEP
from skyspiral.system import ParameterError, System

FACTS = Path("design") / "trim_reach.toml"
CHOICES = Path("design") / "choices.toml"
TRIM = Path("design") / "trim.toml"
GENERATOR = "python3 -m skyspiral.trimreach"

WORKERS = 3

# seeds of the sampled map behind the exponent, placed as the map bench places its own
SAMPLES = 1200


class StudyError(ValueError):
    """An input file or a value that the study cannot use."""


# inputs

@dataclass(frozen=True)
class Corner:
    name: str
    omega0: float
    rising: tuple
    falling: tuple
    rising_ns: tuple
    falling_ns: tuple
    source: str
    note: str | None = None


@dataclass(frozen=True)
class Check:
    name: str
    cases: tuple
    plan: str
    source: str
    shift_from: str | None
    jump_at: float | None


@dataclass(frozen=True)
class Facts:
    unit: float
    f0: float
    offsets_mv: tuple
    a2: float
    a2_error: float
    gamma: float
    probe_lead_ns: float
    residual_ns: float
    corners: tuple
    margin: float
    codes: int
    code_centre: int
    fault_jump: float
    lead_sweep_ns: tuple
    chatter: float
    delay_ratio: float
    delay_corner: str
    plan: dict
    checks: tuple
    sources: dict

    @property
    def omega0(self):
        return 2 * math.pi * self.f0


def _table(data, name, path):
    table = data.get(name)
    if not isinstance(table, dict):
        raise StudyError(f"{path}: no table [{name}]")
    return table


def _number(table, key, where, positive=False):
    value = table.get(key)
    if value is None:
        raise StudyError(f"{where}: no key {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where}: {key} is not a number: {value!r}")
    if positive and not value > 0:
        raise StudyError(f"{where}: {key} must be positive, not {value!r}")
    return float(value)


def _numbers(table, key, where, positive=False):
    value = table.get(key)
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        value = [value]
    if not isinstance(value, list) or not value:
        raise StudyError(f"{where}: {key} must be a number or a list of numbers, not {value!r}")
    return tuple(_number({key: item}, key, where, positive) for item in value)


def _text(table, key, where):
    value = table.get(key)
    if not isinstance(value, str) or not value.strip():
        raise StudyError(f"{where}: {key} must be a text")
    return value


def _count(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise StudyError(f"{where}: {key} must be a positive integer, not {value!r}")
    return value


def load(facts_path=FACTS, choices_path=CHOICES):
    """The study's facts, with U and f0 from the designer's choices."""
    try:
        point = chain.design_point(choices_path)
    except chain.ChainError as error:
        raise StudyError(str(error)) from None
    data = read_toml(facts_path, StudyError)
    path = facts_path
    sources = {}

    offset = _table(data, "offset", path)
    offsets = _numbers(offset, "xl_mv", f"{path} [offset]")
    if 0.0 in offsets or len(set(offsets)) != len(offsets):
        raise StudyError(f"{path} [offset]: xl_mv lists 0 or a value twice; 0 is the base case of every corner")
    if min(offsets) >= 0 or max(offsets) <= 0:
        raise StudyError(f"{path} [offset]: xl_mv needs offsets on both sides of 0")
    sources["offset"] = _text(offset, "source", f"{path} [offset]")

    ratio = _table(data, "ratio", path)
    a2 = _number(ratio, "a2", f"{path} [ratio]")
    a2_error = _number(ratio, "error_percent", f"{path} [ratio]", positive=True)
    sources["ratio"] = _text(ratio, "source", f"{path} [ratio]")

    nodes = _table(data, "nodes", path)
    gamma = _number(nodes, "gamma", f"{path} [nodes]", positive=True)
    sources["nodes"] = _text(nodes, "source", f"{path} [nodes]")

    probe = _table(data, "probe_lead", path)
    probe_lead_ns = _number(probe, "c_ns", f"{path} [probe_lead]", positive=True)
    sources["probe_lead"] = _text(probe, "source", f"{path} [probe_lead]")

    residual = _table(data, "residual", path)
    residual_ns = _number(residual, "delay_ns", f"{path} [residual]", positive=True)
    sources["residual"] = _text(residual, "source", f"{path} [residual]")

    trim = _table(data, "trim", path)
    margin = _number(trim, "margin", f"{path} [trim]", positive=True)
    codes = _count(trim, "codes", f"{path} [trim]")
    code_centre = _count(trim, "code_centre", f"{path} [trim]")
    if not code_centre < codes - 1:
        raise StudyError(f"{path} [trim]: code_centre {code_centre} must lie inside 0 to {codes - 1}")
    sources["trim"] = _text(trim, "source", f"{path} [trim]")

    fault = _table(data, "fault", path)
    fault_jump = _number(fault, "doubled_g6_jump", f"{path} [fault]", positive=True)
    sources["fault"] = _text(fault, "source", f"{path} [fault]")

    sweep = _table(data, "lead_sweep", path)
    first = _number(sweep, "first_ns", f"{path} [lead_sweep]", positive=True)
    step = _number(sweep, "step_ns", f"{path} [lead_sweep]", positive=True)
    count = _count(sweep, "count", f"{path} [lead_sweep]")
    lead_sweep_ns = tuple(round(first + index * step, 9) for index in range(count))
    sources["lead_sweep"] = _text(sweep, "source", f"{path} [lead_sweep]")

    chatter_table = _table(data, "chatter", path)
    chatter = _number(chatter_table, "c_omega0", f"{path} [chatter]", positive=True)
    sources["chatter"] = _text(chatter_table, "source", f"{path} [chatter]")

    rule = _table(data, "lead_rule", path)
    delay_ratio = _number(rule, "delay_ratio", f"{path} [lead_rule]", positive=True)
    delay_corner = _text(rule, "corner", f"{path} [lead_rule]")
    sources["lead_rule"] = _text(rule, "source", f"{path} [lead_rule]")

    table = _table(data, "plan", path)
    plan = {key: _number(table, key, f"{path} [plan]")
            for key in ("range_low", "range_high", "centre", "lsb", "budget_mv", "doubled_sigma",
                        "doubled_jump_low", "doubled_jump_high")}
    sources["plan"] = _text(table, "source", f"{path} [plan]")

    facts = Facts(unit=point.unit, f0=point.f0, offsets_mv=tuple(sorted(offsets)), a2=a2, a2_error=a2_error,
                  gamma=gamma, probe_lead_ns=probe_lead_ns, residual_ns=residual_ns, corners=(), margin=margin,
                  codes=codes, code_centre=code_centre, fault_jump=fault_jump, lead_sweep_ns=lead_sweep_ns,
                  chatter=chatter, delay_ratio=delay_ratio, delay_corner=delay_corner, plan=plan, checks=(),
                  sources=sources)
    if all(chatters(facts, lead_ns) for lead_ns in lead_sweep_ns):
        raise StudyError(f"{path} [lead_sweep]: every lead from {lead_sweep_ns[0]:g} to {lead_sweep_ns[-1]:g} ns "
                         f"has c omega0 over the chatter bound of {chatter:g}")
    facts = replace(facts, corners=_corners(data, path, facts))
    if delay_corner not in {corner.name for corner in facts.corners}:
        raise StudyError(f"{path} [lead_rule]: corner {delay_corner!r} is no [[corner]] of the file")
    return replace(facts, checks=_checks(data, path, facts))


def lead_of(facts, lead_ns):
    """c omega0 of a lead given in ns at the design f0.

    The rppd lead and the cap_cmim Cx1 make c omega0 a resistor ratio, so every
    corner takes this value whatever its own f0.
    """
    return lead_ns * 1e-9 * facts.omega0


def chatters(facts, lead_ns):
    return lead_of(facts, lead_ns) > facts.chatter


def _corners(data, path, facts):
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries or not all(isinstance(item, dict) for item in entries):
        raise StudyError(f"{path}: no [[corner]] tables")
    corners = {}
    for entry in entries:
        name = _text(entry, "name", f"{path} [[corner]]")
        where = f"{path} [[corner]] {name}"
        if name in corners:
            raise StudyError(f"{where}: the name is used twice")
        source = _text(entry, "source", where)
        note = _text(entry, "note", where) if "note" in entry else None
        if "base" in entry:
            base = corners.get(entry["base"])
            if base is None:
                raise StudyError(f"{where}: base {entry['base']!r} is no corner listed above it")
            scale = _number(entry, "rising_scale", where, positive=True)
            corners[name] = replace(base, name=name, rising=tuple(scale * value for value in base.rising),
                                    rising_ns=tuple(scale * value for value in base.rising_ns), source=source,
                                    note=note)
            continue
        omega0 = facts.omega0 * _number(entry, "f0_ratio", where, positive=True)
        rising_ns = _numbers(entry, "rising_ns", where, positive=True)
        falling_ns = _numbers(entry, "falling_ns", where, positive=True)
        corners[name] = Corner(name=name, omega0=omega0, rising=tuple(value * 1e-9 * omega0 for value in rising_ns),
                               falling=tuple(value * 1e-9 * omega0 for value in falling_ns),
                               rising_ns=rising_ns, falling_ns=falling_ns, source=source, note=note)
    return tuple(corners.values())


CHECK_KEYS = {"name", "rising_ns", "falling_ns", "probe_lead", "lead_ratio", "f0_mhz", "u_v", "xl_mv",
              "plan", "source", "shift_from", "jump_at"}


def _checks(data, path, facts):
    entries = data.get("check", [])
    if not isinstance(entries, list) or not all(isinstance(item, dict) for item in entries):
        raise StudyError(f"{path}: [[check]] must be tables")
    checks = []
    for entry in entries:
        name = _text(entry, "name", f"{path} [[check]]")
        where = f"{path} [[check]] {name}"
        unknown = set(entry) - CHECK_KEYS
        if unknown:
            raise StudyError(f"{where}: unknown key {', '.join(sorted(unknown))}")
        f0 = _number(entry, "f0_mhz", where, positive=True) * 1e6 if "f0_mhz" in entry else facts.f0
        unit = _number(entry, "u_v", where, positive=True) if "u_v" in entry else facts.unit
        omega0 = 2 * math.pi * f0
        rising = _numbers(entry, "rising_ns", where) if "rising_ns" in entry else (0.0,)
        falling = _numbers(entry, "falling_ns", where) if "falling_ns" in entry else (0.0,)
        if min(rising + falling) < 0:
            raise StudyError(f"{where}: a delay is negative")
        offset = _number(entry, "xl_mv", where) if "xl_mv" in entry else 0.0
        shift_from = entry.get("shift_from")
        if shift_from is not None and shift_from not in {check.name for check in checks}:
            raise StudyError(f"{where}: shift_from {shift_from!r} is no check listed above it")
        jump_at = _number(entry, "jump_at", where) if "jump_at" in entry else None
        probe_lead = entry.get("probe_lead", False)
        if not isinstance(probe_lead, bool):
            raise StudyError(f"{where}: probe_lead must be true or false, not {probe_lead!r}")
        if probe_lead and "lead_ratio" in entry:
            raise StudyError(f"{where}: probe_lead and lead_ratio exclude each other")
        cases = []
        for up, down in product(rising, falling):
            if "lead_ratio" in entry:
                lead_ns = _number(entry, "lead_ratio", where) * up
            else:
                lead_ns = facts.probe_lead_ns if probe_lead else 0.0
            try:
                circuit = Circuit(delay_up=up * 1e-9 * omega0, delay_down=down * 1e-9 * omega0,
                                  lead=lead_ns * 1e-9 * omega0, offset=offset * 1e-3 / unit)
            except ParameterError as error:
                raise StudyError(f"{where}: {error}") from None
            label = name if len(rising) * len(falling) == 1 else f"{name}, {up:g}/{down:g} ns"
            cases.append(Case(group="check", label=label, system=System(a2=facts.a2), circuit=circuit,
                              role="check", jump_at=jump_at))
        checks.append(Check(name=name, cases=tuple(cases), plan=_text(entry, "plan", where),
                            source=_text(entry, "source", where), shift_from=shift_from, jump_at=jump_at))
    return tuple(checks)


# cases

@dataclass(frozen=True)
class Case:
    group: str
    label: str
    system: System
    circuit: Circuit
    role: str
    offset_mv: float = 0.0
    a2_percent: float = 0.0
    gamma1: float = 0.0
    gamma2: float = 0.0
    residual_ns: float = 0.0
    lead_ns: float = 0.0
    direct: bool = False
    jump_at: float | None = None

    @property
    def name(self):
        return f"{self.group}, {self.label}"


def group_name(corner, up_ns, down_ns):
    return f"{corner.name} {up_ns:g}/{down_ns:g}"


def corner_cases(facts, corner, lead_ns):
    """Every case of one corner at one lead: the base, one factor at a time, and the extremes together.

    The delays are normalised at the corner's own f0 and the lead at the design f0.
    """
    lead = lead_of(facts, lead_ns)
    cases = []
    for (up, up_ns), (down, down_ns) in product(zip(corner.rising, corner.rising_ns),
                                                zip(corner.falling, corner.falling_ns)):
        group = group_name(corner, up_ns, down_ns)

        def case(label, offset_mv=0.0, a2_percent=0.0, gammas=(0.0, 0.0), residual_ns=0.0, direct=False):
            residual = residual_ns * 1e-9 * corner.omega0
            circuit = Circuit(delay_up=up + residual, delay_down=down + residual, lead=lead, gamma1=gammas[0],
                              gamma2=gammas[1], offset=offset_mv * 1e-3 / facts.unit)
            system = System(a2=facts.a2 * (1 + a2_percent / 100))
            return Case(group=group, label=label, system=system, circuit=circuit, role="range",
                        offset_mv=offset_mv, a2_percent=a2_percent, gamma1=gammas[0], gamma2=gammas[1],
                        residual_ns=residual_ns, lead_ns=lead_ns, direct=direct)

        # the base and one factor at a time
        cases.append(case("base", direct=True))
        for offset_mv in facts.offsets_mv:
            cases.append(case(f"X_L {offset_mv:+g} mV", offset_mv=offset_mv))
        for sign in (-1, 1):
            cases.append(case(f"a2 {sign * facts.a2_error:+g}%", a2_percent=sign * facts.a2_error))
        for first, second in product((-1, 1), repeat=2):
            gammas = (first * facts.gamma, second * facts.gamma)
            cases.append(case(f"gamma {gammas[0]:+g}/{gammas[1]:+g}", gammas=gammas))
        for sign in (-1, 1):
            cases.append(case(f"residual {sign * facts.residual_ns:+g} ns", residual_ns=sign * facts.residual_ns))

        # the offset ends with every other factor at either end
        for offset_mv, a2_sign, gamma_sign, residual_sign in product(
                (min(facts.offsets_mv), max(facts.offsets_mv)), (-1, 1), (-1, 1), (-1, 1)):
            gamma = gamma_sign * facts.gamma
            cases.append(case(f"X_L {offset_mv:+g} mV, a2 {a2_sign * facts.a2_error:+g}%, "
                              f"gamma {gamma:+g}/{gamma:+g}, residual {residual_sign * facts.residual_ns:+g} ns",
                              offset_mv=offset_mv, a2_percent=a2_sign * facts.a2_error, gammas=(gamma, gamma),
                              residual_ns=residual_sign * facts.residual_ns))
    return cases


def ideal_cases(facts):
    """No delay and no lead, with 1 mV of X_L offset either way at this U."""
    return [Case(group="ideal", label="base" if not offset_mv else f"X_L {offset_mv:+g} mV",
                 system=System(a2=facts.a2), circuit=Circuit(offset=offset_mv * 1e-3 / facts.unit),
                 role="ideal", offset_mv=offset_mv) for offset_mv in (0.0, -1.0, 1.0)]


def base_labels(facts):
    return ("base", f"residual {-facts.residual_ns:+g} ns", f"residual {facts.residual_ns:+g} ns")


def base_cases(facts, lead_ns):
    """The cases of the lead sweep: no offset, nominal a2 and node conductances, with and without the
    residual delay, in every delay combination of every corner."""
    labels = base_labels(facts)
    return [case for corner in facts.corners for case in corner_cases(facts, corner, lead_ns) if case.label in labels]


def range_cases(facts, lead_ns):
    return [case for corner in facts.corners for case in corner_cases(facts, corner, lead_ns)]


def common_cases(facts):
    return ideal_cases(facts) + [case for check in facts.checks for case in check.cases]


# one case

@dataclass(frozen=True)
class Result:
    case: Case
    sigma: float | None = None
    sigma_eff: float | None = None
    p_sep: float | None = None
    top: float | None = None
    li_yorke: object = None
    lyapunov: float | None = None
    direct: float | None = None
    jump_at: float | None = None
    error: str | None = None
    notes: tuple = ()

    @property
    def nulled(self):
        return self.sigma is not None

    @property
    def chaotic(self):
        return (self.nulled and self.li_yorke is not None and self.li_yorke.holds
                and self.lyapunov is not None and self.lyapunov > 0)


class SampledMap:
    """The map from seeds, interpolated monotonically on each side of the break.

    A map with delay can hold more corners than the ideal map's break and kink, so
    only the break, with both of its limits, is placed explicitly.
    """

    def __init__(self, points, values, found):
        points, values = np.asarray(points, dtype=float), np.asarray(values, dtype=float)
        below, above = points < found.p_sep, points > found.p_sep
        self.p_sep = found.p_sep
        self.below = PchipInterpolator(np.concatenate([[0.0], points[below], [found.p_sep]]),
                                       np.concatenate([[0.0], values[below], [found.left]]))
        self.above = PchipInterpolator(np.concatenate([[found.p_sep], points[above]]),
                                       np.concatenate([[found.right], values[above]]))

    def __call__(self, p):
        return float((self.below if p < self.p_sep else self.above)(p))

    def derivative(self, p):
        return float((self.below if p < self.p_sep else self.above)(p, 1))


def sampled_map(delay_map, found, count=SAMPLES):
    seeds = np.unique(delay_map.seeds(count, found))
    seeds = seeds[(seeds > 0) & (seeds != found.p_sep)]
    return SampledMap(seeds, delay_map.sample(seeds), found)


def solve(case):
    """Null, period three and exponent of one case; the null alone for the checks."""
    try:
        sigma, found = null(case.system, case.circuit, case.name)
    except NullError as error:
        return Result(case=case, error=str(error))
    jump_at = None
    if case.jump_at is not None:
        jump_at = break_at(case.system, case.circuit, case.jump_at).jump
    if case.role == "check":
        return Result(case=case, sigma=sigma, sigma_eff=sigma_eff(sigma, case.circuit), p_sep=found.p_sep,
                      top=found.left, jump_at=jump_at)

    delay_map = DelayMap(replace(case.system, sigma=sigma), case.circuit)
    notes = []
    try:
        found_li_yorke = delay_map.li_yorke(stop=found.left, found=found)
    except MapError as error:
        found_li_yorke = None
        notes.append(f"period three: {error}")
    try:
        exponent = lyapunov.exponent(sampled_map(delay_map, found), FREE_RUN_START)
        direct = lyapunov.exponent(delay_map, FREE_RUN_START) if case.direct else None
    except (MapError, lyapunov.LyapunovError) as error:
        exponent = direct = None
        notes.append(f"exponent: {error}")
    return Result(case=case, sigma=sigma, sigma_eff=sigma_eff(sigma, case.circuit), p_sep=found.p_sep,
                  top=found.left, li_yorke=found_li_yorke, lyapunov=exponent, direct=direct, jump_at=jump_at,
                  notes=tuple(notes))


def doubled(arguments):
    """Signed jump with G6 doubled at the lowest code: its sigma doubled, the node conductances kept."""
    case, sigma = arguments
    try:
        return break_at(case.system, case.circuit, 2 * sigma).jump
    except MapError:
        return None


# the trim from the nulls

@dataclass(frozen=True)
class Trim:
    low: float
    high: float
    lsb: float
    centre: float
    codes: int
    code_centre: int

    def code(self, index):
        """sigma of a code: code 0 has the least gm6, so the least negative sigma."""
        return self.high - index * self.lsb


def extreme(values, pick):
    """The least or greatest of values with the index it came from; None for no values."""
    values = list(values)
    if not values:
        return None
    index = min(range(len(values)), key=lambda at: pick * values[at])
    return values[index], index


def trim_from(results, facts):
    sigmas = [result.sigma for result in results if result.case.role == "range" and result.nulled]
    if not sigmas:
        raise StudyError("no case of the corners was nulled, so no G6 range follows")
    low = extreme(sigmas, +1)[0] - facts.margin
    high = extreme(sigmas, -1)[0] + facts.margin
    lsb = (high - low) / (facts.codes - 1)
    return Trim(low=low, high=high, lsb=lsb, centre=high - facts.code_centre * lsb, codes=facts.codes,
                code_centre=facts.code_centre)


def slope(points):
    """Least-squares slope of (x, y) pairs; None for fewer than two."""
    if len(points) < 2:
        return None
    x, y = np.array(points, dtype=float).T
    return float(np.polyfit(x, y, 1)[0])


@dataclass(frozen=True)
class Group:
    name: str
    corner: Corner
    base: Result
    results: tuple
    offset_slope: float | None
    a2_shift: float | None
    residual_shift: float | None
    low: float | None
    high: float | None


def groups_of(results, facts):
    groups = []
    for corner in facts.corners:
        names = [group_name(corner, up, down) for up, down in product(corner.rising_ns, corner.falling_ns)]
        for name in names:
            members = [result for result in results if result.case.role == "range" and result.case.group == name]
            by_label = {result.case.label: result for result in members}
            base = by_label["base"]

            sweep = [(result.case.offset_mv, result.sigma) for result in members
                     if result.nulled and result.case.label in {"base"} | {f"X_L {value:+g} mV"
                                                                             for value in facts.offsets_mv}]

            def pair_shift(minus, plus, span):
                if by_label[minus].nulled and by_label[plus].nulled:
                    return (by_label[plus].sigma - by_label[minus].sigma) / span
                return None

            a2_shift = pair_shift(f"a2 {-facts.a2_error:+g}%", f"a2 {facts.a2_error:+g}%", 2)
            residual_shift = pair_shift(f"residual {-facts.residual_ns:+g} ns", f"residual {facts.residual_ns:+g} ns",
                                        2 * facts.residual_ns)
            nulls = [result.sigma for result in members if result.nulled]
            groups.append(Group(name=name, corner=corner, base=base, results=tuple(members),
                                offset_slope=slope(sweep), a2_shift=a2_shift, residual_shift=residual_shift,
                                low=extreme(nulls, +1)[0] if nulls else None,
                                high=extreme(nulls, -1)[0] if nulls else None))
    return groups


@dataclass(frozen=True)
class Budget:
    """X_L offset in mV that can be nulled inside the range on each side of 0.

    A side is limited when a case of its sweep is not nulled, and then gives the last
    offset nulled without a gap.
    """

    negative: float
    positive: float
    negative_limited: bool
    positive_limited: bool

    @property
    def both(self):
        return min(self.negative, self.positive)

    @property
    def limited(self):
        return self.negative_limited or self.positive_limited

    def text(self):
        ends = [f"{sign}{value:.1f}" if value else "0" for sign, value in (("-", self.negative), ("+", self.positive))]
        return (f"{ends[0]} to {ends[1]} mV"
                + (" (limited by cases that are not nulled)" if self.limited else ""))


def group_budget(group, trim, facts):
    """The budget of one corner: a side nulled out to the end of its sweep is carried on
    with the end slope of each case at that end, to the range end that it moves towards."""
    by_label = {result.case.label: result for result in group.results}
    sides = {}
    for sign in (-1, 1):
        offsets = sorted((value for value in facts.offsets_mv if value * sign > 0), key=abs)
        end = offsets[-1]
        last = 0.0
        if group.base.nulled:
            for value in offsets:
                if not by_label[f"X_L {value:+g} mV"].nulled:
                    break
                last = value
        at_end = [result for result in group.results if result.case.offset_mv == end]
        if last != end or not all(result.nulled for result in at_end):
            sides[sign] = (abs(last), True)
            continue
        before = offsets[-2] if len(offsets) > 1 else 0.0
        previous = by_label[f"X_L {before:+g} mV"] if before else group.base
        rate = (by_label[f"X_L {end:+g} mV"].sigma - previous.sigma) / (end - before)
        if rate == 0:
            sides[sign] = (math.inf, False)
            continue
        toward = trim.high if rate * sign > 0 else trim.low
        sides[sign] = (min(abs(end) + abs((toward - result.sigma) / rate) for result in at_end), False)
    return Budget(negative=sides[-1][0], positive=sides[1][0], negative_limited=sides[-1][1],
                  positive_limited=sides[1][1])


def budget_of(budgets):
    """The budget that holds in every corner: the least reach on each side."""
    negative = extreme([budget.negative for budget in budgets], +1)
    positive = extreme([budget.positive for budget in budgets], +1)
    return Budget(negative=negative[0], positive=positive[0],
                  negative_limited=budgets[negative[1]].negative_limited,
                  positive_limited=budgets[positive[1]].positive_limited)


# the choice of the lead

@dataclass(frozen=True)
class LeadScore:
    """The base cases of the sweep at one lead."""

    lead_ns: float
    c_omega0: float
    chatters: bool
    cases: int
    nulled: int
    good: int
    low: float | None
    high: float | None
    spread: float | None


def score_lead(facts, lead_ns, results):
    """Counts and nulls of the base cases at one lead; spread is the largest distance of a null from the
    plan's centre."""
    nulls = [result.sigma for result in results if result.nulled]
    return LeadScore(lead_ns=lead_ns, c_omega0=lead_of(facts, lead_ns), chatters=chatters(facts, lead_ns),
                     cases=len(results), nulled=len(nulls), good=sum(1 for result in results if result.chaotic),
                     low=min(nulls) if nulls else None, high=max(nulls) if nulls else None,
                     spread=max(abs(value - facts.plan["centre"]) for value in nulls) if nulls else None)


def choose_lead(scores):
    """The lead at or under the chatter bound with the most base cases nulled and chaotic; of leads with
    as many, the one whose farthest null lies closest to the plan's centre, and then the shorter."""
    allowed = [score for score in scores if not score.chatters and score.nulled]
    if not allowed:
        raise StudyError("no lead of the sweep at or under the chatter bound nulls a base case")
    return min(allowed, key=lambda score: (-score.good, score.spread, score.lead_ns))


@dataclass(frozen=True)
class Follows:
    """The edge at the rule's corner whose ratio of the lead to its mean delay lies nearest the plan's ratio."""

    edge: str
    delay_ns: tuple
    ratios: dict


def follows(facts, lead_ns):
    corner = next(corner for corner in facts.corners if corner.name == facts.delay_corner)
    lead = lead_of(facts, lead_ns)
    ratios = {"rising": lead / float(np.mean(corner.rising)), "falling": lead / float(np.mean(corner.falling))}
    edge = min(ratios, key=lambda name: (abs(ratios[name] - facts.delay_ratio), name))
    return Follows(edge=edge, delay_ns=corner.rising_ns if edge == "rising" else corner.falling_ns, ratios=ratios)


# the run

def run(facts, workers=WORKERS, progress=True):
    """The lead sweep, the choice, and the full case set at the chosen lead and at the probe's."""
    context = multiprocessing.get_context("fork")
    solved = {}
    with context.Pool(workers) as pool:

        def solve_all(cases, stage):
            new = [case for case in dict.fromkeys(cases) if case not in solved]
            found = tqdm(pool.imap(solve, new, chunksize=1), total=len(new), desc=stage, unit="case",
                         file=sys.stderr, disable=None if progress else True, leave=False)
            solved.update(zip(new, found))
            return [solved[case] for case in cases]

        # the probe's full run goes with the sweep to keep every worker busy
        sweep_cases = {lead_ns: base_cases(facts, lead_ns) for lead_ns in facts.lead_sweep_ns}
        solve_all(common_cases(facts) + [case for cases in sweep_cases.values() for case in cases]
                  + range_cases(facts, facts.probe_lead_ns), "sweep")
        scores = [score_lead(facts, lead_ns, [solved[case] for case in cases]) for lead_ns, cases in sweep_cases.items()]
        chosen = choose_lead(scores)
        solve_all(range_cases(facts, chosen.lead_ns), "chosen lead")

        studies = {}
        common = [solved[case] for case in common_cases(facts)]
        for lead_ns in dict.fromkeys((chosen.lead_ns, facts.probe_lead_ns)):
            ranged = [solved[case] for case in range_cases(facts, lead_ns)]
            trim = trim_from(ranged, facts)
            jumps = pool.map(doubled, [(result.case, trim.code(0)) for result in ranged])
            studies[lead_ns] = Study(facts=facts, lead_ns=lead_ns, results=common + ranged, trim=trim,
                                     doubled=dict(zip((result.case for result in ranged), jumps)))
    return Outcome(facts=facts, scores=tuple(scores), chosen=chosen, study=studies[chosen.lead_ns],
                   probe=studies[facts.probe_lead_ns])


@dataclass(frozen=True)
class Outcome:
    facts: Facts
    scores: tuple
    chosen: LeadScore
    study: "Study"
    probe: "Study"

    @property
    def follows(self):
        return follows(self.facts, self.chosen.lead_ns)


@dataclass
class Study:
    facts: Facts
    lead_ns: float
    results: list
    trim: Trim
    doubled: dict

    def __post_init__(self):
        self.ranged = [result for result in self.results if result.case.role == "range"]
        self.groups = groups_of(self.results, self.facts)
        self.budgets = [group_budget(group, self.trim, self.facts) for group in self.groups]
        self.budget = budget_of(self.budgets)
        self.not_nulled = [result for result in self.ranged if not result.nulled]
        self.not_chaotic = [result for result in self.ranged if result.nulled and not result.chaotic]
        jumps = [(jump, result) for result, jump in ((result, self.doubled[result.case]) for result in self.ranged)
                 if jump is not None]
        self.fault_missing = [result for result in self.ranged if self.doubled[result.case] is None]
        worst = extreme([jump for jump, _ in jumps], -1)
        self.fault_worst = (jumps[worst[1]][0], jumps[worst[1]][1]) if worst else None
        self.fault_escapes = [result for jump, result in jumps if not jump <= -self.facts.fault_jump]

    def by_check(self, check):
        return [result for result in self.results if result.case in check.cases]

    @property
    def ideal(self):
        return {result.case.offset_mv: result for result in self.results if result.case.role == "ideal"}

    @property
    def ideal_slope(self):
        """Null shift per mV of X_L offset with no delay and no lead, at this U."""
        ideal = self.ideal
        if not (ideal[1.0].nulled and ideal[-1.0].nulled):
            return None
        return (ideal[1.0].sigma - ideal[-1.0].sigma) / 2

    def shifts(self, attribute):
        values = [getattr(group, attribute) for group in self.groups if getattr(group, attribute) is not None]
        return (extreme(values, +1)[0], extreme(values, -1)[0]) if values else None

    @property
    def worst_offset_slope(self):
        values = [group.offset_slope for group in self.groups if group.offset_slope is not None]
        return max(values, key=abs) if values else None

    @property
    def healthy(self):
        return not (self.not_nulled or self.not_chaotic or self.fault_escapes or self.fault_missing)


# the document

def fixed(value, digits=4, sign=True):
    if value is None:
        return "-"
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def percent(value):
    return "-" if value is None else f"{100 * value:+.1f}%"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return lines + [""]


def status(result):
    if not result.nulled:
        return f"not nulled: {result.error.split(': ', 1)[-1]}"
    if result.li_yorke is None or not result.li_yorke.holds:
        return "not chaotic: no a with d <= a < b < c"
    if result.lyapunov is None or result.lyapunov <= 0:
        return "not chaotic: exponent not positive"
    return "chaotic"


def span(values, digits=4):
    values = [value for value in values if value is not None]
    if not values:
        return "-"
    low, high = min(values), max(values)
    return fixed(low, digits) if low == high else f"{fixed(low, digits)} to {fixed(high, digits)}"


def heading(text, mark):
    return [text, mark * len(text), ""]


def sweep_text(facts):
    leads = facts.lead_sweep_ns
    if len(leads) == 1:
        return f"{leads[0]:g} ns"
    return f"{leads[0]:g} to {leads[-1]:g} ns in steps of {leads[1] - leads[0]:g} ns, {len(leads)} leads"


def summary(study):
    """(figure, value) rows of the full run at one lead."""
    facts, trim, budget = study.facts, study.trim, study.budget
    nulled = [result for result in study.ranged if result.nulled]
    lowest = min(nulled, key=lambda result: result.sigma)
    highest = max(nulled, key=lambda result: result.sigma)
    offset_slopes = study.shifts("offset_slope")
    a2_shifts = study.shifts("a2_shift")
    residual_shifts = study.shifts("residual_shift")
    residual_units = [group.residual_shift / (1e-9 * group.corner.omega0) for group in study.groups
                      if group.residual_shift is not None]
    return [
        ("lead c", f"{study.lead_ns:g} ns, c omega0 {lead_of(facts, study.lead_ns):.4f}"),
        ("most negative null", f"{fixed(lowest.sigma)} ({lowest.case.name})"),
        ("least negative null", f"{fixed(highest.sigma)} ({highest.case.name})"),
        (f"G6 range with a margin of {facts.margin:g}", f"{fixed(trim.low)} to {fixed(trim.high)}"),
        ("code 0, least gm6", fixed(trim.code(0))),
        (f"code {trim.code_centre}, centre", fixed(trim.centre)),
        (f"code {trim.codes - 1}, most gm6", fixed(trim.code(trim.codes - 1))),
        ("LSB", f"{trim.lsb:.4f}"),
        ("X_L offset budget", budget.text()),
        ("null shift per mV of X_L offset", f"{fixed(study.ideal_slope)} without delay and lead, "
         + (f"{span(offset_slopes)} over the corners" if offset_slopes else "none over the corners")),
        ("null shift per 1% of a2", span(a2_shifts) if a2_shifts else "-"),
        ("null shift per ns of residual delay",
         f"{span(residual_shifts)} (per unit of normalised time: {span(residual_units, 2)})"
         if residual_shifts else "-"),
        ("sigma of a doubled G6 at code 0", fixed(2 * trim.code(0))),
        ("jump left by a doubled G6 at code 0, worst case",
         f"{percent(study.fault_worst[0])} ({study.fault_worst[1].case.name})" if study.fault_worst else "-"),
        ("cases of the corners", str(len(study.ranged))),
        ("not nulled", str(len(study.not_nulled))),
        ("nulled but not chaotic", str(len(study.not_chaotic))),
        ("doubled G6 not caught", str(len(study.fault_escapes) + len(study.fault_missing))),
    ]


def document(outcome, facts_path, choices_path):
    facts, study, chosen = outcome.facts, outcome.study, outcome.chosen
    trim, budget, plan = study.trim, study.budget, facts.plan
    ranged = study.ranged
    ideal = study.ideal
    fault_sigma = 2 * trim.code(0)
    a2_shifts = study.shifts("a2_shift")
    residual_shifts = study.shifts("residual_shift")
    edge = outcome.follows
    sweep_top = SCAN_TOP - (SCAN_COUNT - 1) * SCAN_STEP
    design_mhz = f"{facts.f0 / 1e6:g} MHz"

    out = [f".. generated by {GENERATOR} from {facts_path} and {choices_path}; do not edit", ""]
    out += heading("Trim-reach study", "=")
    out += [
        "The G6 trim sets sigma, the growth of both spirals, so that the signed jump of the break method is "
        "zero at X_sep. This study finds that null with the Python return map for every case of X_L offset, "
        "F1/F2 ratio error, node conductance spread and switching delay with the lead compensation. It "
        "chooses the lead c, and sets from the nulls at that lead the G6 range, the step of its "
        f"{facts.codes}-code trim and the X_L offset budget. The design point is U = {facts.unit:g} V and "
        f"f0 = {design_mhz}, read from {choices_path}. The same figures and the lead are written to {TRIM}, "
        "which the sizer reads.",
        "",
        "The delays are those that the transistor-level probes measured (design review R30 and R31). The "
        "lead is therefore the study's recommendation, and the hysteresis cell's issue sets it again once "
        "the hysteresis bench has measured the delays of the real cell against slope and corner. The "
        f"study is then run again with `make trim-reach` after {facts_path} has been updated.",
        "",
    ]

    # lead
    out += heading("Lead", "-")
    out += [
        "The lead resistor is rppd like the degeneration and Cx1 is cap_cmim, so c omega0 is a resistor "
        "ratio that holds over the corners (design review R30, and within 0.4% over tt, ss and ff in R31). "
        f"Every corner therefore takes the lead at the c omega0 that it has at the design f0 of {design_mhz}, "
        "whatever the corner's own f0, while the delays of a corner are normalised at its own f0. A lead "
        f"is given in ns at {design_mhz}.",
        "",
    ]
    for corner in facts.corners:
        if corner.note:
            out += [f"The {corner.name} corner runs at {corner.omega0 / facts.omega0:.2f} of the design f0. "
                    + corner.note, ""]
    out += [
        f"Each lead of the sweep ({sweep_text(facts)}) is run on the base cases of every delay combination of "
        "every corner. These have no X_L offset and a nominal a2 and node conductance, and are taken without and "
        f"with the residual delay of +/-{facts.residual_ns:g} ns ({chosen.cases} cases per lead). A lead whose "
        f"c omega0 exceeds {facts.chatter:g} is never chosen, to avoid chatter. Of the other leads, the one "
        "with the most base cases nulled and chaotic is chosen. Among leads with as many, the one whose "
        f"farthest base null lies closest to the plan's centre of {plan['centre']:+g} is chosen, and then "
        "the shorter lead.",
        "",
    ]
    rows = []
    for score in outcome.scores:
        notes = []
        if score is chosen:
            notes.append("chosen")
        if score.lead_ns == facts.probe_lead_ns:
            notes.append("probe's lead")
        if score.chatters:
            notes.append("over the chatter bound")
        rows.append((f"{score.lead_ns:g} ns", f"{score.c_omega0:.4f}", f"{score.good} of {score.cases}",
                     str(score.cases - score.nulled),
                     f"{fixed(score.low)} to {fixed(score.high)}" if score.nulled else "none",
                     f"{score.spread:.4f}" if score.spread is not None else "-", ", ".join(notes) or "-"))
    out += list_table(("c", "c omega0", "nulled and chaotic", "not nulled", "base nulls",
                       f"farthest from {plan['centre']:+g}", "note"), rows)
    ratios = edge.ratios
    out += [
        f"The lead of {chosen.lead_ns:g} ns (c omega0 {chosen.c_omega0:.4f}) is chosen, with {chosen.good} of "
        f"its {chosen.cases} base cases nulled and chaotic. At {facts.delay_corner} it is "
        f"{ratios['rising']:.2f} times the mean rising delay and {ratios['falling']:.2f} times the mean falling "
        f"delay, so it follows the {edge.edge} delay "
        f"({' and '.join(f'{value:g}' for value in edge.delay_ns)} ns) nearest the plan's ratio of "
        f"{facts.delay_ratio:g}.",
        "",
    ]

    # result
    out += heading("Result", "-")
    studies = list({id(item): item for item in (study, outcome.probe)}.values())
    headers = [f"c = {item.lead_ns:g} ns ("
               + ", ".join(name for name, held in (("chosen", item is study),
                                                  ("probe's lead", item.lead_ns == facts.probe_lead_ns)) if held)
               + ")" for item in studies]
    columns = [summary(item) for item in studies]
    rows = [(figure, *(column[index][1] for column in columns)) for index, (figure, _) in enumerate(columns[0])]
    out += list_table(("figure", *headers), rows)
    out += [
        "sigma is the G6 setting, that is sigma_eff at the nominal node conductance, which gm6 absorbs. "
        "A case with node conductances off nominal runs at sigma_eff = sigma + (gamma1 + gamma2)/2, and both "
        "are listed with the cases. Code 0 has the least tail current and so the least negative sigma. "
        f"At the chosen lead every code lies {trim.lsb:.4f} below the one before it, and code "
        f"{trim.code_centre} sits at {fixed(trim.centre)}. The probe's lead is run in full for comparison only, "
        "and the rest of this document covers the chosen lead.",
        "",
    ]

    out += heading("Against the plan", "-")
    paragraphs = []
    paragraphs.append(
        f"The plan gives the G6 range as {plan['range_high']:+g} to {plan['range_low']:+g} with code "
        f"{facts.code_centre} at {plan['centre']:+g} and an LSB of {plan['lsb']:g}. The study needs "
        f"{fixed(trim.high)} to {fixed(trim.low)} with code {facts.code_centre} at {fixed(trim.centre)} and an LSB "
        f"of {trim.lsb:.4f}.")
    if study.not_nulled:
        paragraphs.append(
            f"{len(study.not_nulled)} of the {len(ranged)} cases have no null between sigma {SCAN_TOP:g} and "
            f"{sweep_top:.2f}, so no G6 setting reaches them. They are listed below, are marked in the tables "
            "of the cases, and the range above does not cover them.")
    if study.not_chaotic:
        paragraphs.append(
            f"{len(study.not_chaotic)} nulled cases are not chaotic by the project's rule (a point with "
            "d <= a < b < c and a positive exponent), and are marked in the tables.")
    if budget.both:
        paragraphs.append(
            f"The plan's offset budget is about +/-{plan['budget_mv']:g} mV. The range above nulls X_L offsets of "
            f"{budget.text().split(' (')[0]} in every corner, with the ratio error, the node conductance spread "
            "and the residual delay at either end"
            + (". A side on which a case is not nulled is given to the last offset nulled without a gap, so "
               "the budget is limited there by the cases that are not nulled, not by the range."
               if budget.limited else "."))
    else:
        paragraphs.append(
            f"The plan's offset budget is about +/-{plan['budget_mv']:g} mV. The study leaves no X_L offset "
            "budget, because in at least one corner the case without offset, or the first offset of the "
            "sweep on each side, is not nulled.")
    paragraphs.append(
        f"With no delay and no lead the null moves by {fixed(study.ideal_slope)} per mV of X_L offset at "
        f"U = {facts.unit:g} V. Over the corners it moves by {span(a2_shifts)} per 1% of a2 and by "
        f"{span(residual_shifts)} per ns of residual delay. The checks below hold the model to the plan's "
        "own figures.")
    if study.fault_worst:
        caught = not (study.fault_escapes or study.fault_missing)
        paragraphs.append(
            f"The plan puts a doubled G6 at code 0 at sigma {plan['doubled_sigma']:+g}, where the map jumps by "
            f"{plan['doubled_jump_low']:g} to {plan['doubled_jump_high']:g}% of X_max. Here code 0 lies at "
            f"{fixed(trim.code(0))}, so a doubled G6 runs at {fixed(fault_sigma)}, and the jump there is "
            f"{percent(study.fault_worst[0])} in the worst case ({study.fault_worst[1].case.name}). "
            + ("Every case stays below "
               f"-{100 * facts.fault_jump:g}%, so the calibration ends on code 0 and the fault is caught."
               if caught else
               f"{len(study.fault_escapes) + len(study.fault_missing)} cases do not stay below "
               f"-{100 * facts.fault_jump:g}%. A jump above that at code 0 lets the calibration trim the "
               "doubled G6 back towards a null, so the planted fault G6 width doubled would not fail the "
               "chaos rows in those cases."))
    for check in facts.checks:
        if check.name.startswith("probe"):
            results = study.by_check(check)
            values = [result.sigma_eff for result in results if result.nulled]
            missing = len(results) - len(values)
            paragraphs.append(
                f"The transistor-level {check.name} nulled at {check.plan} ({check.source}). The model with the "
                f"same delays and lead puts the null at {span(values, 3) if values else 'no sigma'}"
                + (f", and {missing} of its {len(results)} delay combinations have no null" if missing else "")
                + ".")
    lead = lead_of(facts, study.lead_ns)
    early = max(lead - min(corner.falling) for corner in facts.corners) / (1e-9 * facts.omega0)
    if early > 0:
        paragraphs.append(
            f"At the chosen lead the falling delays lie under c by up to {early:.1f} ns at {design_mhz}. The "
            "lead moves each switch earlier by about c and the delay holds it back, so the switch to low comes "
            "early and the null moves up towards 0, as design review R26 found for unequal delays. One c cannot "
            "match both edges.")
    for paragraph in paragraphs:
        out += [paragraph, ""]
    if study.not_nulled:
        out += ["Cases not nulled at the chosen lead:", ""]
        out += list_table(("case", "reason"), [(result.case.name, status(result).split(": ", 1)[-1])
                                               for result in study.not_nulled])

    # model
    out += heading("Model", "-")
    out += [
        "The map is that of the normalised system (10.2.7) with what the circuit adds, in normalised time "
        "(seconds times omega0 = 2 pi f0):",
        "",
        "    dx1/dt = x2 + a1 h - gamma1 x1,    dx2/dt = -x1 - 2 sigma x2 + a2 h - gamma2 x2.",
        "",
        "The hysteresis senses y = x1 + c dx1/dt, which is V1T above the lead resistor, with c = R_lead Cx1 "
        "omega0. Once y rises through xu while h is low, h goes high one rising delay later, and once y falls "
        "through xl while h is high, h goes low one falling delay later. A pending switch is always "
        "committed, and a switch that leaves y past the new threshold starts the next one at once. An X_L "
        "offset moves xl and xu together by the offset over U. Each plane is solved in closed form, and the "
        "crossings are placed by Brent's method between the extrema of each function. With all of these at "
        "zero the map equals that of the release 0.1 sizer within 1e-9, and with delays, lead, conductances and "
        "offset it equals a solve_ivp integration of the same rules within 1e-8 (tests/test_trimreach.py). "
        "A return is an upward crossing of "
        "x1 = 0 with x2 > 0, or a switch to low that leaves x1 at or above 0 turning back up with x2 > 0.",
        "",
        "The null is found as the circuit's break method finds it. Seeds start on the V2 axis with the "
        "hysteresis free and low, and are bisected in p to 1e-12 across the boundary between seeds that "
        "switch and seeds that do not. The left limit is the return of the last seed that does not switch, "
        "and the right limit is M0 of a fit of M0 - a sqrt(p - p_sep) to the seeds at p_sep + "
        + ", ".join(f"{value:g}" for value in BREAK_FIT_OFFSETS) + ". The signed jump is (M+ - M-)/M-. "
        f"sigma is scanned from {SCAN_TOP:g} down in steps of {SCAN_STEP:g} ({SCAN_COUNT} values at most) to the "
        "first value at which the jump is no longer positive, and the null is then bracketed by Brent's "
        "method to 1e-6. A case whose jump is already negative at the top of the scan, or still positive "
        "at its bottom, is not nulled. On the ideal map the fit reads M+ 0.28% low, so this null lies at "
        f"{fixed(ideal[0.0].sigma)} rather than at -0.2.",
        "",
        "At each null the Li-Yorke search takes the first a of a grid of "
        f"{LI_YORKE_STEP:g} with d <= a < b < c, eq. (10.3.19), on the map itself. The Lyapunov exponent is "
        "eq. (6) of \"Design of a High-Dimensional Discrete-Time Chaos Circuit with Array Structure\" over "
        f"{lyapunov.ITERATES:,} iterates from p = {FREE_RUN_START:g}, on the map sampled at {SAMPLES} seeds "
        "(a third within 0.01 right of X_sep, as the map bench places them) and interpolated monotonically "
        "on each side of the break. The base case of every corner also gives the exponent of the map itself, "
        "listed beside it.",
        "",
        "A doubled G6 at code 0 runs at twice the sigma of code 0, with the node conductances of each case "
        "kept. The nominal node conductance that gm6 absorbs is counted as zero there. That is the least "
        "negative sigma the fault can reach, and so the hardest case for the check. The fault is caught "
        "only when the signed jump there is negative and beyond the limit, because the calibration then "
        "ends on code 0.",
        "",
    ]

    # inputs
    out += heading("Inputs", "-")
    corner_rows = []
    for corner in facts.corners:
        corner_rows.append((
            corner.name, f"{corner.omega0 / (2 * math.pi) / 1e6:.3f} MHz",
            " and ".join(f"{value:g} ns ({normal:.4f})" for value, normal in zip(corner.rising_ns, corner.rising)),
            " and ".join(f"{value:g} ns ({normal:.4f})" for value, normal in zip(corner.falling_ns, corner.falling)),
            corner.source))
    rows = [
        ("X_L offset", ", ".join(f"{value:+g}" for value in facts.offsets_mv) + " mV, and 0",
         facts.sources["offset"]),
        ("a2", f"{facts.a2:g}, and +/-{facts.a2_error:g}%", facts.sources["ratio"]),
        ("gamma1, gamma2", f"0, and +/-{facts.gamma:g} each (units of g)", facts.sources["nodes"]),
        ("lead sweep", f"{sweep_text(facts)}, c omega0 {lead_of(facts, facts.lead_sweep_ns[0]):.4f} to "
         f"{lead_of(facts, facts.lead_sweep_ns[-1]):.4f} at every corner", facts.sources["lead_sweep"]),
        ("chatter bound", f"c omega0 at most {facts.chatter:g}", facts.sources["chatter"]),
        ("lead rule", f"c about {facts.delay_ratio:g} times the delay, named at {facts.delay_corner}",
         facts.sources["lead_rule"]),
        ("probe's lead", f"{facts.probe_lead_ns:g} ns, c omega0 {lead_of(facts, facts.probe_lead_ns):.4f}",
         facts.sources["probe_lead"]),
        ("residual delay", f"+/-{facts.residual_ns:g} ns on both delays", facts.sources["residual"]),
        ("trim", f"{facts.codes} codes, code {facts.code_centre} at the centre, margin {facts.margin:g}",
         facts.sources["trim"]),
        ("doubled G6 must jump by", f"-{100 * facts.fault_jump:g}% or more", facts.sources["fault"]),
    ]
    out += list_table(("fact", "value", "source"), rows)
    out += ["Delays of each corner, in ns and in normalised time (in parentheses). Every corner takes each "
            "rising delay with each falling delay.", ""]
    out += list_table(("corner", "f0", "rising delay", "falling delay", "source"), corner_rows)

    # checks
    out += heading("Checks against the plan and the probes", "-")
    out += ["Each check is one model case, or one per combination of the delays it lists. A shift is taken "
            "against the check named in the plan's column.", ""]
    rows = []
    by_name = {check.name: check for check in facts.checks}
    for check in facts.checks:
        results = study.by_check(check)
        nulls = [result.sigma for result in results if result.nulled]
        missing = len(results) - len(nulls)
        if check.shift_from:
            reference = [result.sigma for result in study.by_check(by_name[check.shift_from]) if result.nulled]
            model = (f"shift {span([value - reference[0] for value in nulls])}" if nulls and reference else "-")
        else:
            model = span(nulls) if nulls else "not nulled"
        if missing and nulls:
            model += f", {missing} of {len(results)} not nulled"
        if check.jump_at is not None:
            jumps = [result.jump_at for result in results if result.jump_at is not None]
            model += f"; jump at sigma {check.jump_at:g}: " + (
                ", ".join(percent(value) for value in jumps) if jumps else "-")
        rows.append((check.name, model, check.plan, check.source))
    out += list_table(("check", "model", "plan", "source"), rows)

    # corners
    out += heading("Corners", "-")
    out += [f"At the chosen lead of {study.lead_ns:g} ns, one row for each rising and falling delay of each "
            "corner (rising/falling in ns). The shifts are "
            "taken from the one-factor cases, per mV of X_L offset (least squares over the offsets that were "
            "nulled), per 1% of a2 and per ns of residual delay.", ""]
    rows = []
    for group, group_budget in zip(study.groups, study.budgets):
        base = group.base
        failed = sum(1 for result in group.results if not result.nulled)
        not_chaotic = sum(1 for result in group.results if result.nulled and not result.chaotic)
        rows.append((group.name, fixed(base.sigma),
                     f"{fixed(group.low)} to {fixed(group.high)}" if group.low is not None else "-",
                     fixed(group.offset_slope), fixed(group.a2_shift), fixed(group.residual_shift),
                     group_budget.text().replace(" (limited by cases that are not nulled)", ", limited"),
                     f"{fixed(base.lyapunov, 3, False)} / {fixed(base.direct, 3, False)}",
                     f"{failed} / {not_chaotic}"))
    out += list_table(("corner", "base null", "nulls of the corner", "per mV", "per 1% a2", "per ns",
                       "X_L offset budget", "exponent sampled / map", "not nulled / not chaotic"), rows)

    # cases
    out += heading("Cases", "-")
    out += ["sigma is the G6 setting of the null and sigma_eff the growth that the spirals see. X_sep and "
            "M(X_sep-) come from the break at the null, a to d from the Li-Yorke search, the exponent from "
            "the sampled map. The last figure is the signed jump that a doubled G6 leaves at code 0.", ""]
    for group in study.groups:
        out += heading(group.name, "~")
        rows = []
        for result in group.results:
            found = result.li_yorke
            rows.append((result.case.label, fixed(result.sigma), fixed(result.sigma_eff), fixed(result.p_sep, 4, False),
                         fixed(result.top, 4, False),
                         *(fixed(getattr(found, name), 4, False) if found else "-" for name in "abcd"),
                         fixed(result.lyapunov, 3, False), percent(study.doubled[result.case]), status(result)))
        out += list_table(("case", "sigma", "sigma_eff", "X_sep", "M(X_sep-)", "a", "b", "c", "d", "exponent",
                           "doubled G6", "status"), rows)
    return "\n".join(out).rstrip() + "\n"


def trim_file(outcome, facts_path, choices_path):
    facts, study, chosen, edge = outcome.facts, outcome.study, outcome.chosen, outcome.follows
    trim, budget = study.trim, study.budget
    a2_shifts = study.shifts("a2_shift")
    residual_shifts = study.shifts("residual_shift")

    def value(number):
        return "nan" if number is None else f"{number:.6g}"

    lines = [
        f"# generated by {GENERATOR} from {facts_path} and {choices_path}; do not edit",
        "# sigma values are G6 settings, sigma_eff at the nominal node conductance; code 0 has the least gm6",
        "",
        "[design_point]",
        f"u_v = {facts.unit:g}",
        f"f0_mhz = {facts.f0 / 1e6:g}",
        "",
        "# the study's recommendation from the probes' delays; the hysteresis cell's issue sets c again",
        "# once the hysteresis bench has measured the delays",
        "[lead]",
        f"c_ns = {chosen.lead_ns:g}",
        f"c_omega0 = {value(chosen.c_omega0)}",
        f'follows = "{edge.edge}"',
        f'follows_corner = "{facts.delay_corner}"',
        f"follows_delay_ns = [{', '.join(f'{delay:g}' for delay in edge.delay_ns)}]",
        f"c_over_rising = {value(edge.ratios['rising'])}",
        f"c_over_falling = {value(edge.ratios['falling'])}",
        f"base_cases = {chosen.cases}",
        f"base_cases_nulled_and_chaotic = {chosen.good}",
        "",
        "[g6]",
        f"sigma_eff_low = {value(trim.low)}",
        f"sigma_eff_high = {value(trim.high)}",
        f"sigma_eff_centre = {value(trim.centre)}",
        f"lsb = {value(trim.lsb)}",
        f"codes = {trim.codes}",
        f"code_centre = {trim.code_centre}",
        f"margin = {facts.margin:g}",
        "",
        "[offset]",
        f"budget_mv = {value(budget.both)}",
        f"budget_negative_mv = {value(budget.negative)}",
        f"budget_positive_mv = {value(budget.positive)}",
        f"limited_by_unnulled_cases = {str(budget.limited).lower()}",
        f"null_shift_per_mv = {value(study.worst_offset_slope)}",
        f"null_shift_per_mv_ideal = {value(study.ideal_slope)}",
        "",
        "[shift]",
        f"per_a2_percent_low = {value(a2_shifts[0] if a2_shifts else None)}",
        f"per_a2_percent_high = {value(a2_shifts[1] if a2_shifts else None)}",
        f"per_residual_ns_low = {value(residual_shifts[0] if residual_shifts else None)}",
        f"per_residual_ns_high = {value(residual_shifts[1] if residual_shifts else None)}",
        "",
        "[fault]",
        f"doubled_g6_sigma = {value(2 * trim.code(0))}",
        f"doubled_g6_worst_jump = {value(study.fault_worst[0] if study.fault_worst else None)}",
        f"doubled_g6_caught = {str(not (study.fault_escapes or study.fault_missing)).lower()}",
        "",
        "[cases]",
        f"count = {len(study.ranged)}",
        f"not_nulled = {len(study.not_nulled)}",
        f"not_chaotic = {len(study.not_chaotic)}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("-o", "--output", type=Path, required=True, help="the study's document (rst)")
    parser.add_argument("--trim", type=Path, default=TRIM, help="the G6 range and offset budget for the sizer")
    parser.add_argument("--facts", type=Path, default=FACTS, help="the study's own facts")
    parser.add_argument("--choices", type=Path, default=CHOICES, help="file with the [design_point] table")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=range(1, WORKERS + 1),
                        help=f"worker processes, {WORKERS} at most")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        facts = load(arguments.facts, arguments.choices)
        outcome = run(facts, arguments.workers)
    except (StudyError, ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    write_beside(arguments.output, document(outcome, arguments.facts, arguments.choices))
    write_beside(arguments.trim, trim_file(outcome, arguments.facts, arguments.choices))
    wall = time.monotonic() - start

    study, chosen = outcome.study, outcome.chosen
    trim = study.trim
    print(f"lead {chosen.lead_ns:g} ns (c omega0 {chosen.c_omega0:.4f}): {chosen.good} of {chosen.cases} base "
          f"cases nulled and chaotic, follows the {outcome.follows.edge} delay")
    print(f"G6 range {trim.low:+.4f} to {trim.high:+.4f}, code {trim.code_centre} at {trim.centre:+.4f}, "
          f"LSB {trim.lsb:.4f}")
    print(f"X_L offset budget {study.budget.text()}")
    if study.fault_worst:
        print(f"doubled G6 at code 0: sigma {2 * trim.code(0):+.4f}, worst jump {100 * study.fault_worst[0]:+.1f}%")
    print(f"{len(study.ranged)} cases: {len(study.not_nulled)} not nulled, {len(study.not_chaotic)} not chaotic, "
          f"{len(study.fault_escapes) + len(study.fault_missing)} with the doubled G6 not caught")
    probe = outcome.probe
    print(f"probe's lead {probe.lead_ns:g} ns: G6 range {probe.trim.low:+.4f} to {probe.trim.high:+.4f}, "
          f"{len(probe.not_nulled)} not nulled, {len(probe.not_chaotic)} not chaotic")
    print(f"written {arguments.output} and {arguments.trim}; wall time {wall:.0f} s on {arguments.workers} workers")
    return 0 if study.healthy else 1


if __name__ == "__main__":
    sys.exit(main())
