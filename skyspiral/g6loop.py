"""sigma_eff and f0 of the core's loop with ota_g6 at its trim codes, from the ota_g6_loop bench.

    python3 -m skyspiral.g6loop include -o build/benches/ota_g6_loop.spi
    python3 -m skyspiral.g6loop measure [--lin NETLIST] [--g6 NETLIST] [--corner tt ...]
    python3 -m skyspiral.g6loop doubled [--lin NETLIST] [--corner tt ...]

The bench takes ota_lin's admittances and ota_g6's at codes 0, 8 and 15 over the band of
skyspiral.admittance.band() in one ngspice session, and skyspiral.loop turns them into the
spiral. Cx1 and Cx2 are drawn once, at tt and code 8 on the sized netlists, and written into
the bench's include, because a run at another corner cannot see the tt run.
"""

import argparse
import concurrent.futures
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from skyspiral import admittance, g6bench, kit, loop, spec, trim
from skyspiral.admittance import Admittances, AdmittanceError, Measurement
from skyspiral.files import read_toml, write_beside
from skyspiral.measure import MeasureError, read_wrdata
from skyspiral.sizes import SIZES, SizesError, number, read_table, spice_number

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ota_g6_loop.sp"
INCLUDE = "ota_g6_loop.spi"
COMMITTED = ROOT / "benches" / INCLUDE
TRIM = ROOT / "design" / "trim.toml"
EXTRACTED = ROOT / "build" / "signoff" / "chaos_core" / "netlists"
LIN_NETLIST = ROOT / "cells" / "ota_lin.spice"
G6_NETLIST = ROOT / "cells" / "ota_g6.spice"
GENERATOR = "python3 -m skyspiral.g6loop include"

LIN_SOURCES = ("vinp", "vinn", "vout")
G6_SOURCES = ("vg6inp", "vg6inn", "vg6out")
OP_FILE = "ota_g6_loop_op.txt"
OP_COLUMNS = ("scale", "code", "trim3", "trim2", "trim1", "trim0", "supply", "held", "lin_held", "iout")
CURRENTS = ("inp_re", "inp_im", "inn_re", "inn_im", "out_re", "out_im")
LIN_COLUMNS = ("frequency", *CURRENTS)
G6_COLUMNS = ("frequency", "code", *CURRENTS)
TRIM_COLUMNS = ("trim3", "trim2", "trim1", "trim0")

# widths of [ota_g6] that the doubled fault scales (pair, tail and trim devices, rppd), and those it keeps
WIDTHS = ("pair_w", "tail_w", "switch_w", "deg_w")
KEPT = ("mirror_w",)

# wrdata prints nine digits
LEVEL_TOLERANCE = 1e-6
FREQUENCY_TOLERANCE = 1e-6

# Cx is written to 0.01 fF so that a rebuild on the same kit gives the same include
CX_DIGITS = 2


class LoopBenchError(MeasureError):
    """A run, include or input of the ota_g6 loop bench from which no figure follows."""


@dataclass(frozen=True)
class Range:
    """The trim-reach study's G6 range: sigma_eff at the code-0 end (least gm6) and at the
    code-15 end, and the codes that the bench runs."""

    code0_end: float
    code15_end: float
    codes: tuple


@dataclass(frozen=True)
class G6Bias:
    unit_current_ua: float
    tail_w: float
    tail_l: float
    switch_w: float
    switch_l: float


@dataclass(frozen=True)
class LoopRun:
    """ota_lin's admittances and ota_g6's at each code, each a Measurement with OUT at VR."""

    lin: Measurement
    g6: dict


@dataclass(frozen=True)
class Netlist:
    cell: str
    path: Path
    extracted: bool


@dataclass(frozen=True)
class Drawn:
    cx1: float
    cx2: float


def _study_number(table, key, path):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopBenchError(f"{path}: [g6] {key} is {value!r}, not a number")
    return value


