import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import edit_table
from skyspiral.kit import layer

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.toml"
NETLIST = ROOT / "cells" / "ota_g6.spice"

# pin purpose of each metal and its drawing layer
METALS = {layer(f"Metal{level}.pin"): layer(f"Metal{level}") for level in (1, 2, 3)}


def schematic_ports():
    line = next(line for line in NETLIST.read_text().splitlines() if line.startswith(".subckt"))
    return line.split()[2:]


def build(output, sizes=None, environment=None):
    command = [sys.executable, "-m", "layout.ota_g6", "-o", str(output)]
    if sizes is not None:
        command += ["--sizes", str(sizes)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=120, env=environment)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    output = tmp_path_factory.mktemp("gds") / "ota_g6.gds"
    result = build(output)
    assert result.returncode == 0, result.stderr
    assert output.is_file()
    loaded = db.Layout()
    loaded.read(str(output))
    return loaded


def test_one_flat_cell(layout):
    assert [cell.name for cell in layout.top_cells()] == ["ota_g6"]
    assert layout.cells() == 1


def test_ports_labelled_on_metal(layout):
    top = layout.top_cell()
    found = {}
    for pin, drawn in METALS.items():
        index = layout.find_layer(*pin)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(layout.layer(*drawn)))
        for text in db.Texts(top.shapes(index)).each():
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            found[text.string] = not (spot & metal).is_empty()
    assert sorted(found) == sorted(schematic_ports())
    assert all(found.values()), f"labels off metal: {[name for name, on in found.items() if not on]}"


def test_schematic_ports():
    assert schematic_ports() == ["INP", "INN", "OUT", "VBN", "G6TRIM3", "G6TRIM2", "G6TRIM1", "G6TRIM0",
                                 "VDD", "VSS"]


def sizes_with(tmp_path, edit):
    path = tmp_path / "sizes.toml"
    path.write_text(edit(SIZES.read_text()))
    return path


def renamed_table(text):
    return text.replace("[ota_g6]", "[ota_g6_old]")


def dropped_key(text):
    return edit_table(text, "ota_g6", r"^deg_l\s*=.*$", "")[0]


def garbled_value(text):
    return edit_table(text, "ota_g6", r"^tail_w\s*=.*$", 'tail_w = "wide"')[0]


def broken_toml(text):
    return text.replace("[ota_g6]", "[ota_g6")


def odd_half(text):
    return edit_table(text, "ota_g6", r"^half_segments\s*=.*$", "half_segments = 3")[0]


@pytest.mark.parametrize("edit, message", [
    (renamed_table, "no table [ota_g6]"),
    (dropped_key, "[ota_g6] no key deg_l"),
    (garbled_value, "[ota_g6] tail_w is not a number: 'wide'"),
    (broken_toml, "not a TOML file"),
    (odd_half, "half_segments = 3 must be even"),
])
def test_bad_sizes_fail(tmp_path, edit, message):
    output = tmp_path / "ota_g6.gds"
    result = build(output, sizes_with(tmp_path, edit))
    assert result.returncode != 0
    assert "Traceback" not in result.stderr, result.stderr
    assert result.stderr.startswith("ota_g6 layout: "), result.stderr
    assert message in result.stderr
    assert not output.exists()


def test_missing_sizes_fail(tmp_path):
    result = build(tmp_path / "ota_g6.gds", tmp_path / "absent.toml")
    assert result.returncode != 0
    assert "absent.toml: no such file" in result.stderr


def test_missing_kit_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    output = tmp_path / "ota_g6.gds"
    result = build(output, environment=environment)
    assert result.returncode != 0
    assert result.stderr.strip() == "layout: PDK_ROOT is not set"
    assert not output.exists()


def test_reports_area(tmp_path):
    result = build(tmp_path / "ota_g6.gds")
    assert result.returncode == 0, result.stderr
    assert re.fullmatch(r"\S+: ota_g6 [\d.]+ x [\d.]+ um, \d+ um2\n", result.stdout), result.stdout
