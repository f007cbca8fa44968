import math

import numpy as np
import pytest

from conftest import near_plan
from skyspiral.returnmap import CONTINUITY_TOLERANCE, MapError, ReturnMap, SpiralMap
from skyspiral.system import System


# proof, part 2

def test_left_branch_is_one_turn_of_the_lower_spiral(paper_map):
    # (10.3.22): p1 = p0 exp(-2 sigma pi / omega), which the hand calculation puts at 3.60582 for sigma = -0.2
    growth = math.exp(0.4 * math.pi / math.sqrt(0.96))
    assert growth == pytest.approx(3.60582, abs=1e-5)
    for p in (0.01, 0.1, 0.2):
        found = paper_map.trace(p)
        assert found.switches == 0 and found.kind == "crossing"
        assert found.p == pytest.approx(p * growth, rel=1e-9)
        assert found.time == pytest.approx(2 * math.pi / math.sqrt(0.96), rel=1e-9)


def test_x_sep_and_x_max_formulas_by_hand(paper_map):
    # (10.3.23) with omega = 0.979796: atan(omega / sigma) = -1.369438, so
    # X_sep = 0.3 exp(-0.204124 * 1.772154) = 0.208939 and X_max = 3.60582 X_sep
    assert paper_map.x_sep_formula() == pytest.approx(0.3 * math.exp(-0.204124 * 1.772154), rel=1e-5)
    assert paper_map.x_max_formula() == pytest.approx(0.208939 * 3.60582, rel=1e-5)


def test_break_of_the_integrated_map_meets_the_formulas(paper_proof):
    found = paper_proof.found_break
    assert found.p_sep == pytest.approx(paper_proof.x_sep_formula, rel=1e-9)
    assert found.left == pytest.approx(paper_proof.x_max_formula, rel=1e-9)
    assert paper_proof.x_sep_agrees and paper_proof.x_max_agrees
    assert near_plan(found.p_sep, "0.2089")
    assert near_plan(found.left, "0.7534")


# proof, part 1: continuity

def test_paper_system_is_continuous(paper_proof):
    found = paper_proof.found_break
    assert abs(found.jump) < 1e-4
    assert paper_proof.continuous
    # the plan gives the gap as 7e-6 without its sign
    assert round(abs(paper_proof.gap) * 1e6) == 7


@pytest.mark.parametrize("a2, figure", [(-1.30, "0.011"), (-1.40, "-0.011")])
def test_planted_a2_cases_break_continuity(a2, figure):
    planted = ReturnMap(System(a2=a2))
    gap = planted.continuity_gap()
    assert near_plan(gap, figure)
    found = planted.break_point()
    assert abs(found.jump) > 10 * CONTINUITY_TOLERANCE
    assert not planted.is_continuous(found)


@pytest.mark.parametrize("sigma, figure", [(-0.25, "0.020"), (-0.40, "0.081")])
def test_g6_errors_open_a_gap(sigma, figure):
    assert near_plan(ReturnMap(System(sigma=sigma)).continuity_gap(), figure)


@pytest.mark.parametrize("a2, continuous", [(-1.3475, False), (-1.3525, False),
                                            (-1.3488, True), (-1.3512, True)])
def test_continuity_limit_from_both_sides(a2, continuous):
    # the jump moves by about 0.57 of X_max per unit of a2, so these sit
    # about 0.3e-3 inside and 0.4e-3 past the 1e-3 limit on either side
    planted = ReturnMap(System(a2=a2))
    found = planted.break_point()
    assert (abs(found.jump) <= CONTINUITY_TOLERANCE) == continuous
    assert planted.is_continuous(found) == continuous


def test_flipped_a2_is_not_continuous():
    flipped = ReturnMap(System(a2=1.35))
    assert not flipped.is_continuous()


def test_cusp_right_of_the_break(paper_map, paper_proof):
    found = paper_proof.found_break
    # the map falls by 5% of X_max within 7.4e-4 of the break, as 1.37 sqrt(p - X_sep)
    fall = (found.right - paper_map(found.p_sep + 7.4e-4)) / found.left
    assert near_plan(fall, "0.05")
    assert near_plan((found.right - paper_map(found.p_sep + 7.4e-4)) / math.sqrt(7.4e-4), "1.37")


def test_bench_fit_of_the_right_limit_on_the_ideal_map(paper_proof):
    # the circuit's break method reads the right limit from three seeds; on the
    # ideal map it errs by 0.3% of X_max, far inside the 5% row
    found = paper_proof.found_break
    assert abs(found.right_fit - found.right) / found.left < 0.004
    assert found.cusp == pytest.approx(1.37, rel=0.06)


def test_grid_reads_the_cusp_as_a_jump(paper_proof):
    # why a grid is no verdict: 600 samples read about 6% on a continuous map
    assert paper_proof.grid_jump > 0.05
    assert abs(paper_proof.found_break.jump) < 1e-4


# Li and Yorke

def test_li_yorke_points_of_the_plan(paper_proof):
    found = paper_proof.li_yorke
    assert found.holds
    for value, figure in zip((found.a, found.b, found.c, found.d), ("0.0398", "0.1436", "0.5178", "0.0391")):
        assert near_plan(value, figure)


