"""The return map of (10.2.7) with what the circuit adds: switching delays, the lead
resistor, node conductances and an offset of X_L.

Every time is normalised (seconds times omega0). The hysteresis senses
y = x1 + c dx1/dt, which is V1T above the lead resistor R_lead in series with Cx1
(c = R_lead Cx1 omega0). Once y passes its threshold, h changes one delay later,
and a pending switch is always committed.
"""

import math
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.optimize import brentq

from skyspiral.returnmap import (BREAK_FIT_OFFSETS, LI_YORKE_STEP, Break, LiYorke, MapError,
                                 Return, ReturnMap, cusp_fit, switch_boundary)
from skyspiral.system import ParameterError, System

# events (threshold crossings and switches) allowed before a return
EVENTS_PER_RETURN = 60

# turns of one plane searched for the next event
TURNS_PER_SEARCH = 2

# first seed of the break search, and the largest seed tried
BREAK_START = (1e-6, 0.1)
BREAK_SEED_LIMIT = 100.0

# the null search: sigma scanned down from SCAN_TOP in SCAN_STEP steps, then bracketed
SCAN_TOP = -0.01
SCAN_STEP = 0.04
SCAN_COUNT = 23
NULL_TOLERANCE = 1e-6
NULL_ITERATIONS = 60


class NullError(MapError):
    """A null that no scanned pair of sigma values brackets, or a search that failed inside its bracket."""


@dataclass(frozen=True)
class Circuit:
    """What the circuit adds to (10.2.7), in normalised units.

    delay_up and delay_down are the delays of the switch at xu (low to high) and
    at xl (high to low), lead is c, gamma1 and gamma2 are the node conductances
    on x1 and x2 in units of g, offset shifts xl and xu together.
    """

    delay_up: float = 0.0
    delay_down: float = 0.0
    lead: float = 0.0
    gamma1: float = 0.0
    gamma2: float = 0.0
    offset: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{field.name} = {value!r} is not a finite number")
            object.__setattr__(self, field.name, float(value))
        for name in ("delay_up", "delay_down", "lead"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} = {getattr(self, name)} must not be negative")


def sigma_eff(sigma, circuit):
    """Growth of the spirals with the node conductances, sigma + (gamma1 + gamma2) / 2."""
    return sigma + 0.5 * (circuit.gamma1 + circuit.gamma2)


class _Plane:
    """Closed-form flow in one plane, dx/dt = A x + b, from a start state at t = 0.

    Every linear function of the state reads K + exp(-alpha t) (P cos(omega t) + Q sin(omega t)).
    """

    def __init__(self, system, circuit, state, high):
        h = 1.0 if high else 0.0
        gamma1, gamma2, sigma = circuit.gamma1, circuit.gamma2, system.sigma
        self.high = high
        self.force = (system.a1 * h, system.a2 * h)
        self.gamma1 = gamma1
        self.lead = circuit.lead

        damping = 2 * sigma + gamma2
        determinant = 1 + gamma1 * damping
        self.alpha = 0.5 * (gamma1 + damping)
        squared = determinant - self.alpha ** 2
        if not squared > 0:
            raise MapError(f"the plane does not turn (sigma {sigma}, gamma {gamma1}, {gamma2})")
        self.omega = math.sqrt(squared)

        b1, b2 = self.force
        self.centre = np.array([(damping * b1 + b2) / determinant, (gamma1 * b2 - b1) / determinant])
        self.start = np.array(state, dtype=float)
        u1, u2 = self.start - self.centre

        # (A + alpha I) u0 / omega, the sine part of exp(A t) u0
        self.u = (u1, u2)
        self.v = (((self.alpha - gamma1) * u1 + u2) / self.omega,
                  (-u1 + (self.alpha - damping) * u2) / self.omega)

        # rows of A, for the rate of any linear function
        self.matrix = ((-gamma1, 1.0), (-1.0, -damping))

    def function(self, weights, constant=0.0):
        w1, w2 = weights
        offset = w1 * self.centre[0] + w2 * self.centre[1] + constant
        return (offset, w1 * self.u[0] + w2 * self.u[1], w1 * self.v[0] + w2 * self.v[1])

    def value(self, coefficients, time):
        offset, cosine, sine = coefficients
        angle = self.omega * time
        return offset + math.exp(-self.alpha * time) * (cosine * math.cos(angle) + sine * math.sin(angle))

    def state_at(self, time):
        angle = self.omega * time
        decay = math.exp(-self.alpha * time)
        cosine, sine = math.cos(angle), math.sin(angle)
        return np.array([self.centre[0] + decay * (self.u[0] * cosine + self.v[0] * sine),
                         self.centre[1] + decay * (self.u[1] * cosine + self.v[1] * sine)])

    def rate(self, weights, state):
        """d/dt of w . x at a state of this plane."""
        (a11, a12), (a21, a22) = self.matrix
        w1, w2 = weights
        b1, b2 = self.force
        return (w1 * (a11 * state[0] + a12 * state[1] + b1)
                + w2 * (a21 * state[0] + a22 * state[1] + b2))

    # y = x1 + c (x2 + a1 h - gamma1 x1)
    def sensed(self):
        return self.function((1.0 - self.lead * self.gamma1, self.lead), self.lead * self.force[0])

    def extrema(self, coefficients, after, before):
        """Times of the extrema of a function in (after, before), in order."""
        _, cosine, sine = coefficients
        alpha, omega = self.alpha, self.omega
        first, second = -alpha * cosine + omega * sine, -alpha * sine - omega * cosine
        if first == 0 and second == 0:
            return []
        phase = math.atan2(second, first) + 0.5 * math.pi
        step = math.pi / omega
        time = (phase + math.pi * math.floor((omega * after - phase) / math.pi + 1.0)) / omega
        while time <= after:
            time += step
        times = []
        while time < before:
            times.append(time)
            time += step
        return times

    def crossings(self, coefficients, level, direction, after, before):
        """Times in (after, before] at which a function passes level in direction (+1 or -1)."""
        edges = [after, *self.extrema(coefficients, after, before), before]
        start = self.value(coefficients, after) - level
        for low, high in zip(edges, edges[1:]):
            end = self.value(coefficients, high) - level
            if direction > 0 and start < 0 <= end or direction < 0 and start > 0 >= end:
                if end == 0:
                    yield high
                else:
                    yield brentq(lambda t: self.value(coefficients, t) - level, low, high,
                                 xtol=1e-15, rtol=4 * np.finfo(float).eps)
            start = end


