"""Headroom and corner-crossing runs of ota_g6 as the core uses it, INP and OUT both on V2.

python3 -m skyspiral.headroom_g6 [--netlist cells/ota_g6.spice] -o doc/ota_g6_headroom.rst
"""

import queue
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from skyspiral import headroom, spec, trim
from skyspiral.headroom import (HeadroomError, crossing_conditions, from_vr, heading, least_margin, list_table,
                                low_supply_conditions, millivolts, number)
from skyspiral.sizes import SIZES, SizesError
from skyspiral.files import read_toml

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota_g6_dc.sp"
INCLUDE = "benches/ota_g6_bias.spi"
CODES = (0, 8, 15)
WORKERS = 4

# V2 from VR - swing to VR + swing in this many steps, INP and OUT together
V2_STEPS = 20

NODES = {"vr": "vr", "s1": "xdut.s1", "s2": "xdut.s2", "sc": "xdut.sc", "d1": "xdut.d1"}

# devices tabled, with the trim bit that must be set for the device to conduct (None: always on);
# the switches work in triode, so their drop is tabled in place of a margin
SWITCHES = ("XSWBA", "XSW3A")
DEVICES = [
    ("XM1A", "pair, INP side", "n.xdut.xm1a.nsg13_lv_nmos", None),
    ("XM2A", "pair, INN side", "n.xdut.xm2a.nsg13_lv_nmos", None),
    ("XTBA", "base tail unit", "n.xdut.xtba.nsg13_lv_nmos", None),
    ("XSWBA", "base switch", "n.xdut.xswba.nsg13_lv_nmos", None),
    ("XT3A", "trim tail unit, bit 3", "n.xdut.xt3a.nsg13_lv_nmos", 3),
    ("XSW3A", "trim switch, bit 3", "n.xdut.xsw3a.nsg13_lv_nmos", 3),
    ("XM3A", "mirror diode", "n.xdut.xm3a.nsg13_lv_pmos", None),
    ("XM4A", "mirror output", "n.xdut.xm4a.nsg13_lv_pmos", None),
]
DEVICE_NAMES = {name for name, _, _, _ in DEVICES}


def conducting(code, switches=False):
    """Saturated devices that carry current at a code, or the conducting switches; an off trim
    group has no saturation to keep and no drop."""
    levels = dict(trim.pins("", code))
    return [name for name, _, _, bit in DEVICES
            if (bit is None or levels[str(bit)]) and (name in SWITCHES) == switches]


def levels(swing):
    return [swing * (2 * index / V2_STEPS - 1) for index in range(V2_STEPS + 1)]


def control(codes, swing):
    lines = []
    for code in codes:
        for pin, level in trim.pins("g6trim", code):
            lines.append(f"alterparam {pin} = {level}")
        lines.append("reset")
        for index, v2 in enumerate(levels(swing)):
            lines += [f"alter vinp dc={v2:.9g}", f"alter vout dc={v2:.9g}", "op",
                      "let into = i(vout)",
                      f'echo "at {code} {index} current $&into"']
            lines += [f'echo "at {code} {index} node {node} $&v({probe})"' for node, probe in NODES.items()]
            lines += [f'echo "at {code} {index} dev {name} $&@{instance}[vds] $&@{instance}[vdss]"'
                      for name, _, instance, _ in DEVICES]
    return "\n".join(lines)


@dataclass(frozen=True)
class Point:
    current: float
    nodes: dict
    devices: dict


def read_points(output, codes, count):
    found = {(code, index): (None, {}, {}) for code in codes for index in range(count)}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["at"]:
            continue
        try:
            key = (int(fields[1]), int(fields[2]))
        except (IndexError, ValueError):
            raise HeadroomError(f"ngspice printed {line.strip()!r}, not a point line") from None
        if key not in found or len(fields) < 5:
            raise HeadroomError(f"ngspice printed {line.strip()!r}, not a point line")
        current, nodes, devices = found[key]
        kind, rest = fields[3], fields[4:]
        if kind == "current" and len(rest) == 1:
            found[key] = (number(rest[0], line), nodes, devices)
        elif kind == "node" and len(rest) == 2 and rest[0] in NODES:
            nodes[rest[0]] = number(rest[1], line)
        elif kind == "dev" and len(rest) == 3 and rest[0] in DEVICE_NAMES:
            devices[rest[0]] = (number(rest[1], line), number(rest[2], line))
        else:
            raise HeadroomError(f"ngspice printed {line.strip()!r}, not a point line")
    points = {}
    for key, (current, nodes, devices) in found.items():
        missing = ([] if current is not None else ["current"]) + [node for node in NODES if node not in nodes]
        missing += [name for name in DEVICE_NAMES if name not in devices]
        if missing:
            raise HeadroomError(f"ngspice printed no {', '.join(sorted(missing))} at code {key[0]}, point {key[1]}")
        points[key] = Point(current, nodes, devices)
    return points


