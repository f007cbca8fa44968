"""Headroom and corner-crossing runs of ota_lin outside the sign-off corners.

python3 -m skyspiral.headroom [--netlist cells/ota_lin.spice] -o doc/ota_lin_headroom.rst
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from skyspiral.files import write_beside
from skyspiral.bench import BenchError, elements, sweep, window
from skyspiral.kit import KIT, KitError, kit_root
from skyspiral.measure import MeasureError, check_grid, linear_range, read_wrdata

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ota_lin_dc.sp"
SPICEINIT = Path("libs.tech") / "ngspice" / ".spiceinit"

# OUT offsets of the swing table, and the sweep around each for the output conductance
SWING = 0.1
OUTPUT_SPAN = 0.005
OUTPUT_STEP = 0.001

# nodes of the headroom tables, VR from the bench and the rest inside the cell
NODES = ("vr", "s1", "s2", "d1")

# devices whose drain-source voltage is tabled, with the kit model's instance name
DEVICES = [
    ("XM1A", "pair, INP side", "n.xdut.xm1a.nsg13_lv_nmos"),
    ("XM2A", "pair, INN side", "n.xdut.xm2a.nsg13_lv_nmos"),
    ("XT1A", "tail, INP side", "n.xdut.xt1a.nsg13_lv_nmos"),
    ("XT2A", "tail, INN side", "n.xdut.xt2a.nsg13_lv_nmos"),
    ("XM3A", "mirror diode", "n.xdut.xm3a.nsg13_lv_pmos"),
    ("XM4A", "mirror output", "n.xdut.xm4a.nsg13_lv_pmos"),
]

# (label, mos, res, vdd, temp): the two headroom points, then the crossings
HEADROOM = [
    ("tt, 1.08 V, 125 C", "tt", "res_typ", 1.08, 125),
    ("tt, 1.08 V, -40 C", "tt", "res_typ", 1.08, -40),
]
CROSSINGS = [
    ("slow and cold: ss, wcs, 1.08 V, -40 C", "ss", "res_wcs", 1.08, -40),
    ("fast and hot at low supply: ff, bcs, 1.08 V, 125 C", "ff", "res_bcs", 1.08, 125),
    ("slow transistors, fast rppd: ss, bcs, 1.08 V, 125 C", "ss", "res_bcs", 1.08, 125),
    ("fast transistors, slow rppd: ff, wcs, 1.32 V, -40 C", "ff", "res_wcs", 1.32, -40),
]


class HeadroomError(RuntimeError):
    pass


def deck(netlist, mos, res, vdd, temp, analysis):
    body = "\n".join(elements(BENCH))
    return f"""* ota_lin headroom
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
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise HeadroomError(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def operating_point(netlist, condition, vin, vout, folder):
    """Node voltages and device VDS, VDSAT with INP at VR + vin and OUT at VR + vout."""
    _, mos, res, vdd, temp = condition
    lines = [f"alter vinp dc={vin}", f"alter vout dc={vout}", "op", 'echo "node vr $&v(vr)"',
             'echo "node s1 $&v(xdut.s1)"', 'echo "node s2 $&v(xdut.s2)"',
             'echo "node d1 $&v(xdut.d1)"']
    for name, _, instance in DEVICES:
        lines.append(f'echo "dev {name} $&@{instance}[vds] $&@{instance}[vdss]"')
    output = run_ngspice(deck(netlist, mos, res, vdd, temp, "\n".join(lines)), folder)
    nodes, devices = {}, {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["node"] and len(fields) == 3:
            nodes[fields[1]] = float(fields[2])
        elif fields[:1] == ["dev"] and len(fields) == 4:
            devices[fields[1]] = (float(fields[2]), float(fields[3]))
    if set(nodes) != set(NODES) or len(devices) != len(DEVICES):
        raise HeadroomError(f"ngspice printed {len(nodes)} nodes and {len(devices)} devices")
    return nodes, devices


def output_conductance(netlist, condition, vout, folder):
    """dI/dV into OUT about VR + vout."""
    _, mos, res, vdd, temp = condition
    analysis = (f"dc vout {vout - OUTPUT_SPAN} {vout + OUTPUT_SPAN} {OUTPUT_STEP}\n"
                "set wr_singlescale\nset wr_vecnames\n"
                "let iout = i(vout)\n"
                "wrdata output.txt iout")
    run_ngspice(deck(netlist, mos, res, vdd, temp, analysis), folder)
    table = read_wrdata(folder / "output.txt", ("v-sweep", "iout"))
    check_grid(table["v-sweep"] - vout, OUTPUT_SPAN, OUTPUT_STEP)
    # i(vout) flows into OUT from the holding source, so the cell's conductance is its negative
    return -float(np.polyfit(table["v-sweep"], table["iout"], 1)[0])


def gm_range(netlist, condition, folder):
    _, mos, res, vdd, temp = condition
    settings = sweep()
    analysis = (f"dc vinp {-settings.span} {settings.span} {settings.step}\n"
                "set wr_singlescale\nset wr_vecnames\n"
                "let vd = v(inp) - v(inn)\n"
                "let iout = i(vout)\n"
                "wrdata sweep.txt vd iout")
    run_ngspice(deck(netlist, mos, res, vdd, temp, analysis), folder)
    table = read_wrdata(folder / "sweep.txt", ("v-sweep", "vd", "iout"))
    check_grid(table["vd"], settings.span, settings.step)
    return linear_range(table["vd"], table["iout"])


def millivolts(value):
    return f"{value * 1e3:.0f} mV"


def report(netlist, name, folder):
    """The text of the headroom document."""
    span = window()
    out = [".. generated by python3 -m skyspiral.headroom from "
           f"{name} and the bench include benches/ota_lin_bias.spi; do not edit\n\n"]

    # headroom tables
    for condition in HEADROOM:
        out.append(f"{condition[0]}\n{'~' * len(condition[0])}\n\n")
        points = {vin: operating_point(netlist, condition, vin, 0.0, folder)
                  for vin in (-span, 0.0, span)}
        out.append(".. list-table::\n   :header-rows: 1\n\n")
        out.append(f"   * - node or device\n     - INP = VR - {millivolts(span)}\n"
                   f"     - INP = VR\n     - INP = VR + {millivolts(span)}\n")
        for node in NODES:
            out.append(f"   * - V({node.upper()})\n")
            for vin in points:
                out.append(f"     - {points[vin][0][node]:.3f} V\n")
        for device, role, _ in DEVICES:
            out.append(f"   * - {device} ({role}) VDS / VDSAT\n")
            for vin in points:
                vds, vdsat = points[vin][1][device]
                out.append(f"     - {abs(vds):.3f} / {vdsat:.3f} V\n")
        out.append("\n")

        # output swing, INP = INN = VR
        out.append(f"Output swing at {condition[0]}, INP = INN = VR:\n\n")
        out.append(".. list-table::\n   :header-rows: 1\n\n")
        out.append(f"   * - device\n     - OUT = VR - {millivolts(SWING)}\n"
                   f"     - OUT = VR\n     - OUT = VR + {millivolts(SWING)}\n")
        swing = {vout: operating_point(netlist, condition, 0.0, vout, folder)
                 for vout in (-SWING, 0.0, SWING)}
        for device, role, _ in DEVICES:
            if device not in ("XM2A", "XM4A"):
                continue
            out.append(f"   * - {device} ({role}) VDS / VDSAT\n")
            for vout in swing:
                vds, vdsat = swing[vout][1][device]
                out.append(f"     - {abs(vds):.3f} / {vdsat:.3f} V\n")
        out.append("   * - output conductance\n")
        for vout in swing:
            out.append(f"     - {output_conductance(netlist, condition, vout, folder) * 1e6:.2f} uS\n")
        out.append("\n")

    # gm and range at the crossings
    out.append("Corner crossings\n~~~~~~~~~~~~~~~~\n\n")
    out.append(".. list-table::\n   :header-rows: 1\n\n"
               "   * - condition\n     - centre gm\n     - linear range\n"
               "     - smallest VDS - VDSAT\n     - VR\n     - lowest source node\n")
    for condition in CROSSINGS:
        result = gm_range(netlist, condition, folder)
        margins, sources = [], []
        for vin in (-span, span):
            nodes, devices = operating_point(netlist, condition, vin, 0.0, folder)
            margins += [abs(vds) - vdsat for vds, vdsat in devices.values()]
            sources += [nodes["s1"], nodes["s2"]]
        out.append(f"   * - {condition[0]}\n     - {result.gm_centre * 1e6:.2f} uS\n"
                   f"     - {result.range * 1e3:.0f} mV\n     - {min(margins) * 1e3:.0f} mV\n"
                   f"     - {nodes['vr']:.3f} V\n     - {min(sources):.3f} V\n")
    return "".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skyspiral.headroom")
    parser.add_argument("--netlist", default="cells/ota_lin.spice")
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
        folder = Path(name)
        shutil.copy(spiceinit, folder)
        try:
            text = report(netlist, arguments.netlist, folder)
        except (HeadroomError, MeasureError, BenchError) as error:
            raise SystemExit(f"error: {error}") from None
    write_beside(output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
