import math
from pathlib import Path

import pytest

from skyspiral.system import PAPER, ParameterError, System, load

CASES = Path(__file__).parent / "cases" / "systems"


def test_default_is_the_paper_system():
    assert System().as_dict() == PAPER
    assert load(CASES / "paper.toml") == System()


def test_equilibria_of_the_two_planes():
    # (10.2.9) and (10.2.10): the lower one at the origin, the upper one at (2 sigma a1 + a2, -a1)
    system = System()
    assert system.equilibrium(0.0) == (0.0, 0.0)
    upper = system.equilibrium(1.0)
    assert upper == pytest.approx((2 * -0.2 * -1 - 1.35, 1.0))
    assert upper[0] == pytest.approx(-0.95)


def test_spiral_frequency_and_growth():
    # (10.2.13) and one turn of (10.2.12)
    system = System()
    assert system.omega == pytest.approx(math.sqrt(0.96))
    assert system.growth_per_turn == pytest.approx(math.exp(0.4 * math.pi / math.sqrt(0.96)))


def test_file_with_other_levels_normalises_onto_the_paper_system():
    # (10.2.6): h+ = 2 and h- = 0.5 with thresholds moved and scaled to match
    scaled = load(CASES / "scaled.toml").normalised()
    for name, value in PAPER.items():
        assert getattr(scaled, name) == pytest.approx(value, abs=1e-12)


def test_file_may_give_one_key():
    assert load(CASES / "a2_130.toml") == System(a2=-1.30)


@pytest.mark.parametrize("sigma", [-1.0, 0.0, 0.2, -1.2])
def test_sigma_outside_minus_one_to_zero_fails(sigma):
    with pytest.raises(ParameterError, match="sigma"):
        System(sigma=sigma)


@pytest.mark.parametrize("sigma", [-0.999999, -1e-6])
def test_sigma_just_inside_passes(sigma):
    assert System(sigma=sigma).sigma == sigma


def test_width_must_be_positive():
    with pytest.raises(ParameterError, match="xu"):
        System(xl=0.3, xu=0.3)
    with pytest.raises(ParameterError, match="xu"):
        System(xl=0.3, xu=0.2)
    assert System(xl=0.3, xu=0.3 + 1e-9).xu > 0.3


def test_height_must_be_positive():
    with pytest.raises(ParameterError, match="h\\+"):
        System(h_high=0.0, h_low=0.0)
    with pytest.raises(ParameterError, match="h\\+"):
        System(h_high=0.0, h_low=1.0)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.2", True, None])
def test_non_numbers_fail(value):
    with pytest.raises(ParameterError, match="a2"):
        System(a2=value)


@pytest.mark.parametrize("case, words", [
    ("sigma_flipped.toml", "sigma"),
    ("width_zero.toml", "xu"),
    ("height_zero.toml", "h\\+"),
    ("unknown_key.toml", "unknown key beta"),
    ("sigma_text.toml", "not a number"),
    ("garbled.toml", "not a TOML file"),
    ("binary.toml", "not a TOML file"),
    ("wrong_table.toml", "one table"),
    ("missing.toml", "no such file"),
])
def test_bad_files_fail_naming_the_file(case, words):
    with pytest.raises(ParameterError, match=words) as caught:
        load(CASES / case)
    assert case in str(caught.value)
