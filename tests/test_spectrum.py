import math

import numpy as np
import pytest

from signet_sar.linearity import MeasurementError
from signet_sar.records import write_record
from signet_sar.spectrum import coherent_cycles, coherent_spectrum, folded_bin, tone_spectrum
from synthetic import SarConverter, tone

SAMPLES = 8192
CYCLES = 3931
# folded bins of the second and third harmonics of bin 3931 in 8192
SECOND_BIN = 330
THIRD_BIN = 3601


def spectrum(converter=None, samples=SAMPLES, cycles=CYCLES, **signal):
    converter = converter or SarConverter()
    return coherent_spectrum(converter.convert(tone(samples, cycles, **signal)), cycles)


def ideal_sndr(level_dbfs, noise_lsb=0.0):
    amplitude = 512 * 10 ** (level_dbfs / 20)
    return 10 * math.log10(amplitude ** 2 / 2 / (noise_lsb ** 2 + 1 / 12))


# cycles

def test_coherent_cycles_near_480_khz():
    assert coherent_cycles(SAMPLES, 1e6, 480e3) == 3931
    assert coherent_cycles(16384, 1e6, 480e3) == 7867
    assert coherent_cycles(65536, 1e6, 480e3) == 31469


def test_coherent_cycles_take_the_nearer_prime_and_the_lower_on_a_tie():
    # primes around here are 3931 and 3943
    assert coherent_cycles(SAMPLES, 1e6, 3938 * 1e6 / SAMPLES) == 3943
    assert coherent_cycles(SAMPLES, 1e6, 3936 * 1e6 / SAMPLES) == 3931
    assert coherent_cycles(SAMPLES, 1e6, 3937 * 1e6 / SAMPLES) == 3931


def test_coherent_cycles_refuse_what_cannot_be_coherent():
    with pytest.raises(MeasurementError, match="power of two"):
        coherent_cycles(6000, 1e6, 480e3)
    with pytest.raises(MeasurementError, match="between 0 and half"):
        coherent_cycles(SAMPLES, 1e6, 600e3)


def test_harmonic_bins_fold():
    assert folded_bin(SAMPLES, 2, CYCLES) == SECOND_BIN
    assert folded_bin(SAMPLES, 3, CYCLES) == THIRD_BIN


# ideal quantizer

def test_ideal_converter_at_minus_1_dbfs():
    result = spectrum()
    assert result.signal_dbfs == pytest.approx(-1.0, abs=0.01)
    assert result.sndr_db == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)
    assert result.enob == pytest.approx(9.83, abs=0.05)
    assert result.sfdr_db > 75
    assert result.harmonic_bins[2] == SECOND_BIN and result.harmonic_bins[3] == THIRD_BIN


def test_signal_level_and_sndr_follow_the_amplitude():
    result = spectrum(level_dbfs=-20 * math.log10(2))
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.01)
    assert result.sndr_db == pytest.approx(ideal_sndr(-6.02), abs=0.3)
    assert result.enob == pytest.approx((ideal_sndr(-6.02) - 1.76) / 6.02, abs=0.05)


def test_white_noise_gives_the_computed_sndr():
    result = spectrum(noise=1.5)
    assert result.sndr_db == pytest.approx(ideal_sndr(-1.0, 1.5), abs=0.2)
    assert result.sndr_db == pytest.approx(46.5, abs=0.2)


# harmonics and spurs
# the comparator noise of 0.3 LSB keeps the quantization error from adding a harmonic of its own

def test_third_harmonic_at_minus_70_dbc():
    result = spectrum(SarConverter(noise=0.3), harmonics={3: -70})
    assert result.sfdr_db == pytest.approx(70, abs=0.5)
    assert result.spur_bin == THIRD_BIN
    assert result.spur_harmonic == 3
    assert result.thd_db == pytest.approx(-70, abs=0.5)


