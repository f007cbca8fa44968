from pathlib import Path

import pytest

from conftest import draw_layout, edit_table
from layout import ota_lin

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.toml"


def draw(tmp_path, **values):
    return draw_layout(ota_lin, "ota_lin", tmp_path, **values)


# key, a value just past the bound, one just inside, and the bound as the message gives it
BOUNDS = [
    ("pair_w", 2.69, 2.7, "2.7 um, the narrowest Activ under the pair's four Metal2 tracks"),
    ("pair_w", 10.01, 10.0, "10 um, the kit's largest W of sg13_lv_nmos"),
    ("tail_w", 1.49, 1.5, "1.5 um, the narrowest Activ under the tail's two Metal2 tracks"),
    ("tail_w", 10.01, 10.0, "10 um, the kit's largest W of sg13_lv_nmos"),
    ("mirror_w", 0.335, 0.34, "0.34 um, the shortest NWell tap post beside the mirror that meets Act.d"),
    ("mirror_w", 10.01, 10.0, "10 um, the kit's largest W of sg13_lv_pmos"),
    ("pair_l", 0.125, 0.13, "0.13 um, the kit's smallest L of sg13_lv_nmos"),
    ("pair_l", 10.01, 10.0, "10 um, the kit's largest L of sg13_lv_nmos"),
    ("tail_l", 0.125, 0.13, "0.13 um, the kit's smallest L of sg13_lv_nmos"),
    ("tail_l", 10.01, 10.0, "10 um, the kit's largest L of sg13_lv_nmos"),
    ("mirror_l", 0.125, 0.13, "0.13 um, the kit's smallest L of sg13_lv_pmos"),
    ("mirror_l", 10.01, 10.0, "10 um, the kit's largest L of sg13_lv_pmos"),
    ("deg_w", 0.495, 0.5, "0.5 um, the kit's smallest W of rppd"),
    ("deg_w", 1000.01, 1000.0, "1000 um, the kit's largest W of rppd"),
    ("deg_l", 0.495, 0.5, "0.5 um, the kit's smallest L of rppd"),
    ("deg_l", 1000.01, 1000.0, "1000 um, the kit's largest L of rppd"),
]


@pytest.mark.parametrize("key, past, inside, bound", BOUNDS)
def test_size_just_past_bound_fails(tmp_path, key, past, inside, bound):
    message = draw(tmp_path, **{key: past})
    assert message is not None, f"{key} = {past} was drawn"
    direction = "above" if past > inside else "below"
    assert message == f"ota_lin layout: {key} = {past:g} um is {direction} {bound}"


@pytest.mark.parametrize("key, past, inside, bound", BOUNDS)
def test_size_just_inside_bound_draws(tmp_path, key, past, inside, bound):
    assert draw(tmp_path, **{key: inside}) is None


def test_narrow_pair_names_pair_w(tmp_path):
    message = draw(tmp_path, pair_w=0.1)
    assert message.startswith("ota_lin layout: pair_w = 0.1 um is below 2.7 um")


# the larger of the kit's minimum and the drawn minimum is named, whichever it is
@pytest.mark.parametrize("key, value, bound", [
    ("mirror_w", 0.145, "0.34 um, the shortest NWell tap post beside the mirror that meets Act.d"),
    ("deg_w", 0.29, "0.5 um, the kit's smallest W of rppd"),
])
def test_larger_lower_bound_named(tmp_path, key, value, bound):
    assert draw(tmp_path, **{key: value}) == f"ota_lin layout: {key} = {value:g} um is below {bound}"


@pytest.mark.parametrize("values, message", [
    ({"pair_w": '"wide"'}, "pair_w is not a number: 'wide'"),
    ({"deg_l": "true"}, "deg_l is not a number: True"),
    ({"tail_l": "0"}, "tail_l is not positive: 0"),
    ({"mirror_w": "-2.0"}, "mirror_w is not positive: -2.0"),
    ({"tail_units": "2.5"}, "tail_units must be a positive integer, not 2.5"),
    ({"pair_units": "1"}, "pair_units = 1 must be even"),
    ({"pair_units": "3"}, "pair_units = 3 must be even"),
    ({"tail_units": "3"}, "tail_units = 3 must be even"),
    ({"mirror_units": "1"}, "mirror_units = 1 must be even"),
    ({"deg_segments": "7"}, "deg_segments must be even"),
])
def test_bad_value_fails(tmp_path, values, message):
    result = draw(tmp_path, **values)
    assert result is not None and message in result, result


@pytest.mark.parametrize("key", ["pair_units", "tail_units", "mirror_units"])
def test_four_units_drawn(tmp_path, key):
    assert draw(tmp_path, **{key: "4"}) is None


def test_missing_key_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(edit_table(SIZES.read_text(), "ota_lin", r"^mirror_l\s*=.*$", "")[0])
    with pytest.raises(SystemExit, match=r"\[ota_lin\] no key mirror_l"):
        ota_lin.main(["-o", str(tmp_path / "ota_lin.gds"), "--sizes", str(path)])
