"""Decoding of the 4-bit tail trims: a code to its pin levels and to the tail units it turns on.

The pins are named as the register drives them, MSB first: g6trim[3:0] of ota_g6 is the port
list G6TRIM3 G6TRIM2 G6TRIM1 G6TRIM0, and bit i switches 2**i tail units.
"""

BITS = 4
CODES = range(2 ** BITS)


class TrimError(ValueError):
    """A code that no 4-bit register holds."""


def check(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise TrimError(f"trim code {code!r} is not a whole number")
    if code not in CODES:
        raise TrimError(f"trim code {code} lies outside {CODES.start} to {CODES.stop - 1}")
    return code


def bits(code):
    """The levels of the trim pins, MSB first, as 0 or 1."""
    check(code)
    return tuple((code >> bit) & 1 for bit in reversed(range(BITS)))


def units_of_bit(bit):
    """Tail units that bit switches."""
    if bit not in range(BITS):
        raise TrimError(f"bit {bit!r} lies outside 0 to {BITS - 1}")
    return 2 ** bit


def units_on(code, base):
    """Tail units conducting at code, with base units always on."""
    levels = bits(code)
    return base + sum(units_of_bit(BITS - 1 - index) for index, level in enumerate(levels) if level)


def pins(prefix, code):
    """Pin names and levels MSB first, such as (("G6TRIM3", 1), ..., ("G6TRIM0", 0)) at code 8."""
    return tuple((f"{prefix}{BITS - 1 - index}", level) for index, level in enumerate(bits(code)))
