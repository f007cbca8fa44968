"""Trim calibration as an on-chip routine would run it, and the trim file that holds its result."""

import re
from dataclasses import dataclass
from pathlib import Path

from skyspiral import spec, trim
from skyspiral.sizes import SizesError, number
from skyspiral.trim import TrimError

ROOT = Path(__file__).resolve().parents[1]
G4_KEY = "g4trim"
G4_FILE = "g4trim.txt"
# the locked row whose centre is the G4 target
WIDTH_ROW = "hyst_width"


@dataclass(frozen=True)
class Search:
    """The code found and every trial as (code, measured value), in the order run."""

    code: int
    trials: tuple


def successive_approximation(measure, target):
    """MSB first over the 4 bits: a trial sets the next bit, and the bit stays set while the measured
    value is still above target. For G4, more code means more gm4 and a narrower hysteresis."""
    code, trials = 0, []
    for bit in reversed(range(trim.BITS)):
        trial = code | (1 << bit)
        value = measure(trim.check(trial))
        trials.append((trial, value))
        if value > target:
            code = trial
    return Search(code=code, trials=tuple(trials))


def g4_target(config=ROOT / spec.CONFIG, root=ROOT):
    """Normalised width at the centre of the width row's bounds."""
    try:
        rows = [row for row in spec.read(config, root)["spec"] if row.get("name") == WIDTH_ROW]
        if len(rows) != 1:
            raise TrimError(f"{config}: {len(rows)} [[spec]] rows named {WIDTH_ROW}, expected 1")
        where = f"{config}: {WIDTH_ROW}: "
        low, high = number(rows[0], "min", where), number(rows[0], "max", where)
    except (spec.SpecError, SizesError) as error:
        raise TrimError(str(error)) from None
    if not low < high:
        raise TrimError(f"{config}: {WIDTH_ROW} has min {low:g} not below max {high:g}")
    return 0.5 * (low + high)


def write_trim(path, code, key=G4_KEY):
    """One line such as "g4trim = 1000", the register's bits MSB first."""
    levels = "".join(str(level) for level in trim.bits(code))
    Path(path).write_text(f"{key} = {levels}\n")


def read_trim(path, key=G4_KEY):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no trim file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise TrimError(f"{path}: not a text file") from None
    match = re.fullmatch(rf"{re.escape(key)} = ([01]{{{trim.BITS}}})\n?", text)
    if match is None:
        raise TrimError(f"{path}: {text[:40]!r} is not one line '{key} = ' with {trim.BITS} bits of 0 and 1")
    return trim.check(int(match.group(1), 2))
