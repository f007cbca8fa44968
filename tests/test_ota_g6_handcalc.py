import re
from pathlib import Path

import pytest

from skyspiral import gmid, sizer, trim
from skyspiral.bench import elements
from skyspiral.chain import design_point
from skyspiral.g6bench import PREFIX, tail
from skyspiral.measure import read_wrdata
from skyspiral.sizes import load

from conftest import run_at_tt

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota_g6_dc.sp"
CELL = ROOT / "cells" / "ota_g6.spice"
NMOS, PMOS = "nsg13_lv_nmos", "nsg13_lv_pmos"

# the nominal code and the code one tail unit above it
CODES = (sizer.G6_NOMINAL, sizer.G6_NOMINAL + 1)


def instances():
    """Instance names of the cell by the model that they place, in lower case."""
    found = {}
    for line in CELL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            model = [word for word in fields if "=" not in word][-1]
            found.setdefault(model, []).append(fields[0].lower())
    return found


DEVICES = instances()
PAIR1 = [name for name in DEVICES["sg13_lv_nmos"] if name.startswith("xm1")]
PAIR2 = [name for name in DEVICES["sg13_lv_nmos"] if name.startswith("xm2")]
TAILS = [name for name in DEVICES["sg13_lv_nmos"] if name.startswith("xt")]
DIODE = [name for name in DEVICES["sg13_lv_pmos"] if name.startswith("xm3")]
OUTPUT = [name for name in DEVICES["sg13_lv_pmos"] if name.startswith("xm4")]
SEGMENTS = DEVICES["rppd"]
PROBES = ([(device, NMOS, name) for device in PAIR1 + PAIR2 for name in ("ids", "gm", "gmb", "gds")]
          + [(device, NMOS, name) for device in TAILS for name in ("ids", "gds")]
          + [(device, PMOS, name) for device in DIODE + OUTPUT for name in ("gm", "gds")]
          + [(device, "nr1", "r_dc") for device in SEGMENTS])


def control_lines():
    lines = ["set num_threads=1", "set wr_singlescale"]
    for code in CODES:
        lines += [f"alterparam {name.lower()} = {level}" for name, level in trim.pins(PREFIX, code)]
        lines += ["reset", "op"]
        for device, model, name in PROBES:
            lines += [f"let probe = @n.xdut.{device}.{model}[{name}]", f'echo "c{code}.{device}.{name} = $&probe"']
        lines += ["let probe = v(xdut.sc)", f'echo "c{code}.node.sc = $&probe"',
                  "dc vinp -0.001 0.001 1m", "let iout = i(vout)", f"wrdata slope_{code}.txt iout"]
    return lines


def simulate(folder):
    stdout = run_at_tt(folder, "ota_g6 operating points and slopes at tt", CELL, elements(BENCH), control_lines())

    values = {code: {} for code in CODES}
    for match in re.finditer(r"^c(\d+)\.(\w+)\.(\w+) = (\S+)$", stdout, re.MULTILINE):
        values[int(match.group(1))][match.group(2), match.group(3)] = float(match.group(4))
    for code in CODES:
        found = len(values[code])
        assert found == len(PROBES) + 1, f"{found} of {len(PROBES) + 1} values read at code {code}\n{stdout}"
    slopes = {}
    for code in CODES:
        table = read_wrdata(folder / f"slope_{code}.txt", ("v-sweep", "iout"))
        slopes[code] = (table["iout"][-1] - table["iout"][0]) / (table["v-sweep"][-1] - table["v-sweep"][0])
    return values, slopes


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("ota_g6_handcalc"))


def side(values, devices, name):
    return sum(values[device, name] for device in devices)


def hand_gm(values):
    """Gm = (1 + k) (gm1 / gm1') / (1/gm1' + 1/gm2' + R), as for ota_lin.

    gm' = gm + gmb + gds of a side's pair devices, R the whole chain between the two sources and
    k = gm4 / (gm3 + gds3) the mirror's gain. The centre tail carries no differential current, so
    its output conductance drops out."""
    gm1 = side(values, PAIR1, "gm")
    source1 = sum(side(values, PAIR1, name) for name in ("gm", "gmb", "gds"))
    source2 = sum(side(values, PAIR2, name) for name in ("gm", "gmb", "gds"))
    mirror = side(values, OUTPUT, "gm") / (side(values, DIODE, "gm") + side(values, DIODE, "gds"))
    resistance = side(values, SEGMENTS, "r_dc")
    return (1 + mirror) * (gm1 / source1) / (1 / source1 + 1 / source2 + resistance)


