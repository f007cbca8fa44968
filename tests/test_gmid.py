import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from skyspiral import gmid, ngspice
from skyspiral.gmid import TableError

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN_V_PER_K = 8.617333e-5
STEP_V = 1e-3

# device, corner, L (um), VGS (V), VDS (V), source-referred for the PMOS
OP_POINTS = [
    ("sg13_lv_nmos", "ss_hot", 0.5, 0.5, 0.6),
    ("sg13_lv_pmos", "ff_cold", 1.0, 0.6, 0.2),
]


@pytest.fixture(scope="module")
def tables():
    return {(device, corner): gmid.load(device, corner)
            for device in gmid.DEVICES for corner in gmid.corners()}


def case(folder, name):
    shutil.copy(CASES / name, folder / "sg13_lv_nmos_tt.csv")
    return folder


def good_table(folder):
    return gmid.load("sg13_lv_nmos", "tt", folder=case(folder, "gmid_good.csv"))


def row_at(table, length, vds, vgs):
    rows = table[np.isclose(table.length_um, length) & np.isclose(table.vds_v, vds)
                 & np.isclose(table.vgs_v, vgs)]
    assert len(rows) == 1
    return rows.iloc[0]


# one point against .op

def operating_points(device, corner, length, vgs, vds, folder):
    """Three .op runs at VGS and VGS +/- 1 mV, the PMOS with its source and bulk at 1.2 V."""
    instance = f"@n.x1.n{device}"
    if device == "sg13_lv_nmos":
        source, gate, drain = 0.0, vgs, vds
    else:
        source, gate, drain = 1.2, 1.2 - vgs, 1.2 - vds
    towards_on = 1 if device == "sg13_lv_nmos" else -1
    lines = [f"* op of {device} at {corner['name']}",
             f".lib cornerMOSlv.lib mos_{corner['process']}",
             f".temp {corner['temp']}",
             ".option reltol=1e-6 vntol=1e-9",
             f"vs s 0 {source}",
             f"vg g 0 {gate}",
             f"vd d 0 {drain}",
             f"x1 d g s s {device} w=5u l={length}u ng=1",
             ".control",
             "set num_threads=1",
             f"save i(vd) {instance}[ids] {instance}[gm] {instance}[gds]"]
    for name, offset in (("centre", 0), ("up", STEP_V), ("down", -STEP_V)):
        lines += [f"alter vg dc={gate + towards_on * offset:.6f}", "op", f"write {name}.raw"]
    gmid.prepare(folder)
    gmid.simulate("\n".join(lines + [".endc", ".end", ""]), folder)

    found = {}
    for name in ("centre", "up", "down"):
        traces = gmid.read_raw(folder / f"{name}.raw")

        # i(vd) flows from the drain node into vd, so the NMOS drain current is its negative
        found[name] = {"id": -towards_on * traces["vd"][0],
                       **{key: traces[f"{instance}[{key}]"][0] for key in ("ids", "gm", "gds")}}
    return found


@pytest.mark.parametrize("device, corner, length, vgs, vds", OP_POINTS)
def test_table_point_agrees_with_op(device, corner, length, vgs, vds, tables, tmp_path):
    row = row_at(tables[(device, corner)], length, vds, vgs)
    points = operating_points(device, gmid.corners()[corner], length, vgs, vds, tmp_path)
    centre = points["centre"]
    difference = (points["up"]["id"] - points["down"]["id"]) / (2 * STEP_V)

    assert centre["id"] > 0 and difference > 0
    assert row.id_a == pytest.approx(centre["ids"], rel=1e-4)
    assert row.id_a == pytest.approx(centre["id"], rel=1e-4)
    assert row.gm_s == pytest.approx(centre["gm"], rel=1e-4)
    assert row.gm_s == pytest.approx(difference, rel=1e-4)
    assert row.gds_s == pytest.approx(centre["gds"], rel=1e-4)
    assert row.gm_id_per_v == pytest.approx(difference / centre["id"], rel=1e-4)


