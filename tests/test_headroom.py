import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import tree_copy
from skyspiral import headroom
from skyspiral.sizes import load
from skyspiral.bench import sweep, window
from skyspiral.measure import LinearRange, MeasureError, linear_range, value_at_zero
from skyspiral.spec import corners as spec_corners

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "cells" / "ota_lin.spice"
DOCUMENT = ROOT / "doc" / "ota_lin_headroom.rst"
HOT = ("tt, 1.08 V, 125 C", "tt", "res_typ", 1.08, 125)


@pytest.fixture
def folder(tmp_path):
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    return tmp_path


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(text, where):
        raise AssertionError("ngspice was started")
    monkeypatch.setattr(headroom, "run_ngspice", refuse)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="no netlist"):
        headroom.main(["--netlist", str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.rst")])


# the kit, checked before any run

def test_without_pdk_root_the_output_stays(tmp_path, monkeypatch, no_ngspice):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    output = tmp_path / "ota_lin_headroom.rst"
    output.write_text("earlier tables\n")
    with pytest.raises(SystemExit) as raised:
        headroom.main(["--netlist", str(NETLIST), "-o", str(output)])
    assert "PDK_ROOT" in str(raised.value.code)
    assert output.read_text() == "earlier tables\n"
    assert [path.name for path in tmp_path.iterdir()] == [output.name]


def test_without_spiceinit_nothing_runs(tmp_path, monkeypatch, no_ngspice):
    (tmp_path / "nokit" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    output = tmp_path / "ota_lin_headroom.rst"
    with pytest.raises(SystemExit, match=r"\.spiceinit: no such file"):
        headroom.main(["--netlist", str(NETLIST), "-o", str(output)])
    assert not output.exists()


def test_make_headroom_without_pdk_root_keeps_the_document(tmp_path):
    tree = tree_copy(tmp_path, ("skyspiral", "benches", "cells", "design", "signoff"), ("Makefile",))
    (tree / "doc").mkdir()
    shutil.copy(DOCUMENT, tree / "doc")
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    environment["PYTHONPATH"] = str(tree)
    result = subprocess.run(["make", "-s", "headroom", f"PYTHON={sys.executable}"], cwd=tree,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert (tree / "doc" / DOCUMENT.name).read_text() == DOCUMENT.read_text()
    assert [path.name for path in (tree / "doc").iterdir()] == [DOCUMENT.name]


# ngspice output

def printed_point(skip=(), replace=None):
    """What ngspice prints for one op point, without the lines of skip."""
    lines = ["plot point 0 op1"]
    lines += [f"at 0 node {node} 0.3" for node in headroom.NODES]
    lines += [f"at 0 dev {name} 0.3 0.15" for name, _, _ in headroom.DEVICES]
    lines = [line for line in lines if line.split()[3] not in skip]
    if replace:
        lines = [line.replace(*replace) for line in lines]
    return "\n".join(lines) + "\n"


def test_printed_point_is_read(monkeypatch, folder):
    monkeypatch.setattr(headroom, "run_ngspice", lambda text, where: printed_point())
    nodes, devices = headroom.operating_point(NETLIST, HOT, -0.11, 0.0, folder)
    assert nodes == {node: 0.3 for node in headroom.NODES}
    assert devices == {name: (0.3, 0.15) for name, _, _ in headroom.DEVICES}


@pytest.mark.parametrize("printed, message", [
    (printed_point(skip=("XM4A",)), "no XM4A at op point 0"),
    (printed_point(skip=("vr",)), "no vr at op point 0"),
    (printed_point(replace=("dev XM1A 0.3 0.15", "dev XM1A 0.3")), "not a node or device line"),
    (printed_point(replace=("node s2 0.3", "node s2 v(xdut.s2)")), "'v(xdut.s2)' is not a number"),
    (printed_point(replace=("dev XT1A 0.3 0.15", "dev XT1A nan 0.15")), "'nan' is not finite"),
    (printed_point(replace=("at 0 node d1", "at 1 node d1")), "not a node or device line"),
    (printed_point(replace=("plot point 0 op1", "")), "no plot for point 0"),
    ("", "no vr, s1, s2, d1"),
])
def test_garbled_ngspice_print_fails_in_one_line(printed, message, monkeypatch, folder):
    monkeypatch.setattr(headroom, "run_ngspice", lambda text, where: printed)
    with pytest.raises(headroom.HeadroomError, match=re.escape(message)) as raised:
        headroom.operating_point(NETLIST, HOT, -0.11, 0.0, folder)
    assert "\n" not in str(raised.value)


def test_a_reused_plot_fails(monkeypatch, folder):
    # an op that does not converge leaves the previous plot current, whose vectors would be printed
    printed = printed_point() + "plot point 1 op1\n" + printed_point().replace("at 0", "at 1").split("\n", 1)[1]
    monkeypatch.setattr(headroom, "run_ngspice", lambda text, where: printed)
    with pytest.raises(headroom.HeadroomError, match="reused a plot"):
        headroom.simulate(NETLIST, HOT, folder, points=[(0.0, 0.0), (0.1, 0.0)])


def test_a_sweep_left_by_an_earlier_condition_is_not_read(monkeypatch, folder):
    settings = sweep()
    vd = np.round(np.arange(-settings.span, settings.span + settings.step / 2, settings.step), 9)
    (folder / headroom.vinp_sweep(0)).write_text(sweep_text(vd, 20e-6 * vd))
    monkeypatch.setattr(headroom, "run_ngspice", lambda text, where: "plot transfer 0 dc1\n")
    with pytest.raises(MeasureError, match="no such file"):
        headroom.gm_range(NETLIST, HOT, folder)


def test_ngspice_failure_is_one_line(folder):
    deck = "* bad deck\nv1 a 0 1\nxbad a b nosubcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(headroom.HeadroomError, match="unknown subckt") as raised:
        headroom.run_ngspice(deck, folder)
    assert "\n" not in str(raised.value)


def sweep_text(vd, iout, header=" v-sweep vd iout\n"):
    rows = "".join(f" {v:.10e} {v:.10e} {i:.10e}\n" for v, i in zip(vd, iout))
    return header + rows


def garbled_sweeps():
    settings = sweep()
    vd = np.round(np.arange(-settings.span, settings.span + settings.step / 2, settings.step), 9)
    iout = 24e-6 * vd
    good = sweep_text(vd, iout)
    lines = good.splitlines(keepends=True)
    return {
        "stopped early": (sweep_text(vd[vd <= 0.1], iout[vd <= 0.1]), "runs from"),
        "gap around zero": (sweep_text(vd[abs(vd) >= 0.1], iout[abs(vd) >= 0.1]), "a step of"),
        "cut mid-line": ("".join(lines[:300]) + lines[300][:20], "not terminated"),
        "ngspice message": ("".join(lines[:200]) + "Error: no such vector iout\n" + "".join(lines[201:]),
                            "columns"),
        "other vectors": (good.replace(" v-sweep vd iout", " v-sweep vd idd", 1), "header"),
        "empty": ("", "empty"),
    }


@pytest.mark.parametrize("case", sorted(garbled_sweeps()))
def test_garbled_sweep_file_fails(case, monkeypatch, tmp_path):
    text, message = garbled_sweeps()[case]

    def fake_run(deck, where):
        (where / headroom.vinp_sweep(0)).write_text(text)
        return "plot transfer 0 dc1\n"

    monkeypatch.setattr(headroom, "run_ngspice", fake_run)
    with pytest.raises(MeasureError, match=message):
        headroom.gm_range(NETLIST, HOT, tmp_path)


def test_garbled_output_sweep_fails(monkeypatch, tmp_path):
    def fake_run(deck, where):
        (where / headroom.vout_sweep(0)).write_text(" v-sweep iout\n 5.0e-01 1.0e-09\n 5.1e-01 1.1e-09\n")
        return "plot output 0 dc1\n"

    monkeypatch.setattr(headroom, "run_ngspice", fake_run)
    with pytest.raises(MeasureError, match="runs from"):
        headroom.output_conductance(NETLIST, HOT, -0.1, tmp_path)


# ngspice runs

def test_device_voltages_agree_with_nodes(folder):
    nodes, devices = headroom.operating_point(NETLIST, HOT, -window(), 0.0, folder)
    assert devices["XM1A"][0] == pytest.approx(nodes["d1"] - nodes["s1"], abs=1e-3)
    assert devices["XT1A"][0] == pytest.approx(nodes["s1"], abs=1e-3)
    assert devices["XM3A"][0] == pytest.approx(1.08 - nodes["d1"], abs=1e-3)
    assert devices["XM4A"][0] == pytest.approx(1.08 - nodes["vr"], abs=1e-3)
    assert devices["XM2A"][0] == pytest.approx(nodes["vr"] - nodes["s2"], abs=1e-3)


def test_offsets_are_taken_from_vr(folder):
    # OUT 100 mV below VR adds exactly 100 mV to the mirror output's VSD
    _, centre = headroom.operating_point(NETLIST, HOT, 0.0, 0.0, folder)
    nodes, low = headroom.operating_point(NETLIST, HOT, 0.0, -0.1, folder)
    assert 0.3 < nodes["vr"] < 0.9
    assert abs(low["XM4A"][0]) == pytest.approx(abs(centre["XM4A"][0]) + 0.1, abs=1e-6)


def test_output_conductance_agrees_with_ac(folder):
    vout = -0.1
    conductance = headroom.output_conductance(NETLIST, HOT, vout, folder)

    # second simulation: small-signal admittance at 1 kHz
    analysis = (f"alter vout dc={vout}\nalter vout ac=1\nac lin 1 1k 1k\n"
                "let admittance = real(i(vout))\nwrdata ac.txt admittance")
    headroom.run_ngspice(headroom.deck(NETLIST, "tt", "res_typ", 1.08, 125, analysis), folder)
    admittance = -np.loadtxt(folder / "ac.txt")[1]

    assert conductance > 0
    assert conductance == pytest.approx(admittance, rel=0.03)


def test_gm_range_on_the_sweep(folder):
    found = headroom.gm_range(NETLIST, HOT, folder)
    # within a quarter of the sizer's target, which it meets at tt, 27 C
    target = 1e-6 * load(ROOT, "ota_lin_target")["gm_us"]
    assert 0.75 * target < found.gm_centre < 1.25 * target
    assert found.range > window()


# conditions and levels

def test_conditions_follow_the_specification():
    found = headroom.corners(CASES / "headroom" / "corners.toml")
    assert found.processes == ("tt", "ss", "ff")
    assert (found.cold, found.hot, found.low, found.high) == (-40, 125, 1.08, 1.32)
    low = headroom.low_supply_conditions(found)
    assert [entry[1:] for entry in low] == [(mos, "res_typ", 1.08, temp)
                                            for mos in ("tt", "ss", "ff") for temp in (-40, 125)]
    assert low[0][0] == "tt, 1.08 V, -40 C"
    assert len(headroom.offset_conditions(found)) == 3 * 3 * 2
    assert headroom.crossing_conditions(found)[3] == (
        "fast transistors, slow rppd: ff, wcs, 1.32 V, -40 C", "ff", "res_wcs", 1.32, -40)


def test_the_project_corners_are_the_specification_processes():
    found = headroom.corners()
    processes = list(dict.fromkeys(corner["process"] for corner in spec_corners().values()))
    assert list(found.processes) == processes
    assert len(headroom.low_supply_conditions(found)) == 2 * len(processes)


@pytest.mark.parametrize("case, message", [
    ("spec/text_temp.toml", "temp = '27' is not a number"),
    ("headroom/no_process_name.toml", "process 3 is not a name"),
    ("spec/no_corner.toml", "no [[corner]]"),
])
def test_garbled_corners_fail_in_one_line(case, message):
    with pytest.raises(headroom.HeadroomError, match=re.escape(message)) as raised:
        headroom.corners(CASES / case)
    assert "\n" not in str(raised.value)


def test_excursion_by_hand():
    # x2 from -0.43 to 0.81 before the shift
    assert headroom.excursion(-0.2) == pytest.approx(0.63)
    assert headroom.excursion(0.0) == pytest.approx(0.81)
    assert headroom.excursion(-0.5) == pytest.approx(0.93)


def test_levels_by_hand():
    # U = 0.2 V and s = -0.25: 0.68 U below VR is the larger side
    found = headroom.levels(CASES / "headroom" / "design_point.toml")
    assert found.excursion == pytest.approx(0.68)
    assert found.swing == pytest.approx(0.136)
    assert found.v2_eq == pytest.approx(-0.05)


@pytest.mark.parametrize("case", ["no_shift", "text_u", "zero_f0"])
def test_garbled_design_point_fails(case):
    with pytest.raises(headroom.HeadroomError):
        headroom.levels(CASES / "sizes" / f"{case}.toml")


def test_x2_range_is_the_free_run_cut_to_two_decimals(paper_proof):
    low, high = paper_proof.free_run.x2_range
    assert headroom.X2_RANGE == (math.trunc(low * 100) / 100, math.trunc(high * 100) / 100)


# margins and picks

def test_least_margin_in_both_orders():
    # XT1A has 60 mV and XM1A 140 mV, then the other way round
    first = {"INP = VR - 110 mV": {"XM1A": (0.40, 0.26), "XT1A": (0.25, 0.19)}}
    second = {"INP = VR - 110 mV": {"XT1A": (0.25, 0.19), "XM1A": (0.40, 0.26)}}
    for points in (first, second):
        found = headroom.least_margin(points)
        assert (found.device, found.where) == ("XT1A", "INP = VR - 110 mV")
        assert found.value == pytest.approx(0.06)
    swapped = {"INP = VR - 110 mV": {"XM1A": (0.25, 0.19), "XT1A": (0.40, 0.26)}}
    assert headroom.least_margin(swapped).device == "XM1A"


def test_least_margin_names_the_point():
    points = {"INP = VR - 110 mV": {"XM2A": (0.30, 0.20)}, "INP = VR + 110 mV": {"XM2A": (0.25, 0.20)}}
    assert headroom.least_margin(points).where == "INP = VR + 110 mV"
    points = dict(reversed(list(points.items())))
    assert headroom.least_margin(points).where == "INP = VR + 110 mV"


def test_least_margin_among_named_devices():
    points = {"OUT = VR": {"XT1A": (0.2, 0.19), "XM2A": (0.3, 0.2), "XM4A": (0.4, 0.17)}}
    assert headroom.least_margin(points, headroom.OUTPUT_DEVICES).device == "XM2A"
    with pytest.raises(headroom.HeadroomError):
        headroom.least_margin(points, ("XM9A",))


def test_negative_margin_stays_negative():
    found = headroom.least_margin({"OUT = VR - 88 mV": {"XM4A": (0.5, 0.17), "XM2A": (0.111, 0.161)}})
    assert found.value == pytest.approx(-0.050)
    assert found.text() == "XM2A at OUT = VR - 88 mV: -50.0 mV"


def test_pmos_vds_is_taken_as_a_magnitude():
    assert headroom.least_margin({"OUT = VR": {"XM4A": (-0.4, 0.17)}}).value == pytest.approx(0.23)


def fake_row(label="tt, 1.08 V, 125 C", input_margin=0.05, output_margin=0.05, edge=0.2, source=0.23):
    transfer = LinearRange(gm_centre=20e-6, edge_pos=edge, edge_neg=-0.25, pos_is_bound=False,
                           neg_is_bound=True)
    return headroom.Row(label=label, transfer=transfer,
                        input_margin=headroom.Margin(input_margin, "XM1A", "INP = VR + 110 mV"),
                        output_margin=headroom.Margin(output_margin, "XM2A", "OUT = VR - 88 mV"),
                        conductance=0.5e-6, vr=0.66, lowest_source=(source, "S1", "INP = VR - 110 mV"),
                        offset_vr=0.0, offset_eq=0.0, detail=None)


@pytest.mark.parametrize("row, marks", [
    (fake_row(input_margin=-1e-4), ["VDS under VDSAT"]),
    (fake_row(input_margin=1e-4), []),
    (fake_row(output_margin=-1e-4), ["VDS under VDSAT"]),
    (fake_row(output_margin=0.0), []),
    (fake_row(edge=0.11 - 1e-4), ["range under 110 mV"]),
    (fake_row(edge=0.11), []),
])
def test_rows_just_past_each_limit_are_marked(row, marks):
    assert row.marks(0.11) == marks


def test_a_marked_row_in_the_table():
    text = headroom.corner_table([fake_row(output_margin=-0.0125)], 0.0882, 0.11)
    assert "XM2A at OUT = VR - 88 mV: -12.5 mV" in text
    assert text.rstrip().endswith("- VDS under VDSAT")


def test_corner_summary_in_both_orders():
    narrow = fake_row("ss, 1.08 V, -40 C", input_margin=0.08, output_margin=0.02, edge=0.14, source=0.24)
    tight = fake_row("ff, 1.08 V, 125 C", input_margin=0.03, output_margin=0.09, edge=0.18, source=0.22)
    for rows in ([narrow, tight], [tight, narrow]):
        text = headroom.corner_summary(rows)
        assert "input span is XM1A at INP = VR + 110 mV: 30.0 mV at ff, 1.08 V, 125 C" in text
        assert "output swing XM2A at OUT = VR - 88 mV: 20.0 mV at ss, 1.08 V, -40 C" in text
        assert "linear range is 140 mV at ss, 1.08 V, -40 C" in text
        assert "S1 at 0.220 V at ff, 1.08 V, 125 C" in text


def test_offset_table_columns():
    found = [headroom.Offset("tt, 1.32 V, 27 C", "tt", 1.32, 27, 3e-3, 4e-3),
             headroom.Offset("tt, 1.08 V, 27 C", "tt", 1.08, 27, 1e-3, 2e-3)]
    text = headroom.offset_table(found, (1.08, 1.32))
    assert "1.08 V, OUT = VR\n     - 1.08 V, OUT = V2_eq\n     - 1.32 V, OUT = VR\n" in text
    assert text.endswith("   * - tt\n     - 27 C\n     - 1.00 mV\n     - 2.00 mV\n     - 3.00 mV\n     - 4.00 mV\n\n")


def test_spread_in_both_orders():
    values = [(-2e-3, "tt, 1.32 V, 125 C"), (3e-3, "ss, 1.08 V, -40 C"), (1e-3, "ff, 1.08 V, 27 C")]
    for ordered in (values, values[::-1]):
        assert headroom.spread(ordered) == ("-2.00 mV (tt, 1.32 V, 125 C)", "3.00 mV (ss, 1.08 V, -40 C)")


# the whole report on a stand-in for ngspice

class FakeNgspice:
    """Answers the decks of simulate() with a straight transfer of gm through offset, a fixed
    output conductance and one op point everywhere."""

    def __init__(self, devices, gm=20e-6, offset=1e-3, conductance=0.5e-6, replace=None):
        self.devices, self.gm, self.offset, self.conductance = devices, gm, offset, conductance
        self.replace, self.decks, self.folders = replace, [], set()

    def __call__(self, text, where):
        self.decks.append(text)
        self.folders.add(where)
        out, grid = [], None
        for line in text.split(".control", 1)[1].splitlines():
            words = line.split()
            if line.startswith("dc "):
                _, source, start, stop, step = words
                count = round((float(stop) - float(start)) / float(step))
                grid = (source, np.linspace(float(start), float(stop), count + 1))
            elif line.startswith('echo "plot'):
                out.append(f"plot {words[2]} {words[3]} plot{len(out)}")
            elif line.startswith('echo "at'):
                index, kind, name = words[2:5]
                values = [0.3] if kind == "node" else self.devices[name]
                out.append(f"at {index} {kind} {name} " + " ".join(f"{value:.6e}" for value in values))
            elif line.startswith("wrdata"):
                source, values = grid
                if source == "vinp":
                    rows = [(v, v, self.gm * (v - self.offset)) for v in values]
                    header = " v-sweep vd iout\n"
                else:
                    rows = [(v, -self.conductance * v) for v in values]
                    header = " v-sweep iout\n"
                (where / words[1]).write_text(header + "".join(
                    " " + " ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
        printed = "\n".join(out) + "\n"
        return printed.replace(*self.replace) if self.replace else printed


GOOD_DEVICES = {name: (0.3, 0.15) for name, _, _ in headroom.DEVICES}


def worker_folders(tmp_path):
    folders = [tmp_path / f"worker{index}" for index in range(headroom.WORKERS)]
    for folder in folders:
        folder.mkdir()
    return folders


def test_report_runs_one_deck_per_condition(monkeypatch, tmp_path):
    fake = FakeNgspice(GOOD_DEVICES)
    monkeypatch.setattr(headroom, "run_ngspice", fake)
    text = headroom.report(NETLIST, "cells/ota_lin.spice", worker_folders(tmp_path))
    found = headroom.corners()
    conditions = set(headroom.low_supply_conditions(found) + headroom.crossing_conditions(found)
                     + headroom.offset_conditions(found))
    assert len(fake.decks) == len(conditions)
    assert len(fake.folders) <= 3
    assert all("set num_threads=1" in deck for deck in fake.decks)

    # the stand-in's 1 mV at both OUT levels, and nothing marked
    offsets = len(headroom.offset_conditions(found))
    assert text.count("     - 1.00 mV\n") == 2 * offsets
    assert "changes it by between 0.00 mV" in text
    assert "VDS under VDSAT" not in text and "range under" not in text


def test_report_marks_a_negative_margin(monkeypatch, tmp_path):
    devices = dict(GOOD_DEVICES, XM2A=(0.1, 0.15))
    monkeypatch.setattr(headroom, "run_ngspice", FakeNgspice(devices))
    text = headroom.report(NETLIST, "cells/ota_lin.spice", worker_folders(tmp_path))
    rows = len(headroom.low_supply_conditions(headroom.corners())) + len(headroom.CROSSINGS)
    assert text.count("     - VDS under VDSAT\n") == rows
    assert text.count("     - XM2A at INP = VR - 110 mV: -50.0 mV\n") == rows
    assert text.count("     - XM2A at OUT = VR - ") == rows


def test_garbled_print_through_main_fails_in_one_line(monkeypatch, tmp_path):
    monkeypatch.setattr(headroom, "run_ngspice", FakeNgspice(GOOD_DEVICES, replace=("node s1 3", "node s1 3x")))
    output = tmp_path / "ota_lin_headroom.rst"
    with pytest.raises(SystemExit) as raised:
        headroom.main(["--netlist", str(NETLIST), "-o", str(output)])
    assert str(raised.value.code).startswith("error: ngspice printed 'at 0 node s1 3x")
    assert "\n" not in str(raised.value.code)
    assert not output.exists()


# offset, against a second calculation from the same runs

def test_offset_agrees_with_the_centre_current(folder):
    level = headroom.levels()
    found, tables = headroom.offsets(NETLIST, HOT, folder, level.v2_eq)
    for offset, table in zip(found, tables):
        centre = linear_range(table["vd"], table["iout"]).gm_centre
        estimate = -value_at_zero(table["vd"], table["iout"]) / centre
        assert offset == pytest.approx(estimate, rel=0.02, abs=2e-6)


def test_offset_shift_agrees_with_the_output_conductance(folder):
    # Iout = gm vd - go vout + I0, so moving OUT by v2_eq moves the offset by go v2_eq / gm
    level = headroom.levels()
    (at_vr, at_eq), tables = headroom.offsets(NETLIST, HOT, folder, level.v2_eq)
    conductance = headroom.output_conductance(NETLIST, HOT, level.v2_eq / 2, folder)
    centre = linear_range(tables[0]["vd"], tables[0]["iout"]).gm_centre
    assert at_eq - at_vr == pytest.approx(conductance * level.v2_eq / centre, rel=0.1)
