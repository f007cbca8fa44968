import math
import tomllib

import numpy as np
import pytest

from conftest import ROOT, sizes_file
from skyspiral import hystbench, kit
from skyspiral.hystbench import (EarlySwitch, Drive, Hysteresis, HystBenchError, Steps, Window, figures,
                                 held_steps, ramp_delays, reversed_code, switch_moments, zero_slope)
from skyspiral.measure import MeasureError, read_wrdata

CASES = ROOT / "tests" / "cases" / "hyst"
with open(CASES / "cases.toml", "rb") as handle:
    EXPECTED = tomllib.load(handle)
COMMON = EXPECTED["common"]
NS = 1e-9
STEPS = Steps(f1_low=COMMON["low"]["f1"], f1_high=COMMON["high"]["f1"],
              f2_low=COMMON["low"]["f2"], f2_high=COMMON["high"]["f2"])
UP = Window(COMMON["windows"]["up"][0] * NS, COMMON["windows"]["up"][1] * NS, True)
DOWN = Window(COMMON["windows"]["down"][0] * NS, COMMON["windows"]["down"][1] * NS, False)
SETTLE, EDGE = COMMON["settle_ns"] * NS, COMMON["edge_ns"] * NS
RAMP = Window(COMMON["ramp"]["start"] * NS, COMMON["ramp"]["end"] * NS, True)


def run(name):
    return read_wrdata(CASES / f"{name}.txt", hystbench.TRAN_COLUMNS)


def cases(prefix, key):
    return sorted(name for name, case in EXPECTED.items() if name.startswith(prefix) and key in case)


# window runs

@pytest.mark.parametrize("name", cases("window", "moments"))
def test_window_runs(name):
    up, down, extra = switch_moments(run(name), STEPS, UP, DOWN, EDGE, SETTLE)
    assert [up / NS, down / NS] == pytest.approx(EXPECTED[name]["moments"], abs=1e-6)
    assert extra == EXPECTED[name]["chatter"]


@pytest.mark.parametrize("name", cases("window", "early"))
def test_a_switch_before_its_window_settled_asks_for_a_wider_margin(name):
    with pytest.raises(EarlySwitch) as raised:
        switch_moments(run(name), STEPS, UP, DOWN, EDGE, SETTLE)
    assert raised.value.rising == (EXPECTED[name]["early"] == "up")


@pytest.mark.parametrize("name", cases("window", "fails"))
def test_window_runs_that_give_no_threshold_fail(name):
    with pytest.raises(HystBenchError, match=EXPECTED[name]["fails"]) as raised:
        switch_moments(run(name), STEPS, UP, DOWN, EDGE, SETTLE)
    assert not isinstance(raised.value, EarlySwitch)


def test_the_level_is_in_at_the_switch():
    table = run("window_good")
    up, down, _ = switch_moments(table, STEPS, UP, DOWN, EDGE, SETTLE)
    # IN rises from 40 to 50 mV over the up window and falls from 5 to -3 mV over the down window
    assert hystbench.level_at(table, up) == pytest.approx(0.04 + 0.01 * (2000.4 - 1000) / 2000)
    assert hystbench.level_at(table, down) == pytest.approx(0.005 - 0.008 * (5000.3 - 4000) / 2000)


def test_the_held_steps_of_a_run():
    table = run("window_good")
    steps = held_steps(table, 2500 * NS)
    assert steps.height("f1") == pytest.approx(COMMON["low"]["f1"] - COMMON["high"]["f1"])
    assert steps.height("f2") == pytest.approx(COMMON["low"]["f2"] - COMMON["high"]["f2"])


def test_a_run_whose_output_does_not_step_fails():
    with pytest.raises(HystBenchError, match="F2 sinks"):
        held_steps(run("no_step"), 2500 * NS)


@pytest.mark.parametrize("name", ["cut", "garbled", "missing"])
def test_garbled_or_missing_ngspice_output_fails(name):
    with pytest.raises(MeasureError):
        run(name)


