import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from skyspiral.bench import bias, coldest_corner
from skyspiral.measure import (MeasureError, centre_slope, check_grid, gm_deviation, linear_range, read_wrdata,
                               thermal_voltage, value_at_zero, zero_crossing)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
COLUMNS = ("v-sweep", "vd", "iout", "idd", "v(vr)", "v(inn)")
OUT_COLUMNS = ("v-sweep", "vo", "iout", "vd", "v(vr)", "v(inn)")
FIGURES = ("range_mv", "range_pos_mv", "range_neg_mv", "gm_us", "idd_ua", "dev110_pct", "vos_mv", "vr_v",
           "go_us", "gm_err_pct")

GOOD = (CASES / "ota_lin_dc_good.txt").read_text()
GOOD_OUT = (CASES / "ota_lin_dc_out_good.txt").read_text()
GM = 24e-6
GO = 0.7e-6


def sweep(edge_pos, edge_neg, rising=False, step=1e-3, end=0.25, offset=0.0):
    """A transfer whose slope is GM * (1 -/+ 0.1 (vd/edge)^2), so it leaves 10% exactly at the edges."""
    vd = np.arange(-end, end + step / 2, step) + offset
    edge = np.where(vd > 0, edge_pos, edge_neg)
    sign = 1 if rising else -1
    return vd, 1e-7 + GM * (vd + sign * 0.1 * vd**3 / (3 * edge**2))


# limit of the range

@pytest.mark.parametrize("edge, below", [(0.1095, True), (0.1105, False)])
def test_range_just_past_the_limit(edge, below):
    found = linear_range(*sweep(edge, edge))
    assert (found.range * 1e3 < 110) is below
    assert found.range == pytest.approx(edge, abs=2e-5)
    assert found.gm_centre == pytest.approx(GM, rel=1e-4)
    assert not found.range_is_bound


def test_rising_slope_leaves_through_the_upper_bound():
    found = linear_range(*sweep(0.12, 0.14, rising=True))
    assert found.edge_pos == pytest.approx(0.12, abs=2e-5)
    assert found.edge_neg == pytest.approx(-0.14, abs=2e-5)


def test_centre_between_grid_points():
    found = linear_range(*sweep(0.12, 0.14, offset=0.3e-3))
    assert found.gm_centre == pytest.approx(GM, rel=1e-4)
    assert found.range == pytest.approx(0.12, abs=2e-5)


def test_negative_gm():
    vd, iout = sweep(0.12, 0.16)
    found = linear_range(vd, -iout)
    assert found.gm_centre == pytest.approx(-GM, rel=1e-4)
    assert found.range == pytest.approx(0.12, abs=2e-5)


# unequal edges

def test_positive_side_smaller():
    found = linear_range(*sweep(0.120, 0.180))
    assert found.edge_pos == pytest.approx(0.120, abs=2e-5)
    assert found.edge_neg == pytest.approx(-0.180, abs=2e-5)
    assert found.range == found.edge_pos


def test_negative_side_smaller():
    found = linear_range(*sweep(0.180, 0.120))
    assert found.edge_pos == pytest.approx(0.180, abs=2e-5)
    assert found.edge_neg == pytest.approx(-0.120, abs=2e-5)
    assert found.range == -found.edge_neg


# lower bounds

def test_both_sides_inside_to_the_sweep_end():
    vd, iout = sweep(0.4, 0.5)
    found = linear_range(vd, iout)
    assert found.pos_is_bound and found.neg_is_bound and found.range_is_bound
    assert found.edge_pos == vd[-1]
    assert found.edge_neg == vd[0]
    assert found.range == pytest.approx(0.25)


def test_bound_on_the_larger_side_only():
    found = linear_range(*sweep(0.4, 0.15))
    assert found.pos_is_bound and not found.neg_is_bound
    assert not found.range_is_bound
    assert found.range == pytest.approx(0.15, abs=2e-5)


def test_bound_on_the_smaller_side():
    vd, iout = sweep(0.4, 0.15, end=0.1)
    found = linear_range(vd, iout)
    assert found.pos_is_bound and found.neg_is_bound
    assert found.range_is_bound
    assert found.range == pytest.approx(0.1)


# figures within +/-110 mV

def test_gm_deviation():
    vd, iout = sweep(0.15, 0.13)
    assert gm_deviation(vd, iout, 0.110) == pytest.approx(0.1 * (0.1095 / 0.13) ** 2, rel=1e-3)


def test_gm_deviation_needs_the_span():
    with pytest.raises(MeasureError, match="does not cover"):
        gm_deviation(*sweep(0.15, 0.13, end=0.1), 0.110)


