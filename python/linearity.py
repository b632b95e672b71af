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


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("no values, or a value that is not a number")
    return float(values[numpy.argmax(numpy.abs(values))])


def code_density(codes):
    """Return (dnl, inl) in LSB from the codes of a ramp with an even spread of inputs that runs
    past both ends of the range.

    dnl holds codes 1 ... 1022 and inl their 1,023 edges. The end codes collect the overrange and
    are left out. A code that the ramp never hits has a DNL of -1, the end codes' neighbours
    included. Widths are scaled to their mean, and INL is each edge's distance from the
    best-fit line of the edges, so offset and gain drop out."""
    codes = numpy.asarray(codes)
    if codes.ndim != 1 or len(codes) == 0:
        raise ValueError("no codes")
    if codes.dtype.kind not in "iu":
        if codes.dtype.kind != "f" or not numpy.all(numpy.isfinite(codes)) or numpy.any(codes != numpy.round(codes)):
            raise ValueError("a code is not a whole number")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() > CODES - 1:
        raise ValueError(f"a code is outside 0 ... {CODES - 1}")

    # a converter that never reaches an end code within the ramp's overrange shows the codes
    # past its last one as missing, and the last code it reaches as wide
    hits = numpy.bincount(codes, minlength=CODES)
    if numpy.count_nonzero(hits) < 2:
        raise ValueError("the ramp hits fewer than two codes")
    widths = hits[1:-1] / numpy.mean(hits[1:-1])
    edges = numpy.concatenate([[0.0], numpy.cumsum(widths)])
    index = numpy.arange(len(edges))
    slope, intercept = numpy.polyfit(index, edges, 1)
    return widths - 1.0, edges - (slope * index + intercept)


def sfdr(codes, cycles):
    """Spurious-free dynamic range in dB of a sine sampled coherently over cycles periods: the
    carrier's bin over the largest other bin but DC. Coherent sampling leaves no leakage, so no
    window is applied."""
    values = numpy.asarray(codes, dtype=float)
    if values.ndim != 1 or len(values) < 16:
        raise ValueError("fewer than 16 samples")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("a sample is not a number")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, numpy.integer)) or not 0 < cycles < len(values) / 2:
        raise ValueError(f"{cycles!r} periods: a whole number between 0 and half the {len(values)} samples expected")
    if math.gcd(int(cycles), len(values)) != 1:
        raise ValueError(f"{cycles} periods over {len(values)} samples repeat the same phases")

    power = numpy.abs(numpy.fft.rfft(values - numpy.mean(values))) ** 2
    carrier = power[cycles]
    spurs = numpy.delete(power, [0, cycles])
    if carrier <= 0 or numpy.max(spurs) <= 0:
        raise ValueError("no carrier, or no spur to compare it with")
    return float(10 * numpy.log10(carrier / numpy.max(spurs)))
