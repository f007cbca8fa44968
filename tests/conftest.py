import os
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


def sizes_file(tmp_path, cell, **values):
    """A copy of the committed sizes file with keys of one cell's table changed."""
    text = (ROOT / "design" / "sizes.toml").read_text()
    for key, value in values.items():
        text, found = edit_table(text, cell, rf"^{key}\s*=.*$", f"{key} = {value}")
        assert found == 1, key
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def draw_layout(script, cell, tmp_path, **values):
    """Exit message of a layout script on a sizes file with values changed, or None for a drawn GDS."""
    import klayout.db as db

    output = tmp_path / f"{cell}.gds"
    try:
        script.main(["-o", str(output), "--sizes", str(sizes_file(tmp_path, cell, **values))])
    except SystemExit as error:
        assert not output.exists()
        return str(error)
    layout = db.Layout()
    layout.read(str(output))
    assert [top.name for top in layout.top_cells()] == [cell]
    return None


def plant(patch, tree):
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tree, check=True)


def run_at_tt(folder, title, cell, body, control):
    """One ngspice run of body and control on a cell's schematic netlist at tt, 1.2 V and 27 C, in
    folder. Returns what ngspice printed."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert models.is_dir(), f"no ngspice models at {models}"
    shutil.copy(models.parent / ".spiceinit", folder / ".spiceinit")
    deck = [
        f"* {title}",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".include {cell}",
        ".temp 27",
        ".param vdd=1.2",
        *body,
        ".control", *control, ".endc",
        ".end",
    ]
    (folder / "op.sp").write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log
    return result.stdout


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
