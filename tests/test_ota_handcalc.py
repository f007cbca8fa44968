import re
from pathlib import Path

import numpy as np
import pytest

from skyspiral.bench import bias, elements
from skyspiral.measure import read_wrdata, zero_crossing
from skyspiral.sizes import count, load, number

from conftest import run_at_tt

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota_lin_dc.sp"
CELL = ROOT / "cells" / "ota_lin.spice"

NMOS = "nsg13_lv_nmos"
PMOS = "nsg13_lv_pmos"
SIZES = load(ROOT, "ota_lin")


def units(name, key):
    """Instance names of one device's units, as the netlister writes them (XM1A, XM1B, ...)."""
    return tuple(f"{name}{chr(ord('a') + index)}" for index in range(count(SIZES, key)))


PAIR1, PAIR2 = units("xm1", "pair_units"), units("xm2", "pair_units")
TAIL1, TAIL2 = units("xt1", "tail_units"), units("xt2", "tail_units")
DIODE, OUTPUT = units("xm3", "mirror_units"), units("xm4", "mirror_units")
DEVICES = {**{name: NMOS for name in PAIR1 + PAIR2 + TAIL1 + TAIL2},
           **{name: PMOS for name in DIODE + OUTPUT}}
SEGMENTS = [f"xr{index}" for index in range(1, count(SIZES, "deg_segments") + 1)]
TAIL = 1e-6 * bias().tail_current_ua
REPLICA = tuple(f"xpair{index}" for index in range(1, bias().pair_units + 1))
PAIR_VGS = (PAIR1[0], PAIR2[0])
NODES = ("vr", "xdut.s1", "xdut.s2")


def bench_body():
    return elements(BENCH)


def control_lines():
    lines = ["set num_threads=1", "op", "let supply = -i(vdd)", 'echo "cell.idd = $&supply"',
             "let output = i(vout)", 'echo "cell.iout = $&output"']
    probes = [(device, f"@n.xdut.{device}.{model}[{name}]")
              for device, model in DEVICES.items() for name in ("ids", "gm", "gmb", "gds")]
    probes += [(device, f"@n.xdut.{device}.nr1[{name}]")
               for device in SEGMENTS for name in ("r_dc", "v", "ibody")]
    probes += [(device, f"@n.xvr.{device}.{NMOS}[ids]") for device in REPLICA]
    probes += [(device, f"@n.xdut.{device}.{NMOS}[vgs]") for device in PAIR_VGS]
    for device, probe in probes:
        name = probe.split("[")[1].rstrip("]")
        lines += [f"let probe = {probe}", f'echo "{device}.{name} = $&probe"']
    for node in NODES:
        lines += [f"let probe = v({node})", f'echo "node.{node.split(".")[-1]} = $&probe"']
    lines += ["dc vinp -0.02 0.02 1m",
              "set wr_singlescale", "set wr_vecnames",
              "let iout = i(vout)",
              "wrdata slope.txt iout"]
    return lines


def simulate(folder):
    stdout = run_at_tt(folder, "ota_lin operating point and slope at tt", CELL, bench_body(), control_lines())

    values = {}
    for match in re.finditer(r"^(\w+\.\w+) = (\S+)$", stdout, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    expected = len(DEVICES) * 4 + len(SEGMENTS) * 3 + len(REPLICA) + len(PAIR_VGS) + len(NODES) + 2
    assert len(values) == expected, f"{len(values)} of {expected} op values read\n{stdout}"
    return values, read_wrdata(folder / "slope.txt", ("v-sweep", "iout"))


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("ota_handcalc"))


def side(values, devices, name):
    return sum(values[f"{device}.{name}"] for device in devices)


