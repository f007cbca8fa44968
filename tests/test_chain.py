import math
from pathlib import Path

import pytest

from skyspiral.chain import DOCUMENT, ChainError, DesignPoint, design_point, document_targets, targets
from skyspiral.system import System

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sizes"


def test_design_point_hand_calculation():
    # g = 2 pi 1.9 MHz 2 pF = 23.876 uS; g U = 3.820 uA at U = 0.16 V
    found = targets(System(), DesignPoint(f0=1.9e6, capacitance=2e-12, unit=0.16, shift=-0.2))
    g = 2 * math.pi * 1.9e6 * 2e-12
    assert g == pytest.approx(23.876e-6, rel=1e-4)
    assert found.gm1 == pytest.approx(g, rel=1e-12)
    assert found.gm2 == pytest.approx(-g, rel=1e-12)
    assert found.gm6 == pytest.approx(-0.4 * g, rel=1e-12)
    assert found.f2_step == pytest.approx(3.820e-6, rel=1e-3)
    assert found.f1_step == pytest.approx(1.35 * 3.820e-6, rel=1e-3)
    assert found.width == pytest.approx(0.048, rel=1e-12)
    assert found.x_l == 0.0
    assert found.shift_cx1 == pytest.approx(0.2 * 3.820e-6, rel=1e-3)
    assert found.shift_cx2 == pytest.approx(0.08 * 3.820e-6, rel=1e-3)
    assert found.v2_eq == pytest.approx(-0.032)


def test_design_point_against_the_plan():
    # the plan's table is written at 1.9 MHz, 2 pF and U = 0.16 V
    found = targets(System(), DesignPoint(f0=1.9e6, capacitance=2e-12, unit=0.16, shift=-0.2))
    for value, plan, digit in ((found.gm1, 23.9e-6, 0.1e-6), (-found.gm6, 9.6e-6, 0.1e-6),
                               (found.f2_step, 3.82e-6, 0.01e-6), (found.f1_step, 5.16e-6, 0.01e-6),
                               (found.width, 0.048, 0.001), (found.shift_cx1, 0.76e-6, 0.01e-6),
                               (found.shift_cx2, 0.31e-6, 0.01e-6)):
        assert abs(value - plan) <= digit / 2


def test_omega0_from_the_transconductances():
    # the hand calculation of the plan: omega0 = sqrt(gm1 gm2 / (Cx1 Cx2)) with gm2 by magnitude
    found = targets(System(), DesignPoint(f0=1.9e6, capacitance=2e-12, unit=0.16, shift=-0.2))
    assert math.sqrt(found.gm1 * -found.gm2 / found.capacitance ** 2) == pytest.approx(found.omega0, rel=1e-12)


def test_document_ratios_from_its_own_numbers():
    # Current Based VLSI Degree-Two Chaos Generator, (10.5.39) and (10.5.40): the chain at the
    # document's g, H+ and C gives back its gm6, steps and X_U within its own rounding, signs included
    found = document_targets()
    for name in ("gm6", "f2_step", "f1_step", "x_u"):
        assert getattr(found, name) / DOCUMENT[name] == pytest.approx(1, abs=0.02), name
    assert found.gm6 / found.gm1 == pytest.approx(DOCUMENT["gm6"] / DOCUMENT["gm1"], rel=0.02)
    assert found.f1_step / found.f2_step == pytest.approx(DOCUMENT["f1_step"] / DOCUMENT["f2_step"], rel=0.02)
    assert DOCUMENT["unit"] / DOCUMENT["x_u"] == pytest.approx(1 / System().xu, rel=1e-3)
    assert found.omega0 / (2 * math.pi) == pytest.approx(160.1, rel=1e-3)


def test_other_levels_give_the_same_currents():
    scaled = System(h_high=2.0, h_low=0.5, xl=-0.475, xu=-0.025)
    point = DesignPoint(f0=1.9e6, capacitance=2e-12, unit=0.16, shift=-0.2)
    assert vars(targets(scaled, point)) == pytest.approx(vars(targets(System(), point)))


@pytest.mark.parametrize("case, words", [
    ("no_shift.toml", "lacks shift"),
    ("negative_c.toml", "capacitance = -2e-12 must be positive"),
    ("zero_f0.toml", "f0 = 0.0 must be positive"),
    ("text_u.toml", "not a finite number"),
    ("no_table.toml", "no table \\[design_point\\]"),
    ("garbled.toml", "not a TOML file"),
    ("missing.toml", "no such file"),
])
def test_bad_design_points_fail(case, words):
    with pytest.raises(ChainError, match=words) as caught:
        design_point(CASES / case)
    assert case in str(caught.value)
