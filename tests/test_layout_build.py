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
CELLS = ("ota_lin", "ota_g6", "hyst")

# pin purpose of each metal and its drawing layer
METALS = {layer(f"Metal{level}.pin"): layer(f"Metal{level}") for level in (1, 2, 3)}


def schematic_ports(cell):
    netlist = ROOT / "cells" / f"{cell}.spice"
    line = next(line for line in netlist.read_text().splitlines() if line.startswith(".subckt"))
    return line.split()[2:]


def build(cell, output, sizes=None, environment=None):
    command = [sys.executable, "-m", f"layout.{cell}", "-o", str(output)]
    if sizes is not None:
        command += ["--sizes", str(sizes)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=120, env=environment)


@pytest.fixture(scope="module", params=CELLS)
def drawn(request, tmp_path_factory):
    cell = request.param
    output = tmp_path_factory.mktemp("gds") / f"{cell}.gds"
    result = build(cell, output)
    assert result.returncode == 0, result.stderr
    assert re.fullmatch(rf"\S+: {cell} [\d.]+ x [\d.]+ um, \d+ um2\n", result.stdout), result.stdout
    loaded = db.Layout()
    loaded.read(str(output))
    return cell, loaded


def test_one_flat_cell(drawn):
    cell, layout = drawn
    assert [top.name for top in layout.top_cells()] == [cell]
    assert layout.cells() == 1


def test_ports_labelled_on_metal(drawn):
    cell, layout = drawn
    top = layout.top_cell()
    found = {}
    for pin, metal_layer in METALS.items():
        index = layout.find_layer(*pin)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(layout.layer(*metal_layer)))
        for text in db.Texts(top.shapes(index)).each():
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            found[text.string] = not (spot & metal).is_empty()
    assert sorted(found) == sorted(schematic_ports(cell))
    assert all(found.values()), f"labels off metal: {[name for name, on in found.items() if not on]}"


def test_schematic_ports():
    assert schematic_ports("ota_lin") == ["INP", "INN", "OUT", "VBN", "VDD", "VSS"]
    assert schematic_ports("ota_g6") == ["INP", "INN", "OUT", "VBN", "G6TRIM3", "G6TRIM2", "G6TRIM1", "G6TRIM0",
                                         "VDD", "VSS"]
    assert schematic_ports("hyst") == ["IN", "F1", "F2", "VR", "VBN", "VBH", "VBS", "G4TRIM3", "G4TRIM2", "G4TRIM1",
                                       "G4TRIM0", "VDD", "VSS"]


def renamed_table(text, cell):
    return text.replace(f"[{cell}]", f"[{cell}_old]")


def dropped_key(text, cell):
    return edit_table(text, cell, r"^deg_l\s*=.*$", "")[0]


def garbled_value(text, cell):
    return edit_table(text, cell, r"^pair_w\s*=.*$", 'pair_w = "wide"')[0]


def broken_toml(text, cell):
    return text.replace(f"[{cell}]", f"[{cell}")


def narrow_pair(text, cell):
    return edit_table(text, cell, r"^pair_w\s*=.*$", "pair_w = 0.1")[0]


def odd_half(text, cell):
    return edit_table(text, cell, r"^half_segments\s*=.*$", "half_segments = 3")[0]


def odd_pair(text, cell):
    return edit_table(text, cell, r"^pair_units\s*=.*$", "pair_units = 3")[0]


@pytest.mark.parametrize("cell, edit, message", [
    *((cell, renamed_table, f"no table [{cell}]") for cell in CELLS),
    *((cell, dropped_key, f"[{cell}] no key deg_l") for cell in CELLS),
    *((cell, garbled_value, f"[{cell}] pair_w is not a number: 'wide'") for cell in CELLS),
    *((cell, broken_toml, "not a TOML file") for cell in CELLS),
    ("ota_lin", narrow_pair, "pair_w = 0.1 um is below 2.7 um"),
    ("ota_g6", odd_half, "half_segments = 3 must be even"),
    ("hyst", narrow_pair, "pair_w = 0.1 um is below 0.38 um, the narrowest pair unit whose via stacks clear the VTH "
                          "via on its gate bus"),
    ("hyst", odd_pair, "pair_units = 3 must be even"),
])
def test_bad_sizes_fail(tmp_path, cell, edit, message):
    output = tmp_path / f"{cell}.gds"
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(edit(SIZES.read_text(), cell))
    result = build(cell, output, sizes)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr, result.stderr
    assert result.stderr.startswith(f"{cell} layout: "), result.stderr
    assert message in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("cell", CELLS)
def test_missing_sizes_fail(tmp_path, cell):
    result = build(cell, tmp_path / f"{cell}.gds", tmp_path / "absent.toml")
    assert result.returncode != 0
    assert "absent.toml: no such file" in result.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_missing_kit_fails(tmp_path, cell):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    output = tmp_path / f"{cell}.gds"
    result = build(cell, output, environment=environment)
    assert result.returncode != 0
    assert result.stderr.strip() == "layout: PDK_ROOT is not set"
    assert not output.exists()
