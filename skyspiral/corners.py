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
from skyspiral.spec import SpecError, corners

RUN = Path("build") / "signoff" / "chaos_core"
GENERATOR = "python3 -m skyspiral.corners"


@dataclass(frozen=True)
class Column:
    row: str
    heading: str
    unit: str
    digits: int


# the rows of each cell, in the order of the table's columns
CELLS = {
    "ota_lin": [
        Column("ota_lin_gm", "gm", "uS", 2),
        Column("ota_lin_linear_range", "linear range, smaller side", "mV", 1),
        Column("ota_lin_range_pos", "linear range, + side", "mV", 1),
        Column("ota_lin_range_neg", "linear range, - side", "mV", 1),
        Column("ota_lin_gm_deviation", "largest gm deviation within the linear-range limit", "%", 2),
        Column("ota_lin_supply_current", "supply current", "uA", 2),
        Column("ota_lin_offset", "systematic offset", "mV", 2),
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


def extracted_counts(path):
    if not path.is_file():
        raise CornersError(f"{path}: no extracted netlist")
    elements = [line.split()[0][0].upper() for line in path.read_text().splitlines()
                if line.strip() and line.strip()[0].isalpha()]
    return elements.count("X"), elements.count("R"), elements.count("C")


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
    wiring = figures.get(f"{cell}.wiring_fF")
    if not isinstance(version, str) or not isinstance(wiring, (int, float)):
        raise CornersError(f"{report_path}: no signoff version or no {cell}.wiring_fF figure")
    date = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    devices, resistors, capacitors = extracted_counts(folder / "netlists" / f"{cell}.spice")
    return Run(version=version, date=date.strftime("%Y-%m-%d"),
               values=read_values(folder / "spec" / "values.csv"),
               wiring_ff=float(wiring), devices=devices, resistors=resistors, capacitors=capacitors)


def table(run, cell, corner_names):
    if cell not in CELLS:
        raise CornersError(f"no table is defined for {cell}")
    columns = CELLS[cell]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - corner"]
    lines += [f"     - {column.heading} ({column.unit})" for column in columns]
    for corner in corner_names:
        lines.append(f"   * - {corner}")
        for column in columns:
            found = run.values.get((column.row, corner))
            if found is None:
                raise CornersError(f"values.csv has no {column.row} at {corner}")
            value, unit, netlist = found
            if unit != column.unit:
                raise CornersError(f"{column.row} at {corner} is in {unit!r}, expected {column.unit}")
            if netlist != "layout":
                raise CornersError(f"{column.row} at {corner} was measured on the {netlist} netlist, "
                                   "not the extracted one")
            lines.append(f"     - {value:.{column.digits}f}")
    return lines


def render(run, cell, corner_names):
    lines = [f".. generated by {GENERATOR} {cell} from the sign-off run's spec/values.csv; do not edit", ""]
    lines.append(f"Sign-off run of {run.date} (signoff {run.version}), on the netlist that Magic "
                 f"extracted from the layout with RC parasitics: {run.devices} devices (dummies included) "
                 f"and {run.wiring_ff:.1f} fF, {run.resistors} resistors and {run.capacitors} "
                 "capacitors of wiring.")
    lines.append("")
    lines += table(run, cell, corner_names)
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
        corner_names = list(corners())
        text = render(read_run(arguments.run, arguments.cell), arguments.cell, corner_names)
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
