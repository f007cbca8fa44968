"""Writes ota_lin_dc_good.txt and ota_lin_dc_cut.txt in ngspice wrdata form.

The transfer has a slope of 24 uS * (1 - 0.1 (vd/edge)^2), so it leaves the 10% band at
+150 mV and -130 mV. The supply current rises 1 nA per step from 8.05 uA.

python3 tests/cases/make_ota_lin_dc.py
"""

from pathlib import Path

import numpy as np

GM = 24e-6
HERE = Path(__file__).resolve().parent


def table():
    vd = np.round(np.arange(-0.25, 0.25 + 0.5e-3, 1e-3), 9)
    edge = np.where(vd > 0, 0.15, 0.13)
    iout = 1e-7 + GM * (vd - 0.1 * vd**3 / (3 * edge**2))
    idd = 8.05e-6 + 1e-9 * np.arange(len(vd))
    return np.column_stack([vd + 0.6, vd, iout, idd])


def text(rows):
    header = "".join(f" {name:<16}" for name in ("v-sweep", "vd", "iout", "idd")) + " \n"
    body = "".join("".join(f" {value:.9e}" for value in row) + " \n" for row in rows)
    return header + body


def main():
    good = text(table())
    (HERE / "ota_lin_dc_good.txt").write_text(good)

    # cut inside line 300, as a run killed while writing
    lines = good.splitlines(keepends=True)
    (HERE / "ota_lin_dc_cut.txt").write_text("".join(lines[:300]) + lines[300][:15])


if __name__ == "__main__":
    main()
