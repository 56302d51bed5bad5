import pytest

from signet_sar.linearity import DcPoint, MeasurementError, line_error_lsb, offset_gain, window_errors_lsb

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