# ramps

@pytest.mark.parametrize("name", cases("ramp", "delays"))
def test_ramp_delays(name):
    delays, extra = ramp_delays(run(name), STEPS, COMMON["ramp"]["threshold"], RAMP, EDGE)
    assert {key: value / NS for key, value in delays.items()} == pytest.approx(EXPECTED[name]["delays"], abs=1e-6)
    assert extra == EXPECTED[name]["chatter"]


@pytest.mark.parametrize("name", cases("ramp", "fails"))
def test_ramps_that_give_no_delay_fail(name):
    with pytest.raises(HystBenchError, match=EXPECTED[name]["fails"]):
        ramp_delays(run(name), STEPS, COMMON["ramp"]["threshold"], RAMP, EDGE)


def test_a_ramp_that_never_reaches_the_threshold_fails():
    with pytest.raises(HystBenchError, match="did not pass"):
        ramp_delays(run("ramp_f1_later"), STEPS, 0.2, RAMP, EDGE)


def test_the_figure_takes_the_later_output_in_both_orders():
    for name in ("ramp_f1_later", "ramp_f2_later"):
        delays, _ = ramp_delays(run(name), STEPS, COMMON["ramp"]["threshold"], RAMP, EDGE)
        assert max(delays.values()) == pytest.approx(25 * NS)


# the zero-slope threshold

@pytest.mark.parametrize("power", [2 / 3, 1.0])
def test_a_lag_at_the_given_power_extrapolates_exactly(power):
    readings = [(slope, 0.05 + 4e-5 * slope ** power) for slope in (3e4, 6e3, 1.2e3)]
    assert zero_slope(readings, power) == pytest.approx(0.05, abs=1e-12)


@pytest.mark.parametrize("power, inside", [(0.5, True), (0.9, False)])
def test_a_lag_at_another_power_misses_by_part_of_the_slowest_lag(power, inside):
    # a lag under the assumed power leaves the reading between the threshold and the slowest reading;
    # one over it carries the extrapolation past the threshold
    readings = [(slope, 0.05 + 2e-5 * slope ** power) for slope in (6e3, 1.2e3)]
    found = zero_slope(readings, 2 / 3)
    assert (0.05 < found < readings[-1][1]) == inside
    assert abs(found - 0.05) < 0.75 * (readings[-1][1] - 0.05)


def test_the_falling_threshold_extrapolates_the_other_way():
    readings = [(6e3, 0.003 - 3e-4), (1.2e3, 0.003 - 1.2e-4)]
    assert readings[-1][1] < zero_slope(readings, 2 / 3) <= 0.003


@pytest.mark.parametrize("readings", [[(5e2, 0.05), (2e3, 0.051)], [(2e3, 0.05), (2e3, 0.051)], [(2e3, 0.05)]])
def test_readings_not_slowing_down_fail(readings):
    with pytest.raises((HystBenchError, ValueError)):
        zero_slope(readings, 2 / 3)


# drives

def test_a_drive_is_a_pwl_of_its_ramps():
    drive = Drive(-0.1)
    assert drive.ramp(0.1, 2e5) == pytest.approx((0.0, 1e-6))
    drive.hold(5e-8)
    drive.hold(0)
    drive.ramp(0.0, 1e5)
    flat = [value for point in drive.points for value in point]
    assert flat == pytest.approx([0, -0.1, 1e-6, 0.1, 1.05e-6, 0.1, 2.05e-6, 0.0])
    assert drive.vector().split() == ["0", "-0.1", "1e-06", "0.1", "1.05e-06", "0.1", "2.05e-06", "0"]


