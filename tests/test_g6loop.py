import math
import tempfile
from pathlib import Path

import numpy as np
import pytest

from skyspiral import admittance, g6loop, loop, post, spec, trim
from skyspiral.admittance import Admittances, Band, Measurement
from skyspiral.g6loop import Drawn, LoopBenchError, LoopRun
from skyspiral.measure import MeasureError
from skyspiral.sizes import read_table

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.toml"

# a made-up loop: ota_lin of gm G with 40 fF on each input and 30 fF on OUT, ota_g6 of gm6 by
# code with 60 fF on INP and 20 fF on OUT, real transconductances, over a coarse band
G = 20e-6
C = 2e-12
F0 = G / (2 * math.pi * C)
SWEEP = Band(1.0e6, 2.6e6, 5)
CODES = (0, 8, 15)
LIN_PINS = (40e-15, 40e-15, 30e-15)
G6_PINS = (60e-15, 0.0, 20e-15)


def lin_matrix(frequency, gm_inn=G):
    omega = 2 * math.pi * frequency
    c_inp, c_inn, c_out = LIN_PINS
    return np.array([[1j * omega * c_inp, 0, 0], [0, 1j * omega * c_inn, 0], [-G, gm_inn, 1j * omega * c_out]], complex)


def g6_matrix(frequency, gm6):
    omega = 2 * math.pi * frequency
    c_inp, c_inn, c_out = G6_PINS
    return np.array([[1j * omega * c_inp, 0, 0], [0, 1j * omega * c_inn, 0], [-gm6, gm6, 1j * omega * c_out]], complex)


def measurement(matrix_at, sweep=SWEEP):
    return Measurement({0.0: [Admittances(frequency=float(f), level=0.0, matrix=matrix_at(f), out_current=0.0)
                              for f in sweep.frequencies]})


def made_run(gm6):
    """A LoopRun of the made-up loop, gm6 in S by code."""
    return LoopRun(lin=measurement(lin_matrix),
                   g6={code: measurement(lambda f, code=code: g6_matrix(f, gm6[code])) for code in CODES})


def number(value):
    return f"{value: .8e}"


def write_run(folder, gm6, sweep=SWEEP, supply=1.2, change=None, lin=lin_matrix):
    """The files of a run of the bench, as its wrdata lines write them; each source's current flows
    out of its pin."""
    files = {}
    rows = []
    for code in CODES:
        levels = [level * supply for _, level in trim.pins("G6TRIM", code)]
        rows.append(" " + " ".join(number(value) for value in [supply, code, *levels, supply, 0.0, 0.0, 1e-8]) + " \n")
    files[g6loop.OP_FILE] = "".join(rows)
    for driven, source in enumerate(g6loop.LIN_SOURCES):
        rows = []
        for f in sweep.frequencies:
            currents = -lin(f)[:, driven]
            rows.append(" " + " ".join(number(value) for value in
                                       [f, *[part for c in currents for part in (c.real, c.imag)]]) + " \n")
        files[f"ota_g6_loop_{source}.txt"] = "".join(rows)
    for driven, source in enumerate(g6loop.G6_SOURCES):
        rows = []
        for code in CODES:
            for f in sweep.frequencies:
                currents = -g6_matrix(f, gm6[code])[:, driven]
                rows.append(" " + " ".join(number(value) for value in
                                           [f, code, *[part for c in currents for part in (c.real, c.imag)]]) + " \n")
        files[f"ota_g6_loop_{source}.txt"] = "".join(rows)
    if change:
        change(files)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


GM6 = {0: 0.25 * G, 8: 0.4 * G, 15: 0.5 * G}


def made_drawn():
    centre = made_run(GM6)
    return Drawn(*loop.drawn(C, centre.lin.at(F0), centre.g6[8].at(F0)))


def made_reach():
    return g6loop.Range(code0_end=-0.05, code15_end=-0.3, codes=CODES)


def row_limit(name):
    rows = [row for row in spec.read()["spec"] if row.get("name") == name]
    assert len(rows) == 1 and set(row for row in rows[0] if row in ("min", "max")) == {"min"}
    return rows[0]["min"]


# hand calculation through the bench's reader and the loop

