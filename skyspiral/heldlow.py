"""Growth and period of the held-low loop in a transient, against the loop bench's AC prediction.

    python3 -m skyspiral.heldlow table -o doc/g6_held_low.rst [--jobs 4]
    python3 -m skyspiral.heldlow timing [--core 2]

Two ota_lin and ota_g6 with ideal Cx1 and Cx2 of benches/ota_g6_loop.spi and no hysteresis.
A first session finds the equilibrium, a second starts V1 a small step above it by .ic and
follows the spiral. While it is small, the extrema of V2 about its equilibrium grow by
exp(alpha T / 2) each half turn, so a = alpha / omega gives sigma_eff = -a / sqrt(1 + a^2) and
omega0 = sqrt(alpha^2 + omega^2).
"""

import argparse
import concurrent.futures
import datetime
import math
import os
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from skyspiral import admittance, g6loop, ngspice, spec, trim
from skyspiral.files import write_beside
from skyspiral.measure import MeasureError, read_wrdata
from skyspiral.sizes import spice_number

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "g6_held_low.sp"
RUN_INCLUDE = "g6_held_low_run.spi"
GENERATOR = "python3 -m skyspiral.heldlow table"
OP_FILE = "g6_held_low_op.txt"
TRAN_FILE = "g6_held_low_tran.txt"
OP_COLUMNS = ("scale", "code", "v1", "v2", "vr")
TRAN_COLUMNS = ("time", "v1", "v2", "vr")

# counts, never times: the step is a share of a turn at f0 and the runs last whole turns
STEPS_PER_TURN = 400
MEASURED_TURNS = 8
TIMED_TURNS = (1, 40)
TIMED_STEPS = (200, STEPS_PER_TURN)

# V1 starts this far above its equilibrium, and the fit takes the extrema of V2 until they
# pass the limit, where gm has moved by well under 1% (the OTAs stay within 10% over 110 mV)
START_V = 0.1e-3
SMALL_V = 10e-3
# the first half turn carries the OTAs' own fast settling
SKIPPED_TURNS = 0.5
LEAST_EXTREMA = 4

# tight tolerances for the fit; the timing runs keep ngspice's own, as the sign-off runs do
OPTIONS = ".option reltol=1e-6 vntol=1e-9 abstol=1e-15"


class HeldLowError(MeasureError):
    """A run or a waveform of the held-low loop from which no growth follows."""


@dataclass(frozen=True)
class Growth:
    sigma: float
    omega0: float
    extrema: int

    @property
    def f0(self):
        return self.omega0 / (2 * math.pi)


# the spiral's growth

def extrema(time_points, values):
    """Times and values of the local extrema of a sampled waveform, each refined by the parabola
    through its sample and the two neighbours."""
    time_points, values = np.asarray(time_points, float), np.asarray(values, float)
    if time_points.ndim != 1 or time_points.shape != values.shape or time_points.size < 3:
        raise HeldLowError("a waveform needs at least 3 points of time and value")
    if not np.all(np.diff(time_points) > 0):
        raise HeldLowError("time does not rise at every point")
    slope = np.diff(values)
    turns = np.nonzero(slope[:-1] * slope[1:] < 0)[0] + 1
    found_t, found_v = [], []
    for index in turns:
        t = time_points[index - 1:index + 2]
        v = values[index - 1:index + 2]
        curve = np.polyfit(t - t[1], v, 2)
        if curve[0] == 0:
            found_t.append(t[1])
            found_v.append(v[1])
            continue
        shift = -curve[1] / (2 * curve[0])
        shift = min(max(shift, t[0] - t[1]), t[2] - t[1])
        found_t.append(t[1] + shift)
        found_v.append(np.polyval(curve, shift))
    return np.array(found_t), np.array(found_v)


def growth(time_points, deviation, start=0.0, limit=SMALL_V, least=LEAST_EXTREMA):
    """sigma_eff and omega0 from the extrema of a deviation from equilibrium after start, up to the
    first that passes limit. Extrema must alternate in sign, half a turn apart."""
    found_t, found_v = extrema(time_points, deviation)
    keep = found_t >= start
    found_t, found_v = found_t[keep], found_v[keep]
    beyond = np.nonzero(np.abs(found_v) > limit)[0]
    if beyond.size:
        found_t, found_v = found_t[:beyond[0]], found_v[:beyond[0]]
    if found_t.size < least:
        raise HeldLowError(f"{found_t.size} extrema of the spiral between {start:.4g} s and a swing of "
                           f"{limit * 1e3:g} mV, at least {least} are needed")
    if np.any(found_v[1:] * found_v[:-1] >= 0):
        raise HeldLowError("extrema of the spiral do not alternate in sign")

    # half turns: t_k = t_0 + k T / 2 and ln|v_k| = c + alpha t_k
    steps = np.arange(found_t.size)
    half = np.polyfit(steps, found_t, 1)[0]
    alpha = np.polyfit(found_t, np.log(np.abs(found_v)), 1)[0]
    omega = math.pi / half
    a = alpha / omega
    return Growth(sigma=-a / math.sqrt(1 + a * a), omega0=math.hypot(alpha, omega), extrema=int(found_t.size))


