"""Sized SPICE netlist of a cell from its xschem schematic and design/sizes.toml.

python3 -m skyspiral.netlist ota_lin -o build/cells/ota_lin.spice [--root .]
"""

import argparse
import os
import re
import shutil
import string
import subprocess
import sys
import tempfile
from collections import Counter, namedtuple
from pathlib import Path

from skyspiral import kit, sizes
from skyspiral.files import write_beside
from skyspiral.sizes import SIZES

XSCHEM_TIMEOUT = 300

# symbols that xschem writes no device line for
NO_DEVICE = {"ipin.sym", "opin.sym", "iopin.sym", "lab_pin.sym", "lab_wire.sym", "noconn.sym", "title.sym"}

# device sizes, held in um by sizes.toml and checked against the kit's range
LENGTHS = ("w", "l")

# unit counts: units={pair_units} repeats a device in parallel (XM1A, XM1B, ...),
# segments={deg_segments} chains it in series through nodes R1, R2, ...
COUNTS = ("units", "segments")
LETTERS = string.ascii_uppercase
# units past Z take two letters, AA to ZZ
SUFFIXES = [*LETTERS, *(first + second for first in LETTERS for second in LETTERS)]

PLACEHOLDER = re.compile(r"\{([A-Za-z_][A-Za-z0-9_]*)\}")
INSTANCE = re.compile(r"^C \{([^}]*)\}[^{\n]*\{(.*?)(?<!\\)\}", re.MULTILINE | re.DOTALL)
PARAMETER = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(.*)$")


Device = namedtuple("Device", "name count value")


class NetlistError(RuntimeError):
    pass


def read_text(path, name):
    try:
        return path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise NetlistError(f"{name} is not a UTF-8 text file ({error.reason} at byte {error.start})") from None
    except OSError as error:
        raise NetlistError(f"{name} cannot be read ({error.strerror})") from None


def load_sizes(root, cell):
    try:
        return sizes.load(root, cell)
    except sizes.SizesError as error:
        raise NetlistError(str(error)) from None


def symbol_pins(path):
    text = read_text(path, f"cells/{path.name}")
    pins = re.findall(r"^B 5 [^{]*\{[^}]*\bname=([^\s}]+)", text, re.MULTILINE)
    if not pins:
        raise NetlistError(f"{path.name} has no pins")
    return pins


def attribute(properties, name):
    match = re.search(rf"(?:^|\s){name}=(\S+)", properties)
    if match is None:
        return None
    return match.group(1).replace("\\{", "{").replace("\\}", "}").strip('"')


def schematic_devices(path):
    devices = []
    for symbol, properties in INSTANCE.findall(read_text(path, f"cells/{path.name}")):
        if Path(symbol).name in NO_DEVICE:
            continue
        name = attribute(properties, "name")
        if name is None:
            raise NetlistError(f"{path.name}: an instance of {symbol} has no name")
        counts = [(count, value) for count in COUNTS if (value := attribute(properties, count)) is not None]
        if len(counts) > 1:
            raise NetlistError(f"{path.name}: {name} has both units and segments")
        devices.append(Device(name, *(counts[0] if counts else (None, None))))
    if not devices:
        raise NetlistError(f"{path.name} holds no devices")
    return devices


def unit_counts(devices, table, cell):
    """Number of units or segments of each device that has them, from the sizes table."""
    counts = {}
    for device in devices:
        if device.count is None:
            continue
        placeholder = PLACEHOLDER.fullmatch(device.value)
        if placeholder is None:
            raise NetlistError(f"{cell}.sch: {device.name} has {device.count}={device.value}, "
                               f"not a key of {SIZES} [{cell}] in braces")
        key = placeholder.group(1)
        if not key.endswith(f"_{device.count}"):
            raise NetlistError(f"{cell}.sch: {device.name} takes its {device.count} from {key}, "
                               f"whose name does not end in _{device.count}")
        if key not in table:
            raise NetlistError(f"{SIZES} [{cell}] has no key {key} (the {device.count} of {device.name})")
        try:
            total = sizes.count(table, key, f"{SIZES} [{cell}] ")
        except sizes.SizesError as error:
            raise NetlistError(str(error)) from None
        if device.count == "units" and total > len(SUFFIXES):
            raise NetlistError(f"{SIZES} [{cell}] {key} = {total} is more units than the "
                               f"suffixes A to ZZ that name them")
        counts[device.name] = (device.count, key, total)

    used = {key for _, key, _ in counts.values()}
    unused = [key for key in table if key.endswith(tuple(f"_{count}" for count in COUNTS)) and key not in used]
    if unused:
        raise NetlistError(f"{SIZES} [{cell}] {' '.join(unused)}: no device of cells/{cell}.sch "
                           f"takes its count from it")
    return counts