@dataclass(frozen=True)
class Row:
    label: str
    code: int
    margin: object
    drop: tuple
    gm: float
    deviation: float
    lowest_source: tuple
    lowest_tail: tuple

    def marks(self):
        return ["VDS under VDSAT"] if self.margin.value < 0 else []


def slope(v2, current):
    """dI/dV2 between neighbouring points, at their midpoints."""
    return np.diff(current) / np.diff(v2), (v2[1:] + v2[:-1]) / 2


def rows_of(label, points, codes, swing):
    found = []
    steps = levels(swing)
    for code in codes:
        at = [points[(code, index)] for index in range(len(steps))]
        where = {from_vr(v2): {name: point.devices[name] for name in conducting(code)}
                 for v2, point in zip(steps, at)}
        slopes, middles = slope(np.array(steps), np.array([point.current for point in at]))
        centre = float(np.interp(0.0, middles, slopes))
        if centre <= 0:
            raise HeadroomError(f"{label}, code {code}: the current into V2 falls with V2 at VR, "
                                f"{centre:.3g} S, so ota_g6 is no negative conductance")
        sources = min((point.nodes[node], node.upper(), from_vr(v2))
                      for v2, point in zip(steps, at) for node in ("s1", "s2"))
        tail = min((point.nodes["sc"], "SC", from_vr(v2)) for v2, point in zip(steps, at))
        drop = max((abs(point.devices[name][0]), name, from_vr(v2))
                   for v2, point in zip(steps, at) for name in conducting(code, switches=True))
        found.append(Row(label=label, code=code, margin=least_margin(where), drop=drop, gm=centre,
                         deviation=float(np.max(np.abs(slopes / centre - 1))),
                         lowest_source=sources, lowest_tail=tail))
    return found


def law_currents(sizes=ROOT / SIZES):
    """Tail currents in uA of the constant-gm law at each corner, as the sizer predicts them: the
    ota_g6 unit and the ota_lin side that the VR replica carries."""
    tables = read_toml(sizes, SizesError)
    found = {}
    for key, table, current in (("iunit", "ota_g6_corner", "unit_current_ua"),
                                ("itail", "ota_lin_corner", "tail_current_ua")):
        rows = tables.get(table)
        if not isinstance(rows, list) or not rows:
            raise HeadroomError(f"{sizes}: no [[{table}]]")
        for row in rows:
            value = row.get(current)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise HeadroomError(f"{sizes}: [[{table}]] {row.get('name')!r}: {current} is {value!r}")
            found.setdefault(row.get("name"), {})[key] = float(value)
    return found


def law_conditions(currents):
    """The specification's corners at their own supply and temperature, with the law's currents."""
    found = []
    for name, corner in spec.corners().items():
        if name not in currents or set(currents[name]) != {"iunit", "itail"}:
            raise HeadroomError(f"design/sizes.toml predicts no tail currents at corner {name}")
        res = f"res_{corner['res']}" if corner.get("res") else headroom.TYPICAL_RES
        found.append(((f"{name}, law", corner["process"], res, float(corner["vdd"]), float(corner["temp"])),
                      currents[name]))
    return found


def run(netlist, condition, folder, codes, swing, currents=None):
    label, mos, res, vdd, temp = condition
    analysis = control(codes, swing)
    if currents is not None:
        analysis = "\n".join([*(f"alterparam {key} = {value:.9g}u" for key, value in currents.items()),
                              "reset", analysis])
    text = headroom.deck(netlist, mos, res, vdd, temp, analysis, bench=BENCH)
    output = headroom.run_ngspice(text, folder)
    return rows_of(label, read_points(output, codes, V2_STEPS + 1), codes, swing)