def test_made_run_reads_back_and_gives_the_closed_forms(tmp_path):
    run = g6loop.read_run(write_run(tmp_path, GM6), SWEEP, CODES)
    drawn = made_drawn()
    # every pin on a node counts: V1 holds G1's INN and G2's OUT, V2 G1's OUT, G2's INP, G6's INP and OUT
    assert drawn.cx1 == pytest.approx(C - 40e-15 - 30e-15)
    assert drawn.cx2 == pytest.approx(C - 30e-15 - 40e-15 - 60e-15 - 20e-15)
    found = g6loop.spirals(run, drawn, F0)
    for code in CODES:
        # omega0 = sqrt(gm1 gm2 / (C1 C2)), sigma_eff = gm6 / (2 sqrt(gm1 |gm2| C2 / C1)) with C = Cx + pins
        assert found[code].omega0 == pytest.approx(math.sqrt(G * G / (C * C)), rel=1e-6)
        assert found[code].sigma == pytest.approx(-GM6[code] / (2 * G), rel=1e-5)
    assert found[None].sigma == pytest.approx(0.0, abs=1e-6)


def test_figures_of_the_made_run(tmp_path):
    run = g6loop.read_run(write_run(tmp_path, GM6), SWEEP, CODES)
    printed = g6loop.figures(run, made_drawn(), made_reach(), F0)
    assert set(printed) == {"sigma_eff_code0", "sigma_eff_code8", "sigma_eff_code15", "f0_mhz_code0",
                            "f0_mhz_code8", "f0_mhz_code15", "range_low", "range_high"}
    assert printed["sigma_eff_code0"] == pytest.approx(-0.125, rel=1e-5)
    assert printed["f0_mhz_code8"] == pytest.approx(F0 / 1e6, rel=1e-6)
    assert printed["range_low"] == pytest.approx(-0.125 + 0.05, rel=1e-4)
    assert printed["range_high"] == pytest.approx(-0.3 + 0.25, rel=1e-4)


# the rows' limits

def sigma_gm6(sigma):
    return -2 * sigma * G


@pytest.mark.parametrize("shift, past", [(-1e-4, True), (1e-4, False)])
def test_range_low_just_past_and_inside(tmp_path, shift, past):
    reach = made_reach()
    gm6 = {**GM6, 0: sigma_gm6(reach.code0_end + shift)}
    printed = g6loop.figures(g6loop.read_run(write_run(tmp_path, gm6), SWEEP, CODES), made_drawn(), reach, F0)
    assert printed["range_low"] == pytest.approx(shift, abs=2e-6)
    assert (printed["range_low"] < row_limit("ota_g6_range_low")) == past


@pytest.mark.parametrize("shift, past", [(1e-4, True), (-1e-4, False)])
def test_range_high_just_past_and_inside(tmp_path, shift, past):
    reach = made_reach()
    gm6 = {**GM6, 15: sigma_gm6(reach.code15_end + shift)}
    printed = g6loop.figures(g6loop.read_run(write_run(tmp_path, gm6), SWEEP, CODES), made_drawn(), reach, F0)
    assert printed["range_high"] == pytest.approx(-shift, abs=2e-6)
    assert (printed["range_high"] < row_limit("ota_g6_range_high")) == past


def test_margins_take_each_end_of_its_own():
    reach = made_reach()
    found = g6loop.margins({0: -0.04, 8: -0.2, 15: -0.31}, reach)
    assert found == pytest.approx({"range_low": 0.01, "range_high": 0.01})
    found = g6loop.margins({0: -0.31, 8: -0.2, 15: -0.04}, reach)
    assert found == pytest.approx({"range_low": -0.26, "range_high": -0.26})


# bad runs

def cut(files):
    text = files["ota_g6_loop_vg6out.txt"]
    files["ota_g6_loop_vg6out.txt"] = text[:len(text) - 30]


def garbled(files):
    lines = files["ota_g6_loop_vinp.txt"].splitlines(keepends=True)
    lines[2] = "Error: no such vector i(vinp)\n"
    files["ota_g6_loop_vinp.txt"] = "".join(lines)