def run_xschem(xschem, root, cell, folder):
    program = shutil.which(xschem)
    if program is None:
        raise NetlistError(f"{xschem} not found on PATH")
    try:
        rcfile = kit.kit_root() / "libs.tech" / "xschem" / "xschemrc"
    except kit.KitError as error:
        raise NetlistError(str(error)) from None
    if not rcfile.is_file():
        raise NetlistError(f"{rcfile} not found")

    # xschem can exit 1 without a netlist when HOME has no .xschem, so it gets
    # a private HOME that has one; the kit's xschemrc chooses its kit from PDK
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    output = folder / "netlist"
    output.mkdir()
    environment = dict(os.environ, HOME=str(home), PWD=str(folder), PDK=kit.KIT,
                       XSCHEM_USER_LIBRARY_PATH=str(root / "cells"))

    command = [program, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory; set top_is_subckt 1; set lvs_netlist 0",
               "-o", str(output), "-N", f"{cell}.spice", str(root / "cells" / f"{cell}.sch")]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, errors="replace",
                                timeout=XSCHEM_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise NetlistError(f"xschem did not finish within {XSCHEM_TIMEOUT} s") from error
    log = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        raise NetlistError(f"xschem exited with {result.returncode}:\n{log}")
    # a short or a missing symbol is only reported in the log, and the exit code stays 0
    problems = [line for line in log.splitlines() if line.startswith("Error") or "not found" in line]
    if problems:
        raise NetlistError(f"xschem reported problems in cells/{cell}.sch:\n" + "\n".join(problems))
    path = output / f"{cell}.spice"
    if not path.is_file():
        raise NetlistError(f"xschem wrote no netlist:\n{log}")
    return read_text(path, "the netlist of xschem")


