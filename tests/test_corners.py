import shutil

import pytest

from skyspiral import corners, spec
from skyspiral.corners import CornersError

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "corners"
VALUES = ROOT / "tests" / "fixtures" / "chaos_core_values.csv"
SPECIFICATION = spec.read()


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
    text = corners.render(corners.read_run(run, "ota_lin"), "ota_lin", SPECIFICATION)
    assert "It holds 3 devices, dummies included, and 68.8 fF, 2 resistors and 1 capacitors" in text
    assert "area is 947 um2" in text
    assert "It holds" in text
    rows = [line for line in text.splitlines() if line.startswith("   * - ")][1:]
    # the corners in the order that the limits file writes them
    assert [line.split("- ")[1] for line in rows] == ["tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"]
    # gm at tt, the linear range and offset at ff_cold and VR at sf_hot, from the fixture
    assert "     - 23.94\n" in text
    assert "     - 182.7\n" in text
    assert "     - -12.13\n" in text
    assert "     - 0.525\n" in text


def test_missing_row_at_one_corner_fails(run):
    path = run / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("ota_lin_offset,sf_hot,")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CornersError, match="ota_lin_offset at sf_hot"):
        corners.render(corners.read_run(run, "ota_lin"), "ota_lin", SPECIFICATION)


def test_schematic_values_fail(run):
    edit_values(run, "ota_lin_gm,tt,23.9429,uS,layout", "ota_lin_gm,tt,23.9429,uS,schematic")
    with pytest.raises(CornersError, match="schematic netlist"):
        corners.render(corners.read_run(run, "ota_lin"), "ota_lin", SPECIFICATION)


def test_wrong_unit_fails(run):
    edit_values(run, "ota_lin_gm,tt,23.9429,uS", "ota_lin_gm,tt,23.9429,mS")
    with pytest.raises(CornersError, match="'mS'"):
        corners.render(corners.read_run(run, "ota_lin"), "ota_lin", SPECIFICATION)


def test_garbled_value_fails(run):
    edit_values(run, "ota_lin_gm,tt,23.9429", "ota_lin_gm,tt,23.94x9")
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


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt ota_lin"),
    (".subckt ota_lin INP INN OUT VBN VDD VSS\nR0 a b 1\n.ends\n", "no devices"),
])
def test_empty_or_garbled_netlist_fails(run, text, message):
    (run / "netlists" / "ota_lin.spice").write_text(text)
    with pytest.raises(CornersError, match=message):
        corners.read_run(run, "ota_lin")


def test_resistor_without_value_fails(run):
    path = run / "netlists" / "ota_lin.spice"
    path.write_text(path.read_text().replace("R1 OUT OUT__1 2.25", "R1 OUT OUT__1"))
    with pytest.raises(CornersError, match="resistor without a value"):
        corners.read_run(run, "ota_lin")


def test_row_without_unit_in_specification_fails(run):
    rows = [dict(row) for row in SPECIFICATION["spec"]]
    for row in rows:
        if row["name"] == "ota_lin_gm":
            del row["unit"]
    with pytest.raises(CornersError, match="ota_lin_gm"):
        corners.render(corners.read_run(run, "ota_lin"), "ota_lin", dict(SPECIFICATION, spec=rows))


def test_report_without_wiring_fails(run):
    (run / "report.json").write_text('{"version": "1.6c", "figures": {}}\n')
    with pytest.raises(CornersError, match="wiring_fF or ota_lin.area_um2"):
        corners.read_run(run, "ota_lin")


def test_check_passes_on_equal_and_fails_on_changed_figure(run, tmp_path):
    output = tmp_path / "table.rst"
    assert corners.main(["ota_lin", "-o", str(output), "--run", str(run)]) == 0
    assert corners.main(["ota_lin", "-o", str(output), "--run", str(run), "--check"]) == 0
    edit_values(run, "ota_lin_supply_current,tt,8.22117", "ota_lin_supply_current,tt,8.23117")
    assert corners.main(["ota_lin", "-o", str(output), "--run", str(run), "--check"]) == 1


def test_failed_run_leaves_output_unchanged(run, tmp_path):
    output = tmp_path / "table.rst"
    output.write_text("committed\n")
    (run / "report.json").unlink()
    assert corners.main(["ota_lin", "-o", str(output), "--run", str(run)]) == 1
    assert output.read_text() == "committed\n"