def test_window_drives_start_below_x_l_and_hold_before_each_window():
    found = hystbench.settings()
    margins = {True: 0.002, False: 0.0015}
    drive, up, down = hystbench.window_drive(found, 2e3, 0.047, 0.0025, margins, 1e-6)
    assert drive.points[0][1] == pytest.approx(0.0025 - found.start_below)
    start = drive.points[int(np.searchsorted([t for t, _ in drive.points], up.start))][1]
    assert start == pytest.approx(0.047 - 0.002)
    assert up.end - up.start == pytest.approx((0.002 + found.window_end) / 2e3)
    assert down.end - down.start == pytest.approx((0.0015 + found.window_end) / 2e3)
    # the hold before each window
    times = [t for t, _ in drive.points]
    assert up.start - times[times.index(up.start) - 1] == pytest.approx(1e-6)


def test_a_window_may_end_a_margin_past_the_last_reading():
    found = hystbench.settings()
    margins = {True: 0.01, False: 0.01}
    drive, up, down = hystbench.window_drive(found, 3e4, 0.047, 0.0035, margins, 1e-7, end=0.01)
    assert drive.points[-1][1] == pytest.approx(0.0035 - 0.01)
    assert up.end - up.start == pytest.approx(0.02 / 3e4)
    assert down.end - down.start == pytest.approx(0.02 / 3e4)


def test_ramp_drives_begin_their_lead_before_the_threshold_or_at_the_outer_level():
    found = hystbench.settings()
    slow, window = hystbench.ramp_drive(found, 5e4, 0.047, True)
    assert slow.points[0][1] == found.low
    assert window.start == pytest.approx(slow.points[1][0])
    assert slow.points[1][1] == pytest.approx(0.047 - 5e4 * found.ramp_lead)
    assert slow.points[1][0] == pytest.approx((slow.points[1][1] - found.low) / found.approach)
    fast, window = hystbench.ramp_drive(found, 2.6e6, 0.003, False)
    assert fast.points[0][1] == found.high and window.start == 0


def test_slope_names():
    assert [hystbench.slope_name(slope) for slope in hystbench.settings().ramps] == ["0p05", "0p2", "0p6", "2p6"]


# settings, sizes and the include

@pytest.mark.parametrize("case, says", [
    ("garbled.toml", "not a TOML file"),
    ("no_table.toml", r"no table \[hyst\]"),
    ("low_above_vr.toml", "below VR"),
    ("slopes_rising.toml", "must lie under"),
    ("margins_short.toml", "one value for each"),
    ("delay_slope_not_ramped.toml", "delay_up_mv_per_ns is not one of"),
    ("steps_short.toml", "one step for each"),
    ("uneven_gm_step.toml", "gm_step_v does not divide"),
    ("text_settle.toml", "settle_ns is not a number"),
    ("negative_hold.toml", "not a number of 0 or more"),
    ("lag_over_one.toml", "lag_exponent must lie above 0 and at most 1"),
])
def test_bench_settings_that_cannot_be_used_fail(case, says):
    with pytest.raises(HystBenchError, match=says):
        hystbench.settings(CASES / "settings" / case)


def test_the_committed_settings_read():
    found = hystbench.settings()
    assert found.windows[-1] < found.windows[0] < found.fast
    assert found.delay_up in found.ramps and found.delay_down in found.ramps


def test_the_tail_current_follows_the_corner():
    assert hystbench.tail_current_ua("tt") == pytest.approx(3.581416)
    assert hystbench.tail_current_ua("ss_hot") == pytest.approx(4.995975)


def test_a_corner_without_a_tail_current_fails():
    with pytest.raises(HystBenchError, match="0 .* rows named 'nokit'"):
        hystbench.tail_current_ua("nokit")


def test_the_committed_include_is_the_built_one():
    assert (ROOT / hystbench.INCLUDE).read_text() == hystbench.include_text()


