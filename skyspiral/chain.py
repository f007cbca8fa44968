"""The ratio chain (10.5.36), the width (10.5.37) and the shift currents of (10.6.41).

Signs follow (10.5.35): C dV1/dt = -gm2 V2 - F2 H and C dV2/dt = -gm1 V1 - gm6 V2 - F1 H,
with node voltages V = VR + U x.
"""

import math
from dataclasses import dataclass

from skyspiral.sizes import SIZES, SizesError, read_table
from skyspiral.system import System


class ChainError(ValueError):
    """A design point from which no currents can be derived."""


@dataclass(frozen=True)
class DesignPoint:
    f0: float
    capacitance: float
    unit: float
    shift: float

    def __post_init__(self):
        for name in ("f0", "capacitance", "unit", "shift"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ChainError(f"{name} = {value!r} is not a finite number")
        for name in ("f0", "capacitance", "unit"):
            if getattr(self, name) <= 0:
                raise ChainError(f"{name} = {getattr(self, name)} must be positive")

    @property
    def omega0(self):
        return 2 * math.pi * self.f0


def design_point(path=SIZES):
    """The [design_point] table of sizes.toml: f0_mhz, c_pf, u_v and shift."""
    try:
        table = read_table(path, "design_point")
    except SizesError as error:
        raise ChainError(str(error)) from None
    missing = {"f0_mhz", "c_pf", "u_v", "shift"} - set(table)
    if missing:
        raise ChainError(f"{path}: [design_point] lacks {', '.join(sorted(missing))}")
    try:
        return DesignPoint(f0=table["f0_mhz"] * 1e6, capacitance=table["c_pf"] * 1e-12,
                           unit=table["u_v"], shift=table["shift"])
    except (ChainError, TypeError) as error:
        raise ChainError(f"{path}: [design_point]: {error}") from None


@dataclass(frozen=True)
class Targets:
    """Transconductances in S, currents in A, voltages in V from VR or V1_eq."""

    g: float
    omega0: float
    capacitance: float
    unit: float
    gm1: float
    gm2: float
    gm6: float
    f2_step: float
    f1_step: float
    x_l: float
    x_u: float
    shift_cx1: float
    shift_cx2: float
    v2_eq: float

    @property
    def width(self):
        return self.x_u - self.x_l


def targets(system, point):
    """gm, step currents, thresholds and shift currents for a system at a design point."""
    system = system.normalised()
    g = point.omega0 * point.capacitance
    current = g * point.unit
    return Targets(
        g=g,
        omega0=point.omega0,
        capacitance=point.capacitance,
        unit=point.unit,
        gm1=g,
        gm2=-g,
        gm6=2 * system.sigma * g,
        f2_step=-system.a1 * current,
        f1_step=-system.a2 * current,
        x_l=system.xl * point.unit,
        x_u=system.xu * point.unit,
        shift_cx1=-point.shift * current,
        shift_cx2=2 * system.sigma * point.shift * current,
        v2_eq=point.shift * point.unit,
    )


# Current Based VLSI Degree-Two Chaos Generator, eq. (10.5.39), (10.5.40), Sec. 10.5.2.3 and 10.5.2.4.
# The sign of gm6 is read from (10.5.40), where +8.33 uA/V V2 stands for -gm6 V2 of (10.5.35).
DOCUMENT = {
    "gm1": 21.13e-6,
    "gm2": -21.13e-6,
    "gm6": -8.33e-6,
    "f2_step": 26.30e-6,
    "f1_step": 35.90e-6,
    "x_u": 0.373,
    "unit": 1.243,
    "capacitance": 21e-9,
}


def document_point():
    """The document's own design point: g = gm1, U = H+ and C = 21 nF, no shift."""
    return DesignPoint(f0=DOCUMENT["gm1"] / (2 * math.pi * DOCUMENT["capacitance"]),
                       capacitance=DOCUMENT["capacitance"], unit=DOCUMENT["unit"], shift=0.0)


def document_targets(system=None):
    return targets(system or System(), document_point())
