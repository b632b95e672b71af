"""Best-fit line of DC conversions: INL, offset and gain error in LSB."""

import math

import numpy

FULL_SCALE = 1.6
CODES = 1024
IDEAL_SLOPE = CODES / FULL_SCALE
MID_CODE = 512


def fit(inputs, codes):
    """Return (inl_lsb, offset_lsb, gain_error_pct) for DC inputs in V and their codes.

    INL is the largest distance of a code from the least-squares line, so offset
    and gain are removed; offset is the line's code at 0 V less mid-scale."""
    inputs = numpy.asarray(inputs, dtype=float)
    codes = numpy.asarray(codes, dtype=float)
    if inputs.ndim != 1 or inputs.shape != codes.shape:
        raise ValueError("inputs and codes must be two lists of equal length")
    if len(inputs) < 3:
        raise ValueError(f"{len(inputs)} conversions: a line through fewer than three says nothing")
    if not (numpy.all(numpy.isfinite(inputs)) and numpy.all(numpy.isfinite(codes))):
        raise ValueError("an input or a code is not a number")
    if len(set(inputs.tolist())) < len(inputs):
        raise ValueError("two conversions share an input")

    slope, intercept = numpy.polyfit(inputs, codes, 1)
    residual = codes - (slope * inputs + intercept)
    inl = float(numpy.max(numpy.abs(residual)))
    offset = float(intercept - MID_CODE)
    gain_error = float((slope / IDEAL_SLOPE - 1.0) * 100.0)
    if not all(math.isfinite(value) for value in (inl, offset, gain_error)):
        raise ValueError("the fit did not converge")
    return inl, offset, gain_error
