"""Static figures of the DC points of the adc bench and of the model's ramp."""

from dataclasses import dataclass

FULL_SCALE_CODES = 1024
IDEAL_MIDSCALE = 511.5
IDEAL_SLOPE = FULL_SCALE_CODES / 2


class MeasurementError(ValueError):
    """Raised when the codes cannot give a figure."""


@dataclass(frozen=True)
class DcPoint:
    fraction: float
    common_mode: float
    code: int


def _ends(points):
    ends = [p for p in points if abs(abs(p.fraction) - 0.95) < 1e-9 and abs(p.common_mode - 0.75) < 1e-9]
    low = [p for p in ends if p.fraction < 0]
    high = [p for p in ends if p.fraction > 0]
    if len(low) != 1 or len(high) != 1:
        raise MeasurementError("need exactly one code at -0.95 and one at +0.95 of full scale")
    low, high = low[0], high[0]
    for end in (low, high):
        if end.code <= 0 or end.code >= FULL_SCALE_CODES - 1:
            raise MeasurementError(f"end code {end.code} is at a rail")
    return low, high


def _line(points):
    low, high = _ends(points)
    slope = (high.code - low.code) / (high.fraction - low.fraction)
    return lambda fraction: low.code + slope * (fraction - low.fraction)


def main_points(points):
    """The eight points at 0.75 V common mode, in order of input."""
    return sorted((p for p in points if abs(p.common_mode - 0.75) < 1e-9), key=lambda p: p.fraction)


def line_error_lsb(points, lsb_fraction):
    """Larger distance of the codes at -1 and +1 LSB from the line through the end codes.

    lsb_fraction is one LSB as a fraction of full scale (2 / 1024 for a 10-bit converter
    whose full scale runs from -1 to +1).
    """
    ordered = main_points(points)
    if len(ordered) != 8:
        raise MeasurementError(f"expected 8 points at 0.75 V common mode, got {len(ordered)}")
    codes = [p.code for p in ordered]
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise MeasurementError(f"codes do not rise in order: {codes}")
    line = _line(ordered)
    middle = [p for p in ordered if abs(abs(p.fraction) - lsb_fraction) < 1e-9]
    if len(middle) != 2:
        raise MeasurementError("need the codes at -1 LSB and +1 LSB")
    return max(abs(p.code - line(p.fraction)) for p in middle)


def window_errors_lsb(points):
    """Distance of each window-edge code from the line through the end codes.

    Returns a dict with 'low' (the point at 0.65 V common mode) and 'high' (0.85 V).
    """
    line = _line(main_points(points))
    result = {}
    for name, common_mode in (("low", 0.65), ("high", 0.85)):
        edge = [p for p in points if abs(p.common_mode - common_mode) < 1e-9]
        if len(edge) != 1:
            raise MeasurementError(f"need one point at {common_mode} V common mode")
        result[name] = abs(edge[0].code - line(edge[0].fraction))
    return result


def offset_gain(points):
    """Offset in LSB and gain error in percent of the line through the end codes.

    The ideal line is code = 511.5 + 512 x fraction, the fraction running from -1 to +1
    over the full scale. Nothing is trimmed before these figures are taken.
    """
    low, high = _ends(main_points(points))
    slope = (high.code - low.code) / (high.fraction - low.fraction)
    at_zero = low.code - slope * low.fraction
    return at_zero - IDEAL_MIDSCALE, 100 * (slope / IDEAL_SLOPE - 1)


def ramp_offset_gain(codes, low, step, vref, span=0.98):
    """Offset in LSB and gain error in percent of a ramp record, from a least-squares line.

    Sample j of the record converts the differential input low + j step. The line is fitted
    to the samples within +-span of full scale, so that the clipped ends do not pull it, and
    is held against the ideal line code = 511.5 + 512 x of offset_gain. An ideal array
    gives +0.25 LSB, because the raw code of half an LSB is rounded up at its halves.
    """
    import numpy

    codes = numpy.asarray(codes, dtype=float)
    if codes.size < 1024:
        raise MeasurementError(f"a ramp of {codes.size} samples is too short for a line")
    if step <= 0 or vref <= 0:
        raise MeasurementError("the ramp must rise, and vref must be positive")
    fraction = (low + step * numpy.arange(codes.size)) / vref
    inside = numpy.abs(fraction) <= span
    if fraction[0] > -span or fraction[-1] < span:
        raise MeasurementError(f"the ramp from {fraction[0]:.3f} to {fraction[-1]:.3f} of full scale does not span +-{span}")
    slope, at_zero = numpy.polyfit(fraction[inside], codes[inside], 1)
    return at_zero - IDEAL_MIDSCALE, 100 * (slope / IDEAL_SLOPE - 1)
