"""sigma_eff and omega0 of the two-integrator loop of (10.5.35) from complex admittances.

    python3 -m skyspiral.loop [--netlist cells/ota_lin.spice] [--corner tt] [--sigma -0.22] [--gm6-us 9.6] [--cx-pf 1.4]

With admittances at s = j omega the node equations of (10.5.35) become

    (s C1 + A11) V1 + A12 V2 = 0
    A21 V1 + (s C2 + A22) V2 = 0

where A[i][j] is the current into the cells on node i per volt on node j. So A12 = gm2,
A21 = gm1 and A22 = gm6 with the signs of (10.5.35), and the output and input admittances of
every pin on a node add to its diagonal entry. C1 and C2 are the drawn Cx1 and Cx2; the pin
capacitances enter through the imaginary parts of A. The spiral is the root of
C1 C2 s^2 + (C1 A22 + C2 A11) s + A11 A22 - A12 A21 = 0 with a positive imaginary part, and
omega0 = |s|, sigma_eff = -Re(s) / |s|. The admittances are taken at Im(s) and continued
from j Im(s) to s with their slope over frequency, to first order, and the root is solved again
until it settles. Without that step a pin capacitance would count only as j omega C and not as
s C, which at 60 fF a node of 1.5 pF moves sigma_eff by about 0.008.

For real admittances with nothing else on the nodes, gm1 > 0 and gm2 < 0 give exactly
omega0 = sqrt(gm1 |gm2| / (C1 C2)) and sigma_eff = gm6 / (2 sqrt(gm1 |gm2| C2 / C1)),
negative for the negative conductance gm6 of (10.5.36).

ota_lin is G1 with INN on V1 and OUT on V2, and G2 with INP on V2 and OUT on V1, the other
input at VR in each, so that G1 sinks about gm V1 from V2 and G2 sources about gm V2 into V1.
G6 is ota_g6 with INP and OUT on V2 and INN at VR, so all four of its V2 entries load node 2
(core_nodes). The budget still uses the older model of G6, a transadmittance of magnitude gm6
from V2 onto V2 with the phase of ota_lin's Y21 and an output admittance of ota_lin's Y22
scaled by gm6 / |Y21|, with its input pin not counted (ota_lin_nodes).
"""

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from skyspiral import admittance, spec
from skyspiral.files import read_toml
from skyspiral.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
TRIM = ROOT / "design" / "trim.toml"

# counts, never times
FREQUENCY_STEPS = 30
FREQUENCY_TOLERANCE = 1e-7
SLOPE_STEP = 1e-4
GM6_STEPS = 80
GM6_TOLERANCE = 1e-9


class LoopError(ValueError):
    """Admittances or a target from which no spiral follows."""


class NoSpiral(LoopError):
    """Both roots real, or none with a positive imaginary part: the loop does not oscillate."""


@dataclass(frozen=True)
class Spiral:
    """omega0 in rad/s, sigma_eff, and the frequency in Hz at which the admittances were taken."""

    omega0: float
    sigma: float
    frequency: float
    steps: int

    @property
    def f0(self):
        return self.omega0 / (2 * math.pi)


def nodes(gm1, gm2, gm6, own1=0.0, own2=0.0):
    """The matrix A from (10.5.35)'s transconductances and the other admittances on each node."""
    return np.array([[own1, gm2], [gm1, gm6 + own2]], complex)


def root(c1, c2, matrix):
    """The root of the characteristic equation with a positive imaginary part."""
    if not (c1 > 0 and c2 > 0):
        raise LoopError(f"node capacitances {c1:g} and {c2:g} F must be positive")
    a = np.asarray(matrix, complex)
    if a.shape != (2, 2) or not np.all(np.isfinite(a)):
        raise LoopError("the node matrix must be 2 by 2 and finite")
    roots = np.roots([c1 * c2, c1 * a[1, 1] + c2 * a[0, 0], a[0, 0] * a[1, 1] - a[0, 1] * a[1, 0]])
    upper = [value for value in roots if value.imag > 0]
    if len(upper) != 1:
        raise NoSpiral(f"roots {', '.join(f'{value:.4g}' for value in roots)} /s: no single root "
                       "with a positive imaginary part")
    return complex(upper[0])


