from pathlib import Path

import pytest

from conftest import draw_layout, edit_table
from layout import ota_g6
from skyspiral.sizes import read_table

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.toml"
WIDTHS = ("pair_w", "tail_w", "switch_w", "mirror_w", "deg_w")

# each switch sits on its tail unit's Activ, so their widths change together
PARTNER = {"tail_w": "switch_w", "switch_w": "tail_w"}


def draw(tmp_path, **values):
    return draw_layout(ota_g6, "ota_g6", tmp_path, **values)


# key, a value just past the bound, one just inside, and the bound as the message gives it
BOUNDS = [
    ("pair_w", 0.295, 0.3, "0.3 um, the narrowest contacted Activ"),
    ("pair_w", 10.01, 10.0, "10 um, the kit's largest W of sg13_lv_nmos"),
    ("tail_w", 0.295, 0.3, "0.3 um, the narrowest contacted Activ"),
    ("tail_w", 10.01, 10.0, "10 um, the kit's largest W of sg13_lv_nmos"),
    ("switch_w", 0.295, 0.3, "0.3 um, the narrowest contacted Activ"),
    ("switch_w", 10.01, 10.0, "10 um, the kit's largest W of sg13_lv_nmos"),
    ("mirror_w", 0.335, 0.34, "0.34 um, the shortest NWell tap post beside the mirror that meets Act.d"),
    ("mirror_w", 10.01, 10.0, "10 um, the kit's largest W of sg13_lv_pmos"),
    ("deg_w", 0.495, 0.5, "0.5 um, the kit's smallest W of rppd"),
    ("deg_w", 1000.01, 1000.0, "1000 um, the kit's largest W of rppd"),
    ("pair_l", 0.165, 0.17, "0.17 um, the shortest pair gate between the via stacks on its source and drain"),
    ("pair_l", 10.01, 10.0, "10 um, the kit's largest L of sg13_lv_nmos"),
    ("tail_l", 5.695, 5.7, "5.7 um, the shortest tail gate under the tail array's 9 Metal2 tracks"),
    ("tail_l", 10.01, 10.0, "10 um, the kit's largest L of sg13_lv_nmos"),
    ("switch_l", 0.125, 0.13, "0.13 um, the kit's smallest L of sg13_lv_nmos"),
    ("switch_l", 10.01, 10.0, "10 um, the kit's largest L of sg13_lv_nmos"),
    ("mirror_l", 0.125, 0.13, "0.13 um, the kit's smallest L of sg13_lv_pmos"),
    ("mirror_l", 10.01, 10.0, "10 um, the kit's largest L of sg13_lv_pmos"),
    ("deg_l", 0.495, 0.5, "0.5 um, the kit's smallest L of rppd"),
    ("deg_l", 1000.01, 1000.0, "1000 um, the kit's largest L of rppd"),
]


@pytest.mark.parametrize("key, past, inside, bound", BOUNDS)
def test_size_just_past_bound_fails(tmp_path, key, past, inside, bound):
    message = draw(tmp_path, **{key: past})
    assert message is not None, f"{key} = {past} was drawn"
    direction = "above" if past > inside else "below"
    assert message == f"ota_g6 layout: {key} = {past:g} um is {direction} {bound}"


@pytest.mark.parametrize("key, past, inside, bound", BOUNDS)
def test_size_just_inside_bound_draws(tmp_path, key, past, inside, bound):
    values = {key: inside}
    if key in PARTNER:
        values[PARTNER[key]] = inside
    assert draw(tmp_path, **values) is None


# a group of one unit has no node to strap, and with two units a track more goes over the tail gates
def test_tail_gate_minimum_follows_the_groups(tmp_path):
    message = draw(tmp_path, tail_l=6.0, trim0_units=2)
    assert message == ("ota_g6 layout: tail_l = 6 um is below 6.3 um, "
                       "the shortest tail gate under the tail array's 10 Metal2 tracks")


@pytest.mark.parametrize("values, message", [
    ({"pair_w": '"wide"'}, "pair_w is not a number: 'wide'"),
    ({"deg_l": "true"}, "deg_l is not a number: True"),
    ({"tail_l": "0"}, "tail_l is not positive: 0"),
    ({"switch_w": "-1.09"}, "switch_w is not positive: -1.09"),
    ({"trim3_units": "8.0"}, "trim3_units must be a positive integer, not 8.0"),
    ({"base_units": "0"}, "base_units must be a positive integer, not 0"),
    ({"pair_units": "3"}, "pair_units = 3 must be even"),
    ({"mirror_units": "1"}, "mirror_units = 1 must be even"),
    ({"half_segments": "5"}, "half_segments = 5 must be even"),
    ({"trim1_units": "3"}, "trim0_units and trim1_units are odd"),
    ({"base_units": "7"}, "base_units and trim0_units are odd"),
])
def test_bad_value_fails(tmp_path, values, message):
    result = draw(tmp_path, **values)
    assert result is not None and message in result, result


def test_switch_off_its_tail_activ_fails(tmp_path):
    tail_w = read_table(SIZES, "ota_g6")["tail_w"]
    assert draw(tmp_path, switch_w=tail_w + 0.01) == (
        f"ota_g6 layout: switch_w = {tail_w + 0.01:g} um must equal tail_w = {tail_w:g} um, "
        f"because each switch sits on its tail unit's Activ")


def test_missing_key_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(edit_table(SIZES.read_text(), "ota_g6", r"^switch_l\s*=.*$", "")[0])
    with pytest.raises(SystemExit, match=r"\[ota_g6\] no key switch_l"):
        ota_g6.main(["-o", str(tmp_path / "ota_g6.gds"), "--sizes", str(path)])


def doubled(*keys):
    table = read_table(SIZES, "ota_g6")
    return {key: round(2 * table[key], 6) for key in keys}


# the planted fault doubles every width of the cell but the mirror's, which the kit caps at 10 um
def test_doubled_widths_draw(tmp_path):
    assert draw(tmp_path, **doubled("pair_w", "tail_w", "switch_w", "deg_w")) is None


def test_doubled_mirror_is_past_the_kit(tmp_path):
    widths = doubled(*WIDTHS)
    assert draw(tmp_path, **widths) == \
        f"ota_g6 layout: mirror_w = {widths['mirror_w']:g} um is above 10 um, the kit's largest W of sg13_lv_pmos"


@pytest.mark.parametrize("values", [
    {"pair_units": 4, "mirror_units": 4},
    {"half_segments": 2},
    {"half_segments": 10},
    {"base_units": 4, "trim3_units": 6},
    {"trim0_units": 2, "trim1_units": 3},
    {"base_units": 5, "trim0_units": 2},
])
def test_other_counts_draw(tmp_path, values):
    assert draw(tmp_path, **values) is None


@pytest.mark.parametrize("counts", [
    {"base_units": 6, "trim0_units": 1, "trim1_units": 2, "trim2_units": 4, "trim3_units": 8},
    {"base_units": 5, "trim0_units": 2, "trim1_units": 2, "trim2_units": 4, "trim3_units": 8},
    {"base_units": 2, "trim0_units": 2, "trim1_units": 4, "trim2_units": 8, "trim3_units": 16},
])
def test_sequence_is_symmetric(counts):
    order = ota_g6.sequence(counts)
    assert order == order[::-1]
    for group in ota_g6.GROUPS:
        assert order.count(group) == counts[group.key]