def study(path=None):
    """[g6] of the trim-reach study's file."""
    path = TRIM if path is None else path
    table = read_toml(path, LoopBenchError).get("g6")
    if not isinstance(table, dict):
        raise LoopBenchError(f"{path}: no table [g6]")
    low, high = (_study_number(table, key, path) for key in ("sigma_eff_low", "sigma_eff_high"))
    if not -1 < low < high < 0:
        raise LoopBenchError(f"{path}: [g6] needs -1 < sigma_eff_low < sigma_eff_high < 0, "
                             f"not {low:g} and {high:g}")
    codes, centre = (_study_number(table, key, path) for key in ("codes", "code_centre"))
    if codes != len(trim.CODES) or centre not in trim.CODES or centre in (0, codes - 1):
        raise LoopBenchError(f"{path}: [g6] codes = {codes!r} and code_centre = {centre!r} do not fit "
                             f"the {trim.BITS}-bit trim")
    return Range(code0_end=high, code15_end=low, codes=(trim.CODES.start, int(centre), trim.CODES.stop - 1))


def g6_bias(path=None):
    path = ROOT / SIZES if path is None else path
    try:
        table = read_table(path, "ota_g6")
        where = f"{path}: [ota_g6] "
        return G6Bias(**{key: number(table, key, where) for key in G6Bias.__dataclass_fields__})
    except SizesError as error:
        raise LoopBenchError(str(error)) from None


def netlists(folder=None):
    """ota_lin and ota_g6 as the last sign-off run extracted them, or the schematic netlist of a
    cell that it did not extract."""
    folder = EXTRACTED if folder is None else Path(folder)
    found = []
    for cell in ("ota_lin", "ota_g6"):
        path = folder / f"{cell}.spice"
        extracted = path.is_file()
        found.append(Netlist(cell, path if extracted else ROOT / "cells" / f"{cell}.spice", extracted))
    return found


def named(chosen):
    def where(path):
        return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    return ", ".join(f"{item.cell} {where(item.path)} "
                     f"({'extracted' if item.extracted else 'schematic, no extraction yet'})" for item in chosen)


# the include

ROLES = ("low", "centre", "high")


def include(sweep, codes, bias, drawn=None):
    """The parameters and the G6 bias stand-in of the loop decks, with Cx1 and Cx2 when drawn. Each
    code comes with the levels of its trim pins, MSB first, 1 for VDD."""
    values = {"ac_fstart": sweep.start, "ac_fstop": sweep.stop, "ac_points": sweep.points}
    for role, code in zip(ROLES, codes):
        values[f"g6_code_{role}"] = code
        values.update({f"{pin}_{role}": level for pin, level in trim.pins("g6_trim", code)})
    lines = [f".param {' '.join(f'{name}={spice_number(value)}' for name, value in values.items())}"]
    # the control blocks read them as vectors
    lines += [f".csparam {name}={{{name}}}" for name in values]
    lines += [
        "",
        "* VBN of ota_g6 at one unit's current",
        f".param g6_iunit={spice_number(bias.unit_current_ua, 'u')}",
        *g6bench.bias_subckt(bias, "g6_iunit"),
    ]
    if drawn is not None:
        lines += ["",
                  f"* Cx1 and Cx2: C less every pin on V1 and V2 at f0, tt, code {codes[1]}, sized netlists",
                  f".param cx1={spice_number(round(drawn.cx1 * 1e15, CX_DIGITS), 'f')} "
                  f"cx2={spice_number(round(drawn.cx2 * 1e15, CX_DIGITS), 'f')}"]
    return "\n".join(lines) + "\n"


def include_file(lin=LIN_NETLIST, g6=G6_NETLIST):
    """The committed include: the sweep, codes and bias, and Cx from a run at tt on the sized netlists."""
    sweep, codes, bias = admittance.band(), study().codes, g6_bias()
    corner = spec.corners()["tt"]
    with tempfile.TemporaryDirectory(prefix="g6loop-include-") as name:
        folder = Path(name)
        provisional = folder / INCLUDE
        provisional.write_text(include(sweep, codes, bias))
        run = measure(lin, g6, corner, folder, provisional)
    found = draw(run, codes[1])
    head = (f"* generated by {GENERATOR} from design/choices.toml, design/sizes.toml, design/trim.toml, "
            f"benches/benches.toml and an ac run of cells/ota_lin.spice and cells/ota_g6.spice at tt; do not edit\n")
    return head + include(sweep, codes, bias, found)


def draw(run, code, capacitance=None):
    """Cx1 and Cx2 from a run at tt: C less every pin on each node at f0 with ota_g6 at code."""
    point = admittance.point()
    capacitance = point.capacitance if capacitance is None else capacitance
    try:
        return Drawn(*loop.drawn(capacitance, run.lin.at(point.f0), run.g6[code].at(point.f0)))
    except loop.LoopError as error:
        raise LoopBenchError(str(error)) from None