def continued(matrix_at, s):
    """A at s, from A and its slope on the j omega axis at Im(s), to first order in Re(s)."""
    frequency = s.imag / (2 * math.pi)
    step = SLOPE_STEP * frequency
    slope = (np.asarray(matrix_at(frequency + step), complex)
             - np.asarray(matrix_at(frequency - step), complex)) / (2 * step)
    # dA/ds = dA/d(j omega), and d(omega) = 2 pi d(f)
    return np.asarray(matrix_at(frequency), complex) + s.real * slope / (2j * math.pi)


def spiral(matrix_at, c1, c2, frequency, steps=FREQUENCY_STEPS, tolerance=FREQUENCY_TOLERANCE):
    """The spiral, with matrix_at(frequency) giving A in S at a frequency in Hz."""
    s = 2j * math.pi * frequency
    for step in range(1, steps + 1):
        found = root(c1, c2, continued(matrix_at, s))
        if abs(found - s) <= tolerance * abs(found):
            return Spiral(omega0=abs(found), sigma=-found.real / abs(found),
                          frequency=found.imag / (2 * math.pi), steps=step)
        s = found
    raise LoopError(f"the root did not settle within {steps} steps "
                    f"(last at {s.imag / (2 * math.pi):.6g} Hz)")


def lin_nodes(y, extra=(0.0, 0.0)):
    """A of G1 and G2 alone from ota_lin's admittances y (skyspiral.admittance.Admittances), with
    extra admittances on V1 and V2."""
    inp, inn, out = (admittance.PINS.index(pin) for pin in ("inp", "inn", "out"))
    m = y.matrix
    a = np.zeros((2, 2), complex)

    # G1: INN on V1, OUT on V2
    a[0, 0] += m[inn, inn]
    a[0, 1] += m[inn, out]
    a[1, 0] += m[out, inn]
    a[1, 1] += m[out, out]

    # G2: INP on V2, OUT on V1
    a[1, 1] += m[inp, inp]
    a[1, 0] += m[inp, out]
    a[0, 1] += m[out, inp]
    a[0, 0] += m[out, out]

    a[0, 0] += extra[0]
    a[1, 1] += extra[1]
    return a


def g6_entry(g6):
    """What ota_g6 adds to A22, with INP and OUT on V2 and INN at VR."""
    inp, out = (admittance.PINS.index(pin) for pin in ("inp", "out"))
    m = g6.matrix
    return complex(m[inp, inp] + m[inp, out] + m[out, inp] + m[out, out])


def core_nodes(y, g6=None, extra=(0.0, 0.0)):
    """A of the loop with ota_lin's admittances y as G1 and G2 and ota_g6's admittances g6 as G6,
    or without G6 when g6 is None."""
    a = lin_nodes(y, extra)
    if g6 is not None:
        a[1, 1] += g6_entry(g6)
    return a


def ota_lin_nodes(y, gm6, extra=(0.0, 0.0)):
    """A of the loop with ota_lin as G1 and G2 and the older G6 model, from ota_lin's admittances y,
    gm6 in S as a magnitude and extra admittances on V1, V2."""
    if not gm6 >= 0:
        raise LoopError(f"gm6 = {gm6:g} S must be a magnitude, zero or more")
    a = lin_nodes(y, extra)
    m = y.matrix
    inp, out = (admittance.PINS.index(pin) for pin in ("inp", "out"))
    scale = gm6 / abs(m[out, inp])
    a[1, 1] += scale * (m[out, inp] + m[out, out])
    return a


def drawn(capacitance, y, g6=None):
    """Cx1 and Cx2 in F that make each node hold capacitance with every pin on it at y's frequency,
    ota_lin's and, when given, ota_g6's, as the design point counts the pins inside C. The
    imaginary part of ota_g6's Y21 is a capacitance on V2 like the others."""
    omega = 2 * math.pi * y.frequency
    if g6 is not None and abs(g6.frequency - y.frequency) > 1e-9 * y.frequency:
        raise LoopError(f"ota_lin at {y.frequency:g} Hz and ota_g6 at {g6.frequency:g} Hz")
    a = core_nodes(y, g6)
    found = tuple(capacitance - a[node, node].imag / omega for node in range(2))
    if min(found) <= 0:
        raise LoopError(f"the pins alone exceed C = {capacitance:g} F")
    return found


