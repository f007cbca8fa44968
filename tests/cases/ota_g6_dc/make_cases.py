# Writes run folders of the ota_g6 dc bench in ngspice wrdata form, on the bench's own grid, for a
# made-up ota_g6: good/ holds every file of a run, and each other folder the one file that differs.
# At each code the slope is gm (1 - curve vd^2), the offset is that of the table below, and the
# supply current at vd = 0 is a share of the code's tail current from design/sizes.toml. The OUT
# sweep passes the current of the INP sweep at INP = INN with a slope of -go there.
#
#   PYTHONPATH=$PWD python3 tests/cases/ota_g6_dc/make_cases.py

from pathlib import Path

import numpy as np

from skyspiral import trim
from skyspiral.g6bench import INP_COLUMNS, PREFIX, SWEEP, tail
from skyspiral.bench import OUT_COLUMNS, sweep

HERE = Path(__file__).resolve().parent
VR = 0.69
VDD = 1.2
GM = {0: 5.3e-6, 8: 7.3e-6, 15: 8.3e-6}
OFFSET = {0: -3.2e-3, 8: -2.4e-3, 15: 1.9e-3}
CURVE = {0: 12.0, 8: 4.0, 15: 3.0}
GO = {0: 0.13e-6, 8: 0.19e-6, 15: 0.22e-6}
SUPPLY_SHARE = {0: 1.03, 8: 1.0, 15: 0.98}


def grid():
    steps = sweep(name=SWEEP)
    return np.round(np.arange(-steps.span, steps.span + steps.step / 2, steps.step), 9)


def centre_current(code):
    return -GM[code] * OFFSET[code]


def inp_rows(code):
    vd = grid()
    iout = GM[code] * (vd - CURVE[code] * vd**3 / 3) + centre_current(code)
    idd = SUPPLY_SHARE[code] * tail().current(code) + 0.5 * (iout - centre_current(code))
    levels = [np.full_like(vd, level * VDD) for _, level in trim.pins(PREFIX, code)]
    flat = np.full_like(vd, VR)
    return np.column_stack([vd, vd, iout, idd, flat, flat, np.full_like(vd, VDD), *levels])


def out_rows(code):
    vo = grid()
    iout = centre_current(code) - GO[code] * vo - 1e-6 * vo**2
    flat = np.full_like(vo, VR)
    return np.column_stack([vo, vo, iout, np.zeros_like(vo), flat, flat])


def text(rows, columns):
    header = "".join(f" {name:<16}" for name in columns) + " \n"
    return header + "".join("".join(f" {value:.9e}" for value in row) + " \n" for row in rows)


def write(folder, name, content):
    folder = HERE / folder
    folder.mkdir(exist_ok=True)
    (folder / name).write_text(content)


def main():
    for code in GM:
        write("good", f"ota_g6_dc_inp_{code}.txt", text(inp_rows(code), INP_COLUMNS))
        write("good", f"ota_g6_dc_out_{code}.txt", text(out_rows(code), OUT_COLUMNS))

    # a run killed while writing, inside line 120
    lines = text(inp_rows(8), INP_COLUMNS).splitlines(keepends=True)
    write("cut", "ota_g6_dc_inp_8.txt", "".join(lines[:120]) + lines[120][:40])

    # an ngspice message in the middle of a table
    lines = text(out_rows(15), OUT_COLUMNS).splitlines(keepends=True)
    lines[150] = "Error: no such vector vo\n"
    write("garbled", "ota_g6_dc_out_15.txt", "".join(lines))

    # a sweep that stopped at vd = +50 mV
    rows = inp_rows(0)
    write("short", "ota_g6_dc_inp_0.txt", text(rows[rows[:, 1] <= 0.05 + 1e-9], INP_COLUMNS))

    # a deck that writes no trim pins
    columns = INP_COLUMNS[:7]
    write("no_pins", "ota_g6_dc_inp_8.txt", text(inp_rows(8)[:, :7], columns))


if __name__ == "__main__":
    main()