def test_period_three_point(paper_map, paper_proof):
    start = paper_proof.li_yorke.period_three
    orbit = [start]
    for _ in range(3):
        orbit.append(paper_map(orbit[-1]))
    assert orbit[3] == pytest.approx(start, abs=1e-9)
    assert abs(orbit[1] - start) > 0.05 and abs(orbit[2] - start) > 0.05


# the minimum of the map

def test_kink_of_the_plan(paper_map, paper_proof):
    kink = paper_proof.kink
    assert near_plan(kink.p, "0.554")
    assert abs(kink.value) < 1e-6
    # the plan's slopes are secants over 0.02 on each side
    assert near_plan(paper_map(kink.p - 0.02) / -0.02, "-1.05")
    assert near_plan(paper_map(kink.p + 0.02) / 0.02, "0.53")


def test_kink_slopes_differ_by_half_a_turn(paper_proof):
    # left of the kink the orbit switches down below the axis and turns half a
    # turn more before it returns, so the slopes differ by exp(-sigma pi / omega)
    kink = paper_proof.kink
    assert -kink.slope_left / kink.slope_right == pytest.approx(math.exp(0.2 * math.pi / math.sqrt(0.96)),
                                                                rel=1e-3)


# returns at a switch-down

def test_switch_down_returns_are_recorded(paper_map, paper_proof):
    kink = paper_proof.kink.p
    found = paper_map.trace(kink + 0.05)
    assert found.kind == "switch_down" and found.x1 == 0.0 and found.p > 0
    assert paper_map.trace(kink - 0.05).kind == "crossing"


def test_xl_offsets_give_the_same_map():
    # design review R4: with X_L 4e-3 above or below V1_eq the map must not move
    # by more than the offset itself moves the switch-down line
    seeds = np.linspace(0.02, 0.75, 60)
    reference = SpiralMap(System()).sample(seeds)
    for xl in (0.004, -0.004):
        shifted = SpiralMap(System(xl=xl)).sample(seeds)
        assert np.max(np.abs(shifted - reference)) < 0.012


def test_switch_down_share_follows_the_kink(paper_spirals, paper_proof):
    # a seed right of the kink returns at its switch-down, so the share of such
    # returns in a free run equals the share of preceding returns right of the kink
    run = paper_spirals.free_run(returns=500)
    previous = np.concatenate([[np.nan], run.returns[:-1]])[1:]
    kinds = np.array([paper_spirals.trace(p).kind for p in previous])
    assert np.array_equal(kinds == "switch_down", previous > paper_proof.kink.p)


# the free run

def test_attractor_box_cut_to_the_plan_digits(paper_proof):
    # the plan's box reads as these figures cut (not rounded) to two decimals
    run = paper_proof.free_run
    cut = [math.trunc(value * 100) / 100 for value in (*run.x1_range, *run.x2_range)]
    assert cut == [-0.56, 0.30, -0.43, 0.81]


@pytest.mark.xfail(strict=True, reason="listed miss: x1 reaches -0.570, 1.7% past the plan's -0.56, "
                                       "which reads as the figure cut to two decimals")
def test_attractor_box_of_the_plan(paper_proof):
    run = paper_proof.free_run
    for value, figure in zip((*run.x1_range, *run.x2_range), ("-0.56", "0.30", "-0.43", "0.81")):
        assert near_plan(value, figure)


def test_switch_down_share_within_the_spread_of_3000_returns(paper_proof):
    # three binomial sigmas of 3000 returns about the plan's 13.8%
    share = paper_proof.free_run.switch_down_share
    assert abs(share - 0.138) < 3 * math.sqrt(0.138 * 0.862 / 3000)


@pytest.mark.xfail(strict=True, reason="listed miss: 13.0% of 3000 returns from p = 0.1, and 12.99% of "
                                       "100,000; the plan's 13.8% is not met within 1%")
def test_switch_down_share_of_the_plan(paper_proof):
    assert near_plan(paper_proof.free_run.switch_down_share, "0.138")


# the two ways of building the map

def test_spirals_agree_with_the_integration(paper_map, paper_spirals):
    seeds = np.linspace(0.005, 1.5, 150)
    assert np.max(np.abs(paper_map.sample(seeds) - paper_spirals.sample(seeds))) < 1e-9
    for p in (0.1, 0.3, 0.6, 1.0):
        one, other = paper_map.trace(p), paper_spirals.trace(p)
        assert one.kind == other.kind and one.switches == other.switches
        assert one.time == pytest.approx(other.time, abs=1e-9)
        assert one.x2_range == pytest.approx(other.x2_range, abs=1e-9)


def test_free_runs_agree_for_twenty_returns(paper_map, paper_spirals):
    # the orbits part after that, by the exponent
    one = paper_map.free_run(returns=20, settle=0)
    other = paper_spirals.free_run(returns=20, settle=0)
    assert np.max(np.abs(one.returns - other.returns)) < 1e-5


def test_bench_seed_layout(paper_map, paper_proof):
    found = paper_proof.found_break
    for count in (24, 40):
        seeds = paper_map.seeds(count, found)
        near = seeds[(seeds > found.p_sep) & (seeds <= found.p_sep + 0.01 + 1e-12)]
        assert len(seeds) == count and len(near) == count // 3
        assert seeds.max() == pytest.approx(found.left)


# bad seeds

@pytest.mark.parametrize("p", [0.0, -0.1])
def test_seed_off_the_upper_axis_fails(paper_map, p):
    with pytest.raises(MapError, match="upper x2 axis"):
        paper_map(p)
