"""Facts of the signoff benches, and the pieces of them that other decks reuse.

    python3 -m skyspiral.bench -o build/benches/ota_lin_bias.spi
"""

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from skyspiral.sizes import SIZES, SizesError, count, number, read_table

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = Path("benches") / "benches.toml"
CONFIG = Path("signoff") / "chaos_core.toml"
RANGE_ROW = "ota_lin_linear_range"


class BenchError(ValueError):
    """A bench setting or specification row that cannot be used."""


@dataclass(frozen=True)
class Bias:
    """VR in V, the tail current of one side in uA, the tail unit in um."""

    vr: float
    tail_current_ua: float
    tail_w: float
    tail_l: float
    tail_units: int


@dataclass(frozen=True)
class Sweep:
    """INP runs from VR - span to VR + span in steps of step, in V."""

    span: float
    step: float


def bias(path=ROOT / SIZES):
    point = read_table(path, "design_point")
    cell = read_table(path, "ota_lin")
    return Bias(vr=number(point, "vr_v", f"{path}: [design_point] "),
                tail_current_ua=number(cell, "tail_current_ua", f"{path}: [ota_lin] "),
                tail_w=number(cell, "tail_w", f"{path}: [ota_lin] "),
                tail_l=number(cell, "tail_l", f"{path}: [ota_lin] "),
                tail_units=count(cell, "tail_units", f"{path}: [ota_lin] "))


def sweep(path=ROOT / SETTINGS):
    table = read_table(path, "ota_lin_dc")
    span = number(table, "span_v", f"{path}: [ota_lin_dc] ")
    step = number(table, "step_v", f"{path}: [ota_lin_dc] ")
    points = 2 * span / step
    if abs(points - round(points)) > 1e-6:
        raise SizesError(f"{path}: [ota_lin_dc] step_v = {step:g} does not divide 2 * span_v = {2 * span:g}")
    return Sweep(span=span, step=step)


def _config(config, root):
    """Rows of a signoff configuration and the files it includes, by table name."""
    merged, queue, seen = {}, [Path(config)], set()
    while queue:
        path = queue.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise BenchError(f"{path}: no such file") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise BenchError(f"{path}: not a TOML file ({error})") from None

        # included paths are relative to the project's root, as signoff reads them
        include = data.get("include", [])
        names = [include] if isinstance(include, str) else include
        if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
            raise BenchError(f"{path}: include is not a path or a list of paths")
        queue += [Path(root) / name for name in names]

        for key in ("spec", "corner"):
            rows = data.get(key, [])
            if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
                raise BenchError(f"{path}: [[{key}]] is not a list of tables")
            merged.setdefault(key, []).extend(rows)
    return merged


def window(config=ROOT / CONFIG, root=ROOT):
    """The linear range row's min, in V."""
    rows = [row for row in _config(config, root).get("spec", []) if row.get("name") == RANGE_ROW]
    if len(rows) != 1:
        raise BenchError(f"{config}: {len(rows)} [[spec]] rows named {RANGE_ROW}, expected 1")
    row = rows[0]
    if row.get("unit") != "mV":
        raise BenchError(f"{config}: {RANGE_ROW} has unit {row.get('unit')!r}, expected 'mV'")
    try:
        return 1e-3 * number(row, "min", f"{config}: {RANGE_ROW}: ")
    except SizesError as error:
        raise BenchError(str(error)) from None


def coldest_corner(config=ROOT / CONFIG, root=ROOT):
    """The lowest temperature among the specification's corners, in C."""
    temperatures = [row.get("temp") for row in _config(config, root).get("corner", [])]
    if not temperatures:
        raise BenchError(f"{config}: no [[corner]]")
    for value in temperatures:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{config}: corner temperature {value!r} is not a number")
    return float(min(temperatures))


def elements(deck):
    """The deck's element, .param and .include lines, without its title, analyses, control block
    and .end. Included files are named by absolute path, so the lines work from any folder."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()[1:]
    body, in_control = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        if not in_control and not word.startswith((".dc", ".tran", ".ac", ".op", ".end")):
            if word.startswith((".include ", ".inc ")):
                keyword, name = line.split(None, 1)
                included = (deck.parent / name.strip().strip('"')).resolve()
                if not included.is_file():
                    raise BenchError(f"{deck}: no file {included} to include")
                line = f"{keyword} {included}"
            body.append(line)
        if word.startswith(".endc"):
            in_control = False
    return body


def spice_number(value, suffix=""):
    text = repr(float(value))
    if text.endswith(".0"):
        text = text[:-2]
    return text + suffix


def bias_include(sizes=ROOT / SIZES, settings=ROOT / SETTINGS):
    """The ngspice include of the ota_lin dc bench: VR, the sweep and the tail bias."""
    point, grid = bias(sizes), sweep(settings)
    unit = (f"vbn vbn vss vss sg13_lv_nmos w={spice_number(point.tail_w, 'u')} "
            f"l={spice_number(point.tail_l, 'u')} ng=1 m=1")
    lines = [
        f"* generated by python3 -m skyspiral.bench from {SIZES} and {SETTINGS}; do not edit",
        f".param vr={spice_number(point.vr)} itail={spice_number(point.tail_current_ua, 'u')}",
        f".param dc_span={spice_number(grid.span)} dc_step={spice_number(grid.step)}",
        "",
        "* one diode per tail unit, each of the tail's own size, so the mirror is 1:1",
        ".subckt ota_lin_bias vbn supply vss",
        "ibias supply vbn {itail}",
        *(f"xunit{index} {unit}" for index in range(1, point.tail_units + 1)),
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skyspiral.bench")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = bias_include()
    except (SizesError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    os.replace(partial, output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