def short(files):
    lines = files["ota_g6_loop_vg6inp.txt"].splitlines(keepends=True)
    files["ota_g6_loop_vg6inp.txt"] = "".join(lines[:-1])


def other_frequency(files):
    files["ota_g6_loop_vinn.txt"] = files["ota_g6_loop_vinn.txt"].replace(number(SWEEP.frequencies[1]), number(1.5e6))


def codes_swapped(files):
    lines = files["ota_g6_loop_vg6inn.txt"].splitlines(keepends=True)
    points = SWEEP.points
    files["ota_g6_loop_vg6inn.txt"] = "".join(lines[points:2 * points] + lines[:points] + lines[2 * points:])


def bits_reversed(files):
    # code 8 with G6TRIM0 high in place of G6TRIM3
    lines = files[g6loop.OP_FILE].splitlines(keepends=True)
    fields = lines[1].split()
    fields[2:6] = fields[2:6][::-1]
    lines[1] = " " + " ".join(fields) + " \n"
    files[g6loop.OP_FILE] = "".join(lines)


def not_held(files):
    lines = files[g6loop.OP_FILE].splitlines(keepends=True)
    fields = lines[2].split()
    fields[7] = number(2e-3)
    lines[2] = " " + " ".join(fields) + " \n"
    files[g6loop.OP_FILE] = "".join(lines)


def missing_code(files):
    files[g6loop.OP_FILE] = "".join(files[g6loop.OP_FILE].splitlines(keepends=True)[:2])


@pytest.mark.parametrize("change, message", [
    (cut, "not terminated"),
    (garbled, "columns"),
    (short, "rows, expected 3 codes of 5 frequencies"),
    (other_frequency, "at 1.5e\\+06 Hz, expected 1.4e\\+06 Hz"),
    (codes_swapped, "holds code 8, expected 0"),
    (bits_reversed, "G6TRIM3 at 0 V at code 8, expected 1.2 V"),
    (not_held, "OUT of ota_g6 sat at VR \\+0.002 V at code 15"),
    (missing_code, "2 operating points, expected 3"),
])
def test_bad_run_fails(tmp_path, change, message):
    write_run(tmp_path, GM6, change=change)
    with pytest.raises(MeasureError, match=message):
        g6loop.read_run(tmp_path, SWEEP, CODES)


