"""Writes the ota_lin_dc_*.txt cases in ngspice wrdata form.

The good transfer has a slope of 24 uS * (1 - 0.1 (vd/edge)^2), so it leaves the 10% band at
+150 mV and -130 mV. The supply current rises 1 nA per step from 8.05 uA. The other cases
are built from it:

    ota_lin_dc_cut.txt           cut inside line 300
    ota_lin_dc_coarse.txt        6 points over +/-250 mV
    ota_lin_dc_gap.txt           no points within +/-100 mV
    ota_lin_dc_milliamp.txt      iout written in mA
    ota_lin_dc_steep_inside.txt  gm / idd 1% below 1/UT at the coldest corner
    ota_lin_dc_steep_past.txt    gm / idd 1% above it

The steep cases saturate as imax tanh(gm vd / imax), with imax = 7.5 uA below idd.

PYTHONPATH=$PWD python3 tests/cases/make_ota_lin_dc.py
"""

import math
from pathlib import Path

import numpy as np

from skyspiral.bench import coldest_corner

GM = 24e-6
STEP = 1e-3
HERE = Path(__file__).resolve().parent
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
STEEP_IMAX = 7.5e-6


def table():
    vd = np.round(np.arange(-0.25, 0.25 + 0.5e-3, STEP), 9)
    edge = np.where(vd > 0, 0.15, 0.13)
    iout = 1e-7 + GM * (vd - 0.1 * vd**3 / (3 * edge**2))
    idd = 8.05e-6 + 1e-9 * np.arange(len(vd))
    return np.column_stack([vd + 0.6, vd, iout, idd])


def steep(rows, share):
    """rows with a tanh transfer whose centre gm is share / UT times idd at vd = 0."""
    rows = rows.copy()
    vd, idd = rows[:, 1], rows[:, 3]
    centre = int(np.argmin(np.abs(vd)))
    limit = CHARGE / (BOLTZMANN * (coldest_corner() + 273.15))

    # post takes the centre gm from the points one step either side of vd = 0
    target = share * limit * idd[centre]
    gm = STEEP_IMAX / STEP * math.atanh(target * STEP / STEEP_IMAX)
    rows[:, 2] = 1e-7 + STEEP_IMAX * np.tanh(gm * vd / STEEP_IMAX)
    return rows


def text(rows):
    header = "".join(f" {name:<16}" for name in ("v-sweep", "vd", "iout", "idd")) + " \n"
    body = "".join("".join(f" {value:.9e}" for value in row) + " \n" for row in rows)
    return header + body


def main():
    rows = table()
    good = text(rows)
    (HERE / "ota_lin_dc_good.txt").write_text(good)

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


if __name__ == "__main__":
    main()
