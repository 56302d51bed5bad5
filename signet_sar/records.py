"""Code records written by the testbench of the real-number model."""

import math
import re
from pathlib import Path

import numpy as np

from signet_sar.linearity import MeasurementError

KINDS = ("ramp", "tone", "points")
CODE_LIMIT = 1023

_CODE = re.compile(r"-?[0-9]+")


def _attributes(fields, path):
    attributes = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise MeasurementError(f"{path}: attribute {field!r} on the first line is not name=value")
        if name in attributes:
            raise MeasurementError(f"{path}: attribute {name} is given twice")
        attributes[name] = int(value) if _CODE.fullmatch(value) else value
    return attributes


def _check_tone(count, attributes, path):
    cycles = attributes.get("cycles")
    if not isinstance(cycles, int):
        raise MeasurementError(f"{path}: a tone record needs cycles=J on its first line")
    if not 0 < cycles < count / 2:
        raise MeasurementError(f"{path}: {cycles} tone cycles do not fit {count} samples (0 < J < N/2)")
    if math.gcd(cycles, count) != 1:
        raise MeasurementError(
            f"{path}: {cycles} tone cycles share the factor {math.gcd(cycles, count)} with {count} samples, "
            "so the record repeats within itself")


def read_record(path):
    """Kind, codes (int64 array) and first-line attributes of a record file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no record file: {path}")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: record file is empty")

    # first line
    fields = lines[0].split()
    if len(fields) < 4 or fields[:2] != ["signet", "record"]:
        raise MeasurementError(f"{path}: first line {lines[0][:60]!r} is not 'signet record KIND COUNT'")
    kind, count = fields[2], fields[3]
    if kind not in KINDS:
        raise MeasurementError(f"{path}: record kind {kind!r} is not ramp, tone or points")
    if not count.isdigit() or int(count) == 0:
        raise MeasurementError(f"{path}: record count {count!r} is not a positive integer")
    count = int(count)
    attributes = _attributes(fields[4:], path)

    # end line
    end = lines[-1].split()
    if end[:2] != ["signet", "end"]:
        if any(line.startswith("signet end") for line in lines[1:]):
            raise MeasurementError(f"{path}: lines follow the end line")
        raise MeasurementError(
            f"{path}: record is truncated, no end line after {len(lines) - 1} lines of {count} codes")
    if len(end) != 3 or end[2] != str(count):
        raise MeasurementError(f"{path}: end line {lines[-1]!r} does not repeat the count {count}")
    body = lines[1:-1]
    if len(body) != count:
        raise MeasurementError(f"{path}: record holds {len(body)} lines but its count is {count}")

    # codes
    for number, line in enumerate(body, start=2):
        if not _CODE.fullmatch(line):
            raise MeasurementError(f"{path}: line {number} is not an integer code: {line[:40]!r}")
    codes = np.array(body, dtype=np.int64)
    outside = np.flatnonzero((codes < 0) | (codes > CODE_LIMIT))
    if outside.size:
        first = outside[0]
        raise MeasurementError(
            f"{path}: line {first + 2} holds code {codes[first]}, outside 0 to {CODE_LIMIT} "
            f"({outside.size} such codes)")

    if kind == "tone":
        _check_tone(count, attributes, path)
    return kind, codes, attributes


def write_record(path, kind, codes, **attributes):
    """Write codes as a record of the given kind; a tone needs cycles=J."""
    codes = np.asarray(codes)
    if kind not in KINDS:
        raise MeasurementError(f"record kind {kind!r} is not ramp, tone or points")
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("a record needs a non-empty one-dimensional array of codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError(f"codes must be integers, not {codes.dtype}")
    if codes.min() < 0 or codes.max() > CODE_LIMIT:
        raise MeasurementError(f"codes run from {codes.min()} to {codes.max()}, outside 0 to {CODE_LIMIT}")
    for name, value in attributes.items():
        if not name.isidentifier() or any(character in str(value) for character in " \t\n="):
            raise MeasurementError(f"attribute {name}={value!r} cannot be written on the first line")
    if kind == "tone":
        _check_tone(codes.size, attributes, path)

    header = " ".join(["signet", "record", kind, str(codes.size)]
                      + [f"{name}={value}" for name, value in attributes.items()])
    body = "\n".join(map(str, codes.tolist()))
    Path(path).write_text(f"{header}\n{body}\nsignet end {codes.size}\n")
