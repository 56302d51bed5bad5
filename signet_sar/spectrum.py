"""SNDR, SFDR, THD and ENOB of a coherent tone record."""

import math
from dataclasses import dataclass

import numpy as np

from signet_sar.linearity import MeasurementError
from signet_sar.records import read_record

FULL_SCALE_AMPLITUDE = 512
HARMONICS = range(2, 10)


@dataclass(frozen=True)
class ToneSpectrum:
    """Figures of one tone record.

    power is the one-sided power of every bin in codes squared, bin 0 (DC) included but
    never counted. spur_harmonic is the harmonic order of the largest spur, or None when
    that bin holds no harmonic from 2 to 9.
    """

    samples: int
    cycles: int
    power: np.ndarray
    signal_dbfs: float
    sndr_db: float
    sfdr_db: float
    spur_bin: int
    spur_harmonic: int | None
    thd_db: float
    harmonic_bins: dict
    enob: float


def _check_length(samples):
    if samples < 2 or samples & (samples - 1):
        raise MeasurementError(f"{samples} samples is not a power of two")


def _check_cycles(samples, cycles):
    if not 0 < cycles < samples / 2:
        raise MeasurementError(f"{cycles} tone cycles do not fit {samples} samples (0 < J < N/2)")
    if math.gcd(cycles, samples) != 1:
        raise MeasurementError(
            f"{cycles} tone cycles share the factor {math.gcd(cycles, samples)} with {samples} samples")


def folded_bin(samples, order, cycles):
    bin_ = order * cycles % samples
    return min(bin_, samples - bin_)


def _is_prime(number):
    return number >= 2 and all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def coherent_cycles(samples, sample_rate, frequency):
    """Prime number of tone cycles in a record of samples, nearest the wanted frequency."""
    _check_length(samples)
    if not 0 < frequency < sample_rate / 2:
        raise MeasurementError(f"{frequency} Hz is not between 0 and half of {sample_rate} Hz")
    wanted = frequency * samples / sample_rate
    candidates = sorted(range(3, (samples + 1) // 2), key=lambda cycles: (abs(cycles - wanted), cycles))
    for cycles in candidates:
        if _is_prime(cycles):
            return cycles
    raise MeasurementError(f"no prime number of cycles below {samples // 2}")


def coherent_spectrum(codes, cycles):
    """Spectrum of codes that hold exactly cycles periods of one tone, with no window."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1:
        raise MeasurementError("a tone record is one-dimensional")
    samples = codes.size
    _check_length(samples)
    _check_cycles(samples, cycles)

    harmonic_bins = {order: folded_bin(samples, order, cycles) for order in HARMONICS}
    if len({cycles, *harmonic_bins.values()}) != len(harmonic_bins) + 1:
        raise MeasurementError(f"{samples} samples are too few to keep the harmonics of bin {cycles} apart")

    power = np.abs(np.fft.rfft(codes)) ** 2 / samples ** 2
    power[1:samples // 2] *= 2
    largest = int(np.argmax(power[1:])) + 1
    if largest != cycles:
        raise MeasurementError(
            f"the largest bin is {largest}, not {cycles}: the tone is not where the record says")

    signal = power[cycles]
    rest = power.copy()
    rest[0] = 0
    rest[cycles] = 0
    noise_and_distortion = rest.sum()
    if noise_and_distortion <= 0:
        raise MeasurementError("the record holds no noise or distortion at all, so it is not a converter's")
    spur_bin = int(np.argmax(rest))
    spur_harmonic = next((order for order, bin_ in harmonic_bins.items() if bin_ == spur_bin), None)
    distortion = sum(power[bin_] for bin_ in harmonic_bins.values())

    sndr = 10 * math.log10(signal / noise_and_distortion)
    return ToneSpectrum(
        samples=samples, cycles=cycles, power=power,
        signal_dbfs=10 * math.log10(signal / (FULL_SCALE_AMPLITUDE ** 2 / 2)),
        sndr_db=sndr,
        sfdr_db=10 * math.log10(signal / rest[spur_bin]),
        spur_bin=spur_bin, spur_harmonic=spur_harmonic,
        thd_db=10 * math.log10(distortion / signal) if distortion > 0 else -math.inf,
        harmonic_bins=harmonic_bins,
        enob=(sndr - 1.76) / 6.02)


def tone_spectrum(path):
    """Coherent spectrum of a tone record file."""
    kind, codes, attributes = read_record(path)
    if kind != "tone":
        raise MeasurementError(f"{path}: a spectrum needs a tone record, this one is a {kind}")
    return coherent_spectrum(codes, attributes["cycles"])