def test_the_stand_ins_follow_the_sizes():
    text = hystbench.include_text()
    lin = tomllib.loads((ROOT / "design" / "sizes.toml").read_text())
    cell, deg = lin["hyst"], lin["ota_lin"]
    reference = kit.rppd_resistance(deg["deg_w"], deg["deg_l"])
    volts = float(text.split("vref_rppd=")[1].split()[0])
    # the reference gives 1 uA at tt, 27 C, and each F source scales it to its stand-in
    assert volts == pytest.approx(1e-6 * reference, rel=1e-6)
    units = tomllib.loads((ROOT / "benches" / "benches.toml").read_text())["hyst_bias"]["vbh_diode_units"]
    assert f"fhyst supply vbh vsense {units * cell['unit_current_ua']:g}" in text
    assert f"fstep supply drain vsense {cell['step_unit_current_ua']:g}" in text
    assert f"fsink steer vss vsense {cell['f2_units'] * cell['step_unit_current_ua']:g}" in text
    diodes = [line for line in text.splitlines() if line.startswith("xdiode")]
    assert len(diodes) == units
    assert all(f"vbh vbh vss vss sg13_lv_nmos w={cell['unit_w']:g}u l={cell['unit_l']:g}u" in line for line in diodes)
    assert f"xsteer supply supply steer vss sg13_lv_nmos w={cell['f2_steer_w']:g}u l={cell['steer_l']:g}u" in text


def test_a_sizes_file_without_the_step_unit_fails(tmp_path):
    path = sizes_file(tmp_path, "hyst", step_unit_current_ua='"text"')
    with pytest.raises(HystBenchError, match="step_unit_current_ua is not a number"):
        hystbench.stand_ins(path)


def test_the_deck_includes_ota_lin_only_where_the_netlist_lacks_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hyst IN F1 F2 VR VBN VBH VBS G4TRIM3 G4TRIM2 G4TRIM1 G4TRIM0 VDD VSS\n.ends\n")
    assert not hystbench.defines_ota_lin(netlist)
    netlist.write_text(netlist.read_text() + ".SUBCKT ota_lin INP INN OUT VBN VDD VSS\n.ends\n")
    assert hystbench.defines_ota_lin(netlist)
    text = hystbench.deck_text("h.spice", netlist, "b.spi", 4.995975)
    assert ".include cells.spice" not in text and "ota_lin.spice" not in text
    assert ".param itail=4.995975u" in text
    assert "vg4trim3 g4trim3 0 {vdd * g4trim3}" in text


# figures

def hysteresis(lower):
    return Hysteresis(upper=0.0465, lower=lower, steps=Steps(0.0, -4.4e-6, 0.0, -3.3e-6), readings=())


@pytest.mark.parametrize("lower, sign", [(0.0028, -1), (0.0050, 1)])
def test_figures_in_both_signs_of_the_offset(lower, sign):
    printed = figures(8, hysteresis(lower), 23e-6, 0.0039)
    assert math.copysign(1, printed["xl_offset_mv"]) == sign
    assert printed["xl_offset_abs_mv"] == pytest.approx(abs(1e3 * (lower - 0.0039)))
    assert printed["width_norm"] == pytest.approx((0.0465 - lower) * 23e-6 / 3.3e-6)
    assert printed["step_ratio_err_pct"] == pytest.approx(100 * abs(4.4 / 3.3 / 1.35 - 1))
    assert printed["u_mv"] == pytest.approx(1e3 * 3.3e-6 / 23e-6)


@pytest.mark.parametrize("code, other", [(8, 1), (1, 8), (12, 3), (6, 6), (0, 0), (15, 15)])
def test_reversed_codes(code, other):
    assert reversed_code(code) == other


def test_an_unknown_bench_kind_fails():
    with pytest.raises(HystBenchError, match="no bench kind 'sweeps'"):
        hystbench.bench(kind="sweeps")


@pytest.mark.parametrize("argv", [[], ["delays"]])
def test_the_command_without_signoff_fails(monkeypatch, capsys, argv):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert hystbench.main(argv) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_the_command_at_a_corner_without_a_tail_current_fails(monkeypatch, capsys, tmp_path):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h.spice"),
                        ("SIGNOFF_NETLIST", ROOT / "cells" / "hyst.spice"), ("SIGNOFF_CORNER", "nokit")):
        monkeypatch.setenv(name, str(value))
    assert hystbench.main([]) == 1
    assert "rows named 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / hystbench.DECK).exists()


