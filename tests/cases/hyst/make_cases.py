# Writes runs of the hysteresis bench in ngspice wrdata form (time, IN from VR and the held outputs'
# currents) for a made-up hysteresis cell, and cases.toml, which gives each run's windows and what
# the bench must read from it. Each output's current steps between the held levels below in 0.2 ns
# at the listed half-step crossings.
#
#   PYTHONPATH=$PWD python3 tests/cases/hyst/make_cases.py

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
NS = 1e-9
LOW = {"f1": -2e-13, "f2": -1.5e-13}
HIGH = {"f1": -4.43e-6, "f2": -3.28e-6}
EDGE_NS = 0.2
SETTLE_NS = 300
EDGE_LIMIT_NS = 5

# window runs: up window 1000 to 3000 ns, down window 4000 to 6000 ns
WINDOWS = {"up": [1000, 3000], "down": [4000, 6000]}
WINDOW_IN = [(0, -0.01), (1000, 0.04), (3000, 0.05), (4000, 0.005), (6000, -0.003)]
WINDOW_CASES = {
    # name: (F1 crossings, F2 crossings in ns, what the bench reads)
    "window_good": ([2000.4, 5000.0], [2000.0, 5000.3], {"moments": [2000.4, 5000.3], "chatter": 0}),
    "window_f2_later": ([2000.0, 5000.3], [2000.4, 5000.0], {"moments": [2000.4, 5000.3], "chatter": 0}),
    "window_bounce": ([2000.0, 5000.0], [2000.0, 2000.8, 2001.2, 5000.0, 5001.0, 5004.9],
                      {"moments": [2000.0, 5000.0], "chatter": 0}),
    "window_chatter": ([2000.0, 5000.0], [2000.0, 2008.0, 2010.0, 5000.0], {"moments": [2000.0, 5000.0],
                                                                          "chatter": 2}),
    "window_chatter_past_edge": ([2000.0, 5000.0], [2000.0, 2005.1, 2005.5, 5000.0],
                                 {"moments": [2000.0, 5000.0], "chatter": 2}),
    "window_settled_just": ([1300.5, 5000.0], [1300.0, 5000.0], {"moments": [1300.5, 5000.0], "chatter": 0}),
    "window_early_up": ([1299.5, 5000.0], [1290.0, 5000.0], {"early": "up"}),
    "window_early_down": ([2000.0, 4299.0], [2000.0, 4200.0], {"early": "down"}),
    "window_before_start": ([900.0, 5000.0], [900.0, 5000.0], {"early": "up"}),
    "window_ends_just": ([2999.5, 5000.0], [2999.0, 5000.0], {"moments": [2999.5, 5000.0], "chatter": 0}),
    "window_late_up": ([3000.5, 5000.0], [2500.0, 5000.0], {"fails": "after its window ended"}),
    "window_late_down": ([2000.0, 6000.5], [2000.0, 5000.0], {"fails": "after its window ended"}),
    "window_never_up": ([], [], {"fails": "did not cross half its step up"}),
    "window_never_down": ([2000.0], [2000.0], {"fails": "did not cross half its step down"}),
    "window_fell_back": ([2000.0, 3500.0, 4500.0, 5000.0], [2000.0, 5000.0], {"fails": "fallen back low"}),
    "window_ends_high": ([2000.0, 5000.0, 5500.0], [2000.0, 5000.0], {"fails": "did not end low"}),
}

