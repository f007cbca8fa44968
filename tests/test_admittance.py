import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from skyspiral import admittance, post, spec
from skyspiral.admittance import AdmittanceError, Band
from skyspiral.bench import elements
from skyspiral.measure import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "admittance"
NETLIST = ROOT / "cells" / "ota_lin.spice"

sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402

CASE_SWEEP = Band(make_cases.FREQUENCY, make_cases.FREQUENCY, 1)


def spread_limit():
    rows = [row for row in spec.read()["spec"] if row.get("name") == "ota_lin_go_spread"]
    assert len(rows) == 1 and rows[0]["unit"] == "%"
    return rows[0]["max"]


# facts of the bench

def test_swing_is_the_attractor_peak_times_u():
    point = admittance.point()
    assert admittance.swing() == pytest.approx(0.63 * point.unit, rel=1e-6)
    assert admittance.levels() == pytest.approx((-0.63 * point.unit, 0.0, 0.63 * point.unit), rel=1e-6)
    assert admittance.single().start == pytest.approx(point.f0)


def test_committed_include_is_current():
    assert (ROOT / "benches" / admittance.INCLUDE).read_text() == admittance.include_file()


def test_band_brackets_f0():
    found, f0 = admittance.band(), admittance.point().f0
    assert found.start < f0 < found.stop
    assert found.start * found.stop == pytest.approx(f0 ** 2, rel=1e-5)


def test_settings_without_the_table_fail(tmp_path):
    path = tmp_path / "benches.toml"
    path.write_text("[ota_lin_dc]\nspan_v = 0.25\nstep_v = 0.001\n")
    with pytest.raises(AdmittanceError, match=r"no table \[ota_lin_ac\]"):
        admittance.settings(path)


# reading a run

def test_good_run_gives_the_written_admittances():
    measurement = admittance.read_run(CASES / "good", make_cases.LEVELS, CASE_SWEEP)
    centre = measurement.at(make_cases.FREQUENCY)
    omega = 2 * math.pi * make_cases.FREQUENCY
    assert centre.y21 == pytest.approx(-make_cases.GM * complex(math.cos(make_cases.LAG), -math.sin(make_cases.LAG)))
    assert centre.y22.real == pytest.approx(1.0e-6)
    assert centre.y22.imag / omega == pytest.approx(make_cases.C_OUT + make_cases.C_INN_OUT)
    assert centre.capacitance("inp") == pytest.approx(make_cases.C_INP)
    assert centre.capacitance("inn") == pytest.approx(make_cases.C_INN + make_cases.C_INN_OUT)
    assert centre.out_current == pytest.approx(1.0e-7)
    low = measurement.at(make_cases.FREQUENCY, make_cases.LEVELS[0])
    assert low.y22.real == pytest.approx(1.3e-6)


def test_figures_of_the_good_run():
    figures = admittance.figures(admittance.read_run(CASES / "good", make_cases.LEVELS, CASE_SWEEP))
    assert figures["go_spread_pct"] == pytest.approx(100 * 0.3 / 20)
    assert figures["go_us"] == pytest.approx(1.0)
    assert figures["gm_ac_us"] == pytest.approx(20.0)
    assert figures["phase_deg"] == pytest.approx(-5.0)
    assert figures["cin_ff"] == pytest.approx(50.0)


@pytest.mark.parametrize("case, message", [
    ("cut", "not terminated"),
    ("garbled", "columns"),
    ("short", "rows, expected 3 levels"),
    ("other_frequency", "at 1.8e\\+06 Hz, expected 1.9e\\+06 Hz"),
    ("other_levels", "not one of the bench's levels"),
    ("not_held", "OUT sat at VR"),
])
def test_bad_run_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        admittance.read_run(CASES / case, make_cases.LEVELS, CASE_SWEEP)


def test_missing_file_fails(tmp_path):
    for name in ("ota_lin_ac_op.txt", "ota_lin_ac_vinp.txt", "ota_lin_ac_vinn.txt"):
        shutil.copy(CASES / "good" / name, tmp_path)
    with pytest.raises(MeasureError, match="ota_lin_ac_vout.txt: no such file"):
        admittance.read_run(tmp_path, make_cases.LEVELS, CASE_SWEEP)


@pytest.fixture
def case_bench(monkeypatch):
    monkeypatch.setattr(admittance, "levels", lambda: make_cases.LEVELS)
    monkeypatch.setattr(admittance, "single", lambda: CASE_SWEEP)


