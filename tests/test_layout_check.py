import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from cases import layout_cases
from cases.layout_cases import ota_lin_case
from conftest import edit_table
from skyspiral.kit import layer
from skyspiral.sizes import read_table

ROOT = Path(__file__).resolve().parents[1]


def run_check(*paths, config=None):
    command = [sys.executable, "-m", "layout.check", *map(str, paths)]
    if config is not None:
        command += ["--config", str(config)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=600)
    lines = result.stdout.splitlines()
    assert lines, result.stderr
    for line in lines[:-1]:
        assert line.startswith(("PASS ", "FAIL ")), line
    return result.returncode, lines


def failures(lines):
    return [line for line in lines if line.startswith("FAIL ")]


def assert_fails_only(code, lines, *patterns):
    assert code == 1, "\n".join(lines)
    assert lines[-1] == "LAYOUT CHECK FAIL"
    failed = failures(lines)
    assert failed, "\n".join(lines)
    for line in failed:
        assert any(pattern in line for pattern in patterns), line


def build(tmp_path, name="case.gds", **options):
    return layout_cases.write(ota_lin_case(**options), tmp_path / name)


def figure(lines, label, pattern):
    line = next(line for line in lines if label in line)
    return float(re.search(pattern, line).group(1))


# synthetic layouts

def test_abba_with_dummies_and_ring_passes(tmp_path):
    code, lines = run_check(build(tmp_path))
    assert code == 0, "\n".join(lines)
    assert lines[-1] == "LAYOUT CHECK PASS"
    assert not failures(lines)
    for group in ("input pair", "pmos mirror", "tail sinks"):
        for check in ("area", "centroid", "dummies"):
            assert any(line.startswith(f"PASS ota_lin {group} {check}:") for line in lines), (group, check)
    for check in ("guard ring", "ring contacts", "ring encloses"):
        assert any(line.startswith(f"PASS ota_lin {check}:") for line in lines), check


def placed(case, path):
    # the drawn cell goes in turned by a quarter as a subcell of the checked one
    layout = layout_cases.draw(case)
    core = layout.top_cell()
    core.name = "core"
    top = layout.create_cell(case.cell)
    top.insert(kdb.CellInstArray(core.cell_index(), kdb.Trans(kdb.Trans.R90, 5000, -7000)))
    layout.write(str(path))
    return path


def test_turned_subcell_passes(tmp_path):
    code, lines = run_check(placed(ota_lin_case(), tmp_path / "case.gds"))
    assert code == 0, "\n".join(lines)
    assert lines[-1] == "LAYOUT CHECK PASS"


def test_turned_subcell_without_end_dummy_fails(tmp_path):
    code, lines = run_check(placed(ota_lin_case(pair="D A B B A"), tmp_path / "case.gds"))
    assert_fails_only(code, lines, "input pair dummies")
    assert "no dummy at its top end" in failures(lines)[0]


def test_aabb_pair_fails_on_centroid(tmp_path):
    code, lines = run_check(build(tmp_path, pair="D A A B B D"))
    assert_fails_only(code, lines, "input pair centroid")
    assert figure(lines, "input pair centroid", r"([0-9.]+) um apart") > 1.0


def test_missing_end_dummy_fails(tmp_path):
    code, lines = run_check(build(tmp_path, pair="D A B B A"))
    assert_fails_only(code, lines, "input pair dummies")
    assert "no dummy at its right end" in failures(lines)[0]


def test_matched_device_at_row_end_fails(tmp_path):
    code, lines = run_check(build(tmp_path, tail="T U U T D"))
    assert_fails_only(code, lines, "tail sinks dummies")


def test_ring_with_gap_fails(tmp_path):
    code, lines = run_check(build(tmp_path, ring_gap=True))
    assert_fails_only(code, lines, "guard ring")


def test_ring_without_contacts_on_one_side_fails(tmp_path):
    code, lines = run_check(build(tmp_path, ring_contacts=False))
    assert_fails_only(code, lines, "ring contacts")


