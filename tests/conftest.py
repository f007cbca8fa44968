from decimal import Decimal

import pytest

from skyspiral.proof import prove
from skyspiral.returnmap import ReturnMap, SpiralMap
from skyspiral.system import System


def near_plan(value, figure):
    """value meets a figure of the plan's table within 1%, or within half a unit of the
    figure's last digit where the plan gives fewer digits than that."""
    plan = Decimal(figure)
    half_unit = Decimal(5) * Decimal(10) ** (plan.as_tuple().exponent - 1)
    return abs(value - float(plan)) <= max(0.01 * abs(float(plan)), float(half_unit))


@pytest.fixture(scope="session")
def paper_map():
    return ReturnMap(System())


@pytest.fixture(scope="session")
def paper_spirals():
    return SpiralMap(System())


@pytest.fixture(scope="session")
def paper_proof():
    return prove(System())