class Silent:
    """A session that answers every block and writes what a wrdata block names from a case file."""

    def __init__(self, case):
        self.case = case

    def send(self, *commands):
        for command in commands:
            if command.startswith("wrdata"):
                name = command.split()[1]
                if self.case is not None:
                    (self.folder / name).write_text((CASES / self.case).read_text())
        return ""


@pytest.mark.parametrize("case", [None, "cut.txt", "garbled.txt"])
def test_a_transient_without_its_file_fails(tmp_path, case):
    session = Silent(case)
    session.folder = tmp_path
    run = hystbench.Run(session, tmp_path, hystbench.settings())
    with pytest.raises(MeasureError):
        run.transient(Drive(0.0), 1e-8, "hyst_c08_coarse")


# the corner crossings

CROSSING = ("slow and cold: ss, wcs, 1.08 V, -40 C", "ss", "res_wcs", 1.08, -40.0)


def crossing_values(**changed):
    values = {"code": 8, "width_norm": 0.3, "step_ratio_err_pct": 0.1, "xl_offset_mv": -0.4,
              "delay_up_norm": 0.2, "delay_down_norm": 0.2, "gm2_us": 22.8, "chatter": 0}
    return {**values, **changed}


@pytest.mark.parametrize("figure, value, marked", [
    ("width_norm", 0.2699, True), ("width_norm", 0.2701, False), ("width_norm", 0.3301, True),
    ("xl_offset_mv", -1.001, True), ("xl_offset_mv", 1.001, True), ("xl_offset_mv", 0.999, False),
    ("delay_up_norm", 0.2301, True), ("delay_down_norm", 0.2301, True), ("delay_down_norm", 0.2299, False),
    ("step_ratio_err_pct", 1.001, True), ("gm2_us", 1e3, False),
])
def test_a_crossing_past_a_limit_is_marked(figure, value, marked):
    text = hystbench.crossing_text([("a crossing", "tt", crossing_values(**{figure: value}))], "hyst.spice")
    digits = next(places for name, _, places, _, _ in hystbench.CROSSING_COLUMNS if name == figure)
    assert (f"**{value:.{digits}f}**" in text) == marked


def test_the_crossing_marks_follow_the_specification():
    assert hystbench.row_limits()["hyst_cell_width"] == (0.27, 0.33)
    assert hystbench.row_limits()["hyst_xl_offset_abs"] == (None, 1)


def test_a_specification_without_a_marking_row_fails(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text("[library]\n")
    with pytest.raises(HystBenchError):
        hystbench.row_limits(path)


def test_the_crossing_header_names_the_kit_sections(tmp_path):
    hystbench.crossing_header(CROSSING, tmp_path / "header.spice")
    lines = (tmp_path / "header.spice").read_text().splitlines()
    assert lines[0].endswith("cornerMOSlv.lib mos_ss") and lines[1].endswith("cornerRES.lib res_wcs")
    assert lines[2:] == [".option seed=1", ".temp -40", ".param vdd=1.08"]


def test_a_crossing_takes_the_tail_of_its_transistors_corner():
    assert hystbench.crossing_tail(CROSSING) == ("ss_hot", hystbench.tail_current_ua("ss_hot"))


def test_a_crossing_of_transistors_without_a_corner_fails():
    with pytest.raises(HystBenchError, match="no corner of the specification has nokit transistors"):
        hystbench.crossing_tail(("nokit", "nokit", "res_typ", 1.2, 27.0))


def test_crossings_without_a_netlist_fail(tmp_path):
    with pytest.raises(HystBenchError, match="no such file"):
        hystbench.crossing_rows(tmp_path / "hyst.spice", 1)