class SmallSignal:
    """Conductances of the operating point, each side's two units summed."""

    def __init__(self, values):
        pair1, pair2, diode, output = PAIR1, PAIR2, DIODE, OUTPUT
        self.gm1 = side(values, pair1, "gm")
        self.gm1_source = sum(side(values, pair1, name) for name in ("gm", "gmb", "gds"))
        self.gm2_source = sum(side(values, pair2, name) for name in ("gm", "gmb", "gds"))
        self.gds1 = side(values, pair1, "gds")
        self.diode = side(values, diode, "gm") + side(values, diode, "gds")
        self.mirror = side(values, output, "gm") / self.diode
        self.tail1 = side(values, TAIL1, "gds")
        self.tail2 = side(values, TAIL2, "gds")
        self.resistance = side(values, SEGMENTS, "r_dc")


def hand_gm(point):
    """Gm = (1 + k) (gm1 / gm1') / (1/gm1' + 1/gm2' + R).

    gm' = gm + gmb + gds is the conductance seen into a pair side's source, and
    gm1 / gm1' is the share of the gate voltage that reaches it, because the
    bulk stays at VSS while the source moves. k = gm4 / (gm3 + gds3) is the
    mirror's factor. The tails and the drain of the INP side are left ideal.
    """
    return ((1 + point.mirror) * (point.gm1 / point.gm1_source)
            / (1 / point.gm1_source + 1 / point.gm2_source + point.resistance))


def nodal_gm(point):
    """The same half circuits with the tails' gds and the diode's load on the INP drain."""
    drain = 1 + point.gds1 / point.diode
    source1 = point.gm1_source + drain * point.tail1
    source2 = point.gm2_source + point.tail2
    chain = point.gm1 / source1 / (point.resistance + drain / source1 + 1 / source2)
    node1 = (point.gm1 - drain * chain) / source1
    node2 = chain / source2
    return point.mirror * (point.tail1 * node1 + chain) - (point.tail2 * node2 - chain)


def dc_slope(table):
    vinp, iout = table["v-sweep"], table["iout"]
    centre = int(np.argmin(np.abs(vinp)))
    return (iout[centre + 1] - iout[centre - 1]) / (vinp[centre + 1] - vinp[centre - 1])


def test_bias_matches_sizes():
    sizes = load(ROOT, "ota_lin")
    includes = [line.split(None, 1)[1] for line in bench_body() if line.lower().startswith(".include")]
    assert len(includes) == 1
    text = Path(includes[0]).read_text()
    diodes = re.findall(r"^xunit\d+ vbn vbn vss vss sg13_lv_nmos w=(\S+)u l=(\S+)u ng=1 m=1$",
                        text, re.MULTILINE)
    assert len(diodes) == count(sizes, "tail_units")
    for width, length in diodes:
        assert float(width) == number(sizes, "tail_w")
        assert float(length) == number(sizes, "tail_l")
    current = re.search(r"^\.param itail=(\S+)u vsrc=(\S+)$", text, re.MULTILINE)
    assert current and float(current.group(1)) == number(sizes, "tail_current_ua")
    assert float(current.group(2)) == number(load(ROOT, "vr"), "source_v")
    replica = re.findall(r"^xpair\d+ ref ref src vss sg13_lv_nmos w=(\S+)u l=(\S+)u ng=1 m=1$", text, re.MULTILINE)
    assert len(replica) == count(sizes, "pair_units")
    for width, length in replica:
        assert float(width) == number(sizes, "pair_w")
        assert float(length) == number(sizes, "pair_l")
    # both stand-ins on the bias supply, so that i(vdd) is the cell's own
    body = "\n".join(bench_body())
    assert re.search(r"^xbias vbn vbias 0 ota_lin_bias$", body, re.MULTILINE)
    assert re.search(r"^xvr vr vbias 0 ota_lin_vr$", body, re.MULTILINE)


def test_tails_carry_the_bias(run):
    values, _ = run
    for devices in (TAIL1, TAIL2):
        assert side(values, devices, "ids") == pytest.approx(TAIL, rel=0.10)