# ramps: IN from -10 mV at 500 ns at 0.1 mV/ns, through 40 mV at 1000 ns, to 140 mV at 2000 ns
RAMP = {"start": 500, "end": 1500, "threshold": 0.04, "passes": 1000}
RAMP_IN = [(0, -0.01), (500, -0.01), (2000, 0.14)]
RAMP_CASES = {
    "ramp_f1_later": ([1025.0], [1020.0], {"delays": {"f1": 25.0, "f2": 20.0}, "chatter": 0}),
    "ramp_f2_later": ([1020.0], [1025.0], {"delays": {"f1": 20.0, "f2": 25.0}, "chatter": 0}),
    "ramp_turn_on_glitch": ([100.0, 101.0, 1020.0], [100.0, 100.5, 1020.0], {"delays": {"f1": 20.0, "f2": 20.0},
                                                                           "chatter": 0}),
    "ramp_chatter": ([1020.0, 1030.0, 1032.0], [1020.0], {"delays": {"f1": 20.0, "f2": 20.0}, "chatter": 2}),
    "ramp_ends_just": ([1499.0], [1499.5], {"delays": {"f1": 499.0, "f2": 499.5}, "chatter": 0}),
    "ramp_late": ([1500.5], [1020.0], {"fails": "after the ramp ended"}),
    "ramp_never": ([], [1020.0], {"fails": "did not switch up"}),
    "ramp_high_before": ([400.0], [400.0], {"fails": "before the ramp began"}),
}


def grid(edges, stop):
    """100 ns points, and each edge's ends and middle."""
    points = set(np.round(np.arange(0, stop + 50, 100.0), 6))
    for moment in edges:
        points.update((moment - EDGE_NS / 2, moment, moment + EDGE_NS / 2))
    return np.array(sorted(points))


def current(name, edges, time):
    """The output's current: low until the first crossing, then alternately high and low."""
    corners_t, corners_i, level = [0.0], [LOW[name]], 0
    for moment in edges:
        corners_t += [moment - EDGE_NS / 2, moment + EDGE_NS / 2]
        level = 1 - level
        old, new = (LOW[name], HIGH[name]) if level else (HIGH[name], LOW[name])
        corners_i += [old, new]
    corners_t.append(time[-1] + 1)
    corners_i.append(corners_i[-1])
    return np.interp(time, corners_t, corners_i)


def write(name, drive, f1, f2):
    stop = drive[-1][0]
    time = grid(f1 + f2, stop)
    vin = np.interp(time, [t for t, _ in drive], [v for _, v in drive])
    rows = np.column_stack([time * NS, vin, current("f1", f1, time), current("f2", f2, time)])
    with open(HERE / f"{name}.txt", "w") as handle:
        handle.write(" time                   vin                    i(vf1)                 i(vf2)\n")
        for row in rows:
            handle.write(" " + "  ".join(f"{value: .12e}" for value in row) + " \n")


def toml_value(value):
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def main():
    lines = ["# written by make_cases.py in this folder; times in ns, IN in V from VR, currents in A", "",
             "[common]",
             f"low = {toml_value(LOW)}", f"high = {toml_value(HIGH)}",
             f"settle_ns = {SETTLE_NS}", f"edge_ns = {EDGE_LIMIT_NS}",
             f"windows = {toml_value(WINDOWS)}", f"ramp = {toml_value(RAMP)}", ""]
    for name, (f1, f2, expected) in WINDOW_CASES.items():
        write(name, WINDOW_IN, f1, f2)
        lines += [f"[{name}]", *(f"{key} = {toml_value(value)}" for key, value in expected.items()), ""]
    for name, (f1, f2, expected) in RAMP_CASES.items():
        write(name, RAMP_IN, f1, f2)
        lines += [f"[{name}]", *(f"{key} = {toml_value(value)}" for key, value in expected.items()), ""]

    # a run cut inside a line, one with ngspice's message in a row, and one with no step in F2
    text = (HERE / "window_good.txt").read_text()
    (HERE / "cut.txt").write_text(text[:len(text) // 2])
    rows = text.splitlines(keepends=True)
    rows[40] = "Error: measure  f2  find(AT) : out of interval\n"
    (HERE / "garbled.txt").write_text("".join(rows))
    write("no_step", WINDOW_IN, [2000.0, 5000.0], [])
    (HERE / "cases.toml").write_text("\n".join(lines).rstrip("\n") + "\n")


if __name__ == "__main__":
    main()
