import pytest

from skyspiral import headroom_g6
from skyspiral.headroom import HeadroomError


def printed(codes, count, skip=None, extra=()):
    lines = []
    for code in codes:
        for index in range(count):
            lines.append(f"at {code} {index} current {1e-6 * (index - 1)}")
            lines += [f"at {code} {index} node {node} 0.3" for node in headroom_g6.NODES]
            lines += [f"at {code} {index} dev {name} 0.25 0.15" for name, _, _, _ in headroom_g6.DEVICES
                      if (code, index, name) != skip]
    return "\n".join([*lines, *extra])


def test_points_are_read_per_code_and_level():
    found = headroom_g6.read_points(printed((0, 8), 3), (0, 8), 3)
    assert found[(8, 2)].current == pytest.approx(1e-6)
    assert found[(0, 1)].devices["XT3A"] == (0.25, 0.15)


@pytest.mark.parametrize("skip, extra, message", [
    ((8, 1, "XM2A"), (), "no XM2A at code 8, point 1"),
    (None, ("at 8 1 dev XM2A 0.25",), "not a point line"),
    (None, ("at 8 1 dev XM9A 0.25 0.15",), "not a point line"),
    (None, ("at 9 0 current 1e-6",), "not a point line"),
    (None, ("at 8 1 node s1 nan",), "not finite"),
    (None, ("at 8 x node s1 0.3",), "not a point line"),
])
def test_missing_or_garbled_points_fail(skip, extra, message):
    with pytest.raises(HeadroomError, match=message):
        headroom_g6.read_points(printed((0, 8), 3, skip, extra), (0, 8), 3)


def test_an_off_trim_group_has_no_margin():
    assert "XT3A" not in headroom_g6.conducting(7)
    assert "XT3A" in headroom_g6.conducting(8)
    assert headroom_g6.conducting(8, switches=True) == ["XSWBA", "XSW3A"]
    assert headroom_g6.conducting(0, switches=True) == ["XSWBA"]


def points(currents, margins):
    """Points of one code from currents into V2 and each level's XM2A margin."""
    made = {}
    for index, (current, margin) in enumerate(zip(currents, margins)):
        devices = {name: (0.3, 0.1) for name in headroom_g6.DEVICE_NAMES}
        devices["XM2A"] = (0.1 + margin, 0.1)
        made[(8, index)] = headroom_g6.Point(current, {node: 0.3 for node in headroom_g6.NODES}, devices)
    return made


def test_least_margin_and_flatness_in_both_orders(monkeypatch):
    monkeypatch.setattr(headroom_g6, "V2_STEPS", 2)
    swing = 0.1
    # slopes of 10 and 12 uS on the two halves, centre 11 uS
    currents = [0.0, 1e-6, 2.2e-6]
    for margins, worst in (((0.05, -0.02, 0.03), "VR"), ((-0.03, 0.02, 0.01), "VR - 100 mV")):
        row = headroom_g6.rows_of("case", points(currents, margins), (8,), swing)[0]
        assert row.margin.value == pytest.approx(min(margins))
        assert row.margin.where == worst
        assert row.gm == pytest.approx(11e-6)
        assert row.deviation == pytest.approx(1 / 11)
        assert row.marks() == ["VDS under VDSAT"]


def test_a_positive_conductance_fails(monkeypatch):
    monkeypatch.setattr(headroom_g6, "V2_STEPS", 2)
    with pytest.raises(HeadroomError, match="no negative conductance"):
        headroom_g6.rows_of("case", points([2e-6, 1e-6, 0.0], (0.1, 0.1, 0.1)), (8,), 0.1)


@pytest.mark.parametrize("text, message", [
    ("", r"no \[\[ota_g6_corner\]\]"),
    ('[[ota_g6_corner]]\nname = "tt"\nunit_current_ua = -1\n', "unit_current_ua is -1"),
    ('[[ota_g6_corner]]\nname = "tt"\nunit_current_ua = 0.17\n', r"no \[\[ota_lin_corner\]\]"),
])
def test_bad_law_currents_fail(tmp_path, text, message):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(HeadroomError, match=message):
        headroom_g6.law_currents(path)


def test_law_currents_of_the_committed_sizes():
    found = headroom_g6.law_currents()
    assert set(found["tt"]) == {"iunit", "itail"}
    # the constant-gm law runs hotter corners at more current
    assert found["ss_hot"]["iunit"] > found["tt"]["iunit"] > found["ff_cold"]["iunit"]
