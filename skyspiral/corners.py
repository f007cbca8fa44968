"""Per-corner table of a cell's rows from a sign-off run's spec/values.csv.

python3 -m skyspiral.corners ota_lin -o doc/ota_lin_corners.rst [--run build/signoff/chaos_core]
"""

import argparse
import csv
import datetime
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from skyspiral.files import write_beside
from skyspiral import spec
from skyspiral.spec import SpecError

RUN = Path("build") / "signoff" / "chaos_core"
GENERATOR = "python3 -m skyspiral.corners"


@dataclass(frozen=True)
class Column:
    row: str
    heading: str
    digits: int


# the rows of each cell, in the order of the table's columns
CELLS = {
    "ota_lin": [
        Column("ota_lin_gm", "gm", 2),
        Column("ota_lin_linear_range", "linear range, smaller side", 1),
        Column("ota_lin_range_pos", "linear range, + side", 1),
        Column("ota_lin_range_neg", "linear range, - side", 1),
        Column("ota_lin_gm_deviation", "largest gm deviation within the linear-range limit", 2),
        Column("ota_lin_supply_current", "supply current", 2),
        Column("ota_lin_offset", "systematic offset", 2),
        Column("ota_lin_vr", "VR from the testbench replica", 3),
    ],
    "ota_g6": [
        Column("ota_g6_gm_code0", "gm, code 0", 3),
        Column("ota_g6_gm_code8", "gm, code 8", 3),
        Column("ota_g6_gm_code15", "gm, code 15", 3),
        Column("ota_g6_go", "greatest go", 3),
        Column("ota_g6_offset", "systematic offset of the largest magnitude", 2),
        Column("ota_g6_gm_deviation", "largest gm deviation over the swing", 2),
        Column("ota_g6_supply_current", "greatest supply current", 2),
        Column("ota_g6_sigma_code0", "loop sigma_eff, code 0", 4),
        Column("ota_g6_sigma_code8", "loop sigma_eff, code 8", 4),
        Column("ota_g6_sigma_code15", "loop sigma_eff, code 15", 4),
        Column("ota_g6_f0_code8", "loop f0, code 8", 3),
        Column("ota_g6_range_low", "margin to the study's code-0 end", 4),
        Column("ota_g6_range_high", "margin to the study's code-15 end", 4),
    ],
    "hyst": [
        Column("hyst_code", "G4 code", 0),
        Column("hyst_cell_width", "normalised width", 3),
        Column("hyst_xl", "X_L from VR", 2),
        Column("hyst_xu", "X_U from VR", 2),
        Column("hyst_f1_step", "F1 step", 3),
        Column("hyst_f2_step", "F2 step", 3),
        Column("hyst_step_ratio_err", "step ratio error", 2),
        Column("hyst_gm2", "gm2", 2),
        Column("hyst_v1_eq", "V1_eq from VR", 2),
        Column("hyst_delay_up_ns_0p6", "rising delay at 0.6 mV/ns", 1),
        Column("hyst_delay_up", "rising delay x omega0", 3),
        Column("hyst_delay_down_ns_2p6", "falling delay at 2.6 mV/ns", 1),
        Column("hyst_delay_down", "falling delay x omega0", 3),
        Column("hyst_width_reversed", "normalised width, code bits reversed", 3),
        Column("hyst_chatter", "chatter, static runs", 0),
        Column("hyst_ramp_chatter", "chatter, ramps", 0),
    ],
}


class CornersError(ValueError):
    """A run folder whose values cannot make the table."""


@dataclass(frozen=True)
class Run:
    version: str
    date: str
    values: dict
    wiring_ff: float
    area_um2: float
    devices: int
    resistors: int
    capacitors: int


def read_values(path):
    if not path.is_file():
        raise CornersError(f"{path}: no such file, run signoff first")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise CornersError(f"{path}: not a text file") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise CornersError(f"{path}: header {header}, expected row,where,value,unit,netlist")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise CornersError(f"{path}:{number}: {len(fields)} fields, expected 5")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise CornersError(f"{path}:{number}: {row} at {where} is not a number: {value!r}") from None
        if (row, where) in values:
            raise CornersError(f"{path}:{number}: {row} at {where} appears twice")
        values[row, where] = (number_value, unit, netlist)
    return values


