import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from skyspiral import gmid, mismatch, ngspice
from skyspiral.gmid import TableError
from skyspiral.kit import kit_root

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
MODELS = Path("libs.tech") / "ngspice" / "models"
STEP_V = 1e-3

# the hand calculation's point: W and L in um, gm/ID in 1/V
HAND_POINT = (10.0, 4.0, 14.0)


@pytest.fixture(scope="module")
def tables():
    return {device: mismatch.load(device) for device in [*mismatch.MOS, mismatch.RESISTOR]}


def case(folder, name, device="sg13_lv_nmos"):
    shutil.copy(CASES / name, mismatch.table_path(device, folder))
    return folder


def kit_param(file_name, name, subcircuit=None):
    """A .param or + line of the kit's model file, read by name, the first after .subckt subcircuit."""
    text = (kit_root() / MODELS / file_name).read_text(errors="replace")
    if subcircuit:
        text = text[text.index(f".subckt {subcircuit} "):]
    match = re.search(rf"^\s*[.+]\s*(?:param\s+)?{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    assert match, name
    return float(match.group(1))


def row_at(table, width, length, gm_id=None):
    rows = table[np.isclose(table.w_um, width) & np.isclose(table.l_um, length)]
    if gm_id is not None:
        rows = rows[np.isclose(rows.gm_id_per_v, gm_id)]
    assert len(rows) == 1
    return rows.iloc[0]


# hand calculation from the kit's own parameters

@pytest.mark.parametrize("device, prefix", [("sg13_lv_nmos", "sg13g2_lv_nmos"), ("sg13_lv_pmos", "sg13g2_lv_pmos")])
def test_mos_point_meets_hand_calculation(tables, device, prefix):
    threshold_v_um = kit_param("sg13g2_moslv_mismatch.lib", f"{prefix}_delvto_mm")
    mobility_um = kit_param("sg13g2_moslv_mismatch.lib", f"{prefix}_factuo_mm")
    width, length, gm_id = HAND_POINT
    row = row_at(tables[device], width, length, gm_id)
    root_area = math.sqrt(width * length)

    current = math.hypot(gm_id * threshold_v_um, mobility_um) / root_area
    voltage = math.hypot(threshold_v_um, mobility_um / gm_id) / root_area
    assert row.sigma_id_rel == pytest.approx(current, rel=0.15)
    assert row.sigma_vgs_v == pytest.approx(voltage, rel=0.15)

    # the sizer's figures are for a pair
    assert mismatch.current_sigma(device, width, length, gm_id) == pytest.approx(math.sqrt(2) * current, rel=0.15)
    assert mismatch.vgs_sigma(device, width, length, gm_id) == pytest.approx(math.sqrt(2) * voltage, rel=0.15)


def test_rppd_point_meets_hand_calculation(tables):
    sheet = kit_param("resistors_mod_mismatch.lib", "smm_rsh", "rppd") / 100
    width_term = kit_param("resistors_mod_mismatch.lib", "smm_w", "rppd")
    length_term = kit_param("resistors_mod_mismatch.lib", "smm_l", "rppd")
    sheet_ohm = kit_param("cornerRES.lib", "rsh_rppd")
    head_ohm_m = kit_param("resistors_mod_mismatch.lib", "rzspec", "rppd")
    width, length = 2.0, 32.0
    row = row_at(tables["rppd"], width, length)

    # the two heads add rzspec / w each and carry no mismatch
    body = sheet_ohm * length / width
    share = body / (body + 2 * head_ohm_m / (width * 1e-6))
    hand = share * math.sqrt(sheet**2 / (width * length) + width_term**2 / (width**2 * length)
                             + length_term**2 / (width * length**2))
    assert row.r_ohm == pytest.approx(body / share, rel=0.02)
    assert row.sigma_r_rel == pytest.approx(hand, rel=0.15)
    assert mismatch.resistor_sigma(width, length) == pytest.approx(math.sqrt(2) * hand, rel=0.15)


def test_kit_parameters_read_by_name():
    assert mismatch.kit_parameters("sg13_lv_nmos")["delvto_mm"] == kit_param(
        "sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_delvto_mm")
    assert mismatch.kit_parameters("sg13_lv_pmos")["dw_mm"] == pytest.approx(
        1e6 * kit_param("sg13g2_moslv_mismatch.lib", "sg13g2_lv_pmos_dw_mm"))
    assert mismatch.kit_parameters("rppd")["smm_rsh"] == pytest.approx(
        kit_param("resistors_mod_mismatch.lib", "smm_rsh", "rppd") / 100)
    with pytest.raises(TableError, match="unknown device 'rhigh'"):
        mismatch.kit_parameters("rhigh")


# nominal gm/ID against .op

@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_nominal_gm_id_agrees_with_op(tables, device, tmp_path):
    row = row_at(tables[device], 2.0, 1.0, 10.0)
    sign = mismatch.MOS[device]
    instance = f"@n.x1.n{device}[ids]"
    lines = [f"* op of {device}", ".lib cornerMOSlv.lib mos_tt", ".temp 27", ".option reltol=1e-6 vntol=1e-9",
             f"vd d 0 {sign * mismatch.VDS_V}", "vg g 0 0", f"x1 d g 0 0 {device} w=2u l=1u ng=1",
             ".control", "set num_threads=1"]
    for offset in (0, -STEP_V, STEP_V):
        lines.append(f'alter vg dc={sign * (row.vgs_v + offset):.9f}')
        lines += ["op", f'echo "ids $&{instance}"']
    gmid.prepare(tmp_path)
    output = gmid.simulate("\n".join(lines + [".endc", ".end", ""]), tmp_path)
    centre, down, up = (float(line.split()[1]) for line in output.splitlines() if line.startswith("ids "))
    assert row.id_a == pytest.approx(centre, rel=1e-4)
    assert row.gm_id_per_v == pytest.approx((up - down) / (2 * STEP_V) / centre, rel=0.01)


# seeds

def test_same_seed_same_rows_other_seed_other_rows(tmp_path):
    first = mismatch.measure("sg13_lv_nmos", 1.0, 0.5, 12, 5, tmp_path / "first")
    again = mismatch.measure("sg13_lv_nmos", 1.0, 0.5, 12, 5, tmp_path / "again")
    other = mismatch.measure("sg13_lv_nmos", 1.0, 0.5, 12, 6, tmp_path / "other")
    pd.testing.assert_frame_equal(first, again)
    pd.testing.assert_series_equal(first.id_a, other.id_a)
    assert np.all(first.sigma_id_rel != other.sigma_id_rel)
    assert np.all(first.sigma_vgs_v != other.sigma_vgs_v)


def test_same_seed_same_rppd_other_seed_other(tmp_path):
    first = mismatch.measure("rppd", 0.5, 1.0, 12, 5, tmp_path / "first")
    again = mismatch.measure("rppd", 0.5, 1.0, 12, 5, tmp_path / "again")
    other = mismatch.measure("rppd", 0.5, 1.0, 12, 6, tmp_path / "other")
    pd.testing.assert_frame_equal(first, again)
    assert first.r_ohm[0] == other.r_ohm[0]
    assert first.sigma_r_rel[0] != other.sigma_r_rel[0]


def test_fresh_run_repeats_a_committed_row(tables, tmp_path):
    committed = tables["sg13_lv_nmos"]
    committed = committed[(committed.w_um == 1.0) & (committed.l_um == 0.5)].reset_index(drop=True)
    seed, instances = int(committed.seed[0]), int(committed.instances[0])
    fresh = mismatch.measure("sg13_lv_nmos", 1.0, 0.5, instances, seed, tmp_path / "run")
    for column in mismatch.MOS_COLUMNS:
        np.testing.assert_allclose(committed[column], fresh[column], rtol=1e-5, err_msg=column)


# ngspice output

def fake_run(monkeypatch, name):
    def run(text, folder):
        shutil.copy(CASES / name, folder / "rppd.raw")
        return ""
    monkeypatch.setattr(gmid, "run_ngspice", run)


def test_good_raw_case_reads(monkeypatch, tmp_path):
    fake_run(monkeypatch, "rppd_good.bin")
    row = mismatch.measure("rppd", 1.0, 1.0, 3, 1, tmp_path).iloc[0]
    assert row.r_ohm == pytest.approx(1000.0)
    assert row.sigma_r_rel == pytest.approx(np.std([1010.0, 990.0, 1005.0], ddof=1) / 1000.0)


@pytest.mark.parametrize("name, says", [
    ("rppd_cut.bin", "holds 27 bytes of values, not 32, so it was cut"),
    ("rppd_garbled.bin", "has no count of variables or points"),
    ("rppd_complex.bin", "holds complex data, not real"),
    ("rppd_short.bin", "lacks 1 of 4 traces, first v3"),
])
def test_bad_raw_case_fails(monkeypatch, tmp_path, name, says):
    fake_run(monkeypatch, name)
    with pytest.raises(TableError, match=says) as error:
        mismatch.measure("rppd", 1.0, 1.0, 3, 1, tmp_path)
    assert "\n" not in str(error.value)


def test_missing_raw_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(gmid, "run_ngspice", lambda text, folder: "")
    with pytest.raises(TableError, match="ngspice wrote no .*rppd.raw"):
        mismatch.measure("rppd", 1.0, 1.0, 3, 1, tmp_path)


def test_ngspice_error_line_fails(monkeypatch, tmp_path):
    # ngspice can print an error and still exit 0
    printed = subprocess.CompletedProcess([], 0, stdout="Error: unknown subckt: rppd\n", stderr="")
    monkeypatch.setattr(ngspice.subprocess, "run", lambda *args, **kwargs: printed)
    with pytest.raises(TableError, match="ngspice failed in .*: Error: unknown subckt"):
        mismatch.measure("rppd", 1.0, 1.0, 3, 1, tmp_path)


def test_long_save_list_is_split():
    deck = mismatch.mos_deck("sg13_lv_nmos", "tt", 27, 1.0, 1.0, [(0.4, 0.001)], 250, 1)
    saves = [line for line in deck.splitlines() if line.startswith("save ")]
    assert [len(line.split()) - 1 for line in saves] == [100, 100, 51]


# loading

def test_good_case_loads(tmp_path):
    table = mismatch.load("sg13_lv_nmos", case(tmp_path, "mos_good.csv"))
    assert list(table.columns) == list(mismatch.MOS_COLUMNS)
    assert len(table) == 12
    assert table.attrs["law"]["current_a_vt_v_um"] == 0.004


@pytest.mark.parametrize("name, says", [
    ("mos_cut.csv", "so it was cut"),
    ("mos_text.csv", "line 33: not a number"),
    ("mos_nokit.csv", "is for kit 'nokit'"),
    ("mos_no_law.csv", "has no number for current_a_vt_v_um"),
])
def test_bad_table_fails(tmp_path, name, says):
    with pytest.raises(TableError, match=says):
        mismatch.load("sg13_lv_nmos", case(tmp_path, name))


def test_missing_table_fails(tmp_path):
    says = "no table .*mismatch_sg13_lv_pmos.csv, make it with python3 -m skyspiral.mismatch"
    with pytest.raises(TableError, match=says):
        mismatch.current_sigma("sg13_lv_pmos", 2.0, 1.0, 10.0, folder=tmp_path)
    with pytest.raises(TableError, match="no table .*mismatch_rppd.csv"):
        mismatch.resistor_sigma(1.0, 1.0, folder=tmp_path)


def test_other_kit_and_device_fail(tmp_path):
    with pytest.raises(TableError, match="kit 'nokit' has no mismatch tables"):
        mismatch.load("sg13_lv_nmos", case(tmp_path, "mos_good.csv"), kit="nokit")
    with pytest.raises(TableError, match="unknown device 'sg13_hv_nmos'"):
        mismatch.load("sg13_hv_nmos", tmp_path)


# the sizer's figures

def reversed_case(folder, name, device="sg13_lv_nmos"):
    """A case with its rows in the opposite order."""
    lines = (CASES / name).read_text().splitlines(keepends=True)
    start = next(number for number, line in enumerate(lines) if line.startswith("w_um,")) + 1
    mismatch.table_path(device, folder).write_text("".join(lines[:start] + lines[start:][::-1]))
    return folder


@pytest.fixture(params=["as written", "reversed"])
def mos_case(request, tmp_path):
    if request.param == "reversed":
        return reversed_case(tmp_path, "mos_good.csv")
    return case(tmp_path, "mos_good.csv")


def test_current_sigma_follows_the_law(mos_case):
    table = mismatch.load("sg13_lv_nmos", mos_case)
    for row in table.itertuples():
        pair = mismatch.current_sigma("sg13_lv_nmos", row.w_um, row.l_um, row.gm_id_per_v, folder=mos_case)
        assert pair == pytest.approx(math.sqrt(2) * row.sigma_id_rel, rel=1e-5)
        pair = mismatch.vgs_sigma("sg13_lv_nmos", row.w_um, row.l_um, row.gm_id_per_v, folder=mos_case)
        assert pair == pytest.approx(math.sqrt(2) * row.sigma_vgs_v, rel=1e-5)

    # between the rows, area and gm/ID scale the threshold term
    small = mismatch.current_sigma("sg13_lv_nmos", 4.0, 2.0, 20.0, folder=mos_case)
    large = mismatch.current_sigma("sg13_lv_nmos", 8.0, 2.0, 20.0, folder=mos_case)
    assert 1.35 < small / large < 1.45


@pytest.mark.parametrize("call, says", [
    (lambda folder: mismatch.current_sigma("sg13_lv_nmos", 0.9, 1.0, 10.0, folder=folder),
     "W = 0.9 um lies outside the tabled 1 to 10 um of sg13_lv_nmos"),
    (lambda folder: mismatch.current_sigma("sg13_lv_nmos", 11.0, 1.0, 10.0, folder=folder),
     "W = 11 um lies outside the tabled 1 to 10 um"),
    (lambda folder: mismatch.vgs_sigma("sg13_lv_nmos", 2.0, 0.45, 10.0, folder=folder),
     "L = 0.45 um lies outside the tabled 0.5 to 4 um"),
    (lambda folder: mismatch.vgs_sigma("sg13_lv_nmos", 2.0, 4.5, 10.0, folder=folder),
     "L = 4.5 um lies outside"),
    (lambda folder: mismatch.current_sigma("sg13_lv_nmos", 2.0, 1.0, 5.9, folder=folder),
     "gm/ID = 5.9 /V lies outside the tabled 6 to 22 /V"),
    (lambda folder: mismatch.current_sigma("sg13_lv_nmos", 2.0, 1.0, 22.5, folder=folder),
     "gm/ID = 22.5 /V lies outside"),
])
def test_query_outside_the_table_fails(mos_case, call, says):
    with pytest.raises(TableError, match=re.escape(says)):
        call(mos_case)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_resistor_sigma_follows_the_law(tmp_path, order):
    folder = (reversed_case if order == "reversed" else case)(tmp_path, "rppd_good.csv", "rppd")
    table = mismatch.load("rppd", folder)
    for row in table.itertuples():
        assert mismatch.resistor_sigma(row.w_um, row.l_um, folder=folder) == pytest.approx(
            math.sqrt(2) * row.sigma_r_rel, rel=1e-5)
    with pytest.raises(TableError, match=re.escape("W = 0.4 um lies outside the tabled 0.5 to 2 um of rppd")):
        mismatch.resistor_sigma(0.4, 2.0, folder=folder)
    with pytest.raises(TableError, match=re.escape("L = 9 um lies outside the tabled 1 to 8 um")):
        mismatch.resistor_sigma(1.0, 9.0, folder=folder)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_fit_recovers_the_law(tmp_path, order):
    folder = (reversed_case if order == "reversed" else case)(tmp_path, "mos_good.csv")
    table = mismatch.load("sg13_lv_nmos", folder)
    fits = mismatch.mos_fit(table)
    for name in ("current", "vgs"):
        coefficients, residual = fits[name]
        np.testing.assert_allclose(coefficients, [0.004, 0.005, 0.004, 0.002], rtol=1e-4)
        assert np.abs(residual).max() < 1e-5

    folder = (reversed_case if order == "reversed" else case)(tmp_path, "rppd_good.csv", "rppd")
    fits, slope, intercept = mismatch.resistor_fit(mismatch.load("rppd", folder))
    assert (slope, intercept) == (pytest.approx(260.0), pytest.approx(70.0))
    np.testing.assert_allclose(fits["r"][0], [0.015, 0.01, 0.01], rtol=1e-4)


# bias points

@pytest.mark.parametrize("values", [[20.0, 24.0, 16.0, 8.0, 4.0], [24.0, 20.0, 16.0, 8.0, 4.0]])
def test_bias_falls_from_the_greatest_gm_id(values):
    gate = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    current = np.exp(gate * 10)
    gm_id = np.array(values)
    vgs, _, ratio = mismatch.bias(gate, current, gm_id, 12.0)
    assert vgs == pytest.approx(0.35)
    assert ratio == pytest.approx(12.0)
    assert mismatch.bias(gate, current, gm_id, 24.0)[0] == pytest.approx(gate[int(np.argmax(gm_id))])
    with pytest.raises(TableError, match="gm/ID 25 /V lies outside 4 to 24 /V"):
        mismatch.bias(gate, current, gm_id, 25.0)
    with pytest.raises(TableError, match="gm/ID 3 /V lies outside"):
        mismatch.bias(gate, current, gm_id, 3.0)


def test_bias_needs_a_steady_fall():
    gate = np.array([0.1, 0.2, 0.3, 0.4])
    with pytest.raises(TableError, match="does not fall steadily"):
        mismatch.bias(gate, np.exp(gate), np.array([24.0, 16.0, 17.0, 8.0]), 12.0)


@pytest.mark.parametrize("rows", [[[1.0, 2.0, 4.0], [2.0, 4.0, 8.0]], [[2.0, 4.0, 8.0], [1.0, 2.0, 4.0]]])
def test_forced_voltage_of_each_instance(rows):
    gate = np.array([0.0, 0.1, 0.2])
    shifts = mismatch.forced(gate, np.array(rows), 2.0)
    expected = [0.1, 0.0] if rows[0][0] == 1.0 else [0.0, 0.1]
    np.testing.assert_allclose(shifts, expected, atol=1e-12)
    missing = 1 if rows[0][0] == 1.0 else 0
    with pytest.raises(TableError, match=f"instance {missing} does not reach 1.5 A within 0.0000 to 0.2000 V"):
        mismatch.forced(gate, np.array(rows), 1.5)
    with pytest.raises(TableError, match="does not reach 9 A"):
        mismatch.forced(gate, np.array(rows), 9.0)


# committed tables

def test_every_table_is_from_this_kit(tables):
    files = {"sg13_lv_nmos": mismatch.MOS_FILES, "sg13_lv_pmos": mismatch.MOS_FILES, "rppd": mismatch.RESISTOR_FILES}
    for device, table in tables.items():
        version = gmid.kit_version(None, files[device])
        line = f"generated by {mismatch.GENERATOR} from ihp-sg13g2, {version}; do not edit"
        assert table.attrs["generated"] == line, device
        assert set(table.instances) == {mismatch.INSTANCES}, device
    for device in mismatch.MOS:
        table = tables[device]
        assert set(table.w_um) == set(mismatch.WIDTHS_UM)
        assert set(table.l_um) == set(mismatch.LENGTHS_UM)
        assert np.allclose(sorted(set(table.gm_id_per_v)), mismatch.GM_ID_PER_V)
    assert set(tables["rppd"].l_um) == set(mismatch.RESISTOR_LENGTHS_UM)


def test_law_fits_within_sampling_noise(tables):
    # the relative sigma of a sigma estimated from N samples is 1 / sqrt(2 (N - 1))
    noise = 1 / math.sqrt(2 * (mismatch.INSTANCES - 1))
    for device, table in tables.items():
        names = ("current", "vgs") if device in mismatch.MOS else ("r",)
        for name in names:
            assert float(table.attrs[f"{name}_residual_rms"]) < 1.3 * noise, (device, name)
            assert float(table.attrs[f"{name}_residual_max"]) < 4 * noise, (device, name)


def test_fitted_threshold_term_meets_the_kit(tables):
    for device in mismatch.MOS:
        law = tables[device].attrs["law"]
        own = mismatch.kit_parameters(device)
        assert law["current_a_vt_v_um"] == pytest.approx(own["delvto_mm"], rel=0.05), device
        assert law["vgs_a_vt_v_um"] == pytest.approx(own["delvto_mm"], rel=0.05), device


def test_main_refuses_bad_counts(tmp_path):
    for options in (["--jobs", "0"], ["--instances", "1"], ["--seed", "0"]):
        with pytest.raises(SystemExit):
            mismatch.main(["--out", str(tmp_path), *options])