def test_no_ring_fails(tmp_path):
    code, lines = run_check(build(tmp_path, ring=False))
    assert_fails_only(code, lines, "guard ring")


def test_device_outside_ring_fails(tmp_path):
    code, lines = run_check(build(tmp_path, outside=True))
    assert_fails_only(code, lines, "ring encloses")


def test_missing_file_fails(tmp_path):
    code, lines = run_check(tmp_path / "absent.gds")
    assert_fails_only(code, lines, "no such file")


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    code, lines = run_check(garbled)
    assert_fails_only(code, lines, "unreadable")


def test_empty_layout_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    kdb.Layout().write(str(empty))
    code, lines = run_check(empty)
    assert_fails_only(code, lines, "no drawn cell")


def test_one_bad_file_fails_the_run(tmp_path):
    code, lines = run_check(build(tmp_path), tmp_path / "absent.gds")
    assert_fails_only(code, lines, "no such file")


def test_cell_missing_from_config_fails(tmp_path):
    code, lines = run_check(build(tmp_path, cell="ota_other"))
    assert_fails_only(code, lines, "is not in")


def test_missing_port_label_fails(tmp_path):
    labels = [port for port in layout_cases.PORTS if port != "INP"]
    code, lines = run_check(build(tmp_path, labels=labels))
    assert_fails_only(code, lines, "ports:", "input pair:")
    assert any("input pair: port INP has no label" in line for line in lines)


def test_group_without_devices_fails(tmp_path):
    code, lines = run_check(build(tmp_path, mirror="D D D"))
    assert_fails_only(code, lines, "pmos mirror:")


@pytest.mark.parametrize("pair", ["D A b b A D", "D a B B a D"])
def test_unequal_pair_fails_in_either_order(tmp_path, pair):
    code, lines = run_check(build(tmp_path, pair=pair))
    assert_fails_only(code, lines, "input pair area", "input pair centroid")
    assert any(line.startswith("FAIL ota_lin input pair area") for line in lines)
    assert figure(lines, "input pair area", r"spread ([0-9.]+)%") == pytest.approx(10.0)


SPLIT_CONFIG = """
[limits]
centroid_um = 0.05
area_spread = 0.001
dummy_gap_um = 3.0
ring_contact_reach_um = 2.0

[ota_lin]
ports = ["INP", "INN", "OUT", "VBN", "VDD", "VSS"]

[[ota_lin.group]]
name = "tail sinks"
device = "nmos"
select = { gate = "VBN" }
split = "drain"
"""


@pytest.mark.parametrize("tail", ["D T U V V U T D", "D V U T T U V D"])
def test_split_picks_worst_area_in_either_order(tmp_path, tail):
    config = tmp_path / "matched.toml"
    config.write_text(SPLIT_CONFIG)
    code, lines = run_check(build(tmp_path, tail=tail), config=config)
    assert_fails_only(code, lines, "tail sinks area", "tail sinks centroid")
    assert any(line.startswith("FAIL ota_lin tail sinks area") for line in lines)
    assert figure(lines, "tail sinks area", r"spread ([0-9.]+)%") == pytest.approx(10.0)


@pytest.mark.parametrize("tail", ["D T U V T U V D", "D V U T V U T D"])
def test_split_picks_worst_centroid_in_either_order(tmp_path, tail):
    config = tmp_path / "matched.toml"
    config.write_text(SPLIT_CONFIG)
    case = ota_lin_case(tail=tail)
    case.rows[0].devices["V"] = layout_cases.Device("VBN", "VSS", "S3", 4.0, 4.0)
    code, lines = run_check(layout_cases.write(case, tmp_path / "case.gds"), config=config)
    assert_fails_only(code, lines, "tail sinks centroid")

    # the outer sides are two device pitches apart
    pitch = 2 * layout_cases.SD_LENGTH + 4.0 + layout_cases.ISLAND_SPACE
    assert figure(lines, "tail sinks centroid", r"([0-9.]+) um apart") == pytest.approx(2 * pitch, abs=1e-3)
    assert "worst" in failures(lines)[0]