PARAMETER = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+)")


def drawn_capacitors(path=None):
    """Cx1 and Cx2 as the include holds them."""
    path = COMMITTED if path is None else Path(path)
    if not path.is_file():
        raise LoopBenchError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise LoopBenchError(f"{path}: not a text file") from None
    found = {}
    for line in text.splitlines():
        if line.split()[:1] == [".param"]:
            found.update(PARAMETER.findall(line))
    values = []
    for name in ("cx1", "cx2"):
        if name not in found:
            raise LoopBenchError(f"{path}: no .param {name}")
        try:
            value = kit.quantity(found[name])
        except kit.KitError:
            raise LoopBenchError(f"{path}: {name} = {found[name]!r} is not a capacitance") from None
        if not 0 < value < 1e-9:
            raise LoopBenchError(f"{path}: {name} = {found[name]} is not a capacitance in F")
        values.append(value)
    return Drawn(*values)


# runs

def deck(lin, g6, corner, include_path=None, source=DECK):
    return admittance.assemble(source, corner, [lin, g6], {INCLUDE: COMMITTED if include_path is None else include_path})


def run_ngspice(text, folder):
    folder = Path(folder)
    for name in (OP_FILE, *(f"ota_g6_loop_{source}.txt" for source in LIN_SOURCES + G6_SOURCES)):
        (folder / name).unlink(missing_ok=True)
    try:
        admittance.run_ngspice(text, folder)
    except AdmittanceError as error:
        raise LoopBenchError(str(error)) from None


def measure(lin, g6, corner, folder, include_path=None):
    """One ngspice session of the bench in folder, read back."""
    admittance.check_netlist(lin, "ota_lin")
    admittance.check_netlist(g6, "ota_g6")
    admittance.prepare(folder)
    run_ngspice(deck(lin, g6, corner, include_path), folder)
    return read_run(folder, admittance.band(), study().codes)


def _frequencies(path, table, rows, sweep):
    grid = sweep.frequencies
    for row in range(rows):
        expected = grid[row % len(grid)]
        if abs(table["frequency"][row] - expected) > FREQUENCY_TOLERANCE * expected:
            raise LoopBenchError(f"{path}: row {row + 1} at {table['frequency'][row]:.6g} Hz, expected "
                                 f"{expected:.6g} Hz")


def _currents(table, row):
    # each source's current flows out of its pin
    return [-(table[f"{pin}_re"][row] + 1j * table[f"{pin}_im"][row]) for pin in admittance.PINS]


def _measurement(columns, sweep):
    row = [Admittances(frequency=float(frequency), level=0.0,
                       matrix=np.array([columns[step, driven] for driven in range(3)], complex).T,
                       out_current=0.0)
           for step, frequency in enumerate(sweep.frequencies)]
    return Measurement({0.0: row})