def test_post_prints_the_figures(case_bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "good"))
    assert post.main(["ota_lin_ac"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"go_spread_pct", "go_us", "gm_ac_us", "phase_deg", "cin_ff"}
    assert float(printed["go_spread_pct"]) == pytest.approx(1.5)


@pytest.mark.parametrize("case", ["cut", "garbled"])
def test_post_of_a_bad_run_fails_in_one_line(case, case_bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert post.main(["ota_lin_ac"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert captured.err.startswith("error: ota_lin_ac: ")


# go_spread

def test_spread_picks_the_larger_side_in_both_orders():
    y21 = -20e-6
    low_larger = {-0.09: 1.5e-6 + 1e-7j, 0.0: 1.0e-6, 0.09: 0.8e-6}
    high_larger = {-0.09: 1.2e-6, 0.0: 1.0e-6, 0.09: 0.4e-6 + 2e-7j}
    assert admittance.go_spread(low_larger, y21) == pytest.approx(2.5)
    assert admittance.go_spread(high_larger, y21) == pytest.approx(3.0)


@pytest.mark.parametrize("share, past", [(1.01, True), (0.99, False)])
def test_spread_near_the_limit(share, past):
    limit = spread_limit()
    y21 = 18e-6 * complex(math.cos(0.1), -math.sin(0.1))
    step = share * limit / 100 * abs(y21)
    spread = admittance.go_spread({-0.09: 1e-6 + step, 0.0: 1e-6, 0.09: 1e-6 - 0.5 * step}, y21)
    assert (spread > limit) == past
    assert spread == pytest.approx(share * limit)


def test_spread_without_a_centre_fails():
    with pytest.raises(AdmittanceError, match="OUT at VR"):
        admittance.go_spread({-0.09: 1e-6, 0.09: 1e-6}, -20e-6)


# the command

def test_measure_without_a_netlist_fails_in_one_line(tmp_path, capsys):
    assert admittance.main(["measure", "--netlist", str(tmp_path / "none.spice"), "--corner", "tt"]) == 1
    captured = capsys.readouterr().err.strip().splitlines()
    assert len(captured) == 1 and "no netlist" in captured[0]


def test_measure_at_an_unknown_corner_fails(capsys):
    assert admittance.main(["measure", "--corner", "nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err


def test_ngspice_error_stops_the_run(tmp_path):
    with pytest.raises(AdmittanceError, match="unknown subckt"):
        admittance.run_ngspice("* unknown cell\nx1 a b nokit_cell\n.control\nop\n.endc\n.end\n", tmp_path)


# second simulations at tt

def corner_deck(control, replace=None):
    """The ac deck's elements at tt with another control block."""
    lines = []
    for line in elements(admittance.DECK):
        if replace and line.split()[:1] == [replace[0]]:
            line = replace[1]
        lines.append(line)
    head = ["* second simulation", *admittance.corner_lines(spec.corners()["tt"]), f".include {NETLIST}",
            ".option reltol=1e-5"]
    return "\n".join(head + lines + [".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n"


def run(folder, text):
    (folder / "check.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("admittance")
    return admittance.measure(NETLIST, spec.corners()["tt"], folder), folder


def test_go_against_a_dc_slope(tt_run):
    measurement, folder = tt_run
    step = 0.002
    run(folder, corner_deck(["set wr_singlescale", f"dc vout {-2 * step} {2 * step} {step}",
                             "wrdata slope.txt i(vout)"]))
    table = read_wrdata(folder / "slope.txt", ("v-sweep", "iout"))
    # i(vout) flows out of OUT
    go_dc = -np.polyfit(table["v-sweep"], table["iout"], 1)[0]
    assert go_dc > 0

    # the same deck at 1 kHz, where Y22 is the DC slope
    (folder / "low").mkdir(exist_ok=True)
    low = admittance.measure(NETLIST, spec.corners()["tt"], folder / "low", sweep=Band(1e3, 1e3, 1))
    assert low.at(1e3).y22.real == pytest.approx(go_dc, rel=0.01)

    # at f0 the real part moves with frequency, but far less than by a factor of two
    centre = measurement.at(admittance.single().start)
    assert centre.y22.real == pytest.approx(go_dc, rel=0.25)
    assert centre.out_current == pytest.approx(-float(np.interp(0.0, table["v-sweep"], table["iout"])), rel=1e-3)


def project(folder, name, frequency, periods):
    """The complex amplitude of a transient column at frequency over its last periods."""
    table = read_wrdata(folder / name, ("time", "value"))
    time, value = table["time"], table["value"]
    start = time[-1] - periods / frequency
    grid = np.linspace(start, time[-1], 4000 * periods, endpoint=False)
    sampled = np.interp(grid, time, value)
    return 2 * np.mean(sampled * np.exp(-2j * math.pi * frequency * grid))


def sine_run(folder, source, frequency, amplitude):
    """Currents out of every pin, as complex amplitudes, with a sine on one source."""
    period = 1 / frequency
    held = {"vinp": "vinp inp vr", "vinn": "vinn inn vr", "vout": "vout out vr"}[source]
    run(folder, corner_deck(
        ["set wr_singlescale", f"tran {period / 400} {8 * period} 0 {period / 400}",
         "wrdata out.txt i(vout)", f"wrdata in.txt i({source})"],
        replace=(source, f"{held} dc 0 sin(0 {amplitude} {frequency})")))
    return project(folder, "out.txt", frequency, 4), project(folder, "in.txt", frequency, 4)


def test_admittances_against_a_transient(tt_run):
    measurement, folder = tt_run
    f0, amplitude = admittance.single().start, 2e-3
    centre = measurement.at(f0)
    # a sine of amplitude A is A exp(j(wt - pi/2)) in the projection, and each source's current
    # flows out of its pin
    drive = amplitude * np.exp(-0.5j * math.pi)

    out, into = sine_run(folder, "vinp", f0, amplitude)
    y21, y11 = -out / drive, -into / drive
    assert abs(y21) == pytest.approx(abs(centre.y21), rel=0.01)
    assert math.degrees(np.angle(y21 / centre.y21)) == pytest.approx(0.0, abs=0.3)
    assert y11.imag == pytest.approx(centre.input("inp").imag, rel=0.03)

    out, _ = sine_run(folder, "vout", f0, amplitude)
    y22 = -out / drive
    assert y22.real == pytest.approx(centre.y22.real, rel=0.02)
    assert y22.imag == pytest.approx(centre.y22.imag, rel=0.02)
