import re
import shutil
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

from skyspiral.proof import prove
from skyspiral.returnmap import ReturnMap, SpiralMap
from skyspiral.system import System


ROOT = Path(__file__).resolve().parents[1]


def tree_copy(destination, folders, files=()):
    """A copy of parts of the project, for a deliberate bug to be planted in."""
    for folder in folders:
        shutil.copytree(ROOT / folder, destination / folder,
                        ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    for name in files:
        shutil.copy(ROOT / name, destination)
    return destination


def table_span(text, table):
    """Start and end of one table of a TOML text, such as [ota_lin] of the sizes file."""
    start = text.index(f"[{table}]\n")
    end = text.find("\n[", start + 1)
    return start, len(text) if end < 0 else end + 1


def edit_table(text, table, pattern, replacement):
    """text with pattern replaced inside one table only, and the number of replacements."""
    start, end = table_span(text, table)
    body, count = re.subn(pattern, replacement, text[start:end], flags=re.MULTILINE)
    return text[:start] + body + text[end:], count


def plant(patch, tree):
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tree, check=True)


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
