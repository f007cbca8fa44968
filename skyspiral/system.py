"""The normalised system (10.2.7) with binary hysteresis, its parameters and equilibria."""

import math
from dataclasses import asdict, dataclass, fields

from skyspiral.files import read_toml


class ParameterError(ValueError):
    """Parameters or a parameter file that describe no valid system."""


# parameters of Current Based VLSI Degree-Two Chaos Generator, eq. (10.3.25)
PAPER = {"a1": -1.0, "a2": -1.35, "sigma": -0.2, "xl": 0.0, "xu": 0.3, "h_high": 1.0, "h_low": 0.0}


@dataclass(frozen=True)
class System:
    """dx1/dt = x2 + a1 h(x1), dx2/dt = -x1 - 2 sigma x2 + a2 h(x1).

    h switches from h_low to h_high when x1 rises through xu and back when x1
    falls through xl.
    """

    a1: float = PAPER["a1"]
    a2: float = PAPER["a2"]
    sigma: float = PAPER["sigma"]
    xl: float = PAPER["xl"]
    xu: float = PAPER["xu"]
    h_high: float = PAPER["h_high"]
    h_low: float = PAPER["h_low"]

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParameterError(f"{field.name} = {value!r} is not a number")
            if not math.isfinite(value):
                raise ParameterError(f"{field.name} = {value} is not finite")
            object.__setattr__(self, field.name, float(value))
        if not -1 < self.sigma < 0:
            raise ParameterError(f"sigma = {self.sigma} must lie between -1 and 0, "
                               "so that both spirals grow and still turn")
        if not self.xu > self.xl:
            raise ParameterError(f"xu = {self.xu} must lie above xl = {self.xl}")
        if not self.h_high > self.h_low:
            raise ParameterError(f"h+ = {self.h_high} must lie above h- = {self.h_low}")

    @property
    def omega(self):
        """Angular frequency of both spirals in normalised time, (10.2.13)."""
        return math.sqrt(1 - self.sigma ** 2)

    @property
    def growth_per_turn(self):
        """Factor by which a spiral grows in one turn, exp(-2 pi sigma / omega)."""
        return math.exp(-2 * math.pi * self.sigma / self.omega)

    def equilibrium(self, h):
        """(x1, x2) at which the flow stops for the hysteresis level h, (10.2.3) and (10.2.4)."""
        return ((2 * self.sigma * self.a1 + self.a2) * h, -self.a1 * h)

    def normalised(self):
        """The same system in the coordinates of (10.2.6): lower equilibrium at the origin, h in {0, 1}."""
        height = self.h_high - self.h_low
        x1_low, _ = self.equilibrium(self.h_low)
        return System(a1=self.a1, a2=self.a2, sigma=self.sigma,
                      xl=(self.xl - x1_low) / height, xu=(self.xu - x1_low) / height,
                      h_high=1.0, h_low=0.0)

    def as_dict(self):
        return asdict(self)


FILE_KEYS = {"a1", "a2", "sigma", "xl", "xu", "h+", "h-"}


def load(path):
    """A System from a TOML file whose [system] table gives any of a1, a2, sigma, xl, xu, h+ and h-.

    Keys that the file leaves out take the values of (10.3.25).
    """
    data = read_toml(path, ParameterError)
    if set(data) != {"system"} or not isinstance(data["system"], dict):
        raise ParameterError(f"{path}: the file must hold one table, [system]")
    table = data["system"]
    unknown = set(table) - FILE_KEYS
    if unknown:
        raise ParameterError(f"{path}: unknown key {', '.join(sorted(unknown))} in [system]; "
                           f"known keys are {', '.join(sorted(FILE_KEYS))}")
    renamed = {{"h+": "h_high", "h-": "h_low"}.get(key, key): value for key, value in table.items()}
    try:
        return System(**renamed)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