def test_fresh_sweep_matches_committed_table(tables, tmp_path):
    fresh = gmid.sweep("sg13_lv_nmos", gmid.corners()["tt"], 0.13, tmp_path / "run")
    committed = tables[("sg13_lv_nmos", "tt")]
    committed = committed[committed.length_um == 0.13].reset_index(drop=True)
    assert len(fresh) == len(committed)
    for column in gmid.COLUMNS:
        np.testing.assert_allclose(committed[column], fresh[column], rtol=1e-5, err_msg=column)


# loader

def test_good_case_loads(tmp_path):
    table = good_table(tmp_path)
    assert list(table.columns) == list(gmid.COLUMNS)
    assert len(table) == 52
    assert table.attrs["width_um"] == "5"
    assert row_at(table, 1.0, 0.6, 0.3).vth_v == pytest.approx(0.4)


@pytest.mark.parametrize("name, says", [
    ("gmid_empty.csv", "is empty"),
    ("gmid_cut.csv", "so it was cut"),
    ("gmid_text.csv", "line 21: not a number"),
    ("gmid_nokit.csv", "is for kit 'nokit'"),
])
def test_bad_case_fails(tmp_path, name, says):
    with pytest.raises(TableError, match=says):
        gmid.load("sg13_lv_nmos", "tt", folder=case(tmp_path, name))


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no table .*sg13_lv_nmos_tt.csv"):
        gmid.load("sg13_lv_nmos", "tt", folder=tmp_path)


def test_rows_short_of_the_header_fail(tmp_path):
    lines = (CASES / "gmid_good.csv").read_text().splitlines(keepends=True)
    (tmp_path / "sg13_lv_nmos_tt.csv").write_text("".join(lines[:-1]))
    with pytest.raises(TableError, match="holds 51 rows, its header says 52"):
        gmid.load("sg13_lv_nmos", "tt", folder=tmp_path)


def test_unknown_device_fails(tmp_path):
    with pytest.raises(TableError, match="unknown device 'sg13_hv_nmos'"):
        gmid.load("sg13_hv_nmos", "tt", folder=case(tmp_path, "gmid_good.csv"))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(TableError, match="unknown corner 'tt_hot'"):
        gmid.load("sg13_lv_nmos", "tt_hot", folder=case(tmp_path, "gmid_good.csv"))


def test_other_kit_fails(tmp_path):
    with pytest.raises(TableError, match="kit 'nokit' has no tables"):
        gmid.load("sg13_lv_nmos", "tt", kit="nokit", folder=case(tmp_path, "gmid_good.csv"))
    with pytest.raises(TableError, match="kit 'nokit' is not the kit of the specification"):
        gmid.kit_version("nokit")


# interpolation

@pytest.mark.parametrize("values", [[0.5, 1.0, 2.0], [2.0, 1.0, 0.5]])
def test_bracket_in_either_order(values):
    assert gmid.bracket(values, 0.7) == (0.5, 1.0)
    assert gmid.bracket(values, 1.0) == (1.0, 1.0)
    with pytest.raises(TableError, match="outside 0.5 to 2"):
        gmid.bracket(values, 3.0)


def test_lookup_at_a_tabled_point(tmp_path):
    table = good_table(tmp_path)
    row = row_at(table, 1.0, 0.6, 0.3)
    assert gmid.lookup(table, 1.0, row.id_w_a_per_um, 0.6) == pytest.approx(row.gm_id_per_v, rel=1e-9)
    assert gmid.lookup(table, 1.0, row.id_w_a_per_um, 0.6, column="vgs_v") == pytest.approx(0.3)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_lookup_between_lengths(tmp_path, order):
    table = good_table(tmp_path)
    if order == "reversed":
        table = table.iloc[::-1].reset_index(drop=True)
    density = 1e-7
    short = gmid.lookup(table, 0.5, density)
    long = gmid.lookup(table, 1.0, density)
    middle = gmid.lookup(table, math.sqrt(0.5), density)

    # at equal ID/W the longer device runs at a higher inversion level
    assert short > long
    assert middle == pytest.approx((short + long) / 2, rel=1e-9)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_lookup_outside_the_table_fails(tmp_path, order):
    table = good_table(tmp_path)
    if order == "reversed":
        table = table.iloc[::-1].reset_index(drop=True)
    with pytest.raises(TableError, match="L = 0.3 um lies outside the tabled 0.5 to 1 um"):
        gmid.lookup(table, 0.3, 1e-7)
    with pytest.raises(TableError, match="L = 2 um lies outside"):
        gmid.lookup(table, 2.0, 1e-7)
    with pytest.raises(TableError, match="ID/W 0.01 A/um lies outside"):
        gmid.lookup(table, 1.0, 1e-2)
    with pytest.raises(TableError, match="VDS 0.4 V is not tabled"):
        gmid.lookup(table, 1.0, 1e-7, 0.4)