class DelayMap(ReturnMap):
    """M(p) of the circuit: seeded at (0, p) with the hysteresis free and low.

    With a Circuit of zeros it is the map of ReturnMap.
    """

    def __init__(self, system=None, circuit=None):
        self.circuit = circuit or Circuit()
        base = (system or System()).normalised()
        self.system = replace(base, xl=base.xl + self.circuit.offset, xu=base.xu + self.circuit.offset)

    @property
    def sigma_eff(self):
        return sigma_eff(self.system.sigma, self.circuit)

    def _follow(self, state, high):
        system, circuit = self.system, self.circuit
        plane = _Plane(system, circuit, state, high)
        clock, now = 0.0, 0.0
        switches, first_down = 0, None
        x1_range = [state[0], state[0]]
        x2_range = [state[1], state[1]]
        pending = self._pending_after_switch(plane, state, 0.0)
        level = None
        search = TURNS_PER_SEARCH * 2 * math.pi / plane.omega

        for _ in range(EVENTS_PER_RETURN):
            stop = pending if pending is not None else now + search
            found_return = next(self._returns(plane, now, stop), None)
            found_cross = None
            if pending is None:
                if plane.high:
                    found_cross = next(plane.crossings(plane.sensed(), system.xl, -1, now, stop), None)
                else:
                    found_cross = next(plane.crossings(plane.sensed(), system.xu, +1, now, stop), None)

            # the earliest of the return, a threshold crossing and the pending switch
            if found_return is not None and (found_cross is None or found_return <= found_cross):
                end = plane.state_at(found_return)
                end[0] = 0.0
                self._widen(plane, now, found_return, end, x1_range, x2_range)
                return Return(p=float(end[1]), x1=0.0, kind="crossing", switches=switches,
                              time=clock + found_return, x1_range=tuple(x1_range),
                              x2_range=tuple(x2_range), first_down=first_down)
            if found_cross is not None:
                delay = circuit.delay_down if plane.high else circuit.delay_up
                pending = found_cross + delay
                level = (system.xl if plane.high else system.xu) if delay == 0 else None
                self._widen(plane, now, found_cross, plane.state_at(found_cross), x1_range, x2_range)
                now = found_cross
                continue
            if pending is None:
                self._widen(plane, now, stop, plane.state_at(stop), x1_range, x2_range)
                now = stop
                continue

            # the pending switch is committed; without a delay y sits exactly on its threshold
            end = plane.state_at(pending)
            if level is not None:
                end[0] = (level - circuit.lead * (end[1] + plane.force[0])) / (1 - circuit.lead * circuit.gamma1)
            self._widen(plane, now, pending, end, x1_range, x2_range)
            clock += pending
            switches += 1
            old_rate = plane.rate((1.0, 0.0), end)
            plane = _Plane(system, circuit, end, not plane.high)
            now = 0.0
            if not plane.high:
                if first_down is None:
                    first_down = float(end[1])

                # a switch-down with x1 at or above 0 and x2 above it is a minimum of x1 on
                # the axis side, and the bench records it as a return
                if end[0] >= 0 and end[1] > 0 and old_rate <= 0 < plane.rate((1.0, 0.0), end):
                    return Return(p=float(end[1]), x1=float(end[0]), kind="switch_down",
                                  switches=switches, time=clock, x1_range=tuple(x1_range),
                                  x2_range=tuple(x2_range), first_down=first_down)
            pending = self._pending_after_switch(plane, end, 0.0)
            level = None
            search = TURNS_PER_SEARCH * 2 * math.pi / plane.omega

        raise MapError(f"no return within {EVENTS_PER_RETURN} events")

    def _pending_after_switch(self, plane, state, now):
        """A switch that starts at once because y already lies past the new threshold."""
        y = plane.value(plane.sensed(), now)
        if plane.high and y <= self.system.xl:
            return now + self.circuit.delay_down
        if not plane.high and y >= self.system.xu:
            return now + self.circuit.delay_up
        return None

    def _returns(self, plane, after, before):
        x1 = plane.function((1.0, 0.0))
        for time in plane.crossings(x1, 0.0, +1, after, before):
            if plane.state_at(time)[1] > 0:
                yield time

    @staticmethod
    def _widen(plane, after, before, end, x1_range, x2_range):
        for index, weights, bounds in ((0, (1.0, 0.0), x1_range), (1, (0.0, 1.0), x2_range)):
            coefficients = plane.function(weights)
            for value in [end[index]] + [plane.value(coefficients, time)
                                         for time in plane.extrema(coefficients, after, before)]:
                bounds[0], bounds[1] = min(bounds[0], value), max(bounds[1], value)

    # the break method of the circuit's bench

    def break_point(self, offsets=BREAK_FIT_OFFSETS):
        """X_sep between the seeds that switch and those that do not, hysteresis free at the start.

        The left limit is the last seed that does not switch; the right limit is
        M0 of M0 - a sqrt(p - p_sep) fitted to the seeds at offsets right of it.
        """
        low, high = switch_boundary(self.switches, *BREAK_START, limit=BREAK_SEED_LIMIT)
        left = self(low)
        fit, cusp = cusp_fit(self, high, offsets)
        return Break(p_sep=high, left=left, right=fit, right_fit=fit, cusp=cusp)

    def li_yorke(self, step=LI_YORKE_STEP, stop=None, found=None):
        """The first a of an even grid with d <= a < b < c, as ReturnMap.li_yorke finds it, up to
        stop (twice the left limit at the break unless given)."""
        stop = stop or 2 * (found or self.break_point()).left
        previous = None
        for index in range(1, int(stop / step) + 1):
            a = index * step

            # most of the grid fails on b or c, so d is only followed where both hold
            b = self(a)
            c = self(b) if b > a else None
            if c is not None and c > b:
                d = self(c)
                if d <= a:
                    return LiYorke(a=a, b=b, c=c, d=d, period_three=self._period_three(previous, a))
            previous = a
        raise MapError(f"no a up to {stop:g} on a grid of {step:g} has d <= a < b < c")


