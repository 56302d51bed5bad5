import pytest

from signet_sar.linearity import DcPoint, MeasurementError, line_error_lsb, offset_gain, ramp_offset_gain, window_errors_lsb

LSB = 2 / 1024
FRACTIONS = [-0.95, -0.5, -0.25, -LSB, LSB, 0.25, 0.5, 0.95]


def ideal(fraction):
    return int(511.5 + fraction * 512 + 0.5)


def points(codes=None, window=(ideal(0.5), ideal(-0.5))):
    codes = codes or [ideal(f) for f in FRACTIONS]
    result = [DcPoint(f, 0.75, c) for f, c in zip(FRACTIONS, codes)]
    result.append(DcPoint(0.5, 0.65, window[0]))
    result.append(DcPoint(-0.5, 0.85, window[1]))
    return result


def test_ideal_codes_sit_on_the_line():
    assert line_error_lsb(points(), LSB) == pytest.approx(0.5, abs=0.05)


def test_known_offset_of_the_middle_codes():
    codes = [ideal(f) for f in FRACTIONS]
    codes[4] += 3
    assert line_error_lsb(points(codes), LSB) == pytest.approx(3.5, abs=0.05)


def test_worst_is_taken_in_both_orders():
    low = [ideal(f) for f in FRACTIONS]
    low[3] -= 4
    high = [ideal(f) for f in FRACTIONS]
    high[4] += 4
    assert line_error_lsb(points(low), LSB) == pytest.approx(line_error_lsb(points(high), LSB), abs=1.01)
    assert line_error_lsb(points(low), LSB) > 3


def test_doubled_gain_is_not_an_error_but_an_offset_is():
    doubled = [int(511.5 + f * 256 + 0.5) for f in FRACTIONS]
    assert line_error_lsb(points(doubled), LSB) < 1
    shifted = [ideal(f) for f in FRACTIONS]
    shifted[3] += 2
    shifted[4] += 2
    assert line_error_lsb(points(shifted), LSB) > 1.4


def test_swapped_sign_fails_the_order():
    reversed_codes = [ideal(-f) for f in FRACTIONS]
    with pytest.raises(MeasurementError):
        line_error_lsb(points(reversed_codes), LSB)


def test_end_code_at_a_rail_gives_no_figure():
    codes = [ideal(f) for f in FRACTIONS]
    codes[-1] = 1023
    with pytest.raises(MeasurementError):
        line_error_lsb(points(codes), LSB)


def test_missing_point_gives_no_figure():
    with pytest.raises(MeasurementError):
        line_error_lsb(points()[1:], LSB)


def test_window_edges_report_each_side():
    errors = window_errors_lsb(points(window=(ideal(0.5) + 5, ideal(-0.5) - 2)))
    assert errors["low"] == pytest.approx(5, abs=0.6)
    assert errors["high"] == pytest.approx(2, abs=0.6)


def test_missing_window_point_fails():
    with pytest.raises(MeasurementError):
        window_errors_lsb(points()[:-1])


def test_ideal_codes_have_no_offset_or_gain_error():
    offset, gain = offset_gain(points())
    assert abs(offset) < 0.3
    assert abs(gain) < 0.15


def test_offset_keeps_its_sign():
    up = [ideal(f) + 3 for f in FRACTIONS]
    down = [ideal(f) - 3 for f in FRACTIONS]
    assert offset_gain(points(up))[0] == pytest.approx(3, abs=0.3)
    assert offset_gain(points(down))[0] == pytest.approx(-3, abs=0.3)


def test_gain_error_of_a_short_and_a_doubled_scale():
    short = [int(511.5 + f * 512 * 0.98 + 0.5) for f in FRACTIONS]
    assert offset_gain(points(short))[1] == pytest.approx(-2, abs=0.15)
    doubled = [int(511.5 + f * 256 + 0.5) for f in FRACTIONS]
    assert offset_gain(points(doubled))[1] == pytest.approx(-50, abs=0.2)


def test_offset_needs_both_end_codes():
    with pytest.raises(MeasurementError):
        offset_gain(points()[1:])


def ramp(offset_lsb=0.0, gain=1.0, samples=20000, vref=1.5):
    import numpy

    low, high = -1.01 * vref, 1.01 * vref
    step = (high - low) / (samples - 1)
    fraction = (low + step * numpy.arange(samples)) / vref
    codes = numpy.clip(numpy.floor(511.5 + offset_lsb + 512 * gain * fraction + 0.5), 0, 1023)
    return codes.astype(int), low, step, vref


def test_ramp_of_an_ideal_rounding_converter_has_no_offset_or_gain_error():
    offset, gain = ramp_offset_gain(*ramp())
    assert offset == pytest.approx(0.0, abs=0.01)
    assert gain == pytest.approx(0.0, abs=0.01)


def test_ramp_gives_a_known_offset_with_its_sign():
    assert ramp_offset_gain(*ramp(offset_lsb=3.0))[0] == pytest.approx(3.0, abs=0.02)
    assert ramp_offset_gain(*ramp(offset_lsb=-3.0))[0] == pytest.approx(-3.0, abs=0.02)


def test_ramp_gives_a_known_gain_error_with_its_sign():
    assert ramp_offset_gain(*ramp(gain=0.98))[1] == pytest.approx(-2.0, abs=0.02)
    assert ramp_offset_gain(*ramp(gain=1.01))[1] == pytest.approx(1.0, abs=0.02)


def test_ramp_that_does_not_reach_both_ends_fails():
    codes, low, step, vref = ramp()
    with pytest.raises(MeasurementError):
        ramp_offset_gain(codes[: len(codes) // 2], low, step, vref)
    with pytest.raises(MeasurementError):
        ramp_offset_gain(codes[:100], low, step, vref)
