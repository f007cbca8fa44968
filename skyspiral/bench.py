"""Facts of the signoff benches, and the pieces of them that other decks reuse.

    python3 -m skyspiral.bench -o build/benches/ota_lin_bias.spi
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from skyspiral import spec
from skyspiral.files import read_toml, write_command
from skyspiral.measure import MeasureError, centre_slope, check_grid, read_wrdata, thermal_voltage, value_at_zero
from skyspiral.sizes import SIZES, SizesError, count, number, read_table, spice_number

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = Path("benches") / "benches.toml"
RANGE_ROW = "ota_lin_linear_range"
OUT_COLUMNS = ("v-sweep", "vo", "iout", "vd", "v(vr)", "v(inn)")
# the corner whose gm the sizer's error is taken against
SIZER_CORNER = "tt"


class BenchError(ValueError):
    """A bench setting or specification row that cannot be used."""


@dataclass(frozen=True)
class Bias:
    """The tail current of one side in uA, the tail and pair units in um, and the source level
    V_S of the VR replica in V."""

    tail_current_ua: float
    tail_w: float
    tail_l: float
    tail_units: int
    pair_w: float
    pair_l: float
    pair_units: int
    source_v: float


@dataclass(frozen=True)
class Sweep:
    """INP runs from VR - span to VR + span in steps of step, in V."""

    span: float
    step: float


def bias(path=ROOT / SIZES):
    cell, replica = read_table(path, "ota_lin"), read_table(path, "vr")
    where = f"{path}: [ota_lin] "
    return Bias(tail_current_ua=number(cell, "tail_current_ua", where),
                tail_w=number(cell, "tail_w", where),
                tail_l=number(cell, "tail_l", where),
                tail_units=count(cell, "tail_units", where),
                pair_w=number(cell, "pair_w", where),
                pair_l=number(cell, "pair_l", where),
                pair_units=count(cell, "pair_units", where),
                source_v=number(replica, "source_v", f"{path}: [vr] "))


def sweep(path=ROOT / SETTINGS, name="ota_lin_dc"):
    # benches.toml shares the sizes file's form, so its reader, but not its error
    try:
        table = read_table(path, name)
        span = number(table, "span_v", f"{path}: [{name}] ")
        step = number(table, "step_v", f"{path}: [{name}] ")
    except SizesError as error:
        raise BenchError(str(error)) from None
    points = 2 * span / step
    if abs(points - round(points)) > 1e-6:
        raise BenchError(f"{path}: [{name}] step_v = {step:g} does not divide 2 * span_v = {2 * span:g}")
    return Sweep(span=span, step=step)


def sizer_gm_us(path=ROOT / SIZES):
    """The sizer's gm of ota_lin at SIZER_CORNER, from its [[ota_lin_corner]] rows, in uS."""
    rows = read_toml(path, SizesError).get("ota_lin_corner")
    if not isinstance(rows, list):
        rows = []
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == SIZER_CORNER]
    if len(found) != 1:
        raise SizesError(f"{path}: {len(found)} [[ota_lin_corner]] rows named {SIZER_CORNER}, expected 1")
    return number(found[0], "gm_us", f"{path}: [[ota_lin_corner]] {SIZER_CORNER} ")


def sizer_error_pct(measured_us, predicted_us):
    return 100 * abs(measured_us - predicted_us) / predicted_us


def output_conductance(path, grid, centre_current, gm):
    """go in S from the OUT sweep that a dc deck wrote into path. Both sweeps pass INP = INN = OUT = VR,
    so the current there must be centre_current within what a hundredth of a step at the input gives."""
    table = read_wrdata(path, OUT_COLUMNS)
    vo, iout = table["vo"], table["iout"]
    check_grid(vo, grid.span, grid.step)
    tolerance = 1e-3 * grid.step
    for name, apart in (("INP - INN", table["vd"]), ("INN - VR", table["v(inn)"] - table["v(vr)"])):
        worst = int(np.argmax(np.abs(apart)))
        if abs(apart[worst]) > tolerance:
            raise MeasureError(f"{path}: {name} = {apart[worst]:g} V at OUT - VR = {vo[worst]:g} V, "
                               "the inputs are not at VR")
    here = value_at_zero(vo, iout)
    if abs(here - centre_current) > 1e-2 * grid.step * abs(gm):
        raise MeasureError(f"{path}: iout = {here:.6g} A at OUT = VR, not the {centre_current:.6g} A of the "
                           "INP sweep at INP = INN")
    # i(vout) flows out of OUT, so a rising OUT draws less
    return -centre_slope(vo, iout)


