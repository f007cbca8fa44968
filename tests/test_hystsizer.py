import math
import os
import shutil
import subprocess

import pytest

from skyspiral import gmid, hystsizer, kit, sizer, spec, trim
from skyspiral.chain import design_point, targets
from skyspiral.hystsizer import HystSizerError
from skyspiral.system import System

from test_sizer import ROOT


@pytest.fixture(scope="module")
def picks():
    return sizer.choices(cell="hyst")


@pytest.fixture(scope="module")
def point():
    return design_point(ROOT / sizer.CHOICES)


@pytest.fixture(scope="module")
def cell(picks, point):
    return hystsizer.size_hyst(picks, point)


def changed(picks, **values):
    return {**picks, **values}


# targets of the ratio chain

def test_steps_and_width_meet_the_chain(cell, point):
    chain = targets(System(), point)
    assert cell.f2_step == pytest.approx(chain.f2_step)
    assert cell.step_current * cell.f2_units == pytest.approx(chain.f2_step)
    assert cell.f1_units / cell.f2_units == pytest.approx(1.35)
    assert cell.width == pytest.approx(chain.width, rel=2e-3)


def test_width_by_hand(cell):
    # gm4 = 2 / (R + 2/gm) of the degenerated pair, width = G3 step / gm4
    gm4 = 2 / (cell.deg_ohm + 2 / cell.pair_gm)
    assert cell.gm4 == pytest.approx(gm4)
    assert cell.step_tail_current * (cell.deg_ohm + 2 / cell.pair_gm) / 2 == pytest.approx(cell.width)
    assert cell.deg_ohm == pytest.approx(2 * cell.half_segments * kit.rppd_resistance(cell.deg_w, cell.deg_l))


def test_g3_step_counts_the_drain_level(cell, picks):
    # the G3 tail sits near VDD and carries more than its diode's current
    units = picks["step_tail_units"] * cell.unit_current
    assert units * 1.05 < cell.step_tail_current < units * 1.4


def test_vds_gain_against_ngspice(tmp_path):
    # second simulation: one unit at its diode's VGS with the drain at 0.2 V and at 0.6 V
    table = gmid.load("sg13_lv_nmos", "tt")
    density = 0.2e-6
    expected = hystsizer.vds_gain(table, 4.0, density)
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    (tmp_path / "u.sp").write_text(
        "* unit\n.lib cornerMOSlv.lib mos_tt\n"
        "idiode 0 g 1u\nxdiode g g 0 0 sg13_lv_nmos w=5u l=4u\n"
        "vdrain d 0 0.6\nxunit d g 0 0 sg13_lv_nmos w=5u l=4u\n"
        ".control\nop\nprint -i(vdrain)/1e-6\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "u.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK=kit.KIT), timeout=120)
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.strip().startswith("-i(vdrain)")]
    assert values, result.stdout[-1000:]
    # the diode itself sits near, not at, the table's 0.2 V
    assert float(values[0]) == pytest.approx(expected, rel=0.03)
    assert expected > 1.05


def test_load_drop_in_the_low_state(cell, picks):
    tail = trim.units_on(hystsizer.NOMINAL_CODE, cell.base_units) * cell.unit_current
    drop = cell.load_ohm * (tail / 2 + cell.step_tail_current)
    assert drop == pytest.approx(picks["load_drop_v"], rel=5e-3)


def test_sizes_lie_in_the_kit(cell):
    for w, model in ((cell.unit_w, "sg13_lv_nmos"), (cell.step_w, "sg13_lv_nmos"), (cell.pair_w, "sg13_lv_nmos")):
        low, high = kit.device_range(model)["w"]
        assert low <= w <= high


# choices that give no cell

def test_f2_units_without_whole_f1_fail(picks, point):
    hystsizer.size_hyst(changed(picks, f2_units=40), point)
    with pytest.raises(HystSizerError, match="not a whole number"):
        hystsizer.size_hyst(changed(picks, f2_units=21), point)


def test_step_past_the_pair_alone_fails(picks, point):
    # four G3 units already give more width than the pair can hold without degeneration
    with pytest.raises(HystSizerError, match="no degeneration is left"):
        hystsizer.size_hyst(changed(picks, step_tail_units=4), point)


def test_untabled_length_fails(picks, point):
    with pytest.raises(HystSizerError, match="not a tabled length"):
        hystsizer.size_hyst(changed(picks, unit_l=3.0), point)


def test_gm_id_past_the_table_fails(picks, point):
    with pytest.raises(HystSizerError, match="lies outside"):
        hystsizer.size_hyst(changed(picks, unit_gm_id=40.0), point)


@pytest.mark.parametrize("key", ["unit_current_ua", "f2_units", "load_drop_v"])
def test_missing_choice_fails(picks, point, key):
    values = dict(picks)
    del values[key]
    with pytest.raises(HystSizerError, match=key):
        hystsizer.size_hyst(values, point)


def test_garbled_choice_fails(picks, point):
    with pytest.raises(HystSizerError, match="half_segments"):
        hystsizer.size_hyst(changed(picks, half_segments=1.5), point)


@pytest.fixture(scope="module")
def lin(point):
    cell = sizer.size_ota_lin(sizer.choices(), point)
    tt = next(row for row in sizer.predict(cell, spec.read()["corner"]) if row.corner == "tt")
    return cell, tt


def test_output_sink_off_half_the_tail_fails(picks, cell, lin, point):
    hystsizer.render(picks, cell, *lin, point)
    with pytest.raises(HystSizerError, match="half the amplifier's tail"):
        hystsizer.render(changed(picks, out_tail_units=6), cell, *lin, point)


def test_threshold_shift_by_hand(picks, cell, lin, point):
    # G1's output sits s U = 0.2 * 0.14 V below VR, and the offset moves by go/gm of that
    _, tt = lin
    shift = hystsizer.threshold_shift(point, tt)
    assert shift == pytest.approx(0.028 * tt.go / tt.gm)
    rows = dict(hystsizer.render(picks, cell, *lin, point)[0])
    drawn = kit.rppd_resistance(rows["shift_w"], rows["shift_l"])
    assert drawn * cell.unit_current == pytest.approx(shift, rel=0.01)


def test_replica_is_half_of_ota_lin(picks, cell, lin, point):
    lin, tt = lin
    rows = dict(hystsizer.render(picks, cell, lin, tt, point)[0])
    assert rows["replica_pair_units"] * 2 == lin.pair.units
    assert rows["replica_tail_units"] * 2 == lin.tail.units
    assert rows["replica_mirror_units"] * 2 == lin.mirror.units
    # twice the resistance between the sources at the same current density
    assert rows["replica_deg_segments"] == 2 * lin.deg_segments
    assert rows["f1_steer_w"] == pytest.approx(rows["f2_steer_w"] * 1.35)
    assert math.isclose(rows["replica_pair_w"], lin.pair.w)
