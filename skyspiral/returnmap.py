"""The upper-half-axis return map of (10.2.7), rebuilt by event integration.

Each plane is integrated by solve_ivp from one extremum of x1 to the next, so x1
is monotonic inside every piece and a threshold that an orbit only grazes is
still found by comparing the ends of the piece.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from skyspiral.system import System

RTOL = 1e-11
ATOL = 1e-13

# half-turns allowed before a return, and turns allowed between extrema of x1
PIECES_PER_RETURN = 60
TURNS_PER_PIECE = 2

# seeds of the break fit, above p_sep
BREAK_FIT_OFFSETS = (1e-3, 3e-3, 1e-2)

# continuity verdict: jump and gap as a share of X_max
CONTINUITY_TOLERANCE = 1e-3

LI_YORKE_STEP = 1e-4
BISECTION_TOLERANCE = 1e-12

# the free run behind the attractor box and the switch-down share
FREE_RUN_RETURNS = 3000
FREE_RUN_SETTLE = 100
FREE_RUN_START = 0.1


class MapError(RuntimeError):
    """An orbit that does not return, or a search that finds nothing."""


def continuous(found, gap):
    """The verdict on a break and the gap of Fig. 10.3, both within the tolerance of X_max."""
    return (abs(found.jump) <= CONTINUITY_TOLERANCE
            and abs(gap) <= CONTINUITY_TOLERANCE * found.left)


def switch_boundary(switches, low, high, limit=100.0):
    """The last seed that stays low and the first that switches, bisected to BISECTION_TOLERANCE
    from low (which must stay low) and high, doubled until it switches."""
    if switches(low):
        raise MapError(f"the seed p = {low} already switches")
    while not switches(high):
        low, high = high, 2 * high
        if high > limit:
            raise MapError(f"no seed up to p = {limit:g} switches")
    while high - low > BISECTION_TOLERANCE:
        middle = 0.5 * (low + high)
        if switches(middle):
            high = middle
        else:
            low = middle
    return low, high


def cusp_fit(found_map, p_sep, offsets):
    """M0 and a of M0 - a sqrt(p - p_sep) fitted to the map's seeds at p_sep + offsets, the fit
    that the circuit's break method uses for the right limit."""
    offsets = np.array(offsets)
    values = found_map.sample(p_sep + offsets)
    design = np.column_stack([np.ones_like(offsets), -np.sqrt(offsets)])
    (fit, cusp), *_ = np.linalg.lstsq(design, values, rcond=None)
    return float(fit), float(cusp)


@dataclass(frozen=True)
class Return:
    """Where an orbit seeded on the upper x2 axis comes back to it.

    kind is "crossing" for an upward crossing of x1 = 0 with x2 > 0, and
    "switch_down" for a switch from high to low at x1 = xl >= 0 with x2 > 0,
    after which x1 turns straight back. first_down is x2 at the first switch
    from high to low, or None for an orbit that stays low.
    """

    p: float
    x1: float
    kind: str
    switches: int
    time: float
    x1_range: tuple
    x2_range: tuple
    first_down: float | None


@dataclass(frozen=True)
class Break:
    """The map at X_sep, approached from both sides."""

    p_sep: float
    left: float
    right: float
    right_fit: float
    cusp: float

    @property
    def jump(self):
        """Signed jump M(X_sep+) - M(X_sep-) as a share of M(X_sep-)."""
        return (self.right - self.left) / self.left


@dataclass(frozen=True)
class LiYorke:
    """Points a, b = M(a), c = M(b), d = M(c) and the period-three point near them."""

    a: float
    b: float
    c: float
    d: float
    period_three: float | None

    @property
    def holds(self):
        return self.d <= self.a < self.b < self.c


@dataclass(frozen=True)
class Kink:
    """The minimum of the map, where the switch-down lands on the lower equilibrium."""

    p: float
    value: float
    slope_left: float
    slope_right: float


@dataclass(frozen=True)
class FreeRun:
    returns: np.ndarray
    switch_down_share: float
    x1_range: tuple
    x2_range: tuple