def break_at(system, circuit, sigma, offsets=BREAK_FIT_OFFSETS):
    return DelayMap(replace(system, sigma=sigma), circuit).break_point(offsets)


def null(system, circuit, name, offsets=BREAK_FIT_OFFSETS):
    """sigma of G6 at which the signed jump of the break method is zero, and the break there.

    The jump falls as sigma goes more negative. The null is its first change of sign
    below SCAN_TOP; a second one far below, where the jump turns positive again,
    is no target of the calibration.
    """
    previous = None
    for index in range(SCAN_COUNT):
        sigma = SCAN_TOP - index * SCAN_STEP
        try:
            jump = break_at(system, circuit, sigma, offsets).jump
        except MapError as error:
            raise NullError(f"{name}: no break at sigma {sigma:.2f} ({error})") from None
        if jump <= 0:
            break
        previous = sigma
    else:
        raise NullError(f"{name}: the jump stays positive down to sigma {sigma:.2f}, so no null is bracketed")
    if previous is None:
        raise NullError(f"{name}: the jump is already {jump:+.3f} at sigma {sigma:.2f}, "
                        "so no null is bracketed below it")

    def signed_jump(value):
        return break_at(system, circuit, value, offsets).jump

    try:
        found = brentq(signed_jump, sigma, previous, xtol=NULL_TOLERANCE, maxiter=NULL_ITERATIONS)
    except (MapError, RuntimeError) as error:
        raise NullError(f"{name}: the search between sigma {sigma:.2f} and {previous:.2f} failed ({error})") from None
    return found, break_at(system, circuit, found, offsets)
