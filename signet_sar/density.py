"""DNL and INL of a ramp record by code density."""

from dataclasses import dataclass

import numpy as np

from signet_sar.linearity import MeasurementError
from signet_sar.records import read_record

CODES = 1024
FIRST = 1
LAST = CODES - 2
MINIMUM_MEAN_HITS = 16


@dataclass(frozen=True)
class CodeDensity:
    """Figures of one ramp record.

    hits, dnl and inl are indexed by code (0 to 1023). dnl and inl are NaN at codes 0 and
    1023, which collect the overdrive. inl is the error of each code's centre against the
    line through the centres of codes 1 and 1022, positive when the code is reached at a
    higher input than that line gives. Among equal magnitudes the lowest code is reported.
    """

    hits: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    missing_codes: tuple
    worst_dnl: float
    worst_dnl_code: int
    worst_inl: float
    worst_inl_code: int
    mean_hits: float
    counting_error_lsb: float


def _worst(values):
    interior = values[FIRST:LAST + 1]
    index = int(np.argmax(np.abs(interior)))
    return float(interior[index]), index + FIRST


def code_density(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("code density needs a one-dimensional array of integer codes")
    if codes.size and (codes.min() < 0 or codes.max() >= CODES):
        raise MeasurementError(f"codes run from {codes.min()} to {codes.max()}, outside 0 to {CODES - 1}")
    hits = np.bincount(codes, minlength=CODES)

    # the ramp must pass both ends, or the end codes of the interior are cut
    if hits[0] == 0 or hits[CODES - 1] == 0:
        ends = [str(code) for code in (0, CODES - 1) if hits[code] == 0]
        raise MeasurementError(
            f"the ramp never reaches code {' or '.join(ends)}, so its interior does not span codes "
            f"{FIRST} to {LAST} and a code near that end cannot be told from a missing one")
    interior = hits[FIRST:LAST + 1]
    mean_hits = interior.sum() / interior.size
    if mean_hits < MINIMUM_MEAN_HITS:
        raise MeasurementError(
            f"record too short: {mean_hits:.1f} mean hits a code on codes {FIRST} to {LAST}, "
            f"at least {MINIMUM_MEAN_HITS} are needed")

    dnl = np.full(CODES, np.nan)
    dnl[FIRST:LAST + 1] = interior / mean_hits - 1

    # code centres: running sum up to the code below plus half the code itself
    centre = np.cumsum(dnl[FIRST:LAST + 1]) - dnl[FIRST:LAST + 1] / 2
    position = np.arange(centre.size)
    line = centre[0] + (centre[-1] - centre[0]) * position / (centre.size - 1)
    inl = np.full(CODES, np.nan)
    inl[FIRST:LAST + 1] = centre - line

    worst_dnl, worst_dnl_code = _worst(dnl)
    worst_inl, worst_inl_code = _worst(inl)
    missing = tuple(int(code) for code in np.flatnonzero(interior == 0) + FIRST)
    return CodeDensity(hits=hits, dnl=dnl, inl=inl, missing_codes=missing,
                       worst_dnl=worst_dnl, worst_dnl_code=worst_dnl_code,
                       worst_inl=worst_inl, worst_inl_code=worst_inl_code,
                       mean_hits=float(mean_hits),
                       counting_error_lsb=float(1 / np.sqrt(mean_hits)))


def ramp_density(path):
    """Code density of a ramp record file."""
    kind, codes, _ = read_record(path)
    if kind != "ramp":
        raise MeasurementError(f"{path}: code density needs a ramp record, this one is a {kind}")
    return code_density(codes)