def check_sourced(vd, iout, idd):
    """OUT sources only current drawn from VDD, though it can sink more than idd through the tails."""
    above = np.nonzero(iout > idd)[0]
    if above.size:
        index = above[0]
        raise MeasureError(f"iout = {iout[index]:.4g} A exceeds idd = {idd[index]:.4g} A at "
                           f"vd = {vd[index]:g} V, a current that OUT cannot source")


def check_gm_over_supply(gm, supply, celsius):
    """gm/ID of a MOS device stays below 1/UT, and at vd = 0 the two halves of the pair carry what VDD
    supplies, so gm/idd of the cell does too, with the loosest bound at the coldest corner."""
    limit = 1 / thermal_voltage(celsius)
    ratio = abs(gm) / supply
    if ratio >= limit:
        raise MeasureError(f"gm / idd = {ratio:.4g} /V, above 1/UT = {limit:.4g} /V at {celsius:g} C, "
                           "so iout or idd is not in A")


def _specification(config, root):
    try:
        return spec.read(config, root)
    except spec.SpecError as error:
        raise BenchError(str(error)) from None


def window(config=ROOT / spec.CONFIG, root=ROOT):
    """The linear range row's min, in V."""
    rows = [row for row in _specification(config, root)["spec"] if row.get("name") == RANGE_ROW]
    if len(rows) != 1:
        raise BenchError(f"{config}: {len(rows)} [[spec]] rows named {RANGE_ROW}, expected 1")
    row = rows[0]
    if row.get("unit") != "mV":
        raise BenchError(f"{config}: {RANGE_ROW} has unit {row.get('unit')!r}, expected 'mV'")
    try:
        return 1e-3 * number(row, "min", f"{config}: {RANGE_ROW}: ")
    except SizesError as error:
        raise BenchError(str(error)) from None


def coldest_corner(config=ROOT / spec.CONFIG, root=ROOT):
    """The lowest temperature among the specification's corners, in C."""
    temperatures = [row.get("temp") for row in _specification(config, root)["corner"]]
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


def bias_include(sizes=ROOT / SIZES, settings=ROOT / SETTINGS):
    """The ngspice include of the ota_lin benches: the tail bias, VR and the dc sweep."""
    point, grid = bias(sizes), sweep(settings)
    lines = [
        f"* generated by python3 -m skyspiral.bench from {SIZES} and {SETTINGS}; do not edit",
        f".param itail={spice_number(point.tail_current_ua, 'u')} vsrc={spice_number(point.source_v)}",
        f".param dc_span={spice_number(grid.span)} dc_step={spice_number(grid.step)}",
        "",
        *tail_diodes(point),
        "",
        *vr_replica(point),
    ]
    return "\n".join(lines) + "\n"


def tail_diodes(point):
    """The VBN stand-in of the benches, which reads itail."""
    tail = (f"vbn vbn vss vss sg13_lv_nmos w={spice_number(point.tail_w, 'u')} "
            f"l={spice_number(point.tail_l, 'u')} ng=1 m=1")
    return [
        "* one diode per tail unit, each of the tail's own size, so the mirror is 1:1",
        ".subckt ota_lin_bias vbn supply vss",
        "ibias supply vbn {itail}",
        *(f"xunit{index} {tail}" for index in range(1, point.tail_units + 1)),
        ".ends",
    ]


def vr_replica(point):
    """The VR stand-in of the benches, which reads itail and vsrc."""
    pair = (f"ref ref src vss sg13_lv_nmos w={spice_number(point.pair_w, 'u')} "
            f"l={spice_number(point.pair_l, 'u')} ng=1 m=1")
    return [
        "* VR one pair VGS above vsrc: one side of the pair at the tail current, a diode per pair",
        "* unit so the current density is the pair's own, which puts the pair's sources at vsrc.",
        "* vsrc and the unity VCVS stand in for the bias cell's source level and class-AB buffer.",
        ".subckt ota_lin_vr vr supply vss",
        "iref supply ref {itail}",
        *(f"xpair{index} {pair}" for index in range(1, point.pair_units + 1)),
        "vsrc src vss {vsrc}",
        "ebuffer vr vss ref vss 1",
        ".ends",
    ]


def main(argv=None):
    return write_command("python3 -m skyspiral.bench", bias_include, (SizesError, BenchError), argv)


if __name__ == "__main__":
    sys.exit(main())