def test_broken_config_fails(tmp_path):
    config = tmp_path / "matched.toml"
    config.write_text(SPLIT_CONFIG.replace('gate = "VBN"', 'gate = "VBIAS"'))
    code, lines = run_check(build(tmp_path), config=config)
    assert_fails_only(code, lines, "no port of the cell")


# groups by device name

NAMED_CONFIG = SPLIT_CONFIG + """
[[ota_lin.group]]
name = "named pair"
device = "nmos"
sides = [{ name = "M1*" }, { name = "M2*" }]
"""


def named_case(pair="D A B B A D"):
    case = ota_lin_case(pair=pair)
    devices = case.rows[1].devices
    devices["A"] = layout_cases.Device("INP", "S1", "D1", 5.0, 2.0, name="M1A")
    devices["B"] = layout_cases.Device("INN", "S2", "OUT", 5.0, 2.0, name="M2A")
    return case


def run_named(tmp_path, config, pair="D A B B A D"):
    path = tmp_path / "matched.toml"
    path.write_text(config)
    return run_check(layout_cases.write(named_case(pair), tmp_path / "case.gds"), config=path)


def test_sides_by_device_name_pass(tmp_path):
    code, lines = run_named(tmp_path, NAMED_CONFIG)
    assert code == 0, "\n".join(lines)
    assert any(line.startswith("PASS ota_lin named pair centroid: name M1* (") for line in lines)


def test_name_that_matches_nothing_fails(tmp_path):
    code, lines = run_named(tmp_path, NAMED_CONFIG.replace('name = "M2*"', 'name = "M3*"'))
    assert_fails_only(code, lines, "named pair: no nmos with name M3*")


def test_names_do_not_pass_an_aabb_pair(tmp_path):
    code, lines = run_named(tmp_path, NAMED_CONFIG, pair="D A A B B D")
    assert_fails_only(code, lines, "named pair centroid")


@pytest.mark.parametrize("old, new, message", [
    ('name = "M2*"', 'name = ""', "name must be a device name or a pattern of names"),
    ('name = "M2*"', "name = 2", "name must be a device name or a pattern of names"),
    ('sides = [{ name = "M1*" }, { name = "M2*" }]', 'sides = [{ name = "M1*" }, { name = "M2*" }]\n'
     'limits = { centroid_um = 9.0 }', "unknown keys limits"),
])
def test_bad_name_config_fails(tmp_path, old, new, message):
    assert old in NAMED_CONFIG
    code, lines = run_named(tmp_path, NAMED_CONFIG.replace(old, new))
    assert_fails_only(code, lines, message)


# binary groups side by side across the channel

TRIM_CONFIG = SPLIT_CONFIG.replace('split = "drain"', 'split = "drain"\nunit_area = true\nrows = "across"')


def trim_case(tokens, gap=0.0):
    """ota_lin's pair and mirror with a row of trim units on VBN across the channel, in groups of 1, 2 and 4."""
    case = ota_lin_case(tail="")
    case.rows.insert(0, layout_cases.Row("nmos", tokens, {
        "A": layout_cases.Device("VBN", "VSS", "S1", 4.0, 4.0),
        "B": layout_cases.Device("VBN", "VSS", "S2", 4.0, 4.0),
        "b": layout_cases.Device("VBN", "VSS", "S2", 3.995, 4.0),
        "bi": layout_cases.Device("VBN", "VSS", "S2", 3.997, 4.0),
        "C": layout_cases.Device("VBN", "VSS", "S3", 4.0, 4.0),
        "D": layout_cases.Device("VSS", "VSS", "VSS", 4.0, 4.0),
        "_": gap,
    }, across=True))
    return case