# runs

def run_include(code, start=None, stop=0.0, step=0.0, options=OPTIONS):
    """The run's own parameters: the trim levels as gains of VDD, and the .ic and the length of the
    transient when there is one."""
    levels = dict(trim.pins("g6_trim", code))
    values = {**levels, "held_code": code, "held_stop": stop, "held_step": step}
    lines = [f".param {' '.join(f'{name}={spice_number(value)}' for name, value in values.items())}"]
    lines += [f".csparam {name}={{{name}}}" for name in ("held_code", "held_stop", "held_step")]
    if start is not None:
        lines.append(f".ic v(v1)={start[0]:.9f} v(v2)={start[1]:.9f}")
    if options:
        lines.append(options)
    return "\n".join(lines) + "\n"


def deck(chosen, corner, folder):
    paths = [item.path for item in chosen]
    return admittance.assemble(DECK, corner, paths, {g6loop.INCLUDE: g6loop.COMMITTED,
                                                     RUN_INCLUDE: Path(folder) / RUN_INCLUDE})


def turn(f0=None):
    """One turn at the design point's f0, in s."""
    return 1 / (admittance.point().f0 if f0 is None else f0)


def _ngspice(text, folder, name, prefix=()):
    try:
        return ngspice.run(text, folder, name, prefix)
    except ngspice.NgspiceError as error:
        raise HeldLowError(str(error)) from None


def equilibrium(chosen, corner, code, folder):
    """V1 and V2 at the loop's operating point, in V."""
    folder = Path(folder)
    (folder / RUN_INCLUDE).write_text(run_include(code))
    (folder / OP_FILE).unlink(missing_ok=True)
    _ngspice(deck(chosen, corner, folder), folder, "op.sp")
    table = read_wrdata(folder / OP_FILE, OP_COLUMNS)
    if len(table["code"]) != 1 or table["code"][0] != code:
        raise HeldLowError(f"{folder / OP_FILE}: not the operating point of code {code}")
    return float(table["v1"][0]), float(table["v2"][0])


def transient_text(chosen, corner, code, folder, start, turns, steps=STEPS_PER_TURN, options=OPTIONS):
    folder = Path(folder)
    period = turn()
    (folder / RUN_INCLUDE).write_text(run_include(code, start, turns * period, period / steps, options))
    (folder / TRAN_FILE).unlink(missing_ok=True)
    return deck(chosen, corner, folder)


def read_transient(path, start):
    """The transient's columns, which must begin at time 0 with V1 and V2 where .ic put them."""
    table = read_wrdata(path, TRAN_COLUMNS)
    if len(table["time"]) < 3 or table["time"][0] != 0:
        raise HeldLowError(f"{path}: the transient does not begin at time 0")
    for column, value in zip(("v1", "v2"), start):
        if abs(table[column][0] - value) > 1e-6:
            raise HeldLowError(f"{path}: {column.upper()} begins at {table[column][0]:.9f} V, not at "
                               f"{value:.9f} V where .ic put it")
    return table


def held_low(chosen, corner, code, folder):
    """The growth of the spiral at one corner and code."""
    folder = Path(folder)
    admittance.prepare(folder)
    v1, v2 = equilibrium(chosen, corner, code, folder)
    start = (v1 + START_V, v2)
    _ngspice(transient_text(chosen, corner, code, folder, start, MEASURED_TURNS), folder, "tran.sp")
    table = read_transient(folder / TRAN_FILE, start)
    return growth(table["time"], table["v2"] - v2, start=SKIPPED_TURNS * turn())


# the table

def largest(differences):
    """The key of the largest magnitude among the differences, and its value."""
    if not differences:
        raise HeldLowError("no difference to compare")
    key = max(differences, key=lambda name: abs(differences[name]))
    return key, differences[key]


def _corner(chosen, corner, codes):
    with tempfile.TemporaryDirectory(prefix=f"heldlow-{corner['name']}-") as name:
        folder = Path(name)
        predicted = g6loop.figures(g6loop.measure(chosen[0].path, chosen[1].path, corner, folder),
                                   g6loop.drawn_capacitors(), g6loop.study(), admittance.point().f0)
        measured = {}
        for code in codes:
            (folder / str(code)).mkdir()
            measured[code] = held_low(chosen, corner, code, folder / str(code))
    return predicted, measured


def table(jobs=1):
    chosen, corners, codes = g6loop.netlists(), spec.corners(), g6loop.study().codes
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(corners, pool.map(lambda name: _corner(chosen, corners[name], codes), corners)))
    return chosen, codes, results


