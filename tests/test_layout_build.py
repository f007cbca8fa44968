import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from skyspiral.kit import layer

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.toml"
PORTS = ["INP", "INN", "OUT", "VBN", "VDD", "VSS"]

# pin purpose of each metal and its drawing layer
METALS = {layer(f"Metal{level}.pin"): layer(f"Metal{level}") for level in (1, 2, 3)}


def build(output, sizes=None, environment=None):
    command = [sys.executable, "-m", "layout.ota_lin", "-o", str(output)]
    if sizes is not None:
        command += ["--sizes", str(sizes)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=120, env=environment)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    output = tmp_path_factory.mktemp("gds") / "ota_lin.gds"
    result = build(output)
    assert result.returncode == 0, result.stderr
    assert output.is_file()
    loaded = db.Layout()
    loaded.read(str(output))
    return loaded


def test_top_cell(layout):
    assert [cell.name for cell in layout.top_cells()] == ["ota_lin"]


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
    assert sorted(found) == sorted(PORTS)
    assert all(found.values()), f"labels off metal: {[name for name, on in found.items() if not on]}"


def sizes_with(tmp_path, edit):
    path = tmp_path / "sizes.toml"
    path.write_text(edit(SIZES.read_text()))
    return path


def renamed_table(text):
    return text.replace("[ota_lin]", "[ota_lin_old]")


def dropped_key(text):
    return re.sub(r"(?m)^deg_l\s*=.*$", "", text)


def garbled_value(text):
    return re.sub(r"(?m)^pair_w\s*=.*$", 'pair_w = "wide"', text)


def broken_toml(text):
    return text.replace("[ota_lin]", "[ota_lin")


def narrow_pair(text):
    return re.sub(r"(?m)^pair_w\s*=.*$", "pair_w = 0.1", text)


@pytest.mark.parametrize("edit, message", [
    (renamed_table, "no table [ota_lin]"),
    (dropped_key, "[ota_lin] no key deg_l"),
    (garbled_value, "[ota_lin] pair_w is not a number: 'wide'"),
    (broken_toml, "not a TOML file"),
    (narrow_pair, "pair_w = 0.1 um is below 2.7 um"),
])
def test_bad_sizes_fail(tmp_path, edit, message):
    output = tmp_path / "ota_lin.gds"
    result = build(output, sizes_with(tmp_path, edit))
    assert result.returncode != 0
    assert "Traceback" not in result.stderr, result.stderr
    assert result.stderr.startswith("ota_lin layout: "), result.stderr
    assert message in result.stderr
    assert not output.exists()


def test_missing_sizes_fail(tmp_path):
    result = build(tmp_path / "ota_lin.gds", tmp_path / "absent.toml")
    assert result.returncode != 0
    assert "absent.toml: no such file" in result.stderr


def test_missing_kit_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    output = tmp_path / "ota_lin.gds"
    result = build(output, environment=environment)
    assert result.returncode != 0
    assert result.stderr.strip() == "layout: PDK_ROOT is not set"
    assert not output.exists()
