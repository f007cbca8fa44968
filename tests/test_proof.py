import dataclasses

import pytest

from skyspiral.proof import FORMULA_TOLERANCE, Proof
from skyspiral.returnmap import CONTINUITY_TOLERANCE, Break, LiYorke


def proof(**changes):
    found = Break(p_sep=0.2, left=0.75, right=0.75, right_fit=0.75, cusp=1.37)
    fields = dict(system=None, x_sep_formula=0.2, x_max_formula=0.75, found_break=found, gap=0.0,
                  li_yorke=LiYorke(a=0.04, b=0.14, c=0.52, d=0.039, period_three=0.0398), lyapunov=0.765)
    fields.update(changes)
    return Proof(**fields)


def test_good_figures_are_chaotic():
    assert proof().chaotic


@pytest.mark.parametrize("share, agrees", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_x_sep_and_x_max_just_inside_and_past(share, agrees):
    moved = 0.2 * (1 + share * FORMULA_TOLERANCE)
    found = proof(x_sep_formula=moved, x_max_formula=0.75 * (1 + share * FORMULA_TOLERANCE))
    assert found.x_sep_agrees == agrees and found.x_max_agrees == agrees
    assert found.chaotic == agrees


@pytest.mark.parametrize("share, holds", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_jump_just_inside_and_past(share, holds):
    found = proof()
    found.found_break = dataclasses.replace(found.found_break, right=0.75 * (1 + share * CONTINUITY_TOLERANCE))
    assert found.continuous == holds and found.chaotic == holds


@pytest.mark.parametrize("share, holds", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_gap_just_inside_and_past(share, holds):
    found = proof(gap=share * CONTINUITY_TOLERANCE * 0.75)
    assert found.continuous == holds


@pytest.mark.parametrize("value, chaotic", [(0.001, True), (0.0, False), (-0.001, False)])
def test_exponent_must_be_positive(value, chaotic):
    assert proof(lyapunov=value).chaotic == chaotic


def test_li_yorke_order_decides():
    assert not proof(li_yorke=LiYorke(a=0.04, b=0.14, c=0.52, d=0.041, period_three=None)).chaotic
    assert not proof(li_yorke=LiYorke(a=0.04, b=0.53, c=0.52, d=0.039, period_three=None)).chaotic
    assert proof(li_yorke=LiYorke(a=0.04, b=0.14, c=0.52, d=0.04, period_three=None)).chaotic


def test_a_failed_step_or_a_missing_figure_is_never_chaotic():
    assert not proof(failures=["kink: no break to start from"]).chaotic
    assert not proof(li_yorke=None).chaotic
    assert not proof(gap=None).continuous