def table(rows):
    header = ["condition", "code", "gm6 at VR", "largest gm6 deviation over the swing",
              "least VDS - VDSAT", "largest switch drop", "lowest source node", "tail node SC", "marked"]
    body = []
    for row in rows:
        body.append([row.label, str(row.code), f"{row.gm * 1e6:.2f} uS", f"{100 * row.deviation:.1f}%",
                     row.margin.text(), f"{row.drop[1]} at {row.drop[2]}: {millivolts(row.drop[0], 2)}",
                     f"{row.lowest_source[1]} at {row.lowest_source[2]}: {row.lowest_source[0]:.3f} V",
                     f"at {row.lowest_tail[2]}: {row.lowest_tail[0]:.3f} V", ", ".join(row.marks()) or "no"])
    return list_table(header, body)


def summary(rows):
    worst = min(rows, key=lambda row: row.margin.value)
    flattest = max(rows, key=lambda row: row.deviation)
    marked = [row for row in rows if row.marks()]
    text = (f"The least margin is {worst.margin.text()} at {worst.label}, code {worst.code}, and the largest "
            f"gm6 deviation over the swing is {100 * flattest.deviation:.1f}% at {flattest.label}, code "
            f"{flattest.code}. ")
    text += (f"{len(marked)} of {len(rows)} rows are marked." if marked else "No row is marked.")
    return text + "\n\n"


def report(netlist, name, folders):
    found = headroom.corners()
    swing = headroom.levels().swing
    idle = queue.Queue()
    for folder in folders:
        idle.put(folder)

    def task(entry, currents=None):
        folder = idle.get()
        try:
            return run(netlist, entry, folder, CODES, swing, currents)
        finally:
            idle.put(folder)

    low, crossing = low_supply_conditions(found), crossing_conditions(found)
    law = law_conditions(law_currents())
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        jobs = [pool.submit(task, entry) for entry in low + crossing]
        jobs += [pool.submit(task, entry, currents) for entry, currents in law]
        try:
            results = [job.result() for job in jobs]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    rows_low = [row for result in results[:len(low)] for row in result]
    rows_crossing = [row for result in results[len(low):len(low) + len(crossing)] for row in result]
    rows_law = [row for result in results[len(low) + len(crossing):] for row in result]

    out = [f".. generated by python3 -m skyspiral.headroom_g6 from {name} and the bench include {INCLUDE}; "
           "do not edit\n\n"]
    out.append(heading(f"Transistor corners at {found.low:g} V"))
    out.append(f"Every row uses typical rppd and the tail bias of the bench include. INP and OUT move together "
               f"over V2 = VR -/+ {millivolts(swing, 1)} in {V2_STEPS} steps with INN at VR, as G6 sits in the "
               f"core, and gm6 is the slope of the current that ota_g6 drives into V2. The margins cover "
               f"the pair, the mirror and the tail units that conduct, so a trim group that is off is left "
               f"out, and the switches, which work in triode, give their drain-source drop instead. A row "
               f"is marked where a margin is negative.\n\n")
    out.append(table(rows_low))
    out.append(summary(rows_low))
    out.append(heading("Corner crossings"))
    out.append("The crossings are measured in the same way, with the rppd corner named in each row.\n\n")
    out.append(table(rows_crossing))
    out.append(summary(rows_crossing))
    out.append(heading("Specification corners with the constant-gm currents"))
    out.append("The tables above hold the tail bias at its tt current, as the benches do. Here every corner "
               "of the specification runs at its own supply, temperature and rppd corner with the tail "
               "currents that the sizer predicts for the constant-gm law of the bias cell (``unit_current_ua`` "
               "of ``[[ota_g6_corner]]`` for the ota_g6 unit and ``tail_current_ua`` of ``[[ota_lin_corner]]`` "
               "for the VR replica in ``design/sizes.toml``).\n\n")
    out.append(table(rows_law))
    out.append(summary(rows_law))
    return "".join(out).rstrip("\n") + "\n"


def main(argv=None):
    return headroom.run_report(report, "python3 -m skyspiral.headroom_g6", "cells/ota_g6.spice", argv, WORKERS)


if __name__ == "__main__":
    sys.exit(main())
