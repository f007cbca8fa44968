"""Headroom, corner-crossing and offset runs of ota_lin outside the sign-off corners.

python3 -m skyspiral.headroom [--netlist cells/ota_lin.spice] -o doc/ota_lin_headroom.rst
"""

import argparse
import math
import queue
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from skyspiral import ngspice, spec
from skyspiral.bench import BenchError, elements, sweep, window
from skyspiral.chain import ChainError, design_point, targets
from skyspiral.files import write_beside
from skyspiral.kit import KitError, kit_root
from skyspiral.measure import MeasureError, check_grid, linear_range, read_wrdata, zero_crossing
from skyspiral.sizes import SIZES
from skyspiral.system import System

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota_lin_dc.sp"
SPICEINIT = Path("libs.tech") / "ngspice" / ".spiceinit"

# x2 range of the attractor of (10.3.25) before the shift of (10.6.41), from a free run of 3000 returns
X2_RANGE = (-0.43, 0.81)

# sweep of OUT about each level for the output conductance
OUTPUT_SPAN = 0.005
OUTPUT_STEP = 0.001

WORKERS = 3
TYPICAL_MOS = "tt"
TYPICAL_RES = "res_typ"

# nodes of the headroom tables, VR from the bench and the rest inside the cell
NODES = {"vr": "vr", "s1": "xdut.s1", "s2": "xdut.s2", "d1": "xdut.d1"}
SOURCES = ("s1", "s2")

# devices whose drain-source voltage is tabled, with the kit model's instance name
DEVICES = [
    ("XM1A", "pair, INP side", "n.xdut.xm1a.nsg13_lv_nmos"),
    ("XM2A", "pair, INN side", "n.xdut.xm2a.nsg13_lv_nmos"),
    ("XT1A", "tail, INP side", "n.xdut.xt1a.nsg13_lv_nmos"),
    ("XT2A", "tail, INN side", "n.xdut.xt2a.nsg13_lv_nmos"),
    ("XM3A", "mirror diode", "n.xdut.xm3a.nsg13_lv_pmos"),
    ("XM4A", "mirror output", "n.xdut.xm4a.nsg13_lv_pmos"),
]
DEVICE_NAMES = {name for name, _, _ in DEVICES}

# the devices whose drain is OUT
OUTPUT_DEVICES = ("XM2A", "XM4A")

# crossings the specification does not list: (title, MOS corner, rppd corner, supply, temperature)
CROSSINGS = [
    ("slow and cold", "ss", "res_wcs", "low", "cold"),
    ("fast and hot at low supply", "ff", "res_bcs", "low", "hot"),
    ("slow transistors, fast rppd", "ss", "res_bcs", "low", "hot"),
    ("fast transistors, slow rppd", "ff", "res_wcs", "high", "cold"),
]


class HeadroomError(RuntimeError):
    pass


# conditions

@dataclass(frozen=True)
class Corners:
    """MOS corners in the order the specification writes them, its temperatures in C and
    supplies in V, each sorted."""

    processes: tuple
    temperatures: tuple
    supplies: tuple

    @property
    def low(self):
        return self.supplies[0]

    @property
    def high(self):
        return self.supplies[-1]

    @property
    def cold(self):
        return self.temperatures[0]

    @property
    def hot(self):
        return self.temperatures[-1]


