import dataclasses
import os

import numpy as np
import pytest

from conftest import ROOT
from skyspiral import hystbench
from skyspiral.measure import read_wrdata
from skyspiral.session import Session, prepare

HEADER = ROOT / "tests" / "fixtures" / "signoff" / "header_tt.spice"
CODE = 8
# G4's devices on IN and on VTH, and G3's tail, in the schematic netlist
G4_A = ("xg4aa", "xg4ab")
G4_B = ("xg4ba", "xg4bb")
G3_TAIL = ("xtsa", "xtsb")


def current(devices):
    return " + ".join(f"@n.xdut.{device}.nsg13_lv_nmos[ids]" for device in devices)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """A session on the bench's deck at tt, code 8, on the schematic netlist, with the bench's
    thresholds and steps at that code."""
    folder = tmp_path_factory.mktemp("hyst_handcalc")
    header = folder / "header.spice"
    header.write_text(HEADER.read_text().replace("/opt/pdk", os.environ["PDK_ROOT"]))
    prepare(folder)
    (folder / hystbench.DECK).write_text(hystbench.deck_text(
        header, ROOT / "cells" / "hyst.spice", ROOT / hystbench.INCLUDE, hystbench.tail_current_ua("tt"),
        hystbench.LIN_NETLIST))
    with Session(hystbench.DECK, folder) as session:
        run = hystbench.Run(session, folder, hystbench.settings())
        yield run, run.hysteresis(CODE)


def sweep(run, start, stop, step, name, *vectors):
    """A dc sweep of IN that carries each point's solution to the next, from an operating point at
    start, where the state is the only one."""
    devices = " ".join(f"@n.xdut.{device}.nsg13_lv_nmos[ids]" for device in G4_A + G4_B)
    run.session.send(f"alter @vin[pwl] = [ 0 {start} 1 {start} ]", f"save vf2#branch {devices}",
                     f"dc vin {start} {stop} {step}",
                     *(f"let {label} = {expression}" for label, expression in vectors),
                     f"wrdata {name}.txt {' '.join(label for label, _ in vectors)}")
    return read_wrdata(run.folder / f"{name}.txt", ("v-sweep", *(label for label, _ in vectors)))


def test_the_width_against_the_g3_step_over_gm4(bench):
    run, hysteresis = bench

    # G3's tail, in the low state at IN far below X_L
    run.session.send("alter @vin[pwl] = [ 0 -0.1 1 -0.1 ]", "op")
    step = sum(run.session.values(*(f"@n.xdut.{device}.nsg13_lv_nmos[ids]" for device in G3_TAIL)).values())

    # gm4 at balance from the high state, where G3's step goes to VDD, 2 to 8 mV above X_L
    above = round(hysteresis.lower + 0.008, 4)
    table = sweep(run, 0.1, above - 0.006, -0.001, "hyst_gm4", ("apart", f"{current(G4_A)} - ({current(G4_B)})"))
    near = table["v-sweep"] <= above
    gm4, offset = np.polyfit(table["v-sweep"][near], table["apart"][near], 1)
    balance = -offset / gm4

    estimate = step / gm4
    print(f"G3 step {1e6 * step:.4f} uA, gm4 {1e6 * gm4:.4f} uS at {1e3 * balance:.3f} mV, "
          f"width {1e3 * estimate:.3f} mV from them and {1e3 * hysteresis.width:.3f} mV in the bench")
    # gm4 is taken near balance and the G3 tail far below X_L, while both move over the width
    assert hysteresis.width == pytest.approx(estimate, rel=0.05)
    assert balance == pytest.approx(hysteresis.lower, abs=0.5e-3)


def fold(table):
    """IN at the last point of the branch that the sweep followed."""
    state = table["state"] > 0.5
    index = int(np.argmax(state != state[0]))
    assert index > 0, "the sweep never left its branch"
    return table["v-sweep"][index - 1]


def test_the_zero_slope_thresholds_against_the_folds_of_dc_continuation(bench):
    run, hysteresis = bench
    share = f"(i(vf2) - ({hysteresis.steps.f2_low})) / ({hysteresis.steps.f2_high - hysteresis.steps.f2_low})"
    # each sweep starts outside the band, where the operating point holds the only state
    step = 2e-5
    upper = fold(sweep(run, round(hysteresis.lower - 0.01, 5), round(hysteresis.upper + 0.002, 5), step,
                       "hyst_fold_up", ("state", share)))
    lower = fold(sweep(run, round(hysteresis.upper + 0.01, 5), round(hysteresis.lower - 0.002, 5), -step,
                       "hyst_fold_down", ("state", share)))
    print(f"X_U {1e3 * hysteresis.upper:.4f} mV against the fold at {1e3 * upper:.4f} mV, "
          f"X_L {1e3 * hysteresis.lower:.4f} mV against {1e3 * lower:.4f} mV")
    assert abs(hysteresis.upper - upper) < 1e-4
    assert abs(hysteresis.lower - lower) < 1e-4


def test_a_delay_against_a_finer_time_step(bench):
    run, hysteresis = bench
    found = run.found
    slope = found.delay_up
    bench_step = dict(zip(found.ramps, found.ramp_steps))[slope]
    delays = {}
    for step in (bench_step, bench_step / 4):
        run.found = dataclasses.replace(found, ramp_steps=tuple(step for _ in found.ramps))
        delays[step] = max(run.delays(slope, hysteresis)[True].values())
    run.found = found
    print(f"rising delay at {slope / 1e6:g} mV/ns: {1e9 * delays[bench_step]:.3f} ns at a {1e9 * bench_step:g} ns "
          f"step, {1e9 * delays[bench_step / 4]:.3f} ns at {1e9 * bench_step / 4:g} ns")
    assert delays[bench_step] == pytest.approx(delays[bench_step / 4], abs=0.1e-9)
