from pathlib import Path

import klayout.db as db
import pytest

from conftest import draw_layout, edit_table, sizes_file
from layout import hyst
from skyspiral.kit import layer
from skyspiral.sizes import read_table

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.toml"


def draw(tmp_path, **values):
    return draw_layout(hyst, "hyst", tmp_path, **values)


def gates(tmp_path, **values):
    """Width and length of the gate under every device name that the layout writes, by name."""
    output = tmp_path / "hyst.gds"
    hyst.main(["-o", str(output), "--sizes", str(sizes_file(tmp_path, "hyst", **values))])
    layout = db.Layout()
    layout.read(str(output))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer(name))))

    channels = (region("GatPoly") & region("Activ")).merged()
    found = {}
    for text in db.Texts(top.begin_shapes_rec(layout.layer(*layer("TEXT")))).each():
        spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        for gate in channels.interacting(spot).each():
            box = gate.bbox()
            found.setdefault(text.string, []).append(sorted((round(box.width() * layout.dbu, 3),
                                                             round(box.height() * layout.dbu, 3))))
    return found


# key, a value just past the bound, one just inside, and the bound as the message gives it
BOUNDS = [
    ("unit_l", 2.695, 2.7, "2.7 um, the shortest tail gate under the G4 tail array's 4 Metal2 tracks"),
    ("unit_l", 10.01, 10.0, "10 um, the kit's largest L of sg13_lv_nmos"),
    ("unit_w", 0.295, 0.3, "0.3 um, the narrowest contacted Activ"),
    ("pair_w", 0.375, 0.38, "0.38 um, the narrowest pair unit whose via stacks clear the VTH via on its gate bus"),
    ("amp_load_w", 0.675, 0.68, "0.68 um, twice the shortest NWell tap post beside the mirror that meets Act.d, "
                                "because each unit is drawn as two halves"),
    ("replica_pair_w", 0.755, 0.76, "0.76 um, twice the narrowest pair unit whose via stacks clear the VTH via on its "
                                    "gate bus, because each unit is drawn as two halves"),
    ("replica_mirror_w", 0.335, 0.34, "0.34 um, the shortest NWell tap post beside the mirror that meets Act.d"),
    ("shift_mirror_w", 0.595, 0.6, "0.6 um, twice the narrowest contacted Activ, because each unit is drawn as two "
                                   "halves"),
    ("shift_l", 0.495, 0.5, "0.5 um, the kit's smallest L of rppd"),
    ("step_w", 0.295, 0.3, "0.3 um, the narrowest contacted Activ"),
    ("f1_steer_w", 0.295, 0.3, "0.3 um, the narrowest contacted Activ"),
    ("steer_l", 0.125, 0.13, "0.13 um, the kit's smallest L of sg13_lv_nmos"),
    ("switch_l", 10.01, 10.0, "10 um, the kit's largest L of sg13_lv_nmos"),
    ("replica_mirror_w", 10.01, 10.0, "10 um, the kit's largest W of sg13_lv_pmos"),
    ("load_l", 0.495, 0.5, "0.5 um, the kit's smallest L of rppd"),
    ("deg_w", 0.495, 0.5, "0.5 um, the kit's smallest W of rppd"),
]


@pytest.mark.parametrize("key, past, inside, bound", BOUNDS)
def test_size_just_past_bound_fails(tmp_path, key, past, inside, bound):
    message = draw(tmp_path, **{key: past})
    assert message is not None, f"{key} = {past} was drawn"
    direction = "above" if past > inside else "below"
    assert message == f"hyst layout: {key} = {past:g} um is {direction} {bound}"


@pytest.mark.parametrize("key, past, inside, bound", BOUNDS)
def test_size_just_inside_bound_draws(tmp_path, key, past, inside, bound):
    assert draw(tmp_path, **{key: inside}) is None


# the larger of the drawn minima is named
@pytest.mark.parametrize("key, value, bound", [
    ("amp_load_w", 0.5, "0.68 um, twice the shortest NWell tap post beside the mirror that meets Act.d, because each "
                        "unit is drawn as two halves"),
    ("replica_pair_w", 0.5, "0.76 um, twice the narrowest pair unit whose via stacks clear the VTH via on its gate "
                            "bus, because each unit is drawn as two halves"),
])
def test_larger_lower_bound_named(tmp_path, key, value, bound):
    assert draw(tmp_path, **{key: value}) == f"hyst layout: {key} = {value:g} um is below {bound}"