def test_every_unit_of_the_cell_is_read():
    sizes = load(ROOT, "ota_g6")
    assert len(TAILS) == tail().base_units + sum(trim.units_of_bit(bit) for bit in range(trim.BITS))
    assert len(SEGMENTS) == 2 * sizes["half_segments"]
    assert len(PAIR1) == len(PAIR2) == sizes["pair_units"]
    assert len(DIODE) == len(OUTPUT) == sizes["mirror_units"]


def test_hand_gm_matches_the_slope_at_code_8(run):
    values, slopes = run
    code = sizer.G6_NOMINAL
    found, slope = hand_gm(values[code]), slopes[code]
    print(f"\nhand Gm {found * 1e6:.4f} uS, dc slope {slope * 1e6:.4f} uS at code {code}")
    assert slope > 0
    assert found == pytest.approx(slope, rel=0.02)


def test_tail_current_steps_by_one_unit(run):
    # The units share VBN and each has a switch of its own, so a unit's current moves only with its
    # drain, SC, which falls with the larger current. That departure is gds dV(SC) / ID of the tail,
    # which the operating point gives (0.35% at tt), and a unit counted wrong would be 7%. So the
    # ratio must lie within 0.5% of the unit count, and its departure within 0.05% of gds dV / ID.
    values, _ = run
    low, high = CODES
    currents = {code: side(values[code], TAILS, "ids") for code in CODES}
    units = {code: trim.units_on(code, tail().base_units) for code in CODES}
    ratio = currents[high] / currents[low]
    fall = values[low]["node", "sc"] - values[high]["node", "sc"]
    drift = fall * side(values[low], TAILS, "gds") / currents[low]
    print(f"\ntail {currents[low] * 1e6:.4f} uA at code {low}, {currents[high] * 1e6:.4f} uA at code {high}, "
          f"ratio {ratio:.5f} against {units[high]}/{units[low]} = {units[high] / units[low]:.5f}; "
          f"SC falls {fall * 1e3:.2f} mV, gds dV / ID {drift * 100:.3f}%")
    assert (units[low], units[high]) == (14, 15)
    assert ratio == pytest.approx(units[high] / units[low], rel=5e-3)
    assert ratio / (units[high] / units[low]) - 1 == pytest.approx(-drift, abs=5e-4)


def test_gm_step_from_the_operating_points(run):
    # the hand Gm is off by the same 0.3% at both codes, far under 5% of the step
    values, slopes = run
    low, high = CODES
    found = hand_gm(values[high]) - hand_gm(values[low])
    measured = slopes[high] - slopes[low]
    print(f"\ngm step from code {low} to {high}: hand {found * 1e9:.2f} nS, dc slopes {measured * 1e9:.2f} nS")
    assert measured > 0
    assert found == pytest.approx(measured, rel=0.05)


@pytest.fixture(scope="module")
def sized():
    return sizer.size_ota_g6(sizer.choices(cell="ota_g6"), design_point(ROOT / sizer.CHOICES), sizer.g6_share())


@pytest.mark.xfail(strict=True, reason="miss: 176 nS against the sizer's 213 nS (-17%) at tt; the measured unit "
                                       "currents lie under the sizer's, and its 2/(R + 2/gm) leaves out the pair's gmb")
def test_gm_step_against_the_sizer(run, sized):
    # held to the bound of the specification's sizer accuracy, as the sizer's gm itself
    _, slopes = run
    low, high = CODES
    table = gmid.load("sg13_lv_nmos", "tt")
    predicted = sizer.g6_gm_at(sized, high, table) - sizer.g6_gm_at(sized, low, table)
    measured = slopes[high] - slopes[low]
    print(f"\ngm step from code {low} to {high}: dc slopes {measured * 1e9:.2f} nS, sizer {predicted * 1e9:.2f} nS")
    assert measured > 0
    assert measured == pytest.approx(predicted, rel=0.10)


def test_sizer_cell_is_the_one_in_the_sizes(sized):
    # the predicted step belongs to the cell that the netlist draws
    unit = tail()
    assert sized.unit_current * 1e6 == pytest.approx(unit.unit_current_ua, rel=1e-4)
    assert sized.base_units == unit.base_units
    assert round(sized.resistance) == load(ROOT, "ota_g6")["deg_ohm"]
