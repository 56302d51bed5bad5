import numpy as np
import pytest

from signet_sar.density import code_density, ramp_density
from signet_sar.linearity import MeasurementError
from signet_sar.records import write_record
from synthetic import SarConverter, ramp, swapped, with_weight

SAMPLES = 1 << 19
INTERIOR = range(1, 1023)


def density(converter, inputs=None):
    return code_density(converter.convert(ramp(SAMPLES) if inputs is None else inputs))


def from_hits(hits):
    return np.repeat(np.arange(1024), hits)


def flat_hits(per_code=64, ends=100):
    hits = np.full(1024, per_code)
    hits[0] = hits[1023] = ends
    return hits


# ideal and noisy converters

def test_ideal_converter_is_flat():
    result = density(SarConverter())
    assert abs(result.worst_dnl) < 0.02
    assert abs(result.worst_inl) < 0.02
    assert result.missing_codes == ()
    assert result.mean_hits == pytest.approx(SAMPLES / 1040, rel=0.001)
    assert result.counting_error_lsb == pytest.approx(1 / np.sqrt(result.mean_hits))
    assert np.isnan(result.dnl[0]) and np.isnan(result.dnl[1023])
    assert np.isnan(result.inl[0]) and np.isnan(result.inl[1023])


def test_comparator_noise_and_offset_stay_within_the_counting_error():
    result = density(SarConverter(noise=0.3, offset=0.4))
    assert result.missing_codes == ()
    assert abs(result.worst_dnl) < 4 * result.counting_error_lsb
    assert abs(result.worst_inl) < 2 * result.counting_error_lsb


# faults of the converter

def test_doubled_bit_weight():
    # b5 at 64 raw units is never kept below the top segment, so codes 16 to 31 of every 32
    # are missing and code 15 spans 34 raw units (17 LSB). Past full scale the top segment
    # keeps b5, which stretches the interior (code 1 to code 1023) over 1038 LSB.
    result = density(SarConverter(with_weight(5, 64)), ramp(SAMPLES, high=1048))
    expected = [code for code in INTERIOR if code % 32 >= 16 and code < 1008]
    assert result.missing_codes == tuple(expected)
    assert len(expected) == 496
    assert result.worst_dnl == pytest.approx(17 * 1022 / 1038 - 1, abs=0.05)
    assert result.worst_dnl_code % 32 == 15
    assert result.dnl[15] == pytest.approx(17 * 1022 / 1038 - 1, abs=0.05)


def test_swapped_bit_order():
    # with b3 and b4 exchanged, b3 is never kept after b4 was refused: codes 4 to 7 of every
    # 16 are missing and code 11 spans 5 LSB
    result = density(SarConverter(swapped(3, 4)))
    assert result.missing_codes == tuple(code for code in INTERIOR if 4 <= code % 16 <= 7)
    assert len(result.missing_codes) == 256
    assert result.worst_dnl == pytest.approx(4.0, abs=0.02)
    assert result.worst_dnl_code % 16 == 11
    assert result.dnl[11] == pytest.approx(4.0, abs=0.02)
    assert result.dnl[10] == pytest.approx(0.0, abs=0.02)
    assert result.dnl[12] == pytest.approx(0.0, abs=0.02)


def test_heavy_and_light_top_bit_give_opposite_signs():
    # 3 raw units on b10 widen code 511 to 2.5 LSB, and the interior spans 1023.5 LSB
    heavy = density(SarConverter(with_weight(10, 1027)))
    assert heavy.worst_dnl == pytest.approx(2.5 * 1022 / 1023.5 - 1, abs=0.01)
    assert heavy.worst_dnl_code == 511
    assert heavy.missing_codes == ()

    # 3 raw units short, code 511 is skipped and code 510 keeps half its width
    light = density(SarConverter(with_weight(10, 1021)))
    assert light.missing_codes == (511,)
    assert light.worst_dnl == pytest.approx(-1.0)
    assert light.worst_dnl_code == 511
    assert light.dnl[510] == pytest.approx(-0.5, abs=0.01)
    assert light.dnl[512] == pytest.approx(0.0, abs=0.01)


def test_subtracted_bit():
    # b1 at -2 raw units is kept at every input above -1 LSB, so only odd codes appear, code 1
    # spans 3 LSB from -1 LSB up, and the interior spans 1023 LSB
    result = density(SarConverter(with_weight(1, -2)))
    assert result.missing_codes == tuple(range(2, 1023, 2))
    assert result.worst_dnl == pytest.approx(3 * 1022 / 1023 - 1, abs=0.01)
    assert result.worst_dnl_code == 1
    assert result.dnl[3] == pytest.approx(2 * 1022 / 1023 - 1, abs=0.01)
    assert result.dnl[1021] == pytest.approx(2 * 1022 / 1023 - 1, abs=0.01)