@pytest.mark.parametrize("name", [g6loop.OP_FILE, "ota_g6_loop_vout.txt", "ota_g6_loop_vg6inn.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path, GM6)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match=f"{name}: no such file"):
        g6loop.read_run(tmp_path, SWEEP, CODES)


# the post script

@pytest.fixture
def made_bench(monkeypatch, tmp_path):
    include = tmp_path / "include.spi"
    drawn = made_drawn()
    include.write_text(f"* made\n.param cx1={drawn.cx1 * 1e15:.6f}f cx2={drawn.cx2 * 1e15:.6f}f\n")
    monkeypatch.setattr(g6loop, "COMMITTED", include)
    monkeypatch.setattr(admittance, "band", lambda: SWEEP)
    return tmp_path


def test_post_prints_the_figures(made_bench, monkeypatch, capsys):
    write_run(made_bench / "run", GM6)
    monkeypatch.setenv("SIGNOFF_DIR", str(made_bench / "run"))
    assert post.main(["ota_g6_loop"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(printed) == 8
    assert float(printed["sigma_eff_code8"]) == pytest.approx(-0.2, rel=1e-4)
    # the committed study's ends
    reach = g6loop.study()
    assert float(printed["range_low"]) == pytest.approx(-0.125 - reach.code0_end, rel=1e-4)


@pytest.mark.parametrize("change", [cut, garbled, bits_reversed])
def test_post_of_a_bad_run_fails_in_one_line(made_bench, monkeypatch, capsys, change):
    write_run(made_bench / "run", GM6, change=change)
    monkeypatch.setenv("SIGNOFF_DIR", str(made_bench / "run"))
    assert post.main(["ota_g6_loop"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert captured.err.startswith("error: ota_g6_loop: ")


def test_post_without_a_spiral_fails_in_one_line(made_bench, monkeypatch, capsys):
    # G1 and G2 of one sign: both roots real
    write_run(made_bench / "run", GM6, lin=lambda f: lin_matrix(f, gm_inn=-G))
    monkeypatch.setenv("SIGNOFF_DIR", str(made_bench / "run"))
    assert post.main(["ota_g6_loop"]) == 1
    captured = capsys.readouterr().err.strip().splitlines()
    assert len(captured) == 1 and "positive imaginary part" in captured[0]


# files of the study and the include

@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("[g6\n", "not a TOML file"),
    ("[lead]\nc_ns = 20\n", "no table \\[g6\\]"),
    ("[g6]\nsigma_eff_low = -0.1\nsigma_eff_high = -0.3\ncodes = 16\ncode_centre = 8\n", "sigma_eff_low < sigma_eff_high"),
    ("[g6]\nsigma_eff_low = -0.3\nsigma_eff_high = -0.1\ncodes = 8\ncode_centre = 4\n", "do not fit the 4-bit trim"),
    ("[g6]\nsigma_eff_low = -0.3\nsigma_eff_high = \"-0.1\"\ncodes = 16\ncode_centre = 8\n", "not a number"),
])
def test_bad_study_fails(tmp_path, text, message):
    path = tmp_path / "trim.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LoopBenchError, match=message):
        g6loop.study(path)


def test_study_gives_its_ends_and_codes():
    reach = g6loop.study()
    assert reach.codes == (0, 8, 15)
    assert reach.code15_end < reach.code0_end < 0


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    (".param cx1=1.8p\n", "no .param cx2"),
    (".param cx1=1.8p cx2=large\n", "cx2 = 'large' is not a capacitance"),
    (".param cx1=1.8 cx2=1.5p\n", "cx1 = 1.8 is not a capacitance in F"),
])
def test_bad_include_fails(tmp_path, text, message):
    path = tmp_path / "include.spi"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LoopBenchError, match=message):
        g6loop.drawn_capacitors(path)


def test_include_carries_the_sizes():
    text = g6loop.COMMITTED.read_text()
    table = read_table(SIZES, "ota_g6")
    assert f"g6_iunit={table['unit_current_ua']}u" in text
    assert f"xunit vbn vbn on vss sg13_lv_nmos w={table['tail_w']}u l={table['tail_l']:g}u" in text
    assert f"xswitch on supply vss vss sg13_lv_nmos w={table['switch_w']}u l={table['switch_l']}u" in text
    sweep = admittance.band()
    assert f"ac_fstart={sweep.start:.0f} ac_fstop={sweep.stop:.0f} ac_points={sweep.points}" in text
    # every code with its pin levels from the trim decoder, MSB first
    assert "g6_code_centre=8 g6_trim3_centre=1 g6_trim2_centre=0 g6_trim1_centre=0 g6_trim0_centre=0" in text


def test_committed_include_is_current():
    assert g6loop.COMMITTED.read_text() == g6loop.include_file()


# the doubled fault

def test_doubled_netlist_doubles_the_widths_of_the_fault():
    table = read_table(SIZES, "ota_g6")
    text = g6loop.doubled_netlist(g6loop.G6_NETLIST.read_text(), table)
    devices = [line.split() for line in text.splitlines() if line[:1] == "X"]
    original = [line.split() for line in g6loop.G6_NETLIST.read_text().splitlines() if line[:1] == "X"]
    assert len(devices) == len(original)
    mirror = table["mirror_w"]
    for new, old in zip(devices, original):
        width = next(field for field in old if field.startswith("w="))
        doubled = next(field for field in new if field.startswith("w="))
        # the fault keeps the mirror
        factor = 1 if float(width[2:-1]) == pytest.approx(mirror) else 2
        assert float(doubled[2:-1]) == pytest.approx(factor * float(width[2:-1]))
        assert [field for field in new if not field.startswith("w=")] == [field for field in old if not field.startswith("w=")]
    assert {float(field[2:-1]) for line in devices for field in line if field.startswith("w=")} == \
        {2 * table[key] for key in g6loop.WIDTHS} | {mirror}


def test_doubled_netlist_of_a_stranger_fails():
    table = read_table(SIZES, "ota_g6")
    text = g6loop.G6_NETLIST.read_text()
    pair = f"XM1A D1 INP S1 VSS sg13_lv_nmos w={table['pair_w']}u"
    assert pair in text
    with pytest.raises(LoopBenchError, match="XM1A is 1.3 um wide, no width of \\[ota_g6\\]"):
        g6loop.doubled_netlist(text.replace(pair, "XM1A D1 INP S1 VSS sg13_lv_nmos w=1.3u"), table)
    unused = "\n".join(line for line in text.splitlines() if not line.startswith("XM3") and not line.startswith("XM4"))
    with pytest.raises(LoopBenchError, match="no device takes mirror_w"):
        g6loop.doubled_netlist(unused, table)


def test_least_picks_the_smaller_in_both_orders():
    assert g6loop.least({"tt": 0.03, "ss_hot": 0.01}) == ("ss_hot", 0.01)
    assert g6loop.least({"tt": 0.01, "ss_hot": 0.03}) == ("tt", 0.01)
    assert g6loop.least({"tt": 0.01, "ss_hot": -0.02}) == ("ss_hot", -0.02)
    with pytest.raises(LoopBenchError):
        g6loop.least({})


def test_netlists_fall_back_to_the_schematic(tmp_path):
    (tmp_path / "ota_lin.spice").write_text(".subckt ota_lin\n.ends\n")
    chosen = g6loop.netlists(tmp_path)
    assert [(item.cell, item.extracted) for item in chosen] == [("ota_lin", True), ("ota_g6", False)]
    assert chosen[1].path == ROOT / "cells" / "ota_g6.spice"
    assert "ota_g6 cells/ota_g6.spice (schematic, no extraction yet)" in g6loop.named(chosen)


# runs at tt on the sized netlists

@pytest.fixture(scope="module")
def tt_run():
    with tempfile.TemporaryDirectory(prefix="test-g6loop-") as name:
        yield g6loop.measure(g6loop.LIN_NETLIST, g6loop.G6_NETLIST, spec.corners()["tt"], Path(name))


def test_code_8_against_the_real_admittance_estimate(tt_run):
    f0 = admittance.point().f0
    lin, g6 = tt_run.lin.at(f0), tt_run.g6[8].at(f0)
    found = g6loop.spirals(tt_run, g6loop.drawn_capacitors(), f0)

    # sigma_eff = -gm6 / (2 sqrt(gm1 |gm2| C2 / C1)), C1 = C2 = C once every pin is in
    estimate = -abs(g6.y21) / (2 * math.sqrt(abs(lin.y_inn) * abs(lin.y21)))
    # G6's share of sigma_eff; its lag turns a part of gm6 into capacitance on V2, so the share
    # falls a little under the estimate, far from half or twice it or the other sign
    share = (found[8].sigma - found[None].sigma) / estimate
    assert 0.75 < share < 1.25

    # omega0 = sqrt(gm1 |gm2| / (C1 C2)) to within the lag of G1 and G2
    omega0 = math.sqrt(abs(lin.y_inn) * abs(lin.y21)) / admittance.point().capacitance
    assert found[8].omega0 == pytest.approx(omega0, rel=0.05)


def test_codes_order_the_growth(tt_run):
    f0 = admittance.point().f0
    found = g6loop.spirals(tt_run, g6loop.drawn_capacitors(), f0)
    assert found[15].sigma < found[8].sigma < found[0].sigma < found[None].sigma < 0
    assert abs(tt_run.g6[15].at(f0).y21) > abs(tt_run.g6[8].at(f0).y21) > abs(tt_run.g6[0].at(f0).y21)


def test_include_cx_from_the_run(tt_run):
    drawn = g6loop.draw(tt_run, 8)
    committed = g6loop.drawn_capacitors()
    assert committed.cx1 == pytest.approx(drawn.cx1, abs=1e-17)
    assert committed.cx2 == pytest.approx(drawn.cx2, abs=1e-17)


def test_doubled_g6_at_code_0_beyond_the_sized_code_15_at_tt():
    rows = g6loop.doubled_run(g6loop.LIN_NETLIST, ["tt"], 1)
    fault, normal, margin = rows["tt"]
    assert fault < normal
    assert margin == pytest.approx(normal - fault)
