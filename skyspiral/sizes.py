"""The one loader of design/sizes.toml, for device sizes and the design point."""

from decimal import Decimal
from pathlib import Path

from skyspiral.files import read_toml

SIZES = Path("design") / "sizes.toml"


class SizesError(ValueError):
    """A sizes file, table or key that cannot be used."""


def read_table(path, name):
    """One table of a sizes file, such as [ota_lin] or [design_point]."""
    table = read_toml(path, SizesError).get(name)
    if not isinstance(table, dict):
        raise SizesError(f"{path}: no table [{name}]")
    return table


def load(root, name):
    return read_table(Path(root) / SIZES, name)


def number(table, key, where=""):
    """A positive number from a table, or an error that names the key."""
    value = table.get(key)
    if value is None:
        raise SizesError(f"{where}no key {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{where}{key} is not a number: {value!r}")
    if not value > 0:
        raise SizesError(f"{where}{key} is not positive: {value!r}")
    return float(value)


def count(table, key, where=""):
    """A positive whole count from a table, such as pair_units."""
    value = table.get(key)
    if value is None:
        raise SizesError(f"{where}no key {key}")
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizesError(f"{where}{key} must be a positive integer, not {value!r}")
    return value


def spice_number(value, suffix=""):
    """A size as a SPICE number without exponent or trailing zeros, such as 0.001 or 4u."""
    return format(Decimal(repr(float(value))).normalize(), "f") + suffix