def test_bowed_transfer_gives_inl_of_known_sign_and_place():
    # the input is advanced by 13.5 t (1 - t)^2 LSB, 2 LSB at t = 1/3, so the codes there are
    # reached 2 LSB early
    inputs = ramp(SAMPLES)
    fraction = inputs / 1024
    codes = SarConverter().convert(inputs + 13.5 * fraction * (1 - fraction) ** 2)
    result = code_density(codes)
    assert result.worst_inl == pytest.approx(-2.0, abs=0.05)
    assert 338 <= result.worst_inl_code <= 348
    assert result.missing_codes == ()

    mirrored = code_density(1023 - codes)
    assert mirrored.worst_inl == pytest.approx(2.0, abs=0.05)
    assert mirrored.worst_inl_code == 1023 - result.worst_inl_code


# mirrored records

def test_mirrored_record_mirrors_codes_and_inl_sign():
    inputs = ramp(SAMPLES)
    fraction = inputs / 1024
    codes = SarConverter(with_weight(10, 1027)).convert(inputs + 13.5 * fraction * (1 - fraction) ** 2)
    direct = code_density(codes)
    mirrored = code_density(1023 - codes)

    assert np.array_equal(mirrored.hits, direct.hits[::-1])
    assert np.allclose(mirrored.dnl[1:1023], direct.dnl[1022:0:-1])
    assert np.allclose(mirrored.inl[1:1023], -direct.inl[1022:0:-1])
    assert mirrored.worst_dnl == pytest.approx(direct.worst_dnl)
    assert direct.worst_dnl_code == 511 and mirrored.worst_dnl_code == 512
    assert direct.worst_inl < -1.5 and mirrored.worst_inl == pytest.approx(-direct.worst_inl)
    assert mirrored.worst_inl_code == 1023 - direct.worst_inl_code
    assert mirrored.worst_inl_code != direct.worst_inl_code


# worst of unequal values, in both orders

@pytest.mark.parametrize("larger, smaller", [(300, 700), (700, 300)])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_dnl_in_both_orders(larger, smaller, sign):
    hits = flat_hits()
    hits[larger] += sign * 48
    hits[smaller] -= sign * 32
    hits[smaller + 1] -= sign * 16
    result = code_density(from_hits(hits))
    assert result.worst_dnl == pytest.approx(sign * 0.75)
    assert result.worst_dnl_code == larger
    assert result.dnl[smaller] == pytest.approx(-sign * 0.5)


@pytest.mark.parametrize("larger_first", [True, False])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_inl_in_both_orders(larger_first, sign):
    # a code 48 hits wide of 64 lifts every later centre by 0.75 LSB until a narrow code
    # takes it back, so each pair of codes makes a plateau
    large, small = ((100, 300), (600, 900)) if larger_first else ((600, 900), (100, 300))
    hits = flat_hits()
    hits[large[0]] += sign * 48
    hits[large[1]] -= sign * 48
    hits[small[0]] -= sign * 32
    hits[small[1]] += sign * 32
    result = code_density(from_hits(hits))
    assert result.worst_inl == pytest.approx(sign * 0.75)
    assert large[0] < result.worst_inl_code < large[1]
    assert result.inl[(small[0] + small[1]) // 2] == pytest.approx(-sign * 0.5)
    assert result.inl[large[0]] == pytest.approx(sign * 0.375)


# records that give no figure

def test_too_few_hits_fail():
    with pytest.raises(MeasurementError, match="too short"):
        code_density(from_hits(flat_hits(per_code=15)))
    assert code_density(from_hits(flat_hits(per_code=16))).mean_hits == 16


def test_ramp_that_misses_an_end_fails():
    with pytest.raises(MeasurementError, match="code 0"):
        density(SarConverter(), ramp(SAMPLES, low=4))
    with pytest.raises(MeasurementError, match="code 1023"):
        density(SarConverter(), ramp(SAMPLES, high=1020))


def test_record_file_and_kind(tmp_path):
    codes = SarConverter().convert(ramp(1 << 15))
    path = tmp_path / "ramp.txt"
    write_record(path, "ramp", codes)
    assert np.array_equal(ramp_density(path).hits, code_density(codes).hits)

    write_record(tmp_path / "tone.txt", "tone", codes[:8192], cycles=3931)
    with pytest.raises(MeasurementError, match="needs a ramp"):
        ramp_density(tmp_path / "tone.txt")
    with pytest.raises(MeasurementError, match="no record file"):
        ramp_density(tmp_path / "absent.txt")