def test_centre_slope_between_grid_points():
    # the slopes of a parabola between points are its derivative at their midpoints, linear in vd
    vd = np.linspace(-0.2, 0.2, 9) + 0.01
    assert centre_slope(vd, 3 + 2 * vd - vd**2) == pytest.approx(2, rel=1e-12)
    with pytest.raises(MeasureError, match="slope at vd = 0 is zero"):
        centre_slope(vd, np.full_like(vd, 1e-6))


def test_value_at_zero():
    vd = np.linspace(-0.2, 0.2, 9) + 0.01
    assert value_at_zero(vd, 3 + 2 * vd) == pytest.approx(3)


# garbled sweeps

def garbled_sweeps():
    vd, iout = sweep(0.15, 0.15)
    with_nan, with_inf, vd_nan = iout.copy(), iout.copy(), vd.copy()
    with_nan[100], with_inf[300], vd_nan[5] = np.nan, np.inf, np.nan
    repeated, reversed_pair = vd.copy(), vd.copy()
    repeated[200] = repeated[199]
    reversed_pair[[200, 201]] = reversed_pair[[201, 200]]
    return {
        "four points": (vd[248:252], iout[248:252], "at least 5"),
        "nan current": (vd, with_nan, "non-finite"),
        "inf current": (vd, with_inf, "non-finite"),
        "nan vd": (vd_nan, iout, "non-finite"),
        "repeated vd": (repeated, iout, "strictly increasing"),
        "decreasing vd": (vd[::-1], iout[::-1], "strictly increasing"),
        "swapped points": (reversed_pair, iout, "strictly increasing"),
        "all positive": (vd[260:], iout[260:], "outside the sweep"),
        "all negative": (vd[:240], iout[:240], "outside the sweep"),
        "zero at the end": (np.linspace(-0.01, 0, 11), GM * np.linspace(-0.01, 0, 11),
                            "outside the sweep"),
        "flat": (vd, np.full_like(vd, 1e-6), "centre gm is zero"),
        "lengths differ": (vd, iout[:-1], "one length"),
    }


@pytest.mark.parametrize("case", sorted(garbled_sweeps()))
def test_garbled_sweep_raises(case):
    vd, iout, message = garbled_sweeps()[case]
    with pytest.raises(MeasureError, match=message):
        linear_range(vd, iout)


def test_tolerance_out_of_range():
    with pytest.raises(MeasureError, match="tolerance"):
        linear_range(*sweep(0.15, 0.15), tol=0)


# sweep grid

def test_grid_of_the_bench():
    vd, _ = sweep(0.15, 0.15)
    check_grid(vd, 0.25, 1e-3)


@pytest.mark.parametrize("shift, passes", [(0.4e-6, True), (1.2e-6, False)])
def test_grid_point_off_by_a_share_of_the_step(shift, passes):
    vd, _ = sweep(0.15, 0.15)
    vd[200] += shift
    if passes:
        check_grid(vd, 0.25, 1e-3)
    else:
        with pytest.raises(MeasureError, match="a step of"):
            check_grid(vd, 0.25, 1e-3)


def grids():
    vd, _ = sweep(0.15, 0.15)
    return {
        "one step short": (vd[:-1], "runs from"),
        "one step early": (vd[1:], "runs from"),
        "one step long": (np.append(vd, 0.251), "runs from"),
        "half the step": (np.linspace(-0.25, 0.25, 1001), "a step of"),
        "six points": (np.linspace(-0.25, 0.25, 6), "a step of"),
        "gap around zero": (vd[np.abs(vd) >= 0.1 - 1e-9], "a step of 0.2"),
        "one point missing": (np.delete(vd, 300), "a step of 0.002"),
        "swapped points": (vd[[*range(200), 201, 200, *range(202, len(vd))]], "a step of -0.001"),
        "nan": (np.where(np.arange(len(vd)) == 7, np.nan, vd), "finite"),
    }


@pytest.mark.parametrize("case", sorted(grids()))
def test_grid_refuses(case):
    vd, message = grids()[case]
    with pytest.raises(MeasureError, match=message):
        check_grid(vd, 0.25, 1e-3)


# wrdata files

def test_read_wrdata():
    table = read_wrdata(CASES / "ota_lin_dc_good.txt", COLUMNS)
    assert set(table) == set(COLUMNS)
    assert len(table["vd"]) == 501
    assert table["v-sweep"][0] == pytest.approx(-0.25)
    assert table["vd"][-1] == pytest.approx(0.25)
    assert table["v(vr)"][0] == pytest.approx(0.57)


