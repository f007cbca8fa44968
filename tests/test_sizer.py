import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from skyspiral import gmid, kit, sizer, spec
from skyspiral.chain import design_point
from skyspiral.sizer import SizerError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "sizer"


class Pelgrom:
    """The kit's own mismatch parameters, for a sum that the test can redo as a hand calculation."""

    @staticmethod
    def vgs_sigma(device, w, l, gm_id):
        return math.sqrt(2) * 3.9e-3 / math.sqrt(w * l)

    @staticmethod
    def current_sigma(device, w, l, gm_id):
        a_vt, a_u = (3.9e-3, 0.005) if device.endswith("nmos") else (2.2e-3, 0.0033)
        return math.sqrt(2) * math.hypot(gm_id * a_vt, a_u) / math.sqrt(w * l)


@pytest.fixture(scope="module")
def cell():
    return sizer.size_ota_lin(sizer.choices(), design_point(ROOT / sizer.CHOICES))


# sizes from the tables

def test_density_inverts_the_table_lookup():
    table = gmid.load("sg13_lv_nmos", "tt")
    for length, target in ((8.0, 11.0), (10.0, 16.0)):
        found = sizer.density(table, length, target, 0.6)
        assert gmid.lookup(table, length, found, 0.6) == pytest.approx(target, rel=2e-3)
    # between tabled lengths both interpolate in log L, one in gm/ID and one in log ID/W
    found = sizer.density(table, 5.0, 14.0, 0.6)
    assert gmid.lookup(table, 5.0, found, 0.6) == pytest.approx(14.0, rel=0.01)


def test_gm_id_past_the_table_fails():
    table = gmid.load("sg13_lv_nmos", "tt")
    rows = table[(table["length_um"] == 8.0) & (table["vds_v"] == 0.6)]
    peak = rows["gm_id_per_v"].max()
    sizer.density(table, 8.0, peak * 0.999, 0.6)
    with pytest.raises(SizerError, match="lies outside"):
        sizer.density(table, 8.0, peak * 1.001, 0.6)


def test_sizes_meet_the_targets(cell):
    point = design_point(ROOT / sizer.CHOICES)
    g = 2 * math.pi * point.f0 * point.capacitance
    assert cell.gm == pytest.approx(g)
    assert cell.current == pytest.approx(0.15 * g)
    # the drawn rppd chain gives back the R that Gm = 2 / (R + 2/gm) asks for
    wanted = 2 / g - 2 / (cell.pair.gm_id * cell.current)
    assert cell.resistance == pytest.approx(wanted, rel=2e-3)
    for device in (cell.pair, cell.tail, cell.mirror):
        low, high = kit.device_range(device.model)["w"]
        assert low <= device.w <= high


def test_rppd_resistance_against_ngspice(tmp_path):
    # second simulation: one segment of the drawn chain in ngspice at tt, 27 C
    width, length = 0.5, 10.43
    # the heads alone, and a wide body, as a second point
    assert kit.rppd_resistance(1.0, 0.0) == pytest.approx(70.0, rel=0.02)
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    (tmp_path / "r.sp").write_text(
        "* rppd\n.lib cornerRES.lib res_typ\n"
        f"xr a 0 0 rppd w={width}u l={length}u m=1 b=0\nv1 a 0 1\n"
        ".control\nop\nprint -1/i(v1)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK=kit.KIT), timeout=120)
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.strip().startswith("-1/i(v1)")]
    assert values, result.stdout[-1000:]
    assert kit.rppd_resistance(width, length) == pytest.approx(float(values[0]), rel=0.003)


def test_constant_gm_law_returns_the_tt_current(cell):
    corners = spec.read()["corner"]
    found = {row.corner: row for row in sizer.predict(cell, corners)}
    assert found["tt"].current == pytest.approx(cell.current, rel=1e-3)
    # the pair's gm follows 1/R at every corner
    held = cell.pair.gm_id * cell.current * cell.resistance
    for row in found.values():
        assert row.gm_pair * row.resistance == pytest.approx(held, rel=1e-3)


def test_offset_is_the_root_sum_of_its_parts(cell):
    found = sizer.offset_sigma(cell, Pelgrom)
    carry = cell.current / cell.gm
    tail = Pelgrom.current_sigma("sg13_lv_nmos", cell.tail.width_side, cell.tail.l, cell.tail.gm_id)
    assert found.tail_mv == pytest.approx(1e3 * carry * tail)
    assert found.total_mv == pytest.approx(math.sqrt(found.pair_mv ** 2 + found.tail_mv ** 2 + found.mirror_mv ** 2))
    # the pair as a hand calculation: sqrt(2) * 3.9 mV um over the root of one side's gate area
    area = cell.pair.w * cell.pair.l * cell.pair.units
    assert found.pair_mv == pytest.approx(math.sqrt(2) * 3.9 / math.sqrt(area))


# bad choices

@pytest.mark.parametrize("case, message", [
    ("garbled", "not a TOML file"),
    ("no_pair_l", "no key pair_l"),
    ("odd_tail", "tail_units = 3 is odd"),
    ("weak_pair", "under the .* target"),
    ("text_current", "current_per_gm_v is not a number"),
    ("no_table", r"no table \[ota_lin\]"),
])
def test_bad_choices(case, message):
    path = CASES / f"{case}.toml"
    with pytest.raises((SizerError, Exception), match=message):
        sizer.size_ota_lin(sizer.choices(path), design_point(path))


def test_command_fails_with_one_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "skyspiral.sizer", "--choices", str(CASES / "odd_tail.toml"),
                             "-o", str(tmp_path / "sizes.toml")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "sizes.toml").exists()


