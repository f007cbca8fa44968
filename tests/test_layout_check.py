import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from cases import layout_cases
from cases.layout_cases import ota_lin_case
from skyspiral.kit import layer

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


# the real ota_lin layout

def build_ota_lin(tmp_path):
    gds = tmp_path / "ota_lin.gds"
    result = subprocess.run([sys.executable, "-m", "layout.ota_lin", "-o", str(gds)],
                            capture_output=True, text=True, cwd=ROOT, timeout=600)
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
    code, lines = run_check(build_ota_lin(tmp_path))
    assert code == 0, "\n".join(lines)
    assert lines[-1] == "LAYOUT CHECK PASS"


def test_ota_lin_without_ring_fails(tmp_path):
    gds = remove_ring(build_ota_lin(tmp_path), tmp_path / "ota_lin_no_ring.gds")
    code, lines = run_check(gds)
    assert_fails_only(code, lines, "guard ring")
