# Writes the ota_lin_dc_*.txt cases in ngspice wrdata form, on the bench's own grid, with VR
# and INN at 0.57 V. The good transfer's slope is 24 uS * (1 - 0.1 (vd/edge)^2), so it leaves
# the 10% band at +150 mV and -130 mV. The supply current rises 1 nA per step from 8.05 uA.
# The good OUT sweep passes the same 0.1 uA at OUT = VR with a slope of -0.7 uS there.
#
#   PYTHONPATH=$PWD python3 tests/cases/make_ota_lin_dc.py

import math
from pathlib import Path

import numpy as np

from skyspiral.bench import bias, coldest_corner, sweep
from skyspiral.measure import thermal_voltage

GM = 24e-6
VR = 0.57
COLUMNS = ("v-sweep", "vd", "iout", "idd", "v(vr)", "v(inn)")
OUT_COLUMNS = ("v-sweep", "vo", "iout", "vd", "v(vr)", "v(inn)")
GO = 0.7e-6
HERE = Path(__file__).resolve().parent
STEEP_IMAX = 7.5e-6


def table():
    grid = sweep()
    vd = np.round(np.arange(-grid.span, grid.span + grid.step / 2, grid.step), 9)
    edge = np.where(vd > 0, 0.15, 0.13)
    iout = 1e-7 + GM * (vd - 0.1 * vd**3 / (3 * edge**2))
    idd = 8.05e-6 + 1e-9 * np.arange(len(vd))
    vr = np.full_like(vd, VR)
    return np.column_stack([vd, vd, iout, idd, vr, vr])


def out_table():
    grid = sweep()
    vo = np.round(np.arange(-grid.span, grid.span + grid.step / 2, grid.step), 9)
    iout = 1e-7 - GO * vo - 2e-6 * vo**2
    vr = np.full_like(vo, VR)
    return np.column_stack([vo, vo, iout, np.zeros_like(vo), vr, vr])


def steep(rows, share):
    """rows with a tanh transfer whose centre gm is share / UT times idd at vd = 0."""
    rows = rows.copy()
    vd, idd = rows[:, 1], rows[:, 3]
    centre = int(np.argmin(np.abs(vd)))
    limit = 1 / thermal_voltage(coldest_corner())

    # post takes the centre gm from the points one step either side of vd = 0
    step = sweep().step
    target = share * limit * idd[centre]
    gm = STEEP_IMAX / step * math.atanh(target * step / STEEP_IMAX)
    rows[:, 2] = 1e-7 + STEEP_IMAX * np.tanh(gm * vd / STEEP_IMAX)
    return rows


def scaled(rows, share):
    """rows with both currents scaled so that idd at vd = 0 is share times both tails' bias."""
    rows = rows.copy()
    centre = int(np.argmin(np.abs(rows[:, 1])))
    factor = share * 2e-6 * bias().tail_current_ua / rows[centre, 3]
    rows[:, 2:4] *= factor
    return rows


def text(rows, columns=COLUMNS):
    header = "".join(f" {name:<16}" for name in columns) + " \n"
    body = "".join("".join(f" {value:.9e}" for value in row) + " \n" for row in rows)
    return header + body


def main():
    rows = table()
    good = text(rows)
    (HERE / "ota_lin_dc_good.txt").write_text(good)
    (HERE / "ota_lin_dc_out_good.txt").write_text(text(out_table(), OUT_COLUMNS))

    # cut inside line 300, as a run killed while writing
    lines = good.splitlines(keepends=True)
    (HERE / "ota_lin_dc_cut.txt").write_text("".join(lines[:300]) + lines[300][:15])

    # sweeps that are not the bench's
    (HERE / "ota_lin_dc_coarse.txt").write_text(text(rows[::100]))
    (HERE / "ota_lin_dc_gap.txt").write_text(text(rows[np.abs(rows[:, 1]) >= 0.1 - 1e-9]))

    # wrong scale
    milliamp = rows.copy()
    milliamp[:, 2] *= 1e3
    (HERE / "ota_lin_dc_milliamp.txt").write_text(text(milliamp))
    (HERE / "ota_lin_dc_steep_inside.txt").write_text(text(steep(rows, 0.99)))
    (HERE / "ota_lin_dc_steep_past.txt").write_text(text(steep(rows, 1.01)))
    both = rows.copy()
    both[:, 2:4] *= 1e3
    (HERE / "ota_lin_dc_both_milliamp.txt").write_text(text(both))
    for name, share in (("low_past", 0.49), ("low_inside", 0.51), ("high_inside", 1.95), ("high_past", 2.05)):
        (HERE / f"ota_lin_dc_idd_{name}.txt").write_text(text(scaled(rows, share)))


if __name__ == "__main__":
    main()