def test_predicted_go_against_an_ac_run(cell, tmp_path):
    # second simulation: Re Y22 of the sized schematic at f0, tt, with the tt tail current, which
    # reads about 8% above its value at 1 kHz; the table prediction must land within 30% of it
    from skyspiral import admittance
    measured = admittance.measure(ROOT / "cells" / "ota_lin.spice", spec.corners()["tt"], tmp_path)
    go = measured.at(admittance.point().f0).y22.real
    predicted = next(row for row in sizer.predict(cell, spec.read()["corner"]) if row.corner == "tt").go
    assert predicted == pytest.approx(go, rel=0.30)


def test_offset_from_the_table_against_the_kit_parameters(cell):
    # hand calculation from the kit's own Pelgrom parameters against the swept mismatch tables
    from skyspiral import mismatch
    table = sizer.offset_sigma(cell, mismatch)
    hand = sizer.offset_sigma(cell, Pelgrom)
    assert table.total_mv == pytest.approx(hand.total_mv, rel=0.15)
    for part in ("pair_mv", "tail_mv", "mirror_mv"):
        assert getattr(table, part) == pytest.approx(getattr(hand, part), rel=0.25), part


# ota_g6

@pytest.fixture(scope="module")
def g6():
    point = design_point(ROOT / sizer.CHOICES)
    return sizer.size_ota_g6(sizer.choices(cell="ota_g6"), point, sizer.g6_share())


def test_g6_range_is_centred_on_the_budget(g6):
    point = design_point(ROOT / sizer.CHOICES)
    middle = sizer.g6_share() * 2 * math.pi * point.f0 * point.capacitance
    assert g6.gm_middle == pytest.approx(middle)
    table = gmid.load("sg13_lv_nmos", "tt")
    ends = [sizer.g6_gm_at(g6, code, table) for code in (0, 15)]
    # the drawn segments round R by a few ohm
    assert sum(ends) / 2 == pytest.approx(middle, rel=2e-3)
    # gm rises with every code
    found = [sizer.g6_gm_at(g6, code, table) for code in range(16)]
    assert all(later > earlier for earlier, later in zip(found, found[1:]))


def test_g6_gm_by_hand_at_code_8(g6):
    # 14 units of the tail at code 8 split over two sides, gm/ID from the table, Gm = 2 / (R + 2/gm)
    table = gmid.load("sg13_lv_nmos", "tt")
    side = 14 * g6.unit_current / 2
    gm_side = side * gmid.lookup(table, g6.pair.l, side / (g6.pair.w * g6.pair.units), 0.6)
    assert sizer.g6_gm_at(g6, 8, table) == pytest.approx(2 / (g6.resistance + 2 / gm_side))


def test_doubled_g6_at_code_0_lies_beyond_code_15(g6):
    table = gmid.load("sg13_lv_nmos", "tt")
    fault = sizer.doubled(g6)
    assert fault.unit_current == pytest.approx(2 * g6.unit_current)
    # rppd heads scale with 1/w too, so doubling the width halves R within the rounding of its model
    assert fault.resistance == pytest.approx(g6.resistance / 2, rel=0.02)
    assert sizer.g6_gm_at(fault, 0, table) > 1.1 * sizer.g6_gm_at(g6, 15, table)


class NoResistor(Pelgrom):
    @staticmethod
    def resistor_sigma(w, l):
        return 0.0


class OnePercent(Pelgrom):
    @staticmethod
    def resistor_sigma(w, l):
        return 0.01


def test_g6_offset_is_the_root_sum_of_its_parts(g6):
    found = sizer.g6_offset_sigma(g6, OnePercent)
    area = g6.pair.w * g6.pair.l * g6.pair.units
    assert found.pair_mv == pytest.approx(math.sqrt(2) * 3.9 / math.sqrt(area))
    assert found.total_mv == pytest.approx(math.sqrt(found.pair_mv ** 2 + found.mirror_mv ** 2 + found.resistor_mv ** 2))


def test_g6_resistor_share_by_hand(g6):
    # six segments a half: a 1% pair sigma of one segment becomes 1% over the root of six for the
    # halves, and the side current times half of R carries it to the input
    assert sizer.g6_offset_sigma(g6, NoResistor).resistor_mv == 0
    found = sizer.g6_offset_sigma(g6, OnePercent).resistor_mv
    assert found == pytest.approx(1e3 * g6.side_current(8) * g6.resistance / 2 * 0.01 / math.sqrt(6))


@pytest.mark.parametrize("text, message", [
    ("[g6]\nshare_of_gm1 = 1.5\n", "not a number between 0 and 1"),
    ("[g6]\nshare_of_gm1 = \"0.3\"\n", "not a number between 0 and 1"),
    ("[g6]\n", "not a number between 0 and 1"),
    ("[g6\nshare_of_gm1 = 0.3\n", "not a TOML file"),
])
def test_bad_budget_fails(tmp_path, text, message):
    path = tmp_path / "budget.toml"
    path.write_text(text)
    with pytest.raises(SizerError, match=message):
        sizer.g6_share(path)


def test_missing_budget_fails(tmp_path):
    with pytest.raises(SizerError, match="no such file"):
        sizer.g6_share(tmp_path / "budget.toml")


def test_odd_g6_pair_fails():
    picks = dict(sizer.choices(cell="ota_g6"), pair_units=3)
    with pytest.raises(SizerError, match=r"\[ota_g6\] pair_units = 3 is odd"):
        sizer.size_ota_g6(picks, design_point(ROOT / sizer.CHOICES), sizer.g6_share())