@pytest.mark.parametrize("leakage", [[1e-12, 3e-12], [3e-12, 1e-12]])
def test_header_gives_the_largest_leakage(leakage):
    text = gmid.header("sg13_lv_nmos", gmid.corners()["tt"], "a version", "ihp-sg13g2",
                       pd.DataFrame({"leakage_a": leakage}))
    assert "# leakage_max_a: 3e-12\n" in text


# generator failures

def test_missing_raw_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(gmid, "run_ngspice", lambda text, folder: "")
    with pytest.raises(TableError, match="ngspice wrote no"):
        gmid.sweep("sg13_lv_nmos", gmid.corners()["tt"], 0.13, tmp_path / "run")


def test_ngspice_error_line_fails(monkeypatch, tmp_path):
    # ngspice can print an error and still exit 0
    printed = subprocess.CompletedProcess([], 0, stdout="Error: no such vector ids\n", stderr="")
    monkeypatch.setattr(ngspice.subprocess, "run", lambda *args, **kwargs: printed)
    with pytest.raises(TableError, match="ngspice failed in .*: Error: no such vector"):
        gmid.sweep("sg13_lv_nmos", gmid.corners()["tt"], 0.13, tmp_path / "run")


def test_missing_model_section_fails():
    with pytest.raises(TableError, match="no section mos_xx"):
        gmid.check_sections(None, {"tt", "xx"})


def test_jobs_below_one_fail(tmp_path):
    with pytest.raises(SystemExit):
        gmid.main(["--out", str(tmp_path), "--jobs", "0"])


# committed tables

def test_every_table_is_present_and_from_this_kit(tables):
    line = f"generated by {gmid.GENERATOR} from ihp-sg13g2, {gmid.kit_version()}; do not edit"
    for (device, corner), table in tables.items():
        assert table.attrs["generated"] == line, (device, corner)
        assert set(table.length_um) == set(gmid.LENGTHS_UM)
        assert set(table.vds_v) == set(gmid.VDS_V)
        assert table.groupby(["length_um", "vds_v"]).size().eq(gmid.POINTS).all()


def test_gm_id_falls_in_strong_inversion(tables):
    for key, table in tables.items():
        for (length, vds), curve in table.groupby(["length_um", "vds_v"]):
            strong = curve[curve.vgs_v >= curve.vth_v + 0.1].sort_values("vgs_v")
            assert len(strong) > 10, (key, length, vds)
            assert np.all(np.diff(strong.gm_id_per_v) < 0), (key, length, vds)


def test_gm_id_at_the_lowest_vgs_is_physical(tables):
    for (device, corner), table in tables.items():
        thermal_v = BOLTZMANN_V_PER_K * (gmid.corners()[corner]["temp"] + 273.15)
        lowest = table[table.vgs_v == table.vgs_v.min()].gm_id_per_v

        # n lies between 1 and 2
        assert lowest.max() < 1 / thermal_v, (device, corner)
        assert lowest.min() > 1 / (2 * thermal_v), (device, corner)


def test_slow_corner_carries_less_current_than_fast(tables):
    # below about 0.45 V the hot slow corner carries more, so only strong inversion is compared
    for device in gmid.DEVICES:
        slow = tables[(device, "ss_hot")]
        fast = tables[(device, "ff_cold")]
        strong = slow.vgs_v >= 0.6
        assert np.all(slow.id_a[strong].to_numpy() < fast.id_a[strong].to_numpy()), device