def render(chosen, codes, results, when):
    drawn = g6loop.drawn_capacitors()
    named = g6loop.named(chosen)
    lines = [f".. generated by {GENERATOR} on {when}; do not edit", "",
             f"Run of {when} on {named}, with Cx1 = {drawn.cx1 * 1e12:.4f} pF and Cx2 = {drawn.cx2 * 1e12:.4f} pF "
             f"of ``benches/ota_g6_loop.spi``. V1 started {START_V * 1e3:g} mV above its equilibrium, and the fit "
             f"took the extrema of V2 from half a turn on until they passed {SMALL_V * 1e3:g} mV "
             f"({STEPS_PER_TURN} steps a turn, {OPTIONS[len('.option '):]}).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - code", "     - sigma_eff, ac", "     - sigma_eff, transient", "     - difference",
             "     - f0, ac (MHz)", "     - f0, transient (MHz)", "     - difference", "     - extrema"]
    differences = {}
    for corner, (predicted, measured) in results.items():
        for code in codes:
            sigma_ac, f0_ac = predicted[f"sigma_eff_code{code}"], predicted[f"f0_mhz_code{code}"]
            found = measured[code]
            differences[corner, code] = found.sigma - sigma_ac
            lines += [f"   * - {corner}", f"     - {code}", f"     - {sigma_ac:.4f}", f"     - {found.sigma:.4f}",
                      f"     - {found.sigma - sigma_ac:+.4f}", f"     - {f0_ac:.4f}", f"     - {found.f0 / 1e6:.4f}",
                      f"     - {found.f0 / 1e6 - f0_ac:+.4f}", f"     - {found.extrema}"]
    (corner, code), value = largest(differences)
    lines += ["", f"The largest difference in sigma_eff is {value:+.4f} ({corner}, code {code}).", ""]
    return "\n".join(lines)


# timing

# the short form of the core's benches for one sample: the single returns of 5 break searches
# of about 15 each and 24 seeds, each about one turn from .ic, and a free run of 40 turns
SEEDED_TURNS = 5 * 15 + 24
SAMPLES = 40
CORNERS = 5


@dataclass(frozen=True)
class Timing:
    turns: int
    steps: int
    wall: float
    simulated: float

    @property
    def per_microsecond(self):
        return self.wall / (self.simulated * 1e6)


def timed(chosen, corner, code, folder, turns, steps, core):
    """Wall time of one transient of whole turns started by .ic, in its own ngspice process on one
    core, with ngspice's own tolerances."""
    folder = Path(folder)
    v1, v2 = equilibrium(chosen, corner, code, folder)
    start = (v1 + START_V, v2)
    text = transient_text(chosen, corner, code, folder, start, turns, steps, options="")
    begin = time.perf_counter()
    _ngspice(text, folder, f"timed_{turns}_{steps}.sp", ("taskset", "-c", str(core)))
    wall = time.perf_counter() - begin
    table = read_transient(folder / TRAN_FILE, start)
    return Timing(turns=turns, steps=steps, wall=wall, simulated=float(table["time"][-1]))


def short_form(seeded, free):
    """Seconds of one sample's short form from a timed seeded turn and a timed free run."""
    return SEEDED_TURNS * seeded.wall + free.wall


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skyspiral.heldlow")
    commands = parser.add_subparsers(dest="command", required=True)
    written = commands.add_parser("table", help="held-low growth against the ac prediction at every corner")
    written.add_argument("-o", "--output", required=True)
    written.add_argument("--jobs", type=int, default=1, choices=(1, 2, 3, 4, 5))
    clock = commands.add_parser("timing", help="wall time of the held-low loop on one core")
    clock.add_argument("--core", type=int, default=0)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "table":
            chosen, codes, results = table(arguments.jobs)
            when = datetime.date.today().isoformat()
            write_beside(arguments.output, render(chosen, codes, results, when))
            return 0
        chosen, corner = g6loop.netlists(), spec.corners()["tt"]
        code = g6loop.study().codes[1]
        found = []
        with tempfile.TemporaryDirectory(prefix="heldlow-timing-") as name:
            admittance.prepare(Path(name))
            for steps in TIMED_STEPS:
                found.append([timed(chosen, corner, code, name, turns, steps, arguments.core)
                              for turns in TIMED_TURNS])
    except (MeasureError, spec.SpecError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(g6loop.named(chosen))
    for seeded, free in found:
        for item in (seeded, free):
            print(f"{item.turns} turns at tt, code {code}, {item.steps} steps a turn: {item.wall:.2f} s wall, "
                  f"{item.simulated * 1e6:.3f} us simulated, {item.per_microsecond:.3f} s/us")
        sample = short_form(seeded, free)
        print(f"  short form ({SEEDED_TURNS} seeded turns and {free.turns} free turns): {sample:.1f} s a sample, "
              f"{SAMPLES * sample / 60:.1f} core-minutes for {SAMPLES} samples, {CORNERS * sample / 60:.1f} for "
              f"{CORNERS} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
