"""Writes the run folders of the ac bench cases: python3 tests/cases/admittance/make_cases.py"""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
FREQUENCY = 1.9e6
LEVELS = (-0.0882, 0.0, 0.0882)
SOURCES = ("vinp", "vinn", "vout")
OMEGA = 2 * math.pi * FREQUENCY

# a made-up ota_lin: gm 20 uS lagging 5 degrees, go 1.0 uS at VR rising to 1.3 uS at VR - swing,
# 50 fF on INP, 55 fF on INN, 40 fF on OUT, 2 fF from INN to OUT
GM = 20e-6
LAG = math.radians(5)
GO = {-0.0882: 1.3e-6, 0.0: 1.0e-6, 0.0882: 0.9e-6}
C_INP, C_INN, C_OUT, C_INN_OUT = 50e-15, 55e-15, 40e-15, 2e-15
OUT_CURRENT = {-0.0882: 2.0e-7, 0.0: 1.0e-7, 0.0882: 0.2e-7}


def matrix(level):
    """Current into each pin (INP, INN, OUT) per volt on each pin."""
    y21 = -GM * complex(math.cos(LAG), -math.sin(LAG))
    return [
        [1j * OMEGA * C_INP, 0, 0],
        [0, 1j * OMEGA * (C_INN + C_INN_OUT), -1j * OMEGA * C_INN_OUT],
        [y21, -y21 - 1j * OMEGA * C_INN_OUT, GO[level] + 1j * OMEGA * (C_OUT + C_INN_OUT)],
    ]


def number(value):
    return f"{value: .8e}"


def files(frequency=FREQUENCY, levels=LEVELS):
    """The four files of a run, as ngspice's wrdata writes them: each source's current flows out of
    its pin."""
    written = {"ota_lin_ac_op.txt": "".join(
        f" {number(1.0)} {number(level)} {number(level)} {number(-OUT_CURRENT[level])} \n" for level in levels)}
    for driven, source in enumerate(SOURCES):
        rows = []
        for level in levels:
            currents = [-row[driven] for row in matrix(level)]
            values = [frequency, level] + [part for value in currents for part in (value.real, value.imag)]
            rows.append(" " + " ".join(number(value) for value in values) + " \n")
        written[f"ota_lin_ac_{source}.txt"] = "".join(rows)
    return written


def write(name, changed=None):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    contents = files()
    if changed:
        changed(contents)
    for file, text in contents.items():
        (folder / file).write_text(text)


def cut(contents):
    text = contents["ota_lin_ac_vout.txt"]
    contents["ota_lin_ac_vout.txt"] = text[:len(text) - 40]


def garbled(contents):
    lines = contents["ota_lin_ac_vinp.txt"].splitlines(keepends=True)
    lines[1] = "Error: no such vector i(vinp)\n"
    contents["ota_lin_ac_vinp.txt"] = "".join(lines)


def short(contents):
    for source in SOURCES:
        lines = contents[f"ota_lin_ac_{source}.txt"].splitlines(keepends=True)
        contents[f"ota_lin_ac_{source}.txt"] = "".join(lines[:2])


def other_frequency(contents):
    contents.update({name: text for name, text in files(frequency=1.8e6).items() if name != "ota_lin_ac_op.txt"})


def other_levels(contents):
    for name, text in contents.items():
        contents[name] = text.replace("8.82000000e-02", "1.00000000e-01")


def not_held(contents):
    lines = contents["ota_lin_ac_op.txt"].splitlines(keepends=True)
    lines[2] = f" {number(1.0)} {number(0.0882)} {number(0.0)} {number(-2e-8)} \n"
    contents["ota_lin_ac_op.txt"] = "".join(lines)


if __name__ == "__main__":
    write("good")
    write("cut", cut)
    write("garbled", garbled)
    write("short", short)
    write("other_frequency", other_frequency)
    write("other_levels", other_levels)
    write("not_held", not_held)
