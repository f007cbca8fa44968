import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from skyspiral.measure import (MeasureError, gm_deviation, linear_range, read_wrdata, value_at_zero,
                               zero_crossing)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
COLUMNS = ("v-sweep", "vd", "iout", "idd")
FIGURES = ("range_mv", "range_pos_mv", "range_neg_mv", "gm_us", "idd_ua", "dev110_pct", "vos_mv")

GOOD = (CASES / "ota_lin_dc_good.txt").read_text()
GM = 24e-6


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


# wrdata files

def test_read_wrdata():
    table = read_wrdata(CASES / "ota_lin_dc_good.txt", COLUMNS)
    assert set(table) == set(COLUMNS)
    assert len(table["vd"]) == 501
    assert table["v-sweep"][0] == pytest.approx(0.35)
    assert table["vd"][-1] == pytest.approx(0.25)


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
        "long line": (replace(200, " ".join(fields + ["1.0"]) + "\n"), "5 columns"),
        "cut number": (replace(200, " ".join(fields[:3] + ["2.3e-"]) + "\n"), "not a number"),
        "text": (replace(200, "Error: no such vector iout\n"), "columns"),
        "word in a row": (replace(200, " ".join(fields[:3] + ["nan?"]) + "\n"), "not a number"),
        "nan": (replace(200, " ".join(fields[:3] + ["nan"]) + "\n"), "non-finite"),
        "other header": (" v-sweep vd i(vout) idd\n" + "".join(body), "header"),
        "header short": (" v-sweep vd iout\n" + "".join(body), "header"),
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

def post(folder, bench="ota_lin_dc"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if folder is None:
        environment.pop("SIGNOFF_DIR")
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
