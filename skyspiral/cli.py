"""skyspiral size | tables"""

import argparse
import sys
from pathlib import Path

import numpy as np
from tqdm import tqdm

from skyspiral import chain, proof, system
from skyspiral.returnmap import CONTINUITY_TOLERANCE, FREE_RUN_RETURNS, LI_YORKE_STEP, ReturnMap
from skyspiral.lyapunov import ITERATES

PLOT = Path("build") / "size" / "return_map.png"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="skyspiral")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="targets of the ratio chain and the proof that the system is chaotic")
    size.add_argument("--system", type=Path, help="TOML file with a [system] table; default (10.3.25)")
    size.add_argument("--sizes", type=Path, default=chain.SIZES, help="file with the [design_point] table")
    size.add_argument("--plot", type=Path, default=PLOT, help="where the map is drawn")

    # the tables command takes its options from skyspiral.gmid
    commands.add_parser("tables", add_help=False, help="gm/ID tables of the kit's devices at every corner")

    arguments, rest = parser.parse_known_args(argv)
    if arguments.command == "tables":
        from skyspiral import gmid
        return gmid.main(rest)
    if rest:
        parser.error(f"unrecognized arguments: {' '.join(rest)}")
    return run_size(arguments)


def run_size(arguments):
    try:
        chosen = system.load(arguments.system) if arguments.system else system.System()
        point = chain.design_point(arguments.sizes)
    except (system.ParameterError, chain.ChainError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    with tqdm(total=len(proof.STEPS), desc="proof", unit="step", file=sys.stderr,
              disable=None, leave=False) as progress:
        found = proof.prove(chosen, progress)
    targets = chain.targets(chosen, point)

    report(found, targets, point, sys.stdout)
    plot(found, arguments.plot)
    print(f"\nmap drawn in {arguments.plot}")
    return 0 if found.chaotic else 1


def rows(out, header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    for line in [header, *lines]:
        out.write("  " + "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() + "\n")
    out.write("\n")


def number(value, digits=4):
    return "-" if value is None else f"{value:.{digits}g}"


def report(found, targets, point, out):
    normal = found.system
    out.write("system, normalised (10.2.7)\n")
    rows(out, ("a1", "a2", "sigma", "xl", "xu", "h+", "h-"),
         [tuple(number(value) for value in (normal.a1, normal.a2, normal.sigma, normal.xl, normal.xu,
                                             normal.h_high, normal.h_low))])

    out.write("return map, proof part 2: formulas against the integrated map\n")
    brk = found.found_break
    rows(out, ("figure", "formula", "integrated map", "agrees"), [
        ("X_sep (10.3.23)", number(found.x_sep_formula, 6), number(brk and brk.p_sep, 6),
         brk and yes(found.x_sep_agrees)),
        ("X_max (10.3.24), M(X_sep-)", number(found.x_max_formula, 6), number(brk and brk.left, 6),
         brk and yes(found.x_max_agrees)),
    ])

    out.write("return map, proof part 1: continuity at X_sep\n")
    lines = []
    if brk:
        lines += [
            ("M(X_sep-)", number(brk.left, 6), "last seed that stays low"),
            ("M(X_sep+)", number(brk.right, 6), "orbit that switches at (xu, 0)"),
            ("M(X_sep+) from the bench fit", number(brk.right_fit, 6),
             "M0 - a sqrt(p - X_sep) at X_sep + 1e-3, 3e-3, 1e-2"),
            ("cusp a of that fit", number(brk.cusp), ""),
            ("jump (M+ - M-) / M-", f"{brk.jump:+.2e}", f"limit {CONTINUITY_TOLERANCE:g}"),
        ]
    if found.gap is not None:
        lines.append(("gap of Fig. 10.3", f"{found.gap:+.2e}", "x2 of the upper less the lower spiral at x1 = xl"))
    if found.grid_jump is not None:
        lines.append(("grid jump, 600 samples on 0 to 1.5", number(found.grid_jump, 3), "the cusp read as a jump; no verdict"))
    rows(out, ("figure", "value", "note"), lines)
    out.write(f"  continuous: {yes(found.continuous)}\n\n")

    out.write(f"Li and Yorke (10.3.19), first a on a {LI_YORKE_STEP:g} grid\n")
    ly = found.li_yorke
    if ly:
        rows(out, ("a", "b", "c", "d", "d <= a < b < c", "period-three point"),
             [(number(ly.a), number(ly.b), number(ly.c), number(ly.d), yes(ly.holds),
               number(ly.period_three, 6))])
    if found.kink:
        kink = found.kink
        out.write(f"  minimum of the map at p = {kink.p:.4f}, one-sided slopes "
                  f"{kink.slope_left:+.3f} and {kink.slope_right:+.3f}\n\n")

    run = found.free_run
    if run:
        out.write(f"free run, {FREE_RUN_RETURNS} returns\n")
        rows(out, ("figure", "value"), [
            ("returns at a switch-down on the axis", f"{100 * run.switch_down_share:.1f} %"),
            ("x1 range", f"{run.x1_range[0]:.3f} to {run.x1_range[1]:.3f}"),
            ("x2 range", f"{run.x2_range[0]:.3f} to {run.x2_range[1]:.3f}"),
        ])

    out.write(f"Lyapunov exponent, eq. (6), M = {ITERATES}, natural log per return\n")
    lines = [("exact map (closed-form spirals)", number(found.lyapunov))]
    for count, value in found.lyapunov_points.items():
        lines.append((f"map from {count} bench seeds, monotone pieces", number(value)))
    rows(out, ("map", "exponent"), lines)

    out.write(f"chaotic (continuous, Li and Yorke, exponent above 0): {yes(found.chaotic)}\n")
    for failure in found.failures:
        out.write(f"  failed step {failure}\n")
    out.write("\n")

    out.write(f"ratio chain (10.5.36), (10.5.37), (10.6.41) at f0 = {point.f0 / 1e6:g} MHz, "
              f"C = {point.capacitance * 1e12:g} pF, U = {point.unit:g} V, s = {point.shift:g}\n")
    paper = chain.document_targets()
    span = run and (run.x2_range[1] - run.x2_range[0]) * point.unit
    rows(out, ("quantity", "skyspiral", "chain at the document's point", "document"), [
        ("g = omega0 C", f"{targets.g * 1e6:.2f} uS", f"{paper.g * 1e6:.2f} uS", ""),
        ("gm1", f"{targets.gm1 * 1e6:.2f} uS", f"{paper.gm1 * 1e6:.2f} uS", f"{chain.DOCUMENT['gm1'] * 1e6:.2f} uA/V"),
        ("gm2", f"{targets.gm2 * 1e6:.2f} uS", f"{paper.gm2 * 1e6:.2f} uS", f"{chain.DOCUMENT['gm2'] * 1e6:.2f} uA/V"),
        ("gm6", f"{targets.gm6 * 1e6:.2f} uS", f"{paper.gm6 * 1e6:.2f} uS", f"{chain.DOCUMENT['gm6'] * 1e6:.2f} uA/V"),
        ("F2 step, into V1", f"{targets.f2_step * 1e6:.3f} uA", f"{paper.f2_step * 1e6:.2f} uA",
         f"{chain.DOCUMENT['f2_step'] * 1e6:.2f} uA"),
        ("F1 step, into V2", f"{targets.f1_step * 1e6:.3f} uA", f"{paper.f1_step * 1e6:.2f} uA",
         f"{chain.DOCUMENT['f1_step'] * 1e6:.2f} uA"),
        ("X_U - X_L", f"{targets.width * 1e3:.1f} mV", f"{paper.width * 1e3:.1f} mV", ""),
        ("X_U from V1_eq", f"{targets.x_u * 1e3:.1f} mV", f"{paper.x_u:.4f} V", f"{chain.DOCUMENT['x_u']:.3f} V"),
        ("U, the height referred to V1 (H+)", f"{point.unit:.3f} V", f"{paper.unit:.3f} V", f"{chain.DOCUMENT['unit']:.3f} V"),
        ("C = Cx1 = Cx2", f"{point.capacitance * 1e12:g} pF", f"{paper.capacitance * 1e9:g} nF",
         f"{chain.DOCUMENT['capacitance'] * 1e9:g} nF"),
        ("shift current into Cx1", f"{targets.shift_cx1 * 1e6:.3f} uA", "", ""),
        ("shift current into Cx2", f"{targets.shift_cx2 * 1e6:.3f} uA", "", ""),
        ("V2_eq from VR", f"{targets.v2_eq * 1e3:.1f} mV", "", ""),
        ("V2 span of the attractor", "-" if not span else f"{span * 1e3:.0f} mV", "", ""),
    ])
    out.write("  The document's values are printed for comparison only; nothing is sized from them.\n")


def yes(flag):
    return "yes" if flag else "no"


def plot(found, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    integrated = ReturnMap(found.system)
    brk = found.found_break
    # the attractor's interval, up to X_max
    top = 0.8
    points = np.linspace(0.0, top, 321)[1:]
    if brk:
        points = np.sort(np.concatenate([points, brk.p_sep + np.geomspace(1e-6, 2e-2, 40),
                                         brk.p_sep - np.geomspace(1e-6, 2e-2, 10)]))
    values = integrated.sample(points)
    if brk:
        right = points > brk.p_sep
        points = np.concatenate([points[~right], [brk.p_sep, np.nan, brk.p_sep], points[right]])
        values = np.concatenate([values[~right], [brk.left, np.nan, brk.right], values[right]])

    figure, axes = pyplot.subplots(figsize=(6, 6))
    axes.plot(points, values, color="black", linewidth=1, label="M(p), event integration")
    axes.plot([0, top], [0, top], color="grey", linewidth=0.5, linestyle="--", label="unit slope")
    ly = found.li_yorke
    if ly and ly.period_three:
        orbit = [ly.period_three]
        for _ in range(3):
            orbit.append(integrated(orbit[-1]))
        path_x, path_y = [orbit[0]], [0.0]
        for here, there in zip(orbit, orbit[1:]):
            path_x += [here, there]
            path_y += [there, there]
        axes.plot(path_x, path_y, color="tab:red", linewidth=1,
                  label=f"period three from a = {ly.period_three:.5f}")
    axes.set_xlim(0, top)
    axes.set_ylim(0, top)
    axes.set_xlabel("p, return on the upper x2 axis")
    axes.set_ylabel("M(p), next return")
    axes.set_title("Upper-half-axis return map of (10.2.7)")
    axes.legend(loc="upper right", fontsize="small")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


if __name__ == "__main__":
    sys.exit(main())
