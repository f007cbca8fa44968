import shutil

import pytest

from skyspiral import corners
from skyspiral.corners import CornersError

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "corners"
VALUES = ROOT / "tests" / "fixtures" / "chaos_core_values.csv"
NAMES = ["tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"]


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    shutil.copy(VALUES, folder / "spec" / "values.csv")
    shutil.copy(CASES / "report.json", folder / "report.json")
    shutil.copy(CASES / "ota_lin_extracted.spice", folder / "netlists" / "ota_lin.spice")
    return folder


def edit_values(folder, old, new):
    path = folder / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_table_holds_every_corner_in_order(run):
    text = corners.render(corners.read_run(run, "ota_lin"), "ota_lin", NAMES)
    assert "3 devices (dummies included) and 68.8 fF, 2 resistors and 1 capacitors" in text
    rows = [line for line in text.splitlines() if line.startswith("   * - ")][1:]
    assert [line.split("- ")[1] for line in rows] == NAMES
    # gm at tt, then the linear range at ff_cold, from the fixture
    assert "     - 23.95\n" in text
    assert "     - 184.9\n" in text
    assert "     - -11.35\n" in text


def test_missing_row_at_one_corner_fails(run):
    path = run / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("ota_lin_offset,sf_hot,")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CornersError, match="ota_lin_offset at sf_hot"):
        corners.render(corners.read_run(run, "ota_lin"), "ota_lin", NAMES)


def test_schematic_values_fail(run):
    edit_values(run, "ota_lin_gm,tt,23.9478,uS,layout", "ota_lin_gm,tt,23.9478,uS,schematic")
    with pytest.raises(CornersError, match="schematic netlist"):
        corners.render(corners.read_run(run, "ota_lin"), "ota_lin", NAMES)


def test_wrong_unit_fails(run):
    edit_values(run, "ota_lin_gm,tt,23.9478,uS", "ota_lin_gm,tt,23.9478,mS")
    with pytest.raises(CornersError, match="'mS'"):
        corners.render(corners.read_run(run, "ota_lin"), "ota_lin", NAMES)


def test_garbled_value_fails(run):
    edit_values(run, "ota_lin_gm,tt,23.9478", "ota_lin_gm,tt,23.94x8")
    with pytest.raises(CornersError, match="not a number"):
        corners.read_run(run, "ota_lin")


def test_duplicate_row_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text() + "ota_lin_gm,tt,20.0,uS,layout\n")
    with pytest.raises(CornersError, match="twice"):
        corners.read_run(run, "ota_lin")


def test_binary_values_fail(run):
    (run / "spec" / "values.csv").write_bytes(b"\xff\xfe\x00row")
    with pytest.raises(CornersError, match="not a text file"):
        corners.read_run(run, "ota_lin")


@pytest.mark.parametrize("name", ["report.json", "spec/values.csv", "netlists/ota_lin.spice"])
def test_missing_file_fails(run, name):
    (run / name).unlink()
    with pytest.raises(CornersError):
        corners.read_run(run, "ota_lin")


def test_report_without_wiring_fails(run):
    (run / "report.json").write_text('{"version": "1.6c", "figures": {}}\n')
    with pytest.raises(CornersError, match="wiring_fF"):
        corners.read_run(run, "ota_lin")


def test_check_passes_on_equal_and_fails_on_changed_figure(run, tmp_path):
    output = tmp_path / "table.rst"
    assert corners.main(["ota_lin", "-o", str(output), "--run", str(run)]) == 0
    assert corners.main(["ota_lin", "-o", str(output), "--run", str(run), "--check"]) == 0
    edit_values(run, "ota_lin_supply_current,tt,8.28071", "ota_lin_supply_current,tt,8.29071")
    assert corners.main(["ota_lin", "-o", str(output), "--run", str(run), "--check"]) == 1


def test_failed_run_leaves_output_unchanged(run, tmp_path):
    output = tmp_path / "table.rst"
    output.write_text("committed\n")
    (run / "report.json").unlink()
    assert corners.main(["ota_lin", "-o", str(output), "--run", str(run)]) == 1
    assert output.read_text() == "committed\n"
