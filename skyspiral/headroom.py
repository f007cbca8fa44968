"""Headroom and corner-crossing runs of ota_lin outside the sign-off corners.

python3 -m skyspiral.headroom [--netlist cells/ota_lin.spice] > doc/ota_lin_headroom.rst
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from skyspiral.measure import linear_range

VR = 0.6
SPAN = 0.110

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


def deck(netlist, sizes, mos, res, vdd, temp, analysis):
    tail = sizes["ota_lin"]
    bias = "\n".join(
        f"xb{index} vbn vbn 0 0 sg13_lv_nmos w={tail['tail_w']}u l={tail['tail_l']}u ng=1 m=1"
        for index in range(tail["tail_units"]))
    return f"""* ota_lin headroom
.lib cornerMOSlv.lib mos_{mos}
.lib cornerRES.lib {res}
.include {netlist}
.temp {temp}
.option reltol=1e-5
vdd vdd 0 {vdd}
vbias vb 0 {vdd}
ib vb vbn {tail['tail_current_ua']}u
{bias}
vinn inn 0 {VR}
vinp inp 0 {VR}
vout out 0 {VR}
xdut inp inn out vbn vdd 0 ota_lin
.control
set num_threads=1
{analysis}
.endc
.end
"""


def run_ngspice(text, folder):
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise HeadroomError(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def operating_point(netlist, sizes, condition, vin, folder, vout=VR):
    _, mos, res, vdd, temp = condition
    lines = [f"alter vinp dc={vin}", f"alter vout dc={vout}", "op",
             'echo "node s1 $&v(xdut.s1)"', 'echo "node s2 $&v(xdut.s2)"',
             'echo "node d1 $&v(xdut.d1)"']
    for name, _, instance in DEVICES:
        lines.append(f'echo "dev {name} $&@{instance}[vds] $&@{instance}[vdss]"')
    output = run_ngspice(deck(netlist, sizes, mos, res, vdd, temp, "\n".join(lines)), folder)
    nodes, devices = {}, {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["node"] and len(fields) == 3:
            nodes[fields[1]] = float(fields[2])
        elif fields[:1] == ["dev"] and len(fields) == 4:
            devices[fields[1]] = (float(fields[2]), float(fields[3]))
    if len(nodes) != 3 or len(devices) != len(DEVICES):
        raise HeadroomError(f"ngspice printed {len(nodes)} nodes and {len(devices)} devices")
    return nodes, devices


def output_conductance(netlist, sizes, condition, vout, folder):
    _, mos, res, vdd, temp = condition
    analysis = (f"dc vout {vout - 0.005} {vout + 0.005} 1m\n"
                "let iout = i(vout)\n"
                "wrdata output.txt iout")
    run_ngspice(deck(netlist, sizes, mos, res, vdd, temp, analysis), folder)
    data = np.loadtxt(folder / "output.txt")
    if data.shape != (11, 2):
        raise HeadroomError(f"output sweep has shape {data.shape}")
    # i(vout) flows into OUT from the holding source, so the cell's conductance is its negative
    return -float(np.polyfit(data[:, 0], data[:, 1], 1)[0])


def gm_range(netlist, sizes, condition, folder):
    _, mos, res, vdd, temp = condition
    analysis = (f"dc vinp {VR - 0.25} {VR + 0.25} 1m\n"
                "let vd = v(inp) - " + str(VR) + "\n"
                "let iout = i(vout)\n"
                "wrdata sweep.txt vd iout")
    run_ngspice(deck(netlist, sizes, mos, res, vdd, temp, analysis), folder)
    data = np.loadtxt(folder / "sweep.txt")
    return linear_range(data[:, 1], data[:, 3])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skyspiral.headroom")
    parser.add_argument("--netlist", default="cells/ota_lin.spice")
    parser.add_argument("--sizes", default="design/sizes.toml")
    arguments = parser.parse_args(argv)

    netlist = Path(arguments.netlist).resolve()
    if not netlist.is_file():
        raise SystemExit(f"no netlist {netlist}")
    with open(arguments.sizes, "rb") as handle:
        sizes = tomllib.load(handle)

    folder = Path(tempfile.mkdtemp(prefix="headroom-"))
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    out = sys.stdout
    out.write(".. generated by python3 -m skyspiral.headroom from "
              f"{arguments.netlist} and {arguments.sizes}; do not edit\n\n")

    # headroom tables
    for condition in HEADROOM:
        out.write(f"{condition[0]}\n{'~' * len(condition[0])}\n\n")
        points = {vin: operating_point(netlist, sizes, condition, VR + vin, folder)
                  for vin in (-SPAN, 0.0, SPAN)}
        out.write(".. list-table::\n   :header-rows: 1\n\n")
        out.write("   * - node or device\n     - INP = VR - 110 mV\n"
                  "     - INP = VR\n     - INP = VR + 110 mV\n")
        for node in ("s1", "s2", "d1"):
            out.write(f"   * - V({node.upper()})\n")
            for vin in points:
                out.write(f"     - {points[vin][0][node]:.3f} V\n")
        for name, role, _ in DEVICES:
            out.write(f"   * - {name} ({role}) VDS / VDSAT\n")
            for vin in points:
                vds, vdsat = points[vin][1][name]
                out.write(f"     - {abs(vds):.3f} / {vdsat:.3f} V\n")
        out.write("\n")

        # output swing, INP = INN = VR
        out.write(f"Output swing at {condition[0]}, INP = INN = VR:\n\n")
        out.write(".. list-table::\n   :header-rows: 1\n\n")
        out.write("   * - device\n     - OUT = VR - 100 mV\n"
                  "     - OUT = VR\n     - OUT = VR + 100 mV\n")
        swing = {vout: operating_point(netlist, sizes, condition, VR, folder, VR + vout)
                 for vout in (-0.1, 0.0, 0.1)}
        for name, role, _ in DEVICES:
            if name not in ("XM2A", "XM4A"):
                continue
            out.write(f"   * - {name} ({role}) VDS / VDSAT\n")
            for vout in swing:
                vds, vdsat = swing[vout][1][name]
                out.write(f"     - {abs(vds):.3f} / {vdsat:.3f} V\n")
        out.write("   * - output conductance\n")
        for vout in swing:
            out.write(f"     - {output_conductance(netlist, sizes, condition, VR + vout, folder) * 1e6:.2f} uS\n")
        out.write("\n")

    # gm and range at the crossings
    out.write("Corner crossings\n~~~~~~~~~~~~~~~~\n\n")
    out.write(".. list-table::\n   :header-rows: 1\n\n"
              "   * - condition\n     - centre gm\n     - linear range\n"
              "     - smallest VDS - VDSAT\n")
    for condition in CROSSINGS:
        result = gm_range(netlist, sizes, condition, folder)
        margins = []
        for vin in (-SPAN, SPAN):
            margins += [abs(vds) - vdsat
                        for vds, vdsat in operating_point(netlist, sizes, condition,
                                                          VR + vin, folder)[1].values()]
        out.write(f"   * - {condition[0]}\n     - {result.gm_centre * 1e6:.2f} uS\n"
                  f"     - {result.range * 1e3:.0f} mV\n     - {min(margins) * 1e3:.0f} mV\n")
    shutil.rmtree(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