@pytest.mark.parametrize("values, message", [
    ({"switch_l": '"short"'}, "switch_l is not a number: 'short'"),
    ({"f1_steer_w": "-1.35"}, "f1_steer_w is not positive: -1.35"),
    ({"base_units": "0"}, "base_units must be a positive integer, not 0"),
    ({"load_segments": "5"}, "load_segments = 5 must be even"),
    ({"replica_tail_units": "3"}, "replica_tail_units = 3 must be even"),
    ({"replica_deg_segments": "15"}, "replica_deg_segments = 15 must be even"),
    ({"trim1_units": "3"}, "trim0_units and trim1_units are odd"),
    ({"f2_units": "21"}, "f2_units and f1_units are odd"),
    ({"amp_tail_units": "9"}, "amp_tail_units = 9 must be even, because the output sinks take the centre"),
    ({"amp_units": "1"}, "amp_units = 1 must be even, so that the row is placed ABBA"),
    ({"shift_mirror_w": "4.0"}, "RK, PK1, PK2 and TK do not fit between the load bank and the VBH riser"),
])
def test_bad_value_fails(tmp_path, values, message):
    result = draw(tmp_path, **values)
    assert result is not None and message in result, result


@pytest.mark.parametrize("key", ["steer_l", "f2_steer_w", "switch_l", "replica_deg_l"])
def test_missing_key_fails(tmp_path, key):
    path = tmp_path / "sizes.toml"
    path.write_text(edit_table(SIZES.read_text(), "hyst", rf"^{key}\s*=.*$", "")[0])
    with pytest.raises(SystemExit, match=rf"\[hyst\] no key {key}"):
        hyst.main(["-o", str(tmp_path / "hyst.gds"), "--sizes", str(path)])


# device, its width and length keys, and the share of the width in each drawn unit
DEVICES = [
    ("RM1A", "replica_pair", 0.5), ("RT1A", "replica_tail", 1), ("RM3A", "replica_mirror", 1),
    ("G4AA", "pair", 1), ("TBA", "unit", 1), ("T3H", "unit", 1), ("TOA", "unit", 1), ("TSB", "unit", 1),
    ("A1A", "amp", 1), ("A2B", "amp", 1), ("AL1", "amp_load", 0.5), ("AO", "amp_load", 0.5), ("G3B", "step_pair", 1),
    ("I2P", "inv", 1), ("F1AA", "step", 1), ("TK", "unit", 1), ("PK1", "shift_mirror", 0.5),
    ("PK2", "shift_mirror", 0.5),
]


def test_gates_follow_the_sizes_file(tmp_path):
    table = read_table(SIZES, "hyst")
    found = gates(tmp_path)
    for name, part, share in DEVICES:
        expected = sorted((round(share * table[f"{part}_w"], 3), table[f"{part}_l"]))
        assert found[name][0] == expected, name
    assert found["SO1"][0] == sorted((table["f1_steer_w"], table["steer_l"]))
    assert found["SO2"][0] == sorted((table["f2_steer_w"], table["steer_l"]))


def test_changed_sizes_are_drawn(tmp_path):
    found = gates(tmp_path, step_w=1.2, f1_units=25, unit_l=5.0)
    assert found["F1A"][0] == [1.2, 4.0]
    assert sum(name.startswith("F1") for name in found) == 25
    assert found["TBA"][0] == [0.99, 5.0]


def test_split_units_are_drawn_in_halves(tmp_path):
    found = gates(tmp_path)
    assert len(found["RM1A"]) == len(found["RM2A"]) == 2
    assert len(found["AL1"]) == len(found["AL2"]) == len(found["AO"]) == 2
    assert len(found["PK1"]) == len(found["PK2"]) == 2


def test_amplifier_pair_units_are_drawn(tmp_path):
    found = gates(tmp_path, amp_units=4)
    for side in ("A1", "A2"):
        assert sorted(name for name in found if name.startswith(side)) == [f"{side}{unit}" for unit in "ABCD"]


@pytest.mark.parametrize("values", [
    {"pair_units": 4},
    {"amp_units": 4},
    {"load_segments": 4},
    {"half_segments": 4},
    {"replica_pair_units": 2, "replica_mirror_units": 4},
    {"f1_units": 25},
    {"out_tail_units": 4},
    {"trim3_units": 6, "base_units": 6},
])
def test_other_counts_draw(tmp_path, values):
    assert draw(tmp_path, **values) is None


@pytest.mark.parametrize("counts", [
    {"amp_tail_units": 10, "out_tail_units": 5, "step_tail_units": 2},
    {"amp_tail_units": 8, "out_tail_units": 4, "step_tail_units": 4},
])
def test_output_sinks_sit_together_at_the_centre(counts):
    order = hyst.amp_order(counts)
    assert order == order[::-1]
    count = counts["out_tail_units"]
    start = (len(order) - count) // 2
    assert order[start:start + count] == [hyst.OUT_TAIL] * count
    for sink in hyst.AMP_TAILS:
        assert order.count(sink) == counts[sink.key]