def run_trim(tmp_path, tokens, gap=0.0, config=TRIM_CONFIG):
    path = tmp_path / "matched.toml"
    path.write_text(config)
    return run_check(layout_cases.write(trim_case(tokens, gap), tmp_path / "case.gds"), config=path)


def test_binary_groups_across_pass(tmp_path):
    code, lines = run_trim(tmp_path, "D C B C A C B C D")
    assert code == 0, "\n".join(lines)
    for check in ("area", "centroid", "dummies"):
        assert any(line.startswith(f"PASS ota_lin tail sinks {check}:") for line in lines), check
    assert figure(lines, "tail sinks area", r"unit area spread ([0-9.]+)%") == 0.0


def test_binary_groups_checked_along_fail(tmp_path):
    config = TRIM_CONFIG.replace('rows = "across"\n', "")
    code, lines = run_trim(tmp_path, "D C B C A C B C D", config=config)
    assert_fails_only(code, lines, "tail sinks dummies")
    assert "no dummy at its bottom end" in failures(lines)[0]


def test_binary_groups_without_unit_area_fail(tmp_path):
    code, lines = run_trim(tmp_path, "D C B C A C B C D", config=TRIM_CONFIG.replace("unit_area = true\n", ""))
    assert_fails_only(code, lines, "tail sinks area")
    assert figure(lines, "tail sinks area", r"spread ([0-9.]+)%") == pytest.approx(75.0)


def test_unit_area_just_past_limit_fails(tmp_path):
    code, lines = run_trim(tmp_path, "D C b C A C B C D")
    assert_fails_only(code, lines, "tail sinks area")
    assert figure(lines, "tail sinks area", r"unit area spread ([0-9.]+)%") == pytest.approx(0.125, abs=0.01)


def test_unit_area_just_inside_limit_passes(tmp_path):
    code, lines = run_trim(tmp_path, "D C bi C A C B C D")
    assert code == 0, "\n".join(lines)
    assert figure(lines, "tail sinks area", r"unit area spread ([0-9.]+)%") == pytest.approx(0.075, abs=0.01)


# a gap after the single centre unit moves half of every other group by the gap
@pytest.mark.parametrize("gap, passes", [(0.11, False), (0.09, True)])
def test_binary_centroid_at_limit(tmp_path, gap, passes):
    code, lines = run_trim(tmp_path, "D C B C A _ C B C D", gap=gap)
    assert figure(lines, "tail sinks centroid", r"([0-9.]+) um apart") == pytest.approx(gap / 2, abs=1e-3)
    if passes:
        assert code == 0, "\n".join(lines)
    else:
        assert_fails_only(code, lines, "tail sinks centroid")


# units across are 1.5 um apart, so a gap of 1.5 um more puts the dummy at the limit
@pytest.mark.parametrize("gap, passes", [(1.51, False), (1.49, True)])
def test_dummy_across_at_limit(tmp_path, gap, passes):
    code, lines = run_trim(tmp_path, "D _ C B C A C B C D", gap=gap)
    if passes:
        assert code == 0, "\n".join(lines)
    else:
        assert_fails_only(code, lines, "tail sinks dummies")
        assert "left dummy 3.01 um away" in failures(lines)[0]


def test_missing_dummy_across_fails(tmp_path):
    code, lines = run_trim(tmp_path, "D C B C A C B C")
    assert_fails_only(code, lines, "tail sinks dummies")
    assert "no dummy at its right end" in failures(lines)[0]


@pytest.mark.parametrize("old, new, message", [
    ("unit_area = true", 'unit_area = "yes"', "unit_area must be true or false"),
    ("unit_area = true", "unit_area = 1", "unit_area must be true or false"),
    ("unit_area = true", "unit_areas = true", "unknown keys unit_areas"),
    ('rows = "across"', 'rows = "sideways"', "rows must be along or across"),
    ('rows = "across"', "rows = true", "rows must be along or across"),
])
def test_bad_trim_config_fails(tmp_path, old, new, message):
    assert old in TRIM_CONFIG
    code, lines = run_trim(tmp_path, "D C B C A C B C D", config=TRIM_CONFIG.replace(old, new))
    assert_fails_only(code, lines, message)


