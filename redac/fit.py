"""Straight-line fits and code-domain errors of a set of levels."""

import numpy as np


def _checked(x, y):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise ValueError("a fit needs two equal one-dimensional arrays of three or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a fit needs finite values")
    if np.ptp(x) == 0:
        raise ValueError("a fit needs more than one distinct x")
    return x, y


def best_line_error(x, y):
    """Residuals of y from its least-squares line (gain and offset removed)."""
    x, y = _checked(x, y)
    slope, offset = np.polyfit(x, y, 1)
    return y - (slope * x + offset)


def endpoint_error(x, y):
    """Residuals of y from the line through its first and last points, in order of x."""
    x, y = _checked(x, y)
    order = np.argsort(x)
    x, y = x[order], y[order]
    slope = (y[-1] - y[0]) / (x[-1] - x[0])
    residual = y - (y[0] + slope * (x - x[0]))
    back = np.empty_like(residual)
    back[order] = residual
    return back


def worst(values):
    """The largest magnitude of a set of errors."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to judge")
    return float(np.max(np.abs(values)))


def second_difference(low, middle, high):
    """V(511) - 2 V(512) + V(513), the calibration's measure of the mid-code error."""
    return float(low) - 2.0 * float(middle) + float(high)