def read_run(folder, sweep, codes):
    """The admittances that the bench wrote into a folder."""
    folder = Path(folder)
    points = len(sweep.frequencies)

    # every code as the bench set it, OUT of both cells at VR
    path = folder / OP_FILE
    table = read_wrdata(path, OP_COLUMNS)
    if len(table["code"]) != len(codes):
        raise LoopBenchError(f"{path}: {len(table['code'])} operating points, expected {len(codes)}")
    for row, code in enumerate(codes):
        if table["code"][row] != code:
            raise LoopBenchError(f"{path}: row {row + 1} holds code {table['code'][row]:g}, expected {code}")
        supply = table["supply"][row]
        if not supply > 0:
            raise LoopBenchError(f"{path}: VDD is {supply:g} V at code {code}")
        for (pin, level), column in zip(trim.pins("G6TRIM", code), TRIM_COLUMNS):
            if abs(table[column][row] - level * supply) > LEVEL_TOLERANCE:
                raise LoopBenchError(f"{path}: {pin} at {table[column][row]:g} V at code {code}, "
                                     f"expected {level * supply:g} V")
        for column, cell in (("held", "ota_g6"), ("lin_held", "ota_lin")):
            if abs(table[column][row]) > LEVEL_TOLERANCE:
                raise LoopBenchError(f"{path}: OUT of {cell} sat at VR {table[column][row]:+.6g} V at code {code}")

    lin_columns = {}
    for driven, source in enumerate(LIN_SOURCES):
        path = folder / f"ota_g6_loop_{source}.txt"
        table = read_wrdata(path, LIN_COLUMNS)
        rows = len(table["frequency"])
        if rows != points:
            raise LoopBenchError(f"{path}: {rows} rows, expected {points} frequencies")
        _frequencies(path, table, rows, sweep)
        for step in range(rows):
            lin_columns[step, driven] = _currents(table, step)

    g6_columns = {code: {} for code in codes}
    for driven, source in enumerate(G6_SOURCES):
        path = folder / f"ota_g6_loop_{source}.txt"
        table = read_wrdata(path, G6_COLUMNS)
        rows = len(table["frequency"])
        if rows != len(codes) * points:
            raise LoopBenchError(f"{path}: {rows} rows, expected {len(codes)} codes of {points} frequencies")
        _frequencies(path, table, rows, sweep)
        for row in range(rows):
            code = codes[row // points]
            if table["code"][row] != code:
                raise LoopBenchError(f"{path}: row {row + 1} holds code {table['code'][row]:g}, expected {code}")
            g6_columns[code][row % points, driven] = _currents(table, row)

    return LoopRun(lin=_measurement(lin_columns, sweep),
                   g6={code: _measurement(columns, sweep) for code, columns in g6_columns.items()})


# figures

def spirals(run, drawn, frequency):
    """The spiral at each code, and without G6 under None."""
    found = {}
    for code in (None, *run.g6):
        def matrix_at(f, code=code):
            return loop.core_nodes(run.lin.at(f), None if code is None else run.g6[code].at(f))
        found[code] = loop.spiral(matrix_at, drawn.cx1, drawn.cx2, frequency)
    return found


def margins(sigma, reach):
    """range_low and range_high: each at least 0 when the drawn range covers that end of the study's."""
    return {"range_low": sigma[reach.codes[0]] - reach.code0_end,
            "range_high": reach.code15_end - sigma[reach.codes[-1]]}


def figures(run, drawn, reach, frequency):
    found = spirals(run, drawn, frequency)
    printed = {}
    for code in reach.codes:
        printed[f"sigma_eff_code{code}"] = found[code].sigma
    for code in reach.codes:
        printed[f"f0_mhz_code{code}"] = found[code].f0 / 1e6
    printed.update(margins({code: found[code].sigma for code in reach.codes}, reach))
    return printed


def post(folder):
    """The bench's figures from a signoff run folder."""
    reach = study()
    run = read_run(folder, admittance.band(), reach.codes)
    try:
        return figures(run, drawn_capacitors(), reach, admittance.point().f0)
    except loop.LoopError as error:
        raise LoopBenchError(str(error)) from None


# the doubled-G6 fault

def doubled_netlist(text, table, source="cells/ota_g6.spice"):
    """The sized ota_g6 netlist with the widths of the pair, the tail and trim devices and the rppd
    doubled, the mirror kept, as the planted fault G6 width doubled draws it."""
    widths, kept = {}, {}
    for key in WIDTHS:
        widths.setdefault(number(table, key, "[ota_g6] "), []).append(key)
    for key in KEPT:
        kept.setdefault(number(table, key, "[ota_g6] "), []).append(key)
    lines, seen = [], set()
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            lines.append(line)
            continue
        found = [index for index, field in enumerate(fields) if field.lower().startswith("w=")]
        if len(found) != 1:
            raise LoopBenchError(f"{source}: {fields[0]} has {len(found)} widths")
        try:
            value = kit.quantity(fields[found[0]][2:]) * 1e6
        except kit.KitError:
            raise LoopBenchError(f"{source}: {fields[0]} has the width {fields[found[0]]!r}") from None
        match = [width for width in widths if abs(width - value) <= 1e-9 * width]
        same = [width for width in kept if abs(width - value) <= 1e-9 * width]
        if not match and not same:
            raise LoopBenchError(f"{source}: {fields[0]} is {value:g} um wide, no width of [ota_g6]")
        if match:
            seen.update(widths[match[0]])
            fields[found[0]] = f"w={spice_number(2 * match[0], 'u')}"
        else:
            seen.update(kept[same[0]])
        lines.append(" ".join(fields))
    missing = [key for key in WIDTHS + KEPT if key not in seen]
    if missing:
        raise LoopBenchError(f"{source}: no device takes {', '.join(missing)}")
    head = (f"* {source} with the widths of {', '.join(WIDTHS)} doubled, by skyspiral.g6loop; "
            "a fault, never a cell")
    return "\n".join([head, *lines]) + "\n"


def least(margins_by_corner):
    """The corner with the least margin, and that margin."""
    if not margins_by_corner:
        raise LoopBenchError("no corner to compare")
    corner = min(margins_by_corner, key=lambda name: margins_by_corner[name])
    return corner, margins_by_corner[corner]


def _corner_figures(lin, g6, corner, drawn, reach):
    with tempfile.TemporaryDirectory(prefix=f"g6loop-{corner['name']}-") as name:
        run = measure(lin, g6, corner, Path(name))
    return figures(run, drawn, reach, admittance.point().f0)


def corners_run(lin, g6, names, jobs):
    reach, drawn, corners = study(), drawn_capacitors(), spec.corners()
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise LoopBenchError(f"no corner {', '.join(unknown)} in the specification")
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        return dict(zip(names, pool.map(lambda name: _corner_figures(lin, g6, corners[name], drawn, reach), names)))


def doubled_run(lin, names, jobs):
    """sigma_eff of the doubled ota_g6 at code 0 and of the sized one at code 15, by corner, both from
    the sized schematic netlist so that only the widths differ."""
    reach = study()
    low, high = reach.codes[0], reach.codes[-1]
    with tempfile.TemporaryDirectory(prefix="g6loop-doubled-") as name:
        netlist = Path(name) / "ota_g6_doubled.spice"
        try:
            table = read_table(ROOT / SIZES, "ota_g6")
        except SizesError as error:
            raise LoopBenchError(str(error)) from None
        netlist.write_text(doubled_netlist(G6_NETLIST.read_text(), table))
        drawn = corners_run(lin, G6_NETLIST, names, jobs)
        wide = corners_run(lin, netlist, names, jobs)
    rows = {}
    for corner in names:
        normal, fault = drawn[corner][f"sigma_eff_code{high}"], wide[corner][f"sigma_eff_code{low}"]
        rows[corner] = (fault, normal, normal - fault)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skyspiral.g6loop")
    commands = parser.add_subparsers(dest="command", required=True)
    written = commands.add_parser("include", help="write the bench's include, with Cx from a run at tt")
    written.add_argument("-o", "--output", required=True)
    for name, text in (("measure", "the bench's figures at the specification's corners"),
                       ("doubled", "ota_g6 with the fault's widths doubled at code 0 against code 15")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--lin", help="ota_lin's netlist; the last sign-off run's extraction, "
                             "or cells/ota_lin.spice where there is none, when left out")
        command.add_argument("--corner", action="append", help="a corner name; every corner when left out")
        command.add_argument("--jobs", type=int, default=1, choices=(1, 2, 3, 4, 5))
        if name == "measure":
            command.add_argument("--g6", help="ota_g6's netlist, chosen as ota_lin's when left out")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "include":
            write_beside(arguments.output, include_file())
            return 0
        names = arguments.corner or list(spec.corners())
        chosen = netlists()
        if arguments.lin is not None:
            chosen[0] = Netlist("ota_lin", Path(arguments.lin), False)
        if arguments.command == "measure":
            if arguments.g6 is not None:
                chosen[1] = Netlist("ota_g6", Path(arguments.g6), False)
            print(named(chosen))
            results = corners_run(chosen[0].path, chosen[1].path, names, arguments.jobs)
            for corner, printed in results.items():
                print(corner, " ".join(f"{key} {value:.4f}" for key, value in printed.items()))
            return 0
        rows = doubled_run(chosen[0].path, names, arguments.jobs)
    except (MeasureError, loop.LoopError, spec.SpecError, trim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    reach = study()
    print(f"{named(chosen[:1])}; ota_g6 cells/ota_g6.spice and the same with {', '.join(WIDTHS)} doubled")
    print(f"{'corner':<8} {'doubled, code ' + str(reach.codes[0]):>18} {'sized, code ' + str(reach.codes[-1]):>16} {'margin':>8}")
    for corner, (fault, normal, margin) in rows.items():
        print(f"{corner:<8} {fault:>18.4f} {normal:>16.4f} {margin:>8.4f}")
    corner, margin = least({name: row[2] for name, row in rows.items()})
    verdict = "beyond" if margin > 0 else "not beyond"
    print(f"least margin {margin:.4f} at {corner}: the doubled cell at code {reach.codes[0]} is {verdict} "
          f"the sized cell's code {reach.codes[-1]} there")
    return 0


if __name__ == "__main__":
    sys.exit(main())
