"""The one-dimensional Lyapunov exponent of a map, eq. (6) of "Design of a
High-Dimensional Discrete-Time Chaos Circuit with Array Structure".
"""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

# M of eq. (6)
ITERATES = 10_000

# forward difference for a map given as a function without its derivative
DERIVATIVE_STEP = 1e-7


class LyapunovError(ValueError):
    """A map or an orbit for which eq. (6) has no finite value."""


def exponent(function, start, iterates=ITERATES, derivative=None, step=DERIVATIVE_STEP):
    """Mean of ln abs F'(x_i) over x_0 = start, x_(i+1) = F(x_i), i = 0 to M - 1, natural log."""
    if isinstance(iterates, bool) or not isinstance(iterates, int) or iterates < 1:
        raise LyapunovError(f"the iterate count must be a positive integer, not {iterates!r}")
    x = float(start)
    total = 0.0
    for index in range(iterates):
        if not math.isfinite(x):
            raise LyapunovError(f"the orbit left the reals at iterate {index}")
        image = function(x)
        slope = derivative(x) if derivative else (function(x + step) - image) / step
        if not math.isfinite(slope) or slope == 0:
            raise LyapunovError(f"slope {slope} at x_{index} = {x:.12g}")
        total += math.log(abs(slope))
        x = image
    return total / iterates


class PointsMap:
    """A map given as points, interpolated monotonically on three pieces.

    The pieces meet at the break (the maximum, with its two one-sided limits)
    and at the kink (the minimum). Below the first and above the last point the
    end pieces are continued as straight lines.
    """

    def __init__(self, points, values, p_sep, left, right, kink=None):
        points = np.asarray(points, dtype=float)
        values = np.asarray(values, dtype=float)
        if points.ndim != 1 or points.shape != values.shape:
            raise LyapunovError("points and values must be 1-D arrays of one length")
        if not (np.all(np.isfinite(points)) and np.all(np.isfinite(values))):
            raise LyapunovError("a point or value is not finite")
        order = np.argsort(points)
        points, values = points[order], values[order]
        if np.any(np.diff(points) == 0):
            raise LyapunovError("two values for one point")

        rising = points < p_sep
        falling_and_after = points > p_sep
        if kink is None:
            kink = self.find_kink(points[falling_and_after], values[falling_and_after])
        p_kink, value_kink = kink
        if not p_sep < p_kink:
            raise LyapunovError(f"the kink at {p_kink:g} does not lie right of the break at {p_sep:g}")
        falling = falling_and_after & (points < p_kink)
        after = points > p_kink
        self.p_sep, self.p_kink = p_sep, p_kink

        pieces = [
            (np.append(points[rising], p_sep), np.append(values[rising], left)),
            (np.concatenate([[p_sep], points[falling], [p_kink]]),
             np.concatenate([[right], values[falling], [value_kink]])),
            (np.insert(points[after], 0, p_kink), np.insert(values[after], 0, value_kink)),
        ]
        for (x, y), name in zip(pieces, ("left of the break", "between break and kink",
                                         "right of the kink")):
            if len(x) < 2:
                raise LyapunovError(f"fewer than one point {name}")
        self.pieces = [PchipInterpolator(x, y, extrapolate=False) for x, y in pieces]
        self.ends = [(x[0], x[-1]) for x, _ in pieces]

    @staticmethod
    def find_kink(points, values):
        """Where straight lines through the two points on each side of the lowest point meet."""
        lowest = int(np.argmin(values))
        if lowest < 2 or lowest > len(points) - 3:
            raise LyapunovError("the lowest point needs two points on each side to place the kink")
        left = np.polyfit(points[lowest - 2:lowest], values[lowest - 2:lowest], 1)
        right = np.polyfit(points[lowest + 1:lowest + 3], values[lowest + 1:lowest + 3], 1)
        if left[0] >= 0 or right[0] <= 0:
            raise LyapunovError("the points around the lowest one do not fall and then rise")
        p = (right[1] - left[1]) / (left[0] - right[0])

        # a return lies on the upper half axis, so lines that meet below it are cut at 0
        return p, max(float(np.polyval(left, p)), 0.0)

    def _piece(self, p):
        if p < self.p_sep:
            return 0
        return 1 if p < self.p_kink else 2

    def __call__(self, p):
        return self._evaluate(p, 0)

    def derivative(self, p):
        return self._evaluate(p, 1)

    def _evaluate(self, p, order):
        index = self._piece(p)
        spline = self.pieces[index]
        low, high = self.ends[index]
        end = low if p < low else high if p > high else None
        if end is None:
            return float(spline(p, order))
        slope = float(spline(end, 1))
        return slope if order else float(spline(end)) + slope * (p - end)
