"""Loop budgets of the sized core at every corner, from AC runs of the sized ota_lin.

    python3 -m skyspiral.budget -o doc/ota_lin_budget.rst --toml design/budget.toml
"""

import argparse
import dataclasses
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from skyspiral import admittance, g6loop, loop, sizer, spec, trim
from skyspiral.chain import targets
from skyspiral.files import read_toml, write_beside
from skyspiral.measure import MeasureError
from skyspiral.sizes import SIZES, SizesError, number, read_table
from skyspiral.system import System

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "python3 -m skyspiral.budget"
NETLIST = ROOT / "cells" / "ota_lin.spice"
G6_NETLIST = ROOT / "cells" / "ota_g6.spice"
JOBS = 3

# bisection of the scale of ota_g6 that centres its range
SCALE_LOW, SCALE_HIGH = 0.5, 2.0
SCALE_STEPS = 60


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


def g6_currents(sizes=ROOT / SIZES):
    """Supply current of ota_g6 at its nominal code with the diode of its VBN, in A at each corner,
    from the unit current that the sizer predicts there."""
    try:
        rows = read_toml(sizes, BudgetError).get("ota_g6_corner")
        base = read_table(sizes, "ota_g6")["base_units"]
    except SizesError as error:
        raise BudgetError(str(error)) from None
    if not isinstance(rows, list) or not rows:
        raise BudgetError(f"{sizes}: no [[ota_g6_corner]]")
    units = trim.units_on(sizer.G6_NOMINAL, base) + 1
    found = {}
    for row in rows:
        found[row.get("name")] = units * 1e-6 * number(row, "unit_current_ua", f"{sizes} [[ota_g6_corner]] ")
    return found


def supply(cell, predictions, point, g6):
    """Supply current of each branch of the core in A at each corner.

    constant_gm branches follow the OTA tails' law, v_over_r branches follow 1/R of rppd, and
    g6 holds ota_g6's current at each corner (g6_currents)."""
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
        Branch("G6 at code 8 with its VBN diode", "constant_gm", {row.corner: g6[row.corner] for row in predictions}),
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


# the drawn ota_g6

def scaled(admittances, scale):
    """ota_g6's admittances with every entry times scale, as an ota_g6 of every width times scale
    would have them to first order."""
    return dataclasses.replace(admittances, matrix=scale * admittances.matrix)


@dataclass(frozen=True)
class G6Corner:
    name: str
    sigma: dict
    f0: dict


def g6_spirals(run, scale, cx, frequency):
    """sigma_eff and f0 of the loop at each code of a g6loop run, with ota_g6 scaled."""
    found = {}
    for code in run.g6:
        def matrix_at(f, code=code):
            return loop.core_nodes(run.lin.at(f), scaled(run.g6[code].at(f), scale))
        found[code] = loop.spiral(matrix_at, *cx, frequency)
    return found


def centring_scale(run, target, capacitance, frequency, nominal):
    """The scale of ota_g6 that puts the mean sigma_eff of its lowest and highest code at target,
    with Cx drawn for the scaled cell at the nominal code; and those Cx."""
    low, high = min(run.g6), max(run.g6)

    def middle(scale):
        cx = loop.drawn(capacitance, run.lin.at(frequency), scaled(run.g6[nominal].at(frequency), scale))
        found = g6_spirals(run, scale, cx, frequency)
        return (found[low].sigma + found[high].sigma) / 2, cx

    if not middle(SCALE_LOW)[0] > target > middle(SCALE_HIGH)[0]:
        raise BudgetError(f"no scale of ota_g6 from {SCALE_LOW:g} to {SCALE_HIGH:g} centres its range on "
                          f"sigma_eff {target:g}")
    below, above = SCALE_LOW, SCALE_HIGH
    for _ in range(SCALE_STEPS):
        between = math.sqrt(below * above)
        if middle(between)[0] > target:
            below = between
        else:
            above = between
    scale = math.sqrt(below * above)
    return scale, middle(scale)[1]


def g6_corner(lin, g6, row):
    with tempfile.TemporaryDirectory(prefix=f"budget-g6-{row['name']}-") as name:
        return g6loop.measure(lin, g6, row, Path(name))