def test_read_wrdata_without_header(tmp_path):
    lines = GOOD.splitlines(keepends=True)
    path = tmp_path / "plain.txt"
    path.write_text("".join(lines[1:]))
    assert len(read_wrdata(path, COLUMNS)["iout"]) == 501


def garble(text):
    lines = text.splitlines(keepends=True)
    head, body = lines[0], lines[1:]

    def replace(index, line):
        changed = list(body)
        changed[index] = line
        return head + "".join(changed)

    fields = body[200].split()
    return {
        "empty": ("", "empty"),
        "blank lines": ("\n\n  \n", "empty"),
        "header only": (head, "no data"),
        "cut mid-line": (head + "".join(body[:300]) + body[300][:30], "not terminated"),
        "short line": (replace(200, " ".join(fields[:3]) + "\n"), "3 columns"),
        "long line": (replace(200, " ".join(fields + ["1.0"]) + "\n"), "7 columns"),
        "cut number": (replace(200, " ".join(fields[:3] + ["2.3e-"] + fields[4:]) + "\n"), "not a number"),
        "text": (replace(200, "Error: no such vector iout\n"), "columns"),
        "word in a row": (replace(200, " ".join(fields[:3] + ["nan?"] + fields[4:]) + "\n"), "not a number"),
        "nan": (replace(200, " ".join(fields[:3] + ["nan"] + fields[4:]) + "\n"), "non-finite"),
        "other header": (" v-sweep vd i(vout) idd v(vr) v(inn)\n" + "".join(body), "header"),
        "header short": (" v-sweep vd iout idd v(vr)\n" + "".join(body), "header"),
    }


@pytest.mark.parametrize("case", sorted(garble(GOOD)))
def test_garbled_file_raises(case, tmp_path):
    text, message = garble(GOOD)[case]
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, COLUMNS)


def test_binary_file_raises(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"\x00\xff\xfe binary\n")
    with pytest.raises(MeasureError, match="not a text file"):
        read_wrdata(path, COLUMNS)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", COLUMNS)


# post on fixture files

def matching_out_sweep(folder):
    """The good OUT sweep, moved to pass the current of the INP sweep at INP = INN, unless the test
    wrote an OUT sweep of its own or an INP sweep that cannot be read."""
    target = folder / "ota_lin_dc_out.txt"
    if target.exists():
        return
    try:
        inp = read_wrdata(folder / "ota_lin_dc.txt", COLUMNS)
        centre = value_at_zero(inp["vd"], inp["iout"])
    except MeasureError:
        target.write_text(GOOD_OUT)
        return
    table = read_wrdata(CASES / "ota_lin_dc_out_good.txt", OUT_COLUMNS)
    table["iout"] += centre - value_at_zero(table["vo"], table["iout"])
    target.write_text(wrdata(table, OUT_COLUMNS))