# the real layouts

def build_layout(tmp_path, cell="ota_lin", sizes=None):
    gds = tmp_path / f"{cell}.gds"
    command = [sys.executable, "-m", f"layout.{cell}", "-o", str(gds)]
    if sizes is not None:
        command += ["--sizes", str(sizes)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert gds.is_file()
    return gds


def remove_ring(source, target):
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(-1, True)

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*layer(name))))

    psd = region("pSD")
    nwell = region("NWell")
    poly = region("GatPoly")
    activ = top.shapes(layout.layer(*layer("Activ")))
    taps = [shape for shape in activ.each()
            if (shape_region := kdb.Region(shape.polygon)).interacting(psd).count()
            and shape_region.interacting(nwell).is_empty()
            and shape_region.interacting(poly).is_empty()]
    assert taps, "no P+ tap shapes found to remove"
    for shape in taps:
        activ.erase(shape)
    layout.write(str(target))
    return target


def test_ota_lin_layout_passes(tmp_path):
    code, lines = run_check(build_layout(tmp_path))
    assert code == 0, "\n".join(lines)
    assert lines[-1] == "LAYOUT CHECK PASS"


def test_ota_lin_without_ring_fails(tmp_path):
    gds = remove_ring(build_layout(tmp_path), tmp_path / "ota_lin_no_ring.gds")
    code, lines = run_check(gds)
    assert_fails_only(code, lines, "guard ring")


def test_ota_g6_layout_passes(tmp_path):
    code, lines = run_check(build_layout(tmp_path, "ota_g6"))
    assert code == 0, "\n".join(lines)
    for group in ("input pair", "pmos mirror", "tail units", "tail switches"):
        assert any(line.startswith(f"PASS ota_g6 {group} centroid:") and "0.000 um apart" in line
                   for line in lines), group


# the planted fault doubles every width of ota_g6 but the mirror's, which the kit caps at 10 um
def test_ota_g6_with_doubled_widths_passes(tmp_path):
    path = ROOT / "design" / "sizes.toml"
    table, text = read_table(path, "ota_g6"), path.read_text()
    for key in ("pair_w", "tail_w", "switch_w", "deg_w"):
        text, found = edit_table(text, "ota_g6", rf"^{key}\s*=.*$", f"{key} = {round(2 * table[key], 6)}")
        assert found == 1
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(text)
    code, lines = run_check(build_layout(tmp_path, "ota_g6", sizes))
    assert code == 0, "\n".join(lines)


def test_ota_g6_without_ring_fails(tmp_path):
    gds = remove_ring(build_layout(tmp_path, "ota_g6"), tmp_path / "ota_g6_no_ring.gds")
    code, lines = run_check(gds)
    assert_fails_only(code, lines, "guard ring")


HYST_GROUPS = ("replica pair", "replica tails", "replica mirror", "G4 pair", "G4 tail units", "G4 tail switches",
               "amplifier tails", "amplifier pair", "amplifier mirror", "shift mirror", "steps")


def test_hyst_layout_passes(tmp_path):
    code, lines = run_check(build_layout(tmp_path, "hyst"))
    assert code == 0, "\n".join(lines)
    for group in HYST_GROUPS:
        assert any(line.startswith(f"PASS hyst {group} centroid:") and "0.000 um apart" in line
                   for line in lines), group
        assert any(line.startswith(f"PASS hyst {group} dummies:") for line in lines), group

    # no group of the cell sets a limit of its own
    assert all("(limit 0.050 um)" in line for line in lines if " centroid:" in line)


def test_hyst_without_ring_fails(tmp_path):
    gds = remove_ring(build_layout(tmp_path, "hyst"), tmp_path / "hyst_no_ring.gds")
    code, lines = run_check(gds)
    assert_fails_only(code, lines, "guard ring")