def corners(config=ROOT / spec.CONFIG, root=ROOT):
    try:
        found = list(spec.corners(config, root).values())
    except spec.SpecError as error:
        raise HeadroomError(str(error)) from None
    for corner in found:
        for key in ("vdd", "temp"):
            value = corner[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise HeadroomError(f"{config}: corner {corner['name']}: {key} = {value!r} is not a number")
        if not isinstance(corner["process"], str) or not corner["process"]:
            raise HeadroomError(f"{config}: corner {corner['name']}: process {corner['process']!r} is not a name")
    return Corners(processes=tuple(dict.fromkeys(corner["process"] for corner in found)),
                   temperatures=tuple(sorted({float(corner["temp"]) for corner in found})),
                   supplies=tuple(sorted({float(corner["vdd"]) for corner in found})))


def condition(mos, res, vdd, temp, title=None):
    """(label, mos, res, vdd, temp), the form every run takes."""
    parts = [mos] + ([res.removeprefix("res_")] if res != TYPICAL_RES else []) + [f"{vdd:g} V", f"{temp:g} C"]
    label = ", ".join(parts)
    return (f"{title}: {label}" if title else label, mos, res, vdd, temp)


def low_supply_conditions(found):
    return [condition(mos, TYPICAL_RES, found.low, temp)
            for mos in found.processes for temp in (found.cold, found.hot)]


def crossing_conditions(found):
    supplies = {"low": found.low, "high": found.high}
    temperatures = {"cold": found.cold, "hot": found.hot}
    return [condition(mos, res, supplies[supply], temperatures[temperature], title)
            for title, mos, res, supply, temperature in CROSSINGS]


def detail_conditions(found):
    if TYPICAL_MOS not in found.processes:
        raise HeadroomError(f"no {TYPICAL_MOS} corner in the specification for the detailed tables")
    return [condition(TYPICAL_MOS, TYPICAL_RES, found.low, temp) for temp in (found.hot, found.cold)]


def offset_conditions(found):
    return [condition(mos, TYPICAL_RES, vdd, temp)
            for mos in found.processes for temp in found.temperatures for vdd in (found.low, found.high)]


# design point

def excursion(shift):
    """Largest abs(x2) of the shifted attractor, in units of U."""
    return max(abs(X2_RANGE[0] + shift), abs(X2_RANGE[1] + shift))


@dataclass(frozen=True)
class Levels:
    """The excursion in units of U, and the output swing and V2_eq from VR in V."""

    excursion: float
    swing: float
    v2_eq: float


def levels(sizes=ROOT / SIZES):
    try:
        point = design_point(sizes)
    except ChainError as error:
        raise HeadroomError(str(error)) from None
    largest = excursion(point.shift)
    return Levels(excursion=largest, swing=largest * point.unit, v2_eq=targets(System(), point).v2_eq)


# ngspice

def deck(netlist, mos, res, vdd, temp, analysis, bench=BENCH):
    body = "\n".join(elements(bench))
    return f"""* {Path(bench).stem} headroom
.lib cornerMOSlv.lib mos_{mos}
.lib cornerRES.lib {res}
.include {netlist}
.temp {temp}
.param vdd={vdd}
.option reltol=1e-5
{body}
.control
set num_threads=1
{analysis}
.endc
.end
"""


def run_ngspice(text, folder):
    try:
        return ngspice.run(text, folder)
    except ngspice.NgspiceError as error:
        raise HeadroomError(str(error)) from None


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise HeadroomError(f"ngspice printed {line.strip()!r}, {text!r} is not a number") from None
    if not math.isfinite(value):
        raise HeadroomError(f"ngspice printed {line.strip()!r}, {text!r} is not finite")
    return value


def vinp_sweep(index):
    return f"sweep{index}.txt"


def vout_sweep(index):
    return f"output{index}.txt"


def control(transfers=(), outputs=(), points=()):
    """Analyses of one ngspice session: an INP sweep at each OUT level of transfers, an OUT sweep
    about each level of outputs with INP = INN = VR, and an op at each (INP, OUT) of points,
    all from VR. Each analysis prints the plot it made."""
    settings = sweep()
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for index, vout in enumerate(transfers):
        lines += ["alter vinp dc=0", f"alter vout dc={vout:.9g}",
                  f"dc vinp {-settings.span:.9g} {settings.span:.9g} {settings.step:.9g}",
                  f'echo "plot transfer {index} $curplot"',
                  "let vd = v(inp) - v(inn)", "let iout = i(vout)", f"wrdata {vinp_sweep(index)} vd iout"]
    for index, vout in enumerate(outputs):
        lines += ["alter vinp dc=0",
                  f"dc vout {vout - OUTPUT_SPAN:.9g} {vout + OUTPUT_SPAN:.9g} {OUTPUT_STEP:.9g}",
                  f'echo "plot output {index} $curplot"',
                  "let iout = i(vout)", f"wrdata {vout_sweep(index)} iout"]
    for index, (vin, vout) in enumerate(points):
        lines += [f"alter vinp dc={vin:.9g}", f"alter vout dc={vout:.9g}", "op",
                  f'echo "plot point {index} $curplot"']
        lines += [f'echo "at {index} node {node} $&v({probe})"' for node, probe in NODES.items()]
        lines += [f'echo "at {index} dev {name} $&@{instance}[vds] $&@{instance}[vdss]"'
                  for name, _, instance in DEVICES]
    return "\n".join(lines)


def read_points(output, count):
    """Nodes and devices of each op point from the printed lines."""
    found = [({}, {}) for _ in range(count)]
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["at"]:
            continue
        if len(fields) < 4 or not fields[1].isdigit() or int(fields[1]) >= count:
            raise HeadroomError(f"ngspice printed {line.strip()!r}, not a node or device line")
        nodes, devices = found[int(fields[1])]
        kind, name, values = fields[2], fields[3], fields[4:]
        if kind == "node" and name in NODES and len(values) == 1:
            nodes[name] = number(values[0], line)
        elif kind == "dev" and name in DEVICE_NAMES and len(values) == 2:
            devices[name] = tuple(number(value, line) for value in values)
        else:
            raise HeadroomError(f"ngspice printed {line.strip()!r}, not a node or device line")
    for index, (nodes, devices) in enumerate(found):
        missing = [node for node in NODES if node not in nodes]
        missing += [name for name, _, _ in DEVICES if name not in devices]
        if missing:
            raise HeadroomError(f"ngspice printed no {', '.join(missing)} at op point {index}")
    return found


def check_plots(output, expected):
    """Every analysis must have made its own plot, or a failed one would leave the previous
    plot's vectors to be written in its place."""
    plots = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["plot"] and len(fields) == 4:
            plots[(fields[1], fields[2])] = fields[3]
    missing = [f"{kind} {index}" for kind, index in expected if (kind, str(index)) not in plots]
    if missing:
        raise HeadroomError(f"ngspice made no plot for {', '.join(missing)}")
    if len(set(plots.values())) != len(plots):
        raise HeadroomError(f"ngspice reused a plot: {' '.join(plots.values())}")


@dataclass(frozen=True)
class Session:
    """The tables of each INP sweep, the output conductance about each OUT level in S, and
    (nodes, devices) at each op point."""

    transfers: list
    conductances: list
    points: list


def simulate(netlist, condition, folder, transfers=(), outputs=(), points=()):
    _, mos, res, vdd, temp = condition
    names = [vinp_sweep(index) for index in range(len(transfers))]
    names += [vout_sweep(index) for index in range(len(outputs))]
    for name in names:
        (folder / name).unlink(missing_ok=True)
    output = run_ngspice(deck(netlist, mos, res, vdd, temp, control(transfers, outputs, points)), folder)

    # INP sweeps on the bench's grid
    settings = sweep()
    tables = []
    for index in range(len(transfers)):
        table = read_wrdata(folder / vinp_sweep(index), ("v-sweep", "vd", "iout"))
        check_grid(table["vd"], settings.span, settings.step)
        tables.append(table)

    # i(vout) flows into OUT from the holding source, so the cell's conductance is its negative
    conductances = []
    for index, vout in enumerate(outputs):
        table = read_wrdata(folder / vout_sweep(index), ("v-sweep", "iout"))
        check_grid(table["v-sweep"] - vout, OUTPUT_SPAN, OUTPUT_STEP)
        conductances.append(-float(np.polyfit(table["v-sweep"], table["iout"], 1)[0]))

    found = read_points(output, len(points))
    check_plots(output, [("transfer", index) for index in range(len(transfers))]
                + [("output", index) for index in range(len(outputs))]
                + [("point", index) for index in range(len(points))])
    return Session(transfers=tables, conductances=conductances, points=found)


def operating_point(netlist, condition, vin, vout, folder):
    """Node voltages and device VDS, VDSAT with INP at VR + vin and OUT at VR + vout."""
    return simulate(netlist, condition, folder, points=[(vin, vout)]).points[0]


def output_conductance(netlist, condition, vout, folder):
    """dI/dV into OUT about VR + vout."""
    return simulate(netlist, condition, folder, outputs=[vout]).conductances[0]


def gm_range(netlist, condition, folder):
    table = simulate(netlist, condition, folder, transfers=[0.0]).transfers[0]
    return linear_range(table["vd"], table["iout"])


# margins

@dataclass(frozen=True)
class Margin:
    """VDS - VDSAT in V of one device at one point."""

    value: float
    device: str
    where: str

    def text(self):
        return f"{self.device} at {self.where}: {millivolts(self.value, 1)}"


def least_margin(points, devices=None):
    """The smallest abs(VDS) - VDSAT over points ({where: {device: (vds, vdsat)}}), among devices
    or all. PSP gives the PMOS VDS as a magnitude and the NMOS one positive in these benches."""
    least = None
    for where, values in points.items():
        for device, (vds, vdsat) in values.items():
            if devices is not None and device not in devices:
                continue
            margin = abs(vds) - vdsat
            if least is None or margin < least.value:
                least = Margin(margin, device, where)
    if least is None:
        raise HeadroomError("no device to take a margin of")
    return least


def millivolts(value, digits=0):
    return f"{value * 1e3:.{digits}f} mV"


def from_vr(value):
    """'VR + 110 mV' for an offset from VR in V."""
    if abs(value) < 5e-7:
        return "VR"
    return f"VR {'+' if value > 0 else '-'} {millivolts(abs(value))}"


def offset_text(node, value):
    return f"{node} = {from_vr(value)}"


# one condition of the corner tables

@dataclass(frozen=True)
class Detail:
    label: str
    inputs: dict
    outputs: dict
    conductances: dict


@dataclass(frozen=True)
class Row:
    label: str
    transfer: object
    input_margin: Margin
    output_margin: Margin
    conductance: float
    vr: float
    lowest_source: tuple
    offset_vr: float
    offset_eq: float
    detail: object

    def marks(self, span):
        found = []
        if min(self.input_margin.value, self.output_margin.value) < 0:
            found.append("VDS under VDSAT")
        if self.transfer.range < span:
            found.append(f"range under {millivolts(span)}")
        return found


def corner_row(netlist, condition, folder, span, swing, v2_eq):
    inputs, outputs = (-span, 0.0, span), (-swing, 0.0, swing)
    points = [(vin, 0.0) for vin in inputs] + [(0.0, vout) for vout in outputs]
    run = simulate(netlist, condition, folder, transfers=[0.0, v2_eq], outputs=outputs, points=points)
    over_input = {offset_text("INP", vin): run.points[index] for index, vin in enumerate(inputs)}
    over_output = {offset_text("OUT", vout): run.points[len(inputs) + index] for index, vout in enumerate(outputs)}
    sources = [(nodes[node], node.upper(), where) for where, (nodes, _) in over_input.items() for node in SOURCES]
    at_vr, at_eq = run.transfers
    conductances = dict(zip(outputs, run.conductances))
    return Row(label=condition[0],
               transfer=linear_range(at_vr["vd"], at_vr["iout"]),
               input_margin=least_margin({where: devices for where, (_, devices) in over_input.items()}),
               output_margin=least_margin({where: devices for where, (_, devices) in over_output.items()},
                                          OUTPUT_DEVICES),
               conductance=conductances[-swing],
               vr=over_input[offset_text("INP", 0.0)][0]["vr"],
               lowest_source=min(sources),
               offset_vr=zero_crossing(at_vr["vd"], at_vr["iout"]),
               offset_eq=zero_crossing(at_eq["vd"], at_eq["iout"]),
               detail=Detail(label=condition[0],
                             inputs=dict(zip(inputs, run.points[:len(inputs)])),
                             outputs=dict(zip(outputs, run.points[len(inputs):])),
                             conductances=conductances))


def offsets(netlist, condition, folder, v2_eq):
    """Input offset in V with OUT at VR and at VR + v2_eq, and the two sweeps."""
    run = simulate(netlist, condition, folder, transfers=[0.0, v2_eq])
    return tuple(zero_crossing(table["vd"], table["iout"]) for table in run.transfers), run.transfers


# document

def list_table(header, rows):
    out = [".. list-table::\n   :header-rows: 1\n\n"]
    for row in [header] + rows:
        out.append(f"   * - {row[0]}\n")
        out += [f"     - {cell}\n" for cell in row[1:]]
    out.append("\n")
    return "".join(out)


def heading(text, underline="~"):
    return f"{text}\n{underline * len(text)}\n\n"


def range_text(transfer):
    text = millivolts(transfer.range)
    return f"{text} (sweep end)" if transfer.range_is_bound else text


def corner_table(rows, swing, span):
    header = ["condition", "centre gm", "linear range", "least VDS - VDSAT over the input span",
              f"least VDS - VDSAT of {' and '.join(OUTPUT_DEVICES)} over the output swing",
              f"output conductance at {offset_text('OUT', -swing)}", "VR", "lowest source node", "marked"]
    body = []
    for row in rows:
        level, node, where = row.lowest_source
        body.append([row.label, f"{row.transfer.gm_centre * 1e6:.2f} uS", range_text(row.transfer),
                     row.input_margin.text(), row.output_margin.text(),
                     f"{row.conductance * 1e6:.2f} uS", f"{row.vr:.3f} V",
                     f"{node} at {where}: {level:.3f} V", ", ".join(row.marks(span)) or "no"])
    return list_table(header, body)


def corner_summary(rows):
    inputs = min(rows, key=lambda row: row.input_margin.value)
    outputs = min(rows, key=lambda row: row.output_margin.value)
    narrow = min(rows, key=lambda row: row.transfer.range)
    low = min(rows, key=lambda row: row.lowest_source)
    return (f"The least margin over the input span is {inputs.input_margin.text()} at {inputs.label}, "
            f"and over the output swing {outputs.output_margin.text()} at {outputs.label}. "
            f"The least linear range is {range_text(narrow.transfer)} at {narrow.label}, and the lowest "
            f"source node is {low.lowest_source[1]} at {low.lowest_source[0]:.3f} V at {low.label}.\n\n")


def detail_text(found):
    out = [heading(found.label)]
    header = ["node or device"] + [offset_text("INP", vin) for vin in found.inputs]
    rows = [[f"V({node.upper()})"] + [f"{nodes[node]:.3f} V" for nodes, _ in found.inputs.values()]
            for node in NODES]
    for device, role, _ in DEVICES:
        rows.append([f"{device} ({role}) VDS / VDSAT"]
                    + [f"{abs(devices[device][0]):.3f} / {devices[device][1]:.3f} V"
                       for _, devices in found.inputs.values()])
    out.append(list_table(header, rows))

    out.append(f"Output swing at {found.label}, INP = INN = VR:\n\n")
    header = ["device"] + [offset_text("OUT", vout) for vout in found.outputs]
    rows = []
    for device, role, _ in DEVICES:
        if device in OUTPUT_DEVICES:
            rows.append([f"{device} ({role}) VDS / VDSAT"]
                        + [f"{abs(devices[device][0]):.3f} / {devices[device][1]:.3f} V"
                           for _, devices in found.outputs.values()])
    rows.append(["output conductance"] + [f"{value * 1e6:.2f} uS" for value in found.conductances.values()])
    out.append(list_table(header, rows))
    return "".join(out)


@dataclass(frozen=True)
class Offset:
    label: str
    mos: str
    vdd: float
    temp: float
    at_vr: float
    at_eq: float


def offset_table(found, supplies):
    header = ["MOS corner", "temperature"]
    for vdd in supplies:
        header += [f"{vdd:g} V, OUT = VR", f"{vdd:g} V, OUT = V2_eq"]
    rows, keys = [], list(dict.fromkeys((entry.mos, entry.temp) for entry in found))
    for mos, temp in keys:
        row = [mos, f"{temp:g} C"]
        for vdd in supplies:
            entry = next(entry for entry in found if (entry.mos, entry.temp, entry.vdd) == (mos, temp, vdd))
            row += [millivolts(entry.at_vr, 2), millivolts(entry.at_eq, 2)]
        rows.append(row)
    return list_table(header, rows)


def spread(values):
    """The least and greatest of (value, label) pairs, in V, as text."""
    low, high = min(values, key=lambda pair: pair[0]), max(values, key=lambda pair: pair[0])
    return f"{millivolts(low[0], 2)} ({low[1]})", f"{millivolts(high[0], 2)} ({high[1]})"


def offset_summary(found, v2_eq):
    at_vr = spread([(entry.at_vr, entry.label) for entry in found])
    at_eq = spread([(entry.at_eq, entry.label) for entry in found])
    moved = spread([(entry.at_eq - entry.at_vr, entry.label) for entry in found])
    return (f"Over the {len(found)} conditions the offset runs from {at_vr[0]} to {at_vr[1]} with OUT at VR "
            f"and from {at_eq[0]} to {at_eq[1]} with OUT at V2_eq. Moving OUT from VR to V2_eq "
            f"({from_vr(v2_eq)}) changes it by between {moved[0]} and {moved[1]}, which a replica of G1 "
            f"held at VR instead of its own equilibrium would not follow.\n\n")


def report(netlist, name, folders, config=ROOT / spec.CONFIG, root=ROOT, sizes=ROOT / SIZES):
    """The text of the headroom document. folders holds one run folder a worker."""
    found, span, level = corners(config, root), window(config, root), levels(sizes)
    idle = queue.Queue()
    for folder in folders:
        idle.put(folder)

    def task(function, entry, *arguments):
        folder = idle.get()
        try:
            return function(netlist, entry, folder, *arguments)
        finally:
            idle.put(folder)

    low, crossing, details = low_supply_conditions(found), crossing_conditions(found), detail_conditions(found)
    rest = [entry for entry in offset_conditions(found) if entry not in low]
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        rows_low = [pool.submit(task, corner_row, entry, span, level.swing, level.v2_eq) for entry in low]
        rows_crossing = [pool.submit(task, corner_row, entry, span, level.swing, level.v2_eq) for entry in crossing]
        found_offsets = [pool.submit(task, offsets, entry, level.v2_eq) for entry in rest]

        # the first error ends the run without waiting for the queued conditions
        try:
            rows_low = [job.result() for job in rows_low]
            rows_crossing = [job.result() for job in rows_crossing]
            found_offsets = {entry: job.result()[0] for entry, job in zip(rest, found_offsets)}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    for entry, row in zip(low, rows_low):
        found_offsets[entry] = (row.offset_vr, row.offset_eq)
    table = [Offset(entry[0], entry[1], entry[3], entry[4], *found_offsets[entry])
             for entry in offset_conditions(found)]

    out = [".. generated by python3 -m skyspiral.headroom from "
           f"{name} and the bench include benches/ota_lin_bias.spi; do not edit\n\n"]

    out.append(heading(f"Transistor corners at {found.low:g} V"))
    out.append(f"Every row uses typical rppd. The input span is VR -/+ {millivolts(span)} with OUT held at VR, "
               f"and the output swing is VR -/+ {level.excursion:.2f} U ({millivolts(level.swing, 1)}) with "
               f"INP = INN = VR, {level.excursion:.2f} being the largest x2 excursion of the shifted attractor. "
               f"A row is marked where a margin is negative or the linear range is under "
               f"{millivolts(span)}.\n\n")
    out.append(corner_table(rows_low, level.swing, span))
    out.append(corner_summary(rows_low))

    out.append(heading("Corner crossings"))
    out.append("The crossings are measured in the same way, with the rppd corner named in each row.\n\n")
    out.append(corner_table(rows_crossing, level.swing, span))
    out.append(corner_summary(rows_crossing))

    for entry in details:
        out.append(detail_text(rows_low[low.index(entry)].detail))

    out.append(heading("Systematic offset"))
    out.append(f"Every row uses typical rppd. The offset is INP - INN at zero output current in the bench's "
               f"INP sweep, with OUT held at VR and at V2_eq = VR + s U ({from_vr(level.v2_eq)}).\n\n")
    out.append(offset_table(table, (found.low, found.high)))
    out.append(offset_summary(table, level.v2_eq))
    return "".join(out).rstrip("\n") + "\n"


def run_report(report_function, prog, default_netlist, argv=None, workers=WORKERS):
    """The command line of a headroom document: report_function(netlist, name, folders) gives its
    text, with one run folder a worker."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--netlist", default=default_netlist)
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)

    # inputs, before any ngspice run
    netlist = Path(arguments.netlist).resolve()
    if not netlist.is_file():
        raise SystemExit(f"error: no netlist {netlist}")
    output = Path(arguments.output)
    if not output.parent.is_dir():
        raise SystemExit(f"error: no folder {output.parent} for {output.name}")
    try:
        spiceinit = kit_root() / SPICEINIT
    except KitError as error:
        raise SystemExit(f"error: {error}") from None
    if not spiceinit.is_file():
        raise SystemExit(f"error: {spiceinit}: no such file")

    with tempfile.TemporaryDirectory(prefix="headroom-") as name:
        folders = [Path(name) / f"worker{index}" for index in range(workers)]
        for folder in folders:
            folder.mkdir()
            shutil.copy(spiceinit, folder)
        try:
            text = report_function(netlist, arguments.netlist, folders)
        except (HeadroomError, MeasureError, BenchError) as error:
            raise SystemExit(f"error: {error}") from None
    write_beside(output, text)
    return 0


def main(argv=None):
    return run_report(report, "python3 -m skyspiral.headroom", "cells/ota_lin.spice", argv)


if __name__ == "__main__":
    sys.exit(main())
