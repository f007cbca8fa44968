import math
import tempfile
from pathlib import Path

import numpy as np
import pytest

from skyspiral import admittance, g6loop, heldlow, spec
from skyspiral.heldlow import Growth, HeldLowError
from skyspiral.measure import MeasureError

F0 = 1.8e6
PERIOD = 1 / F0


def spiral(sigma, turns=8, steps=400, amplitude=1e-4, phase=0.3, fast=0.0):
    """A growing spiral of omega0 = 2 pi F0, with a fast decaying ring of the given size."""
    omega0 = 2 * math.pi * F0
    alpha, omega = -sigma * omega0, omega0 * math.sqrt(1 - sigma ** 2)
    time_points = np.linspace(0, turns * PERIOD, turns * steps + 1)
    values = amplitude * np.exp(alpha * time_points) * np.cos(omega * time_points + phase)
    values += fast * np.exp(-time_points / (0.05 * PERIOD)) * np.cos(20 * math.pi * F0 * time_points)
    return time_points, values


# growth of a spiral of known sigma_eff and omega0

@pytest.mark.parametrize("sigma", [-0.16, -0.23])
def test_growth_of_a_known_spiral(sigma):
    found = heldlow.growth(*spiral(sigma), start=0.5 * PERIOD)
    assert found.sigma == pytest.approx(sigma, abs=1e-4)
    assert found.f0 == pytest.approx(F0, rel=1e-4)
    assert found.extrema >= heldlow.LEAST_EXTREMA


def test_the_first_half_turn_is_left_out():
    time_points, values = spiral(-0.2, fast=2e-4)
    assert heldlow.growth(time_points, values, start=0.5 * PERIOD).sigma == pytest.approx(-0.2, abs=1e-4)
    with pytest.raises(HeldLowError, match="do not alternate"):
        heldlow.growth(time_points, values, start=0.0)


def test_ratio_of_successive_peaks():
    # a = ln(ratio) / (2 pi), sigma = -a / sqrt(1 + a^2)
    time_points, values = spiral(-0.2)
    peaks_t, peaks_v = heldlow.extrema(time_points, values)
    positive = peaks_v > 0
    ratio = peaks_v[positive][2] / peaks_v[positive][1]
    a = math.log(ratio) / (2 * math.pi)
    assert -a / math.sqrt(1 + a * a) == pytest.approx(-0.2, abs=1e-4)
    assert np.diff(peaks_t[positive])[1] == pytest.approx(PERIOD / math.sqrt(1 - 0.04), rel=1e-4)


def test_too_few_small_extrema_fail():
    with pytest.raises(HeldLowError, match="at least 4 are needed"):
        heldlow.growth(*spiral(-0.2), start=0.5 * PERIOD, limit=0.3e-3)


def test_extrema_of_one_sign_fail():
    time_points = np.linspace(0, 4 * PERIOD, 1601)
    values = 1e-3 * (np.cos(2 * math.pi * F0 * time_points) + 2)
    with pytest.raises(HeldLowError, match="do not alternate"):
        heldlow.growth(time_points, values)


def test_time_that_does_not_rise_fails():
    time_points, values = spiral(-0.2)
    time_points[10] = time_points[9]
    with pytest.raises(HeldLowError, match="does not rise"):
        heldlow.growth(time_points, values)


def test_largest_picks_the_larger_magnitude_in_both_orders():
    assert heldlow.largest({("tt", 0): 0.001, ("tt", 8): -0.003}) == (("tt", 8), -0.003)
    assert heldlow.largest({("tt", 0): -0.003, ("tt", 8): 0.001}) == (("tt", 0), -0.003)
    assert heldlow.largest({("tt", 0): 0.002, ("tt", 8): -0.001}) == (("tt", 0), 0.002)
    with pytest.raises(HeldLowError):
        heldlow.largest({})


# files of a run

def write_transient(path, start, rows=20, cut=False, garbled=False):
    time_points = np.linspace(0, 1e-7, rows)
    lines = [f" {t: .8e} {start[0]: .8e} {start[1]: .8e} {0.69: .8e} \n" for t in time_points]
    if garbled:
        lines[3] = "Error: no such vector v(v2)\n"
    text = "".join(lines)
    path.write_text(text[:-20] if cut else text)
    return path


@pytest.mark.parametrize("keywords, message", [
    ({"cut": True}, "not terminated"),
    ({"garbled": True}, "columns"),
    ({"rows": 2}, "does not begin at time 0"),
])
def test_bad_transient_fails(tmp_path, keywords, message):
    path = write_transient(tmp_path / heldlow.TRAN_FILE, (0.6951, 0.6895), **keywords)
    with pytest.raises(MeasureError, match=message):
        heldlow.read_transient(path, (0.6951, 0.6895))


def test_transient_that_ignored_the_ic_fails(tmp_path):
    path = write_transient(tmp_path / heldlow.TRAN_FILE, (0.6950, 0.6895))
    with pytest.raises(HeldLowError, match="V1 begins at 0.695000000 V, not at 0.695100000 V"):
        heldlow.read_transient(path, (0.6951, 0.6895))


def test_missing_transient_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        heldlow.read_transient(tmp_path / heldlow.TRAN_FILE, (0.6951, 0.6895))


def test_run_include_sets_the_code_msb_first_and_the_start():
    text = heldlow.run_include(8, (0.6951, 0.6895), 4e-6, 1e-9)
    assert "g6_trim3=1 g6_trim2=0 g6_trim1=0 g6_trim0=0 held_code=8" in text
    assert ".ic v(v1)=0.695100000 v(v2)=0.689500000" in text
    assert heldlow.OPTIONS in text
    assert ".ic" not in heldlow.run_include(8) and heldlow.OPTIONS not in heldlow.run_include(8, options="")


def test_table_names_the_run():
    chosen = g6loop.netlists(Path("/nonexistent"))
    predicted = {"sigma_eff_code0": -0.16, "f0_mhz_code0": 1.79, "sigma_eff_code8": -0.21, "f0_mhz_code8": 1.78}
    measured = {0: Growth(-0.1610, 2 * math.pi * 1.788e6, 7), 8: Growth(-0.2120, 2 * math.pi * 1.777e6, 5)}
    text = heldlow.render(chosen, (0, 8), {"tt": (predicted, measured)}, "2000-01-01")
    assert "2000-01-01" in text and "cells/ota_lin.spice (schematic, no extraction yet)" in text
    assert "     - -0.2100\n     - -0.2120\n     - -0.0020\n" in text
    assert "The largest difference in sigma_eff is -0.0020 (tt, code 8)." in text


# a run at tt on the sized netlists

def test_held_low_at_tt_against_the_ac_prediction(tmp_path):
    chosen = g6loop.netlists(tmp_path / "none")
    corner, code = spec.corners()["tt"], g6loop.study().codes[1]
    predicted = g6loop.figures(g6loop.measure(chosen[0].path, chosen[1].path, corner, tmp_path),
                               g6loop.drawn_capacitors(), g6loop.study(), admittance.point().f0)
    (tmp_path / "held").mkdir()
    found = heldlow.held_low(chosen, corner, code, tmp_path / "held")
    assert found.sigma == pytest.approx(predicted[f"sigma_eff_code{code}"], abs=0.005)
    assert found.f0 / 1e6 == pytest.approx(predicted[f"f0_mhz_code{code}"], rel=0.005)