def post(folder, bench="ota_lin_dc", out_sweep=True):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if folder is None:
        environment.pop("SIGNOFF_DIR")
    elif bench == "ota_lin_dc" and out_sweep:
        matching_out_sweep(folder)
    return subprocess.run([sys.executable, "-m", "skyspiral.post", bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(output):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def test_post_prints_the_figures(tmp_path):
    (tmp_path / "ota_lin_dc.txt").write_text(GOOD)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert tuple(printed) == FIGURES
    assert printed["range_mv"] == pytest.approx(130, abs=0.02)
    assert printed["range_pos_mv"] == pytest.approx(150, abs=0.02)
    assert printed["range_neg_mv"] == pytest.approx(130, abs=0.02)
    assert printed["gm_us"] == pytest.approx(24, rel=1e-4)
    assert printed["idd_ua"] == pytest.approx(8.3, rel=1e-4)
    assert printed["dev110_pct"] == pytest.approx(10 * (109.5 / 130) ** 2, rel=1e-3)
    assert printed["vr_v"] == pytest.approx(0.57, rel=1e-6)
    assert printed["go_us"] == pytest.approx(0.7, rel=1e-6)
    # against the sizer's tt gm, read here without the project's loader
    with open(ROOT / "design" / "sizes.toml", "rb") as handle:
        predicted = [row["gm_us"] for row in tomllib.load(handle)["ota_lin_corner"] if row["name"] == "tt"]
    assert printed["gm_err_pct"] == pytest.approx(100 * abs(printed["gm_us"] - predicted[0]) / predicted[0], abs=1e-3)


@pytest.mark.parametrize("case", ["cut", "absent", "short"])
def test_post_fails_on_garbled_input(case, tmp_path):
    target = tmp_path / "ota_lin_dc.txt"
    if case == "cut":
        target.write_text((CASES / "ota_lin_dc_cut.txt").read_text())
    elif case == "short":
        # a dc analysis that stopped at vd = +0.1 V
        target.write_text("".join(GOOD.splitlines(keepends=True)[:352]))
    result = post(tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert figures(result.stdout) == {}


def wrdata(table, columns=COLUMNS):
    header = "".join(f" {name:<16}" for name in columns) + " \n"
    rows = np.column_stack([table[name] for name in columns])
    return header + "".join("".join(f" {value:.9e}" for value in row) + " \n" for row in rows)


def good_table():
    return read_wrdata(CASES / "ota_lin_dc_good.txt", COLUMNS)


def refused(result):
    return (result.returncode == 1 and figures(result.stdout) == {}
            and len(result.stderr.strip().splitlines()) == 1 and result.stderr.startswith("error:"))


@pytest.mark.parametrize("case, message", [
    ("coarse", "a step of 0.1 V"),
    ("gap", "a step of 0.2 V"),
    ("milliamp", "exceeds idd"),
    ("steep_past", "above 1/UT"),
    ("both_milliamp", "not within a factor of two"),
    ("idd_low_past", "not within a factor of two"),
    ("idd_high_past", "not within a factor of two"),
])
def test_post_refuses_a_case(case, message, tmp_path):
    (tmp_path / "ota_lin_dc.txt").write_text((CASES / f"ota_lin_dc_{case}.txt").read_text())
    result = post(tmp_path)
    assert refused(result), result.stderr
    assert message in result.stderr


@pytest.mark.parametrize("case, share", [("idd_low_inside", 0.51), ("idd_high_inside", 1.95)])
def test_post_takes_idd_just_inside_the_bias_bound(case, share, tmp_path):
    (tmp_path / "ota_lin_dc.txt").write_text((CASES / f"ota_lin_dc_{case}.txt").read_text())
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    # both tails' bias from design/sizes.toml, as the case generator takes it
    assert figures(result.stdout)["idd_ua"] == pytest.approx(share * 2 * bias().tail_current_ua, rel=1e-3)


def test_post_takes_gm_just_inside_the_bound(tmp_path):
    (tmp_path / "ota_lin_dc.txt").write_text((CASES / "ota_lin_dc_steep_inside.txt").read_text())
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    limit = 1 / thermal_voltage(coldest_corner())
    assert printed["gm_us"] / printed["idd_ua"] == pytest.approx(0.99 * limit, rel=1e-3)


@pytest.mark.parametrize("share, passes", [(1.001, True), (0.999, False)])
def test_post_bounds_iout_by_idd(share, passes, tmp_path):
    table = good_table()
    table["idd"][-1] = share * table["iout"][-1]
    (tmp_path / "ota_lin_dc.txt").write_text(wrdata(table))
    result = post(tmp_path)
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        assert refused(result), result.stderr
        assert "exceeds idd" in result.stderr


def test_post_takes_a_sink_above_idd(tmp_path):
    # OUT sinks through the tails, past the supply current
    table = good_table()
    table["idd"][0] = 0.5 * abs(table["iout"][0])
    (tmp_path / "ota_lin_dc.txt").write_text(wrdata(table))
    assert post(tmp_path).returncode == 0


@pytest.mark.parametrize("shift, passes", [(0.4e-6, True), (1.2e-6, False), (-1.2e-6, False), (0.05, False)])
def test_post_needs_inn_at_vr(shift, passes, tmp_path):
    table = good_table()
    table["v(inn)"][300] += shift
    (tmp_path / "ota_lin_dc.txt").write_text(wrdata(table))
    result = post(tmp_path)
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        assert refused(result), result.stderr
        assert "not at VR" in result.stderr


def test_post_follows_a_moving_vr(tmp_path):
    # INN is checked against VR point by point, not against one level
    table = good_table()
    ramp = 1e-3 * np.arange(len(table["vd"]))
    table["v(vr)"] += ramp
    table["v(inn)"] += ramp
    (tmp_path / "ota_lin_dc.txt").write_text(wrdata(table))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vr_v"] == pytest.approx(0.57 + 0.25, rel=1e-6)


@pytest.mark.parametrize("level, passes", [(0.301, True), (0.299, False), (-0.57, False)])
def test_post_needs_vr_above_the_source_level(level, passes, tmp_path):
    # design/sizes.toml holds the replica's source at 0.30 V
    table = good_table()
    table["v(vr)"][:] = level
    table["v(inn)"][:] = level
    (tmp_path / "ota_lin_dc.txt").write_text(wrdata(table))
    result = post(tmp_path)
    if passes:
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["vr_v"] == pytest.approx(level, rel=1e-6)
    else:
        assert refused(result), result.stderr
        assert "not above the replica's source" in result.stderr


# the OUT sweep of the ota bench

def good_out_table():
    return read_wrdata(CASES / "ota_lin_dc_out_good.txt", OUT_COLUMNS)


def post_with_out(folder, table=None, text=None):
    (folder / "ota_lin_dc.txt").write_text(GOOD)
    if table is not None:
        text = wrdata(table, OUT_COLUMNS)
    if text is not None:
        (folder / "ota_lin_dc_out.txt").write_text(text)
    return post(folder, out_sweep=False)


def test_go_is_minus_the_slope_at_vr(tmp_path):
    table = good_out_table()
    assert figures(post_with_out(tmp_path, table).stdout)["go_us"] == pytest.approx(GO * 1e6, rel=1e-6)
    # a current that rises with OUT is a negative conductance
    table["iout"] = 1e-7 + 0.3e-6 * table["vo"]
    assert figures(post_with_out(tmp_path, table).stdout)["go_us"] == pytest.approx(-0.3, rel=1e-6)


def broken_out_sweeps():
    lines = GOOD_OUT.splitlines(keepends=True)
    return {
        "cut": ("".join(lines[:300]) + lines[300][:20], "not terminated"),
        "short": ("".join(lines[:352]), "runs from"),
        "garbled": ("".join(lines[:200] + ["Error: no such vector vo\n"] + lines[201:]), "columns"),
        "absent": (None, "no such file"),
        "other header": (" v-sweep vo iout v(vr) v(inn)\n" + "".join(lines[1:]), "header"),
    }


@pytest.mark.parametrize("case", sorted(broken_out_sweeps()))
def test_post_refuses_a_broken_out_sweep(case, tmp_path):
    text, message = broken_out_sweeps()[case]
    result = post_with_out(tmp_path, text=text)
    assert refused(result), result.stderr
    assert message in result.stderr


def out_case(tmp_path, passes, message, change):
    table = good_out_table()
    change(table)
    result = post_with_out(tmp_path, table)
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        assert refused(result), result.stderr
        assert message in result.stderr


@pytest.mark.parametrize("shift, passes", [(0.4e-6, True), (1.2e-6, False)])
def test_out_grid_point_off_by_a_share_of_the_step(shift, passes, tmp_path):
    def moved(table):
        table["vo"][100] += shift

    out_case(tmp_path, passes, "a step of", moved)


@pytest.mark.parametrize("column, shift, passes", [("vd", 0.4e-6, True), ("vd", -1.2e-6, False),
                                                   ("v(inn)", 0.4e-6, True), ("v(inn)", 1.2e-6, False)])
def test_out_sweep_needs_the_inputs_at_vr(column, shift, passes, tmp_path):
    def moved(table):
        table[column][320] += shift

    out_case(tmp_path, passes, "the inputs are not at VR", moved)


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False), (-1.1, False), (1e3, False)])
def test_out_sweep_meets_the_inp_sweep_at_vr(share, passes, tmp_path):
    # within the current of a hundredth of a step at the input
    tolerance = 1e-2 * 1e-3 * GM

    def moved(table):
        table["iout"] += share * tolerance

    out_case(tmp_path, passes, "at OUT = VR, not the", moved)


def test_out_sweep_in_milliamperes(tmp_path):
    def scaled(table):
        table["iout"] *= 1e3

    out_case(tmp_path, False, "at OUT = VR, not the", scaled)


def test_post_needs_signoff_dir():
    result = post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert figures(result.stdout) == {}


def test_post_refuses_an_unknown_bench(tmp_path):
    result = post(tmp_path, bench="nokit_dc")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


# offset

@pytest.mark.parametrize("offset", [-7.3e-3, 4.1e-3])
def test_zero_crossing_finds_the_offset(offset):
    vd, iout = sweep(0.15, 0.15)
    found = zero_crossing(vd, iout - GM * offset - 1e-7)
    assert found == pytest.approx(offset, abs=2e-5)


def test_zero_crossing_without_a_crossing_fails():
    vd, iout = sweep(0.15, 0.15)
    with pytest.raises(MeasureError, match="does not cross"):
        zero_crossing(vd, iout + 1e-3)
