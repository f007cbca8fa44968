"""Measurements on ngspice output: wrdata tables and transfer slopes."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(celsius):
    """kT/q in V."""
    return BOLTZMANN * (celsius + 273.15) / CHARGE


class MeasureError(ValueError):
    """Input that a measurement cannot use."""


@dataclass(frozen=True)
class LinearRange:
    """Linear input range of a transconductor, in the units of the sweep.

    edge_pos and edge_neg are signed. A side whose slope stays inside the band
    up to the end of the sweep is reported at the sweep end and flagged as a
    lower bound.
    """

    gm_centre: float
    edge_pos: float
    edge_neg: float
    pos_is_bound: bool
    neg_is_bound: bool

    @property
    def range(self):
        return min(self.edge_pos, -self.edge_neg)

    @property
    def range_is_bound(self):
        if self.edge_pos < -self.edge_neg:
            return self.pos_is_bound
        if -self.edge_neg < self.edge_pos:
            return self.neg_is_bound
        return self.pos_is_bound and self.neg_is_bound


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as a dict of arrays keyed by names.

    The file may start with the header of wr_vecnames, which must then list
    exactly these names. Every other line must hold one number per name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text file ({error.reason})") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: the last line is not terminated, the file may be cut")

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    number, fields = lines[0]
    if not _is_number(fields[0]):
        if fields != list(names):
            raise MeasureError(
                f"{path}:{number}: header {' '.join(fields)!r}, expected {' '.join(names)!r}")
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path}: a header and no data")

    rows = []
    for number, fields in lines:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        if not all(_is_number(field) for field in fields):
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)!r}")
        row = [float(field) for field in fields]
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: non-finite value in {' '.join(fields)!r}")
        rows.append(row)
    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_sweep(vd, *values):
    vd = np.asarray(vd, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if vd.ndim != 1 or any(array.shape != vd.shape for array in arrays):
        raise MeasureError("the sweep and its values must be 1-D arrays of one length")
    if vd.size < 5:
        raise MeasureError(f"{vd.size} points, at least 5 are needed")
    if not np.all(np.isfinite(vd)) or not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("the sweep holds a non-finite value")
    if not np.all(np.diff(vd) > 0):
        raise MeasureError("vd is not strictly increasing")
    if not vd[0] < 0 < vd[-1]:
        raise MeasureError(f"vd = 0 lies outside the sweep ({vd[0]:g} to {vd[-1]:g})")
    return (vd, *arrays)


def check_grid(vd, span, step):
    """vd must run from -span to +span with step between every pair of points, each within a
    thousandth of a step."""
    vd = np.asarray(vd, dtype=float)
    tolerance = 1e-3 * step
    if vd.ndim != 1 or vd.size < 2 or not np.all(np.isfinite(vd)):
        raise MeasureError("the sweep must be a 1-D array of at least 2 finite points")
    if abs(vd[0] + span) > tolerance or abs(vd[-1] - span) > tolerance:
        raise MeasureError(f"the sweep runs from {vd[0]:g} to {vd[-1]:g} V, not +/-{span:g} V")
    gaps = np.diff(vd)
    worst = int(np.argmax(np.abs(gaps - step)))
    if abs(gaps[worst] - step) > tolerance:
        raise MeasureError(f"a step of {gaps[worst]:.6g} V after vd = {vd[worst]:.6g} V, "
                           f"not the bench's {step:g} V")


def slopes(vd, iout):
    """Slopes between neighbouring points, placed at the midpoints."""
    vd, iout = _check_sweep(vd, iout)
    return 0.5 * (vd[1:] + vd[:-1]), np.diff(iout) / np.diff(vd)


def centre_slope(vd, values):
    """The slope at vd = 0, interpolated between the slopes at the neighbouring midpoints."""
    middle, slope = slopes(vd, values)
    found = float(np.interp(0.0, middle, slope))
    if found == 0:
        raise MeasureError("the slope at vd = 0 is zero")
    return found


def value_at_zero(vd, values):
    """values at vd = 0, interpolated linearly."""
    vd, values = _check_sweep(vd, values)
    return float(np.interp(0.0, vd, values))


def linear_range(vd, iout, tol=0.10):
    """Edges where the slope leaves gm_centre * (1 +/- tol), from vd = 0 outward."""
    if not 0 < tol < 1:
        raise MeasureError(f"tolerance {tol} must lie between 0 and 1")
    vd, iout = _check_sweep(vd, iout)
    middle, slope = slopes(vd, iout)
    gm_centre = float(np.interp(0.0, middle, slope))
    if gm_centre == 0:
        raise MeasureError("the centre gm is zero")

    band = tol * abs(gm_centre)
    positive = middle > 0
    edge_pos = _edge(middle[positive], slope[positive], gm_centre, band)
    edge_neg = _edge(middle[~positive][::-1], slope[~positive][::-1], gm_centre, band)
    return LinearRange(
        gm_centre=gm_centre,
        edge_pos=float(vd[-1]) if edge_pos is None else edge_pos,
        edge_neg=float(vd[0]) if edge_neg is None else edge_neg,
        pos_is_bound=edge_pos is None,
        neg_is_bound=edge_neg is None,
    )


def _edge(position, slope, gm_centre, band):
    previous_position, previous_slope = 0.0, gm_centre
    for here, value in zip(position, slope):
        if abs(value - gm_centre) > band:
            limit = gm_centre + np.copysign(band, value - gm_centre)
            share = (limit - previous_slope) / (value - previous_slope)
            return float(previous_position + share * (here - previous_position))
        previous_position, previous_slope = here, value
    return None


def gm_deviation(vd, iout, span):
    """Largest abs(slope / gm_centre - 1) over midpoints with abs(vd) <= span."""
    vd, iout = _check_sweep(vd, iout)
    if vd[0] > -span or vd[-1] < span:
        raise MeasureError(f"the sweep ({vd[0]:g} to {vd[-1]:g}) does not cover +/-{span:g}")
    middle, slope = slopes(vd, iout)
    gm_centre = float(np.interp(0.0, middle, slope))
    if gm_centre == 0:
        raise MeasureError("the centre gm is zero")
    inside = np.abs(middle) <= span
    return float(np.max(np.abs(slope[inside] / gm_centre - 1)))


def zero_crossing(vd, iout):
    """The input at which the output current crosses zero (the input-referred offset)."""
    vd, iout = _check_sweep(vd, iout)
    sign = np.sign(iout)
    changes = np.nonzero(sign[1:] * sign[:-1] <= 0)[0]
    if len(changes) == 0:
        raise MeasureError("the output current does not cross zero within the sweep")
    if len(changes) > 1 and not np.all(np.diff(changes) == 1):
        raise MeasureError(f"the output current crosses zero {len(changes)} times")
    index = changes[0]
    if iout[index + 1] == iout[index]:
        return float(vd[index])
    share = -iout[index] / (iout[index + 1] - iout[index])
    return float(vd[index] + share * (vd[index + 1] - vd[index]))


def crossings(time, values, level):
    """Every time at which values cross level, interpolated linearly, as (time, +1) for a rise and
    (time, -1) for a fall. A point exactly at level counts as above it."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError("the times and their values must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasureError(f"{time.size} points, at least 2 are needed")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasureError("the waveform holds a non-finite value")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("the times are not strictly increasing")
    above = values >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - values[index]) / (values[index + 1] - values[index])
        moment = time[index] + share * (time[index + 1] - time[index])
        found.append((float(moment), 1 if above[index + 1] else -1))
    return found
