import json
import re
import shutil
from pathlib import Path

import pytest

from layout import check, primitives
from skyspiral import kit, spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit"
DRC = Path("libs.tech") / "klayout" / "tech" / "drc"
LAYER_MAP = Path("libs.tech") / "klayout" / "tech" / "sg13g2.map"
RULE = r"[A-Za-z0-9]+\.[a-z0-9]+"
NUMBER = r"([0-9]+(?:\.[0-9]+)?)"

# the DRC deck writes the PCells' Vn and Mn rules once for each via and metal
LEVELS = {"V": (2, 3, 4), "M": (2, 3, 4, 5)}


def rules_read_by_layout():
    names = set()
    for path in (ROOT / "layout").glob("*.py"):
        names |= set(re.findall(r'\brule\("([^"]+)"\)', path.read_text()))
    return sorted(names)


@pytest.fixture(scope="module")
def deck_rules():
    """Rule values of the kit's KLayout DRC deck, each name to (where, value) pairs."""
    folder = kit.kit_root() / DRC / "rule_decks"
    found = {}

    # values the main deck reads, and the value quoted in each rule's comment
    values = json.loads((folder / "sg13g2_tech_default.json").read_text())["drc_rules"]
    for key, value in values.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            found.setdefault(key.replace("_", ".", 1), []).append(("sg13g2_tech_default.json", float(value)))
    for path in sorted(folder.glob("*/*.drc")):
        for name, value in re.findall(rf"# Rule ({RULE}): [^\n]*? is {NUMBER} ?(?:µm|um)", path.read_text()):
            found.setdefault(name, []).append((path.name, float(value)))

    # the full deck writes each value into the rule's description
    text = (folder / "sg13g2_maximal.drc").read_text()
    for name, value in re.findall(rf'output\("({RULE})", "[^"]*= {NUMBER}"\)', text):
        found.setdefault(name, []).append(("sg13g2_maximal.drc", float(value)))
    return found


def deck_values(deck_rules, name):
    values = list(deck_rules.get(name, []))
    match = re.fullmatch(r"([VM])n\.(.+)", name)
    if match:
        for level in LEVELS[match.group(1)]:
            values += deck_rules.get(f"{match.group(1)}{level}.{match.group(2)}", [])
    return values


def test_layout_reads_the_rules_it_draws_to():
    assert {"Cnt.a", "Cnt.b", "Gat.c", "V1.a", "M1.c1", "Rppd.a"} <= set(rules_read_by_layout())


@pytest.mark.parametrize("name", rules_read_by_layout())
def test_rule_matches_drc_deck(deck_rules, name):
    values = deck_values(deck_rules, name)
    assert values, f"{name} is in no rule of the kit's DRC deck"
    for where, value in values:
        assert kit.rule(name) == pytest.approx(value, abs=1e-9), f"{name} is {value} in {where}"


def deck_layer_name(name):
    """The DRC deck's name of a layer, "metal1_pin" for Metal1.pin and "activ_drw" for Activ."""
    base, _, purpose = name.partition(".")
    purpose = purpose or "drawing"
    return f"{base.lower()}_{'drw' if purpose == 'drawing' else purpose}"


@pytest.fixture(scope="module")
def deck_layers():
    text = (kit.kit_root() / DRC / "rule_decks" / "layers_def.drc").read_text()
    pattern = r"(?m)^\s*(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)"
    return {name: (int(number), int(datatype)) for name, number, datatype in re.findall(pattern, text)}


@pytest.fixture(scope="module")
def map_layers():
    """Layers of the kit's stream map: drawing, pin and the label purpose of each metal and via."""
    found = {}
    for line in (kit.kit_root() / LAYER_MAP).read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or line.startswith("#") or not (fields[2] + fields[3]).isdigit():
            continue
        name, purposes, number, datatype = fields
        spec = (int(number), int(datatype))
        if name == "NAME" and purposes.endswith("/PIN"):
            found[f"{purposes[:-4]}.text"] = spec
        elif purposes.split(",")[0] in ("NET", "VIA"):
            found[name] = spec
        elif purposes == "PIN,LEFPIN":
            found[f"{name}.pin"] = spec
    return found


