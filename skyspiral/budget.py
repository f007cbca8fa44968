"""Loop budgets of the sized core at every corner, from AC runs of the sized ota_lin.

    python3 -m skyspiral.budget -o doc/ota_lin_budget.rst --toml design/budget.toml
"""

import argparse
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from skyspiral import admittance, loop, sizer, spec
from skyspiral.chain import targets
from skyspiral.files import write_beside
from skyspiral.measure import MeasureError
from skyspiral.sizes import SizesError
from skyspiral.system import System

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "python3 -m skyspiral.budget"
NETLIST = ROOT / "cells" / "ota_lin.spice"
JOBS = 3


class BudgetError(ValueError):
    """A run or an input from which no budget follows."""


# supply current of the whole core

# Branches that the project does not draw yet, at the plan's measured or estimated tt current for
# C = 2 pF and U = 0.16 V, with the law each follows. Step and shift currents are set from g U
# by the chain, so only their reference branches are counted here.
PLAN_POINT = {"c_pf": 2.0, "u_v": 0.16}
OTHER_BRANCHES = (
    ("G3 step pair", 3.0, "v_over_r", "scales with C"),
    ("G4 sweep-line pair with its trim", 2.0, "v_over_r", "scales with C"),
    ("F1 and F2 reference branches", 2.02, "v_over_r", "scales with C U"),
    ("bias core and start-up", 4.0, "constant_gm", "fixed"),
    ("VR replica and buffer, quiescent", 4.0, "constant_gm", "fixed"),
)


@dataclass(frozen=True)
class Branch:
    name: str
    law: str
    currents: dict


def supply(cell, predictions, point, gm6_share):
    """Supply current of each branch of the core in A at each corner.

    constant_gm branches follow the OTA tails' law, v_over_r branches follow 1/R of rppd, and
    gm6_share is gm6/gm1 at code 8."""
    tt = next(row for row in predictions if row.corner == "tt")
    chain = targets(System(), point)
    steps = chain.f1_step + chain.f2_step
    shifts = abs(chain.shift_cx1) + abs(chain.shift_cx2)
    c_share = point.capacitance * 1e12 / PLAN_POINT["c_pf"]
    cu_share = c_share * point.unit / PLAN_POINT["u_v"]

    def follow(law, value):
        return {row.corner: value * (row.current / tt.current if law == "constant_gm"
                                     else tt.resistance / row.resistance) for row in predictions}

    branches = [
        Branch("G1 and G2", "constant_gm", {row.corner: 4 * row.current for row in predictions}),
        Branch("G6 at code 8", "constant_gm", {row.corner: 2 * row.current * gm6_share for row in predictions}),
        Branch("F1 and F2 steps", "v_over_r", follow("v_over_r", steps)),
        Branch("shift currents", "v_over_r", follow("v_over_r", shifts)),
    ]
    for name, current, law, scaling in OTHER_BRANCHES:
        share = {"scales with C": c_share, "scales with C U": cu_share, "fixed": 1.0}[scaling]
        branches.append(Branch(name, law, follow(law, current * 1e-6 * share)))
    return branches



@dataclass(frozen=True)
class Corner:
    name: str
    gm: float
    phase_deg: float
    go: float
    go_spread_pct: float
    cin_inp: float
    cin_inn: float
    cout: float
    cx1: float
    cx2: float
    bare: loop.Spiral
    gm6: float
    centred: loop.Spiral


def corner_budget(netlist, row, target, reference=None):
    """The budget at one corner. gm6 is found for the target sigma_eff at the reference corner and
    elsewhere follows G1's gm, because G6 is the same OTA on the same tail law."""
    point = admittance.point()
    with tempfile.TemporaryDirectory(prefix=f"budget-{row['name']}-") as name:
        measurement = admittance.measure(netlist, row, Path(name), sweep=admittance.band())
    centre = measurement.at(point.f0)
    c1, c2 = loop.drawn(point.capacitance, centre)

    def matrix_at(frequency, gm6):
        return loop.ota_lin_nodes(measurement.at(frequency), gm6)

    bare = loop.spiral(lambda f: matrix_at(f, 0.0), c1, c2, point.f0)
    if reference is None:
        gm6 = loop.gm6_for(target, matrix_at, c1, c2, point.f0, 2 * abs(target) * abs(centre.y21))
    else:
        gm6 = reference.gm6 * abs(centre.y21) / reference.gm
    centred = loop.spiral(lambda f: matrix_at(f, gm6), c1, c2, point.f0)

    spread = admittance.go_spread({level: measurement.at(point.f0, level).y22 for level in measurement.levels},
                                  centre.y21) / 100
    omega = 2 * math.pi * point.f0
    return Corner(name=row["name"], gm=abs(centre.y21),
                  phase_deg=math.degrees(math.atan2(-centre.y21.imag, -centre.y21.real)),
                  go=centre.y22.real, go_spread_pct=100 * spread, cin_inp=centre.capacitance("inp"),
                  cin_inn=centre.capacitance("inn"), cout=centre.y22.imag / omega, cx1=c1, cx2=c2,
                  bare=bare, gm6=gm6, centred=centred)


def run(netlist=NETLIST, config=ROOT / spec.CONFIG, target=None):
    """The target sigma_eff and the budget at every corner of the specification, in its order."""
    target = loop.sigma_centre() if target is None else target
    rows = list(spec.read(config)["corner"])
    names = [row["name"] for row in rows]
    if "tt" not in names:
        raise BudgetError(f"{config}: no corner tt to set gm6 at")
    reference = corner_budget(netlist, rows[names.index("tt")], target)
    others = [row for row in rows if row["name"] != "tt"]
    with ThreadPoolExecutor(JOBS) as pool:
        found = list(pool.map(lambda row: corner_budget(netlist, row, target, reference), others))
    by_name = {item.name: item for item in [reference] + found}
    return target, [by_name[name] for name in names]


