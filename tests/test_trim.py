import pytest

from skyspiral import trim
from skyspiral.trim import TrimError


@pytest.mark.parametrize("code, levels, units", [
    (0, (0, 0, 0, 0), 6),
    (8, (1, 0, 0, 0), 14),
    (15, (1, 1, 1, 1), 21),
    (1, (0, 0, 0, 1), 7),
    (6, (0, 1, 1, 0), 12),
])
def test_codes_to_pins_and_units(code, levels, units):
    assert trim.bits(code) == levels
    assert trim.units_on(code, 6) == units


def test_pins_are_named_msb_first():
    assert trim.pins("G6TRIM", 8) == (("G6TRIM3", 1), ("G6TRIM2", 0), ("G6TRIM1", 0), ("G6TRIM0", 0))
    # bit i switches 2**i units, so the MSB alone carries more than all the others
    assert trim.units_of_bit(3) == 8 > sum(trim.units_of_bit(bit) for bit in range(3))


@pytest.mark.parametrize("code", [-1, 16, 8.0, True, "8", None])
def test_code_outside_the_register_fails(code):
    with pytest.raises(TrimError):
        trim.bits(code)
    with pytest.raises(TrimError):
        trim.units_on(code, 6)


def test_bit_outside_the_register_fails():
    with pytest.raises(TrimError):
        trim.units_of_bit(4)