def statements(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation without a statement: {line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text, cell, pins, devices):
    lines = statements(text)
    if not lines or lines[0].split()[:2] != [".subckt", cell]:
        raise NetlistError(f"xschem netlist does not begin with .subckt {cell}")
    ports = lines[0].split()[2:]
    if ports != pins:
        raise NetlistError(f"ports of {cell} are {' '.join(ports)}, the symbol has {' '.join(pins)}")
    if lines[-1] != ".ends":
        raise NetlistError(f"xschem netlist of {cell} has no .ends, it is cut short")

    body = lines[1:-1]
    for line in body:
        if not line.upper().startswith("X"):
            raise NetlistError(f"unexpected line in the netlist of {cell}: {line}")
    # kit symbols prefix the instance name with X
    written = {line.split()[0].upper() for line in body}
    missing = [name for name in devices if not {name.upper(), "X" + name.upper()} & written]
    if missing or len(body) != len(devices):
        raise NetlistError(f"xschem netlist of {cell} has {len(body)} device lines for "
                           f"{len(devices)} instances, missing: {' '.join(missing) or 'none'}")
    return lines[0], body


def number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise NetlistError(f"{SIZES} key {key} is not a number: {value!r}")
    if value <= 0:
        raise NetlistError(f"{SIZES} key {key} is not positive: {value!r}")
    return sizes.spice_number(value)


def model_position(fields):
    """Index of the model name, which follows the nodes and precedes the first parameter."""
    for index, field in enumerate(fields):
        if "=" in field:
            return index - 1
    return len(fields) - 1


def nodes(line):
    fields = line.split()
    return fields[1:model_position(fields)]


def check_range(value, key, parameter, device, model, cell):
    try:
        low, high = kit.device_range(model)[parameter]
    except kit.KitError as error:
        raise NetlistError(f"{device}: {error}") from None
    where = f"{SIZES} [{cell}] {key} = {value} um, the {parameter} of {device} ({model}),"
    if value < low:
        raise NetlistError(f"{where} is below the kit's smallest {parameter}, {low:g} um")
    if value > high:
        raise NetlistError(f"{where} is above the kit's largest {parameter}, {high:g} um")


def substitute(line, table, cell):
    fields = line.split()
    model = fields[model_position(fields)]
    for index, field in enumerate(fields):
        match = PARAMETER.match(field)
        if match is None:
            continue
        parameter, value = match.groups()
        if not value:
            raise NetlistError(f"{fields[0]}: {parameter} is empty, a placeholder was not passed through")
        placeholder = PLACEHOLDER.fullmatch(value)
        if placeholder is None:
            continue
        key = placeholder.group(1)
        if key not in table:
            raise NetlistError(f"{SIZES} [{cell}] has no key {key} (used by {fields[0]})")
        value = number(table[key], key)
        if parameter in LENGTHS:
            check_range(table[key], key, parameter, fields[0], model, cell)
            value += "u"
        fields[index] = f"{parameter}={value}"
    result = " ".join(fields)
    if re.search(r"[{}@]", result):
        raise NetlistError(f"placeholder left unresolved: {result}")
    return result


def repeat(line, device, count):
    """The device lines of one schematic device, and the internal nodes they add."""
    if count is None:
        return [line], []
    kind, _, total = count
    fields = line.split()
    if kind == "units":
        return [" ".join([fields[0] + SUFFIXES[index], *fields[1:]]) for index in range(total)], []

    # segments run from the first terminal to the second, the remaining terminals are shared
    inner = [f"{device.name}{index}" for index in range(1, total)]
    ends = [fields[1], *inner, fields[2]]
    lines = [" ".join([f"{fields[0]}{index + 1}", ends[index], ends[index + 1], *fields[3:]])
             for index in range(total)]
    return lines, inner


def expand(body, devices, counts):
    by_name = {}
    for device in devices:
        for name in (device.name.upper(), "X" + device.name.upper()):
            by_name[name] = device
    lines, inner = [], []
    for line in body:
        device = by_name[line.split()[0].upper()]
        written, added = repeat(line, device, counts.get(device.name))
        lines += written
        inner += added

    # spice names are not case sensitive
    nets = Counter(node.upper() for line in body for node in nodes(line))
    nets.update(node.upper() for node in inner)
    clashes = [node for node in inner if nets[node.upper()] > 1]
    if clashes:
        raise NetlistError(f"internal nodes {' '.join(clashes)} of series segments clash with other nets")
    names = Counter(line.split()[0].upper() for line in lines)
    twice = sorted({line.split()[0] for line in lines if names[line.split()[0].upper()] > 1})
    if twice:
        raise NetlistError(f"instance names {' '.join(twice)} are written twice once the units are repeated")
    return lines


def build(root, cell, xschem="xschem"):
    root = Path(root).resolve()
    schematic = root / "cells" / f"{cell}.sch"
    symbol = root / "cells" / f"{cell}.sym"
    for path in (schematic, symbol):
        if not path.is_file():
            raise NetlistError(f"cells/{path.name} not found under {root}")
    table = load_sizes(root, cell)
    pins = symbol_pins(symbol)
    devices = schematic_devices(schematic)
    counts = unit_counts(devices, table, cell)

    with tempfile.TemporaryDirectory(prefix="skyspiral-netlist-") as folder:
        text = run_xschem(xschem, root, cell, Path(folder))
    header, body = parse(text, cell, pins, [device.name for device in devices])
    sized = [substitute(line, table, cell) for line in body]

    lines = [f"* generated by skyspiral.netlist from cells/{cell}.sch and {SIZES.as_posix()}", header]
    lines += expand(sized, devices, counts)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="skyspiral.netlist", description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("-o", "--output", required=True, type=Path)
    parser.add_argument("--root", type=Path, default=Path.cwd(),
                        help="project root holding cells/ and design/ (default: the current directory)")
    parser.add_argument("--xschem", default="xschem")
    args = parser.parse_args(argv)

    try:
        text = build(args.root, args.cell, args.xschem)
    except NetlistError as error:
        print(f"skyspiral.netlist: error: {error}", file=sys.stderr)
        return 1

    write_beside(args.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