def _uS(value):
    return f"{value * 1e6:.2f} uS"


def _fF(value):
    return f"{value * 1e15:.0f} fF"


def render(target, corners, branches, source):
    reference = next(item for item in corners if item.name == "tt")
    share = reference.gm6 / reference.gm
    lines = [f".. generated by {GENERATOR} from {source}, design/sizes.toml and design/trim.toml; do not edit", ""]
    lines += ["Each column comes from one ngspice session of the ac bench's deck on the netlist named above, "
              "at the specification's corner, with the tail current of ``design/sizes.toml`` held fixed by the "
              "testbench. The loop's sigma_eff and omega0 follow from the admittances at the oscillation frequency "
              "(``skyspiral.loop``), with Cx1 and Cx2 chosen so that each node holds C with the ota_lin pins on it. "
              f"gm6 is set at tt for sigma_eff = {target:.4f}, the trim-reach study's centre, and at the other "
              "corners follows G1's gm, as G6 is the same OTA on the same tail law.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - figure", *[f"     - {item.name}" for item in corners]]

    def row(label, values):
        return [f"   * - {label}", *[f"     - {value}" for value in values]]

    lines += row("gm at f0", [_uS(item.gm) for item in corners])
    lines += row("phase lag of gm at f0", [f"{item.phase_deg:.1f} deg" for item in corners])
    lines += row("go at f0, OUT = VR", [_uS(item.go) for item in corners])
    lines += row("go spread over the output swing", [f"{item.go_spread_pct:.2f}% of gm" for item in corners])
    lines += row("C of INP, INN", [f"{_fF(item.cin_inp)}, {_fF(item.cin_inn)}" for item in corners])
    lines += row("C of OUT", [_fF(item.cout) for item in corners])
    lines += row("Cx1, Cx2 drawn", [f"{item.cx1 * 1e12:.3f}, {item.cx2 * 1e12:.3f} pF" for item in corners])
    lines += row("sigma_eff without G6", [f"{item.bare.sigma:.4f}" for item in corners])
    lines += row("gm6", [_uS(item.gm6) for item in corners])
    lines += row("sigma_eff with gm6", [f"{item.centred.sigma:.4f}" for item in corners])
    lines += row("f0 with gm6", [f"{item.centred.f0 / 1e6:.3f} MHz" for item in corners])
    lines += ["", f"At tt gm6 is {reference.gm6 * 1e6:.2f} uS, {share:.3f} of G1's gm at f0.", ""]

    lines += ["Supply current of the core by branch, with the law each follows (``constant_gm`` follows the "
              "OTA tails, ``v_over_r`` follows 1/R of rppd); G6 is counted at the share above, and the branches "
              "not drawn yet at the plan's estimate scaled by C and U.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - branch", "     - law", *[f"     - {item.name}" for item in corners]]
    totals = {item.name: 0.0 for item in corners}
    for branch in branches:
        lines += [f"   * - {branch.name}", f"     - {branch.law}"]
        for item in corners:
            lines.append(f"     - {branch.currents[item.name] * 1e6:.2f} uA")
            totals[item.name] += branch.currents[item.name]
    lines += ["   * - total", "     -", *[f"     - {totals[item.name] * 1e6:.1f} uA" for item in corners]]
    return "\n".join(lines) + "\n", share


def render_toml(target, corners, share):
    reference = next(item for item in corners if item.name == "tt")
    lines = [f"# generated by {GENERATOR}; do not edit",
             "# gm6 at code 8 of the G6 trim, from the AC admittances of ota_lin at f0, in uS", "",
             "[g6]", f"sigma_eff_target = {target:.6g}", f"gm6_us = {reference.gm6 * 1e6:.6g}",
             f"share_of_gm1 = {share:.6g}", ""]
    for item in corners:
        lines += ["[[corner]]", f'name = "{item.name}"', f"gm_us = {item.gm * 1e6:.6g}",
                  f"phase_deg = {item.phase_deg:.6g}", f"go_us = {item.go * 1e6:.6g}",
                  f"sigma_eff_bare = {item.bare.sigma:.6g}", f"gm6_us = {item.gm6 * 1e6:.6g}",
                  f"sigma_eff = {item.centred.sigma:.6g}", f"f0_mhz = {item.centred.f0 / 1e6:.6g}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--netlist", default="cells/ota_lin.spice")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--toml", required=True)
    arguments = parser.parse_args(argv)
    netlist = Path(arguments.netlist)
    if not netlist.is_absolute():
        netlist = ROOT / netlist
    try:
        target, corners = run(netlist)
        point = admittance.point()
        picks = sizer.choices()
        cell = sizer.size_ota_lin(picks, point)
        predictions = sizer.predict(cell, spec.read()["corner"])
        reference = next(item for item in corners if item.name == "tt")
        branches = supply(cell, predictions, point, reference.gm6 / reference.gm)
        text, share = render(target, corners, branches, arguments.netlist)
    except (BudgetError, loop.LoopError, MeasureError, sizer.SizerError, SizesError, spec.SpecError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_beside(arguments.output, text)
    write_beside(arguments.toml, render_toml(target, corners, share))
    return 0


if __name__ == "__main__":
    sys.exit(main())
