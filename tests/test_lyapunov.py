import math

import numpy as np
import pytest

from conftest import near_plan
from skyspiral.lyapunov import ITERATES, LyapunovError, PointsMap, exponent


def logistic(x):
    return 4 * x * (1 - x)


def test_logistic_map_gives_ln2():
    # hand calculation: the logistic map at r = 4 has the exponent ln 2 = 0.6931
    value = exponent(logistic, 0.1, derivative=lambda x: 4 - 8 * x)
    assert value == pytest.approx(math.log(2), rel=0.02)


def test_logistic_map_by_forward_difference():
    assert exponent(logistic, 0.1) == pytest.approx(math.log(2), rel=0.02)


def test_straight_map_hand_calculation():
    # F(x) = 3 x mod 1 has slope 3 everywhere
    assert exponent(lambda x: (3 * x) % 1, 0.123, iterates=50,
                    derivative=lambda x: 3.0) == pytest.approx(math.log(3), rel=1e-12)


def test_paper_map_exponent(paper_proof):
    # design review R5: 0.765 per return over M = 10,000 iterates
    assert ITERATES == 10_000
    assert near_plan(paper_proof.lyapunov, "0.765")


@pytest.mark.parametrize("start", [0.1, 0.3, 0.5])
def test_points_map_bound(paper_spirals, paper_proof, start):
    # the estimator for a measured map: 24 bench seeds read within 0.02 of the
    # exact map's exponent and 40 seeds within 0.01, from three starts
    found = paper_proof.found_break
    for count, bound in ((24, 0.02), (40, 0.01)):
        seeds = paper_spirals.seeds(count, found)
        fitted = PointsMap(seeds, paper_spirals.sample(seeds), found.p_sep, found.left, found.right)
        value = exponent(fitted, start, derivative=fitted.derivative)
        assert abs(value - paper_proof.lyapunov) < bound


def test_points_map_kink_from_the_points(paper_spirals, paper_proof):
    found = paper_proof.found_break
    seeds = paper_spirals.seeds(40, found)
    fitted = PointsMap(seeds, paper_spirals.sample(seeds), found.p_sep, found.left, found.right)
    assert fitted.p_kink == pytest.approx(paper_proof.kink.p, abs=0.005)


def test_points_map_pieces_are_monotonic():
    points = np.array([0.1, 0.2, 0.5, 0.6, 0.7, 0.8, 0.9])
    values = np.array([0.2, 0.4, 0.6, 0.3, 0.1, 0.05, 0.2])
    fitted = PointsMap(points, values, p_sep=0.3, left=0.6, right=0.9, kink=(0.85, 0.0))
    assert fitted(0.3 - 1e-9) == pytest.approx(0.6)
    assert fitted(0.3) == pytest.approx(0.9)
    grid = np.linspace(0.31, 0.84, 50)
    assert np.all(np.diff([fitted(p) for p in grid]) < 0)
    assert fitted.derivative(0.88) > 0
    # straight continuation past the last point
    assert fitted(1.0) == pytest.approx(0.2 + 0.1 * fitted.derivative(0.9))


@pytest.mark.parametrize("order", [1, -1])
def test_find_kink_takes_the_lowest_point(order):
    points = np.array([0.5, 0.6, 0.7, 0.8, 0.9, 1.0])
    values = np.array([0.5, 0.3, 0.1, 0.12, 0.3, 0.5])
    if order < 0:
        values = np.array([0.5, 0.3, 0.12, 0.1, 0.3, 0.5])
    p, value = PointsMap.find_kink(points, values)
    assert (p < 0.75) == (order > 0)


def test_zero_slope_fails():
    with pytest.raises(LyapunovError, match="slope 0"):
        exponent(logistic, 0.5, derivative=lambda x: 4 - 8 * x)


@pytest.mark.parametrize("iterates", [0, -5, 2.5, True])
def test_bad_iterate_count_fails(iterates):
    with pytest.raises(LyapunovError, match="iterate count"):
        exponent(logistic, 0.1, iterates=iterates)


def test_escaping_orbit_fails():
    with pytest.raises(LyapunovError, match="left the reals"):
        exponent(lambda x: x * 1e200, 1.0, iterates=10, derivative=lambda x: 1e200)


@pytest.mark.parametrize("points, values, words", [
    ([0.1, 0.2], [0.1], "one length"),
    ([0.1, 0.1, 0.5, 0.6, 0.7, 0.8], [0.1, 0.2, 0.5, 0.1, 0.2, 0.3], "two values"),
    ([0.1, float("nan"), 0.5], [0.1, 0.2, 0.3], "not finite"),
    ([0.5, 0.6, 0.7, 0.8, 0.9, 1.0], [0.5, 0.3, 0.1, 0.12, 0.3, 0.5], "fewer than one point left"),
])
def test_bad_points_fail(points, values, words):
    with pytest.raises(LyapunovError, match=words):
        PointsMap(points, values, p_sep=0.3, left=0.6, right=0.6)


def test_kink_left_of_the_break_fails():
    with pytest.raises(LyapunovError, match="does not lie right of the break"):
        PointsMap([0.1, 0.2, 0.5, 0.6], [0.2, 0.4, 0.3, 0.1], p_sep=0.3, left=0.6, right=0.6,
                  kink=(0.25, 0.0))


def test_kink_needs_points_on_both_sides():
    with pytest.raises(LyapunovError, match="two points on each side"):
        PointsMap.find_kink(np.array([0.5, 0.6, 0.7]), np.array([0.3, 0.1, 0.2]))


def test_kink_below_the_axis_is_cut_at_zero():
    # the lines meet at p = 0.718, 0.018 below the axis
    p, value = PointsMap.find_kink(np.array([0.5, 0.6, 0.7, 0.8, 0.9]), np.array([0.2, 0.1, 0.05, 0.08, 0.2]))
    assert p == pytest.approx(1.58 / 2.2) and value == 0.0