class _Piece:
    """One solve_ivp run in one plane, from an extremum of x1 to the next."""

    def __init__(self, system, state, high):
        h = 1.0 if high else 0.0
        a1, a2, sigma = system.a1, system.a2, system.sigma
        self.high = high

        def flow(_, y):
            return [y[1] + a1 * h, -y[0] - 2 * sigma * y[1] + a2 * h]

        def x1_rate(_, y):
            return y[1] + a1 * h

        def x2_rate(_, y):
            return -y[0] - 2 * sigma * y[1] + a2 * h

        # the piece ends at the next extremum of x1; a piece that starts on one takes
        # the sign of change from x2, since the rate of x1 is only round-off there
        rate = x1_rate(0, state)
        if abs(rate) <= 1e-12 * (1 + max(abs(state[0]), abs(state[1]))):
            rate = x2_rate(0, state)
        x1_rate.terminal = True
        x1_rate.direction = -1.0 if rate > 0 else 1.0

        span = TURNS_PER_PIECE * 2 * math.pi / system.omega
        solution = solve_ivp(flow, (0.0, span), state, method="DOP853", rtol=RTOL, atol=ATOL,
                             events=[x1_rate, x2_rate], dense_output=True)
        if solution.status != 1:
            raise MapError(f"x1 has no extremum within {TURNS_PER_PIECE} turns from "
                           f"({state[0]:.6g}, {state[1]:.6g}), {'high' if high else 'low'}")
        self.dense = solution.sol
        self.duration = float(solution.t_events[0][0])
        self.start = np.array(state, dtype=float)
        self.end = solution.y_events[0][0]
        self.x2_extrema = [(float(at), float(y[1]))
                           for at, y in zip(solution.t_events[1], solution.y_events[1])]

    @property
    def rising(self):
        return self.end[0] > self.start[0]

    def reaches(self, level):
        """True when x1 passes level inside the piece (ends included on the far side)."""
        if self.rising:
            return self.start[0] < level <= self.end[0]
        return self.start[0] > level >= self.end[0]

    def state_at(self, time):
        return self.dense(time)

    def crossing(self, level):
        """Time and state at which x1 passes level."""
        if self.end[0] == level:
            return self.duration, self.end.copy()
        time = brentq(lambda t: self.state_at(t)[0] - level, 0.0, self.duration,
                      xtol=1e-15, rtol=4 * np.finfo(float).eps)
        state = self.state_at(time)
        state[0] = level
        return time, state


class _SpiralPiece(_Piece):
    """The same piece from the closed-form spirals (10.2.12) to (10.2.14).

    About twenty times faster than solve_ivp (0.4 ms against 9 ms a return), so
    the long runs (the free run and the Lyapunov exponent) use it. Tests hold it
    to the integrated map.
    """

    def __init__(self, system, state, high):
        h = 1.0 if high else 0.0
        self.high = high
        self.sigma, self.omega = system.sigma, system.omega
        self.centre = np.array(system.equilibrium(h))
        self.start = np.array(state, dtype=float)
        self.offset = self.start - self.centre
        u1, u2 = self.offset
        sigma = self.sigma

        # x1 changes at u2, x2 at -u1 - 2 sigma u2, both second components of exp(A t) w
        rate_vector = self.offset
        acceleration_vector = np.array([u2, -u1 - 2 * sigma * u2])
        scale = 1e-12 * (1 + max(abs(state[0]), abs(state[1])))
        start_rate = u2 if abs(u2) > scale else acceleration_vector[1]
        self.duration = self._next_zero(rate_vector, after=1e-9, falling=start_rate > 0)
        self.end = self.state_at(self.duration)
        self.end[1] = self.centre[1]
        self.x2_extrema = [(at, self.state_at(at)[1])
                           for at in self._zeros(acceleration_vector, self.duration)]

    def state_at(self, time):
        u1, u2 = self.offset
        sigma, omega = self.sigma, self.omega
        decay = math.exp(-sigma * time)
        cosine, sine = math.cos(omega * time), math.sin(omega * time) / omega
        return self.centre + decay * np.array([u1 * cosine + (sigma * u1 + u2) * sine,
                                               u2 * cosine + (-u1 - sigma * u2) * sine])

    def _second_component_phase(self, vector):
        # second component of exp(A t) vector is e^(-sigma t) R cos(omega t - psi)
        v1, v2 = vector
        return math.atan2((-v1 - self.sigma * v2) / self.omega, v2)

    def _next_zero(self, vector, after, falling):
        psi = self._second_component_phase(vector)
        base = (psi + math.pi / 2) / self.omega
        step = math.pi / self.omega
        time = base - math.floor((base - after) / step) * step
        while time <= after:
            time += step
        # consecutive zeros alternate in sign of crossing; take the one that matches
        slope = -math.sin(self.omega * time - psi)
        if (slope < 0) != falling:
            time += step
        return time

    def _zeros(self, vector, stop):
        psi = self._second_component_phase(vector)
        step = math.pi / self.omega
        time = (psi + math.pi / 2) / self.omega
        time -= math.floor(time / step) * step
        zeros = []
        while time < stop:
            if time > 0:
                zeros.append(time)
            time += step
        return zeros