def test_chain_resistance_matches_op(run):
    values, _ = run
    # every segment carries the same current, so the chain's V/I checks the model's own r_dc
    current = values["xr1.ibody"]
    voltage = side(values, SEGMENTS, "v")
    assert abs(current) > 1e-9
    assert voltage / current == pytest.approx(side(values, SEGMENTS, "r_dc"), rel=0.01)


def test_hand_gm_matches_slope(run):
    values, table = run
    point = SmallSignal(values)
    slope = dc_slope(table)
    print(f"\ngm1 {point.gm1 * 1e6:.2f} uS, gm1' {point.gm1_source * 1e6:.2f} uS, "
          f"gm2' {point.gm2_source * 1e6:.2f} uS, R {point.resistance / 1e3:.2f} kohm, "
          f"k {point.mirror:.4f}")
    print(f"hand Gm {hand_gm(point) * 1e6:.3f} uS, nodal {nodal_gm(point) * 1e6:.3f} uS, "
          f"dc slope {slope * 1e6:.3f} uS")
    assert hand_gm(point) == pytest.approx(slope, rel=0.05)


def test_nodal_gm_matches_slope(run):
    values, table = run
    assert nodal_gm(SmallSignal(values)) == pytest.approx(dc_slope(table), rel=0.01)


def test_supply_current_is_the_mirror_current(run):
    # VDD feeds only the mirror, which carries the two tails plus the current that leaves
    # through OUT (ngspice counts it positive into the holding source)
    values, _ = run
    mirror = side(values, DIODE + OUTPUT, "ids")
    tails = side(values, TAIL1 + TAIL2, "ids")
    assert values["cell.idd"] == pytest.approx(mirror, rel=1e-3)
    assert values["cell.idd"] - tails == pytest.approx(values["cell.iout"], rel=0.02)
    assert tails == pytest.approx(2 * TAIL, rel=0.05)


def test_offset_matches_current_over_gm(run):
    # the systematic offset, read as the zero crossing and as Iout(0)/gm
    _, table = run
    vinp, iout = table["v-sweep"], table["iout"]
    centre = int(np.argmin(np.abs(vinp)))
    offset = zero_crossing(vinp, iout)
    assert offset == pytest.approx(-iout[centre] / dc_slope(table), rel=0.05)
    assert 1e-3 < abs(offset) < 20e-3


def test_pair_gm_over_id_as_written(run):
    # the sizer's target in design/sizes.toml and doc/ota_lin.rst give the pair's gm/ID at tt
    written = {"[ota_lin_target] pair_gm_id": [load(ROOT, "ota_lin_target")["pair_gm_id"]],
               "doc/ota_lin.rst": re.findall(r"gm/ID about (\d+)", (ROOT / "doc" / "ota_lin.rst").read_text())}
    values, _ = run
    for where, figures in written.items():
        assert len(figures) == 1, f"{where} gives {len(figures)} gm/ID figures"
        for device in (PAIR1[0], PAIR2[0]):
            ratio = values[f"{device}.gm"] / values[f"{device}.ids"]
            assert abs(ratio - float(figures[0])) < 1, f"{device}: gm/ID {ratio:.2f}, {where} writes {figures[0]}"


def test_vr_is_the_pair_vgs_above_the_source_level(run):
    # the replica runs at the pair's current density, so at INP = INN = VR the cell's pair has
    # nearly the replica's VGS and its sources sit near the source level
    values, _ = run
    level = number(load(ROOT, "vr"), "source_v")
    for device in REPLICA:
        assert values[f"{device}.ids"] == pytest.approx(TAIL / len(REPLICA), rel=1e-3)
    for device in PAIR_VGS:
        assert values["node.vr"] - level == pytest.approx(values[f"{device}.vgs"], abs=0.010)
    for node in ("s1", "s2"):
        assert values[f"node.{node}"] == pytest.approx(level, abs=0.010)