def test_thd_counts_harmonics_up_to_the_ninth():
    ninth = spectrum(SarConverter(noise=0.3), harmonics={9: -70})
    assert ninth.harmonic_bins[9] == 9 * CYCLES % SAMPLES == 2611
    assert ninth.spur_harmonic == 9
    assert ninth.thd_db == pytest.approx(-70, abs=0.5)

    # the tenth is a spur like any other, outside THD
    tenth = spectrum(SarConverter(noise=0.3), harmonics={10: -70})
    assert tenth.sfdr_db == pytest.approx(70, abs=0.5)
    assert tenth.spur_bin == folded_bin(SAMPLES, 10, CYCLES)
    assert tenth.spur_harmonic is None
    assert tenth.thd_db < -80


@pytest.mark.parametrize("second, third, larger", [(-70, -75, 2), (-75, -70, 3)])
def test_largest_harmonic_in_both_orders(second, third, larger):
    result = spectrum(SarConverter(noise=0.3), harmonics={2: second, 3: third})
    assert result.sfdr_db == pytest.approx(70, abs=0.5)
    assert result.spur_harmonic == larger
    assert result.spur_bin == {2: SECOND_BIN, 3: THIRD_BIN}[larger]
    assert result.thd_db == pytest.approx(10 * math.log10(10 ** -7 + 10 ** -7.5), abs=0.5)


@pytest.mark.parametrize("spur, third, expected_bin, harmonic", [
    (-65, -70, 1000, None),
    (-70, -65, THIRD_BIN, 3),
])
def test_spur_that_is_no_harmonic_counts_for_sfdr(spur, third, expected_bin, harmonic):
    result = spectrum(SarConverter(noise=0.3), harmonics={3: third}, spurs={1000: spur})
    assert result.sfdr_db == pytest.approx(65, abs=0.5)
    assert result.spur_bin == expected_bin
    assert result.spur_harmonic == harmonic
    assert result.thd_db == pytest.approx(third, abs=0.5)


def test_doubled_bit_weight_costs_sndr():
    weights = [2 ** bit for bit in range(11)]
    weights[5] = 64
    assert spectrum(SarConverter(weights)).sndr_db < 40


# records that give no figure

def test_tone_elsewhere_than_the_record_says_fails():
    codes = SarConverter().convert(tone(SAMPLES, 3929))
    with pytest.raises(MeasurementError, match="largest bin is 3929, not 3931"):
        coherent_spectrum(codes, CYCLES)


def test_length_that_is_no_power_of_two_fails():
    codes = SarConverter().convert(tone(6000, 2797))
    with pytest.raises(MeasurementError, match="power of two"):
        coherent_spectrum(codes, 2797)


def test_cycles_sharing_a_factor_fail():
    codes = SarConverter().convert(tone(SAMPLES, 3930))
    with pytest.raises(MeasurementError, match="share the factor 2"):
        coherent_spectrum(codes, 3930)
    with pytest.raises(MeasurementError, match="do not fit"):
        coherent_spectrum(codes, 4097)


def test_record_file_and_kind(tmp_path):
    codes = SarConverter().convert(tone(SAMPLES, CYCLES))
    path = tmp_path / "tone.txt"
    write_record(path, "tone", codes, cycles=CYCLES)
    assert tone_spectrum(path).sndr_db == pytest.approx(coherent_spectrum(codes, CYCLES).sndr_db)

    write_record(tmp_path / "ramp.txt", "ramp", codes)
    with pytest.raises(MeasurementError, match="needs a tone"):
        tone_spectrum(tmp_path / "ramp.txt")
    with pytest.raises(MeasurementError, match="no record file"):
        tone_spectrum(tmp_path / "absent.txt")


def test_power_of_the_bins_adds_up_to_the_record():
    codes = SarConverter(noise=0.3).convert(tone(SAMPLES, CYCLES, harmonics={2: -60}))
    result = coherent_spectrum(codes, CYCLES)
    assert result.power[1:].sum() == pytest.approx(np.var(codes.astype(float)), rel=1e-9)