def extracted_counts(path, cell):
    if not path.is_file():
        raise CornersError(f"{path}: no extracted netlist")
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except UnicodeDecodeError:
        raise CornersError(f"{path}: not a text file") from None
    if not any(fields[:2] == [".subckt", cell] for fields in lines):
        raise CornersError(f"{path}: no .subckt {cell}")
    elements = [fields[0][0].upper() for fields in lines if fields[0][0].isalpha()]
    if not elements.count("X"):
        raise CornersError(f"{path}: no devices in {cell}")
    # the extraction ties each floating node to ground (node 0), which is not wiring
    resistors = 0
    for fields in lines:
        if fields[0][0].upper() == "R":
            if len(fields) < 4:
                raise CornersError(f"{path}: resistor without a value: {' '.join(fields)}")
            resistors += "0" not in fields[1:3]
    return elements.count("X"), resistors, elements.count("C")


def read_run(folder, cell):
    folder = Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise CornersError(f"{report_path}: no such file, run signoff first")
    try:
        report = json.loads(report_path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise CornersError(f"{report_path}: not a JSON report ({error})") from None
    version = report.get("version")
    figures = report.get("figures") or {}
    wiring, area = figures.get(f"{cell}.wiring_fF"), figures.get(f"{cell}.area_um2")
    if not isinstance(version, str) or not all(isinstance(value, (int, float)) for value in (wiring, area)):
        raise CornersError(f"{report_path}: no signoff version, or no {cell}.wiring_fF or {cell}.area_um2 figure")
    date = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    devices, resistors, capacitors = extracted_counts(folder / "netlists" / f"{cell}.spice", cell)
    return Run(version=version, date=date.strftime("%Y-%m-%d"),
               values=read_values(folder / "spec" / "values.csv"),
               wiring_ff=float(wiring), area_um2=float(area), devices=devices, resistors=resistors, capacitors=capacitors)


def units(columns, rows):
    """The unit of each column's [[spec]] row, empty for a row without one (sigma_eff)."""
    found = {}
    for column in columns:
        matches = [row for row in rows if row.get("name") == column.row]
        if len(matches) != 1 or not isinstance(matches[0].get("unit", ""), str):
            raise CornersError(f"the specification has {len(matches)} rows named {column.row} with a unit, expected 1")
        found[column.row] = matches[0].get("unit", "")
    return found


def table(run, cell, specification):
    if cell not in CELLS:
        raise CornersError(f"no table is defined for {cell}")
    columns = CELLS[cell]
    unit_of = units(columns, specification["spec"])
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - corner"]
    lines += [f"     - {column.heading} ({unit_of[column.row]})" if unit_of[column.row] else f"     - {column.heading}"
              for column in columns]
    for corner in corner_names(specification):
        lines.append(f"   * - {corner}")
        for column in columns:
            found = run.values.get((column.row, corner))
            if found is None:
                raise CornersError(f"values.csv has no {column.row} at {corner}")
            value, unit, netlist = found
            if unit != unit_of[column.row]:
                raise CornersError(f"{column.row} at {corner} is in {unit!r}, expected {unit_of[column.row]}")
            if netlist != "layout":
                raise CornersError(f"{column.row} at {corner} was measured on the {netlist} netlist, "
                                   "not the extracted one")
            lines.append(f"     - {value:.{column.digits}f}")
    return lines


def corner_names(specification):
    names = [corner.get("name") for corner in specification["corner"]]
    if not names or not all(isinstance(name, str) for name in names):
        raise CornersError("the specification names no corners")
    return names


def render(run, cell, specification):
    lines = [f".. generated by {GENERATOR} {cell} from the sign-off run's spec/values.csv; do not edit", ""]
    lines.append(f"Sign-off run of {run.date} (signoff {run.version}), on the netlist extracted from "
                 f"the layout. It holds {run.devices} devices, dummies included, and {run.wiring_ff:.1f} fF, "
                 f"{run.resistors} resistors and {run.capacitors} capacitors of wiring. The layout's "
                 f"area is {run.area_um2:.0f} um2.")
    lines.append("")
    lines += table(run, cell, specification)
    return "\n".join(lines) + "\n"


def figures(text):
    """A rendered table without its run date, for comparing two of them."""
    return re.sub(r"Sign-off run of \S+", "Sign-off run", text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--check", action="store_true",
                        help="compare the table of the run with the committed output, write nothing")
    arguments = parser.parse_args(argv)

    try:
        text = render(read_run(arguments.run, arguments.cell), arguments.cell, spec.read())
    except (CornersError, SpecError, OSError) as error:
        print(f"{GENERATOR}: error: {error}", file=sys.stderr)
        return 1

    if arguments.check:
        committed = arguments.output.read_text() if arguments.output.is_file() else ""
        if figures(committed) != figures(text):
            print(f"{GENERATOR}: {arguments.output} differs from the run in {arguments.run}; "
                  f"make corners rewrites it", file=sys.stderr)
            return 1
        return 0

    write_beside(arguments.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