def gm6_for(sigma, matrix_at, c1, c2, frequency, start):
    """gm6 in S that puts sigma_eff at sigma, with matrix_at(frequency, gm6) giving A. Bisection
    from [0, start], widened by doubling; a gm6 past the point where the loop stops oscillating
    counts as too large."""
    if not -1 < sigma < 0:
        raise LoopError(f"sigma_eff = {sigma:g} must lie between -1 and 0")

    def settle(gm6):
        return spiral(lambda f: matrix_at(f, gm6), c1, c2, frequency).sigma

    def above(gm6):
        try:
            return settle(gm6) > sigma
        except NoSpiral:
            return False

    if not above(0.0):
        raise LoopError(f"sigma_eff is {settle(0.0):.4f} without G6, already at or below {sigma:g}")
    low, high = 0.0, start
    for _ in range(GM6_STEPS):
        if not above(high):
            break
        low, high = high, 2 * high
    else:
        raise LoopError(f"sigma_eff stays above {sigma:g} up to gm6 = {high:g} S")
    for _ in range(GM6_STEPS):
        if high - low <= GM6_TOLERANCE * high:
            return 0.5 * (low + high)
        middle = 0.5 * (low + high)
        if above(middle):
            low = middle
        else:
            high = middle
    raise LoopError(f"gm6 not settled within {GM6_STEPS} halvings")


def sigma_centre(path=None):
    """[g6] sigma_eff_centre of the trim-reach study's file."""
    path = path or TRIM
    table = read_toml(path, LoopError).get("g6")
    value = table.get("sigma_eff_centre") if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not -1 < value < 0:
        raise LoopError(f"{path}: [g6] sigma_eff_centre is {value!r}, not a number between -1 and 0")
    return float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skyspiral.loop")
    parser.add_argument("--netlist", default=str(ROOT / "cells" / "ota_lin.spice"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sigma", type=float, help="target sigma_eff; [g6] sigma_eff_centre of design/trim.toml when left out")
    parser.add_argument("--gm6-us", type=float, help="also print the spiral at this gm6")
    parser.add_argument("--cx-pf", type=float,
                        help="Cx1 = Cx2 as drawn; by default C less the ota_lin pins on each node at this corner")
    arguments = parser.parse_args(argv)

    try:
        target = sigma_centre() if arguments.sigma is None else arguments.sigma
        corners = spec.corners()
        if arguments.corner not in corners:
            raise LoopError(f"no corner {arguments.corner} in the specification")
        point = admittance.point()
        with tempfile.TemporaryDirectory(prefix="loop-") as name:
            measurement = admittance.measure(arguments.netlist, corners[arguments.corner], Path(name),
                                             sweep=admittance.band())
        centre = measurement.at(point.f0)
        c1, c2 = drawn(point.capacitance, centre) if arguments.cx_pf is None else (arguments.cx_pf * 1e-12,) * 2

        def matrix_at(frequency, gm6):
            return ota_lin_nodes(measurement.at(frequency), gm6)

        gm6 = gm6_for(target, matrix_at, c1, c2, point.f0, 2 * abs(target) * abs(centre.y21))
        found = spiral(lambda f: matrix_at(f, gm6), c1, c2, point.f0)
        lines = [f"corner {arguments.corner}, Cx1 {c1 * 1e12:.4f} pF, Cx2 {c2 * 1e12:.4f} pF",
                 f"gm6 {gm6 * 1e6:.3f} uS for sigma_eff {target:g}: f0 {found.f0 / 1e6:.4f} MHz"]
        if arguments.gm6_us is not None:
            asked = spiral(lambda f: matrix_at(f, arguments.gm6_us * 1e-6), c1, c2, point.f0)
            lines.append(f"gm6 {arguments.gm6_us:g} uS: sigma_eff {asked.sigma:.4f}, f0 {asked.f0 / 1e6:.4f} MHz")
    except (LoopError, MeasureError, spec.SpecError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