class ReturnMap:
    """M(p): the next return of an orbit seeded at (0, p), hysteresis low."""

    piece = _Piece

    def __init__(self, system=None):
        self.system = (system or System()).normalised()

    def __call__(self, p):
        return self.trace(p).p

    def sample(self, points):
        return np.array([self(p) for p in points])

    def trace(self, p, x1=0.0, high=False):
        """Follow an orbit from (x1, p) to its next return."""
        if not p > 0:
            raise MapError(f"a seed must lie on the upper x2 axis, p = {p}")
        return self._follow(np.array([x1, p], dtype=float), high)

    def _follow(self, state, high):
        system = self.system
        time, switches, first_down = 0.0, 0, None
        x1_low = x1_high = state[0]
        x2_low = x2_high = state[1]

        for _ in range(PIECES_PER_RETURN):
            piece = self.piece(system, state, high)

            # levels that end the piece early, nearest first along x1
            levels = []
            if piece.rising and piece.reaches(0.0):
                levels.append((0.0, "return"))
            if not high and piece.rising and piece.reaches(system.xu):
                levels.append((system.xu, "up"))
            if high and not piece.rising and piece.reaches(system.xl):
                levels.append((system.xl, "down"))
            levels.sort(key=lambda item: abs(item[0] - piece.start[0]))

            event = None
            for level, kind in levels:
                at, point = piece.crossing(level)
                if kind == "return" and point[1] <= 0:
                    continue
                event = (kind, at, point)
                break

            duration, end = (event[1], event[2]) if event else (piece.duration, piece.end)
            x1_low, x1_high = min(x1_low, end[0]), max(x1_high, end[0])
            x2_values = [end[1]] + [value for at, value in piece.x2_extrema if at <= duration]
            x2_low, x2_high = min(x2_low, *x2_values), max(x2_high, *x2_values)
            time += duration
            state = end

            if event is None:
                continue
            kind = event[0]
            if kind == "down" and first_down is None:
                first_down = float(state[1])
            if kind == "return" or (kind == "down" and system.xl >= 0 and state[1] > 0):
                return Return(p=float(state[1]), x1=float(state[0]),
                              kind="crossing" if kind == "return" else "switch_down",
                              switches=switches + (kind == "down"), time=time,
                              x1_range=(float(x1_low), float(x1_high)),
                              x2_range=(float(x2_low), float(x2_high)), first_down=first_down)
            switches += 1
            high = kind == "up"

        raise MapError(f"no return within {PIECES_PER_RETURN} half-turns")

    # proof, part 2: (10.3.23) and (10.3.24)

    def x_sep_formula(self):
        system = self.system
        omega, sigma = system.omega, system.sigma
        return system.xu * math.exp((sigma / omega) * (math.pi + math.atan(omega / sigma)))

    def x_max_formula(self):
        return self.x_sep_formula() * self.system.growth_per_turn

    # proof, part 1: the break and its one-sided limits

    def seeds(self, count, found):
        """Seeds of the map bench: a third within 0.01 right of X_sep, the rest evenly up to X_max."""
        near = count // 3
        far = count - near
        return np.concatenate([found.p_sep + np.geomspace(BREAK_FIT_OFFSETS[0], BREAK_FIT_OFFSETS[-1], near),
                               np.linspace(found.left / far, found.left, far)])

    def switches(self, p):
        return self.trace(p).switches > 0

    def break_point(self):
        """X_sep as the boundary between seeds that stay low and seeds that switch."""
        low, high = switch_boundary(self.switches, 1e-6, 0.1)
        left = self(low)
        right = self._follow(np.array([self.system.xu, 0.0]), high=True).p
        fit, cusp = cusp_fit(self, high, BREAK_FIT_OFFSETS)
        return Break(p_sep=high, left=left, right=right, right_fit=fit, cusp=cusp)

    def continuity_gap(self):
        """Condition of Fig. 10.3: x2 where the upper spiral from (xu, 0) meets x1 = xl,
        less x2 where the lower spiral from the same point meets it."""
        start = np.array([self.system.xu, 0.0])
        return self._falls_to_xl(start, high=True) - self._falls_to_xl(start, high=False)

    def _falls_to_xl(self, state, high):
        level = self.system.xl
        for _ in range(PIECES_PER_RETURN):
            piece = self.piece(self.system, state, high)
            if not piece.rising and piece.reaches(level):
                return float(piece.crossing(level)[1][1])
            state = piece.end
        raise MapError(f"the {'upper' if high else 'lower'} spiral from (xu, 0) never falls to xl")

    def is_continuous(self, found=None):
        return continuous(found or self.break_point(), self.continuity_gap())

    def grid_jump(self, samples=600, stop=1.5):
        """Largest fall between neighbouring samples of an even grid from 0, as a share of X_max.

        The seed at 0 is the lower equilibrium and maps onto itself. The figure
        reads the square-root cusp right of X_sep as a jump, so it is never a verdict.
        """
        points = np.linspace(0.0, stop, samples)
        values = np.concatenate([[0.0], self.sample(points[1:])])
        return float(np.max(values[:-1] - values[1:]) / np.max(values))

    # the minimum of the map

    def kink(self, found=None, step=1e-4):
        """The seed whose switch-down lands on x2 = 0, with the one-sided slopes there."""
        found = found or self.break_point()
        low = found.p_sep + 1e-6
        value = self.trace(low).first_down
        if value is None or value >= 0:
            raise MapError("the first switched orbit right of X_sep does not switch down below the axis")
        high = low
        while True:
            high += 0.05
            value = self.trace(high).first_down
            if value is not None and value > 0:
                break
            if high > 10:
                raise MapError("no seed up to p = 10 switches down above the axis")
        while high - low > BISECTION_TOLERANCE:
            middle = 0.5 * (low + high)
            value = self.trace(middle).first_down
            if value is not None and value > 0:
                high = middle
            else:
                low = middle
        p = 0.5 * (low + high)

        # the orbit at p itself stops on the equilibrium, so the value comes from both sides
        near_left, far_left = self(p - step), self(p - 2 * step)
        near_right, far_right = self(p + step), self(p + 2 * step)
        slope_left, slope_right = (near_left - far_left) / step, (far_right - near_right) / step
        value = 0.5 * ((near_left + step * slope_left) + (near_right - step * slope_right))
        return Kink(p=p, value=value, slope_left=slope_left, slope_right=slope_right)

    # Li and Yorke, (10.3.19)

    def li_yorke(self, step=LI_YORKE_STEP, stop=None):
        """The first a of an even grid with d <= a < b < c, and the period-three point below it."""
        stop = stop or 2 * self.x_max_formula()
        previous = None
        for index in range(1, int(stop / step) + 1):
            a = index * step
            b = self(a)
            c = self(b)
            d = self(c)
            found = LiYorke(a=a, b=b, c=c, d=d, period_three=None)
            if found.holds:
                return LiYorke(a=a, b=b, c=c, d=d, period_three=self._period_three(previous, a))
            previous = a
        raise MapError(f"no a up to {stop:g} on a grid of {step:g} has d <= a < b < c")

    def third_iterate(self, a):
        return self(self(self(a)))

    def _period_three(self, low, high):
        if low is None or not self.third_iterate(low) > low:
            return None
        while high - low > BISECTION_TOLERANCE:
            middle = 0.5 * (low + high)
            if self.third_iterate(middle) > middle:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    # the free run

    def free_run(self, returns=FREE_RUN_RETURNS, start=FREE_RUN_START, settle=FREE_RUN_SETTLE):
        """Returns of one orbit, continued from the true state after each return."""
        state, high = np.array([0.0, start]), False
        points, kinds = [], []
        x1_range, x2_range = [math.inf, -math.inf], [math.inf, -math.inf]
        for index in range(settle + returns):
            found = self._follow(state, high)
            state, high = np.array([found.x1, found.p]), False
            if index < settle:
                continue
            points.append(found.p)
            kinds.append(found.kind)
            x1_range = [min(x1_range[0], found.x1_range[0]), max(x1_range[1], found.x1_range[1])]
            x2_range = [min(x2_range[0], found.x2_range[0]), max(x2_range[1], found.x2_range[1])]
        share = kinds.count("switch_down") / len(kinds)
        return FreeRun(returns=np.array(points), switch_down_share=share,
                       x1_range=tuple(x1_range), x2_range=tuple(x2_range))


class SpiralMap(ReturnMap):
    """The return map from the closed-form spirals instead of solve_ivp."""

    piece = _SpiralPiece