def g6_budget(lin, g6, rows, target):
    """The centring scale at tt, its Cx, and sigma_eff and f0 at each code and corner at that scale."""
    point = admittance.point()
    nominal = g6loop.study().codes[len(g6loop.study().codes) // 2]
    with ThreadPoolExecutor(JOBS) as pool:
        runs = dict(zip([row["name"] for row in rows], pool.map(lambda row: g6_corner(lin, g6, row), rows)))
    scale, cx = centring_scale(runs["tt"], target, point.capacitance, point.f0, nominal)
    corners = []
    for row in rows:
        found = g6_spirals(runs[row["name"]], scale, cx, point.f0)
        corners.append(G6Corner(row["name"], {code: found[code].sigma for code in found},
                                {code: found[code].f0 for code in found}))
    return scale, cx, corners


def g6_share(scale, sizes=ROOT / SIZES):
    """gm6/gm1 for the sizer: the middle that the drawn ota_g6 was sized for, times the centring scale."""
    try:
        middle = number(read_table(sizes, "ota_g6_target"), "gm_middle_us", f"{sizes} [ota_g6_target] ")
        gm1 = number(read_table(sizes, "ota_lin_target"), "gm_us", f"{sizes} [ota_lin_target] ")
    except SizesError as error:
        raise BudgetError(str(error)) from None
    return scale * middle / gm1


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


def render(target, corners, branches, source, g6=None):
    reference = next(item for item in corners if item.name == "tt")
    share = reference.gm6 / reference.gm if g6 is None else g6["share"]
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
    lines += ["", f"At tt the model's gm6 is {reference.gm6 * 1e6:.2f} uS, {reference.gm6 / reference.gm:.3f} "
              "of G1's gm at f0.", ""]
    if g6 is not None:
        codes = sorted(g6["corners"][0].sigma)
        lines += [f"The drawn ota_g6 replaces the model for the sizer. It was run in the ota_g6_loop bench's deck "
                  f"with ota_lin at each corner (``{g6['source']}``), and its admittances at every code were scaled "
                  f"together until the mean sigma_eff of code {codes[0]} and code {codes[-1]} at tt sat at the "
                  f"target, with Cx1 and Cx2 drawn at tt for the scaled cell at code {codes[len(codes) // 2]} "
                  f"({g6['cx'][0] * 1e12:.4f} and {g6['cx'][1] * 1e12:.4f} pF). The scale is "
                  f"{g6['scale']:.4f}, so the sizer's middle gm6 becomes {share:.4f} of its gm1 target "
                  "(``share_of_gm1``). At that scale the loop gives:", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - code", *[f"     - {item.name}" for item in g6["corners"]]]
        for code in codes:
            lines += [f"   * - {code}", *[f"     - sigma_eff {item.sigma[code]:.4f}, f0 {item.f0[code] / 1e6:.3f} MHz"
                                         for item in g6["corners"]]]
        lines.append("")

    lines += ["Supply current of the core by branch, with the law each follows (``constant_gm`` follows the "
              "OTA tails, ``v_over_r`` follows 1/R of rppd); G6 is counted at code 8 with the diode of its VBN at "
              "the unit current that the sizer predicts, and the branches not drawn yet at the plan's estimate "
              "scaled by C and U.", "",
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


def render_toml(target, corners, share, g6=None):
    reference = next(item for item in corners if item.name == "tt")
    lines = [f"# generated by {GENERATOR}; do not edit",
             "# gm6_us is the model's, from the AC admittances of ota_lin at f0, in uS; share_of_gm1 is the",
             "# middle of the G6 range over gm1 for the sizer, from the drawn ota_g6 where scale is given", "",
             "[g6]", f"sigma_eff_target = {target:.6g}", f"gm6_us = {reference.gm6 * 1e6:.6g}",
             *([f"scale = {g6['scale']:.6g}"] if g6 is not None else []),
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
    parser.add_argument("--g6", help="netlist of the drawn ota_g6, whose admittances replace the G6 model")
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
        g6 = None
        if arguments.g6 is not None:
            g6_path = Path(arguments.g6)
            g6_path = g6_path if g6_path.is_absolute() else ROOT / g6_path
            scale, cx, g6_corners = g6_budget(netlist, g6_path, spec.read()["corner"], target)
            g6 = {"scale": scale, "cx": cx, "corners": g6_corners, "share": g6_share(scale),
                  "source": f"{arguments.netlist}, {arguments.g6}"}
        share = reference.gm6 / reference.gm if g6 is None else g6["share"]
        branches = supply(cell, predictions, point, g6_currents())
        text, share = render(target, corners, branches, arguments.netlist, g6)
    except (BudgetError, loop.LoopError, MeasureError, sizer.SizerError, SizesError, spec.SpecError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_beside(arguments.output, text)
    write_beside(arguments.toml, render_toml(target, corners, share, g6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