def layers_used():
    names = set(primitives.LAYERS) | set(check.FRONT_END) | set(check.VIA_NAMES)
    names |= {f"{metal}{purpose}" for metal in check.METAL_NAMES for purpose in ("", ".pin", ".text")}
    return sorted(names)


@pytest.mark.parametrize("name", layers_used())
def test_layer_matches_drc_deck(deck_layers, name):
    key = deck_layer_name(name)
    assert key in deck_layers, f"{name} ({key}) is not in the deck's layers_def.drc"
    assert kit.layer(name) == deck_layers[key]


def test_every_deck_layer_matches(deck_layers):
    table = {deck_layer_name(name): spec for name, spec in kit.layers().items()}
    common = set(table) & set(deck_layers)
    assert len(common) > 100
    assert {key: table[key] for key in common} == {key: deck_layers[key] for key in common}


def test_layers_match_stream_map(map_layers):
    assert {"Metal1", "Metal1.pin", "Metal1.text", "Via1", "TopMetal2"} <= set(map_layers)
    assert {name: kit.layer(name) for name in map_layers} == map_layers


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.rule("Cnt.a")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.layer("Activ")


def test_kit_not_installed_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no such folder"):
        kit.layer("Activ")


def test_missing_rule_fails():
    with pytest.raises(kit.KitError, match="the kit has no rule Cnt.z"):
        kit.rule("Cnt.z")


def test_missing_layer_fails():
    with pytest.raises(kit.KitError, match="the kit has no layer Metal9"):
        kit.layer("Metal9")
    with pytest.raises(kit.KitError, match="the kit has no layer Activ.shade"):
        kit.layer("Activ.shade")


@pytest.mark.parametrize("case, message", [
    ("garbled.lyp", "cannot read the kit's layer table"),
    ("no_layers.lyp", "no layers"),
    ("two_sources.lyp", r"layer Activ.drawing is both \(1, 0\) and \(0, 1\)"),
])
def test_bad_layer_table_fails(monkeypatch, tmp_path, case, message):
    table = tmp_path / kit.KIT / kit.LAYER_FILE
    table.parent.mkdir(parents=True)
    shutil.copy(CASES / case, table)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=message):
        kit.layer("Activ")


# device ranges: the tech parameters against the model file's own statement of its valid range

def model_file_range():
    text = (kit.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").read_text(errors="replace")
    found = {}
    for size in ("L", "W"):
        match = re.search(rf"^\*.*?\b{size} = \(\s*([\d.]+)\s*-\s*([\d.]+)\s*\)\s*um", text, re.MULTILINE)
        assert match, f"cornerMOSlv.lib states no range of {size}"
        found[size.lower()] = (float(match.group(1)), float(match.group(2)))
    return found


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_mos_range_matches_model_file(model):
    found, stated = kit.device_range(model), model_file_range()
    assert found.keys() == stated.keys()
    for size in stated:
        assert found[size] == pytest.approx(stated[size]), size


def test_rppd_range():
    found = kit.device_range("rppd")
    assert found["w"] == pytest.approx((0.5, 1000.0))
    assert found["l"] == pytest.approx((0.5, 1000.0))


def test_unknown_device_fails():
    with pytest.raises(kit.KitError, match="no size range known for nokit_nmos"):
        kit.device_range("nokit_nmos")


@pytest.mark.parametrize("text, value", [("0.15u", 0.15e-6), ("1m", 1e-3), ("250.0", 250.0), (0.18, 0.18),
                                         ("35e-6", 35e-6), ("-950e-6", -950e-6)])
def test_quantity(text, value):
    assert kit.quantity(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["0.15 u", "u", "0.15meg", "", True, "1e"])
def test_garbled_quantity_fails(text):
    with pytest.raises(kit.KitError, match="not a quantity"):
        kit.quantity(text)


def test_kit_is_the_specifications_and_the_makefiles():
    assert kit.KIT == spec.kit()
    assert f"KIT := {kit.KIT}\n" in (ROOT / "Makefile").read_text()
