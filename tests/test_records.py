from pathlib import Path

import numpy as np
import pytest

from signet_sar.linearity import MeasurementError
from signet_sar.records import read_record, write_record

CASES = Path(__file__).parent / "cases"


def test_short_ramp_case_reads():
    kind, codes, attributes = read_record(CASES / "ramp_short.txt")
    assert kind == "ramp"
    assert attributes == {}
    assert codes.dtype == np.int64
    assert codes.tolist()[:4] == [0, 0, 3, 41]
    assert codes.size == 22 and codes[-1] == 1023


def test_tone_case_reads_its_cycles():
    kind, codes, attributes = read_record(CASES / "tone_short.txt")
    assert kind == "tone"
    assert attributes == {"cycles": 5}
    assert codes.size == 16


def test_round_trip_keeps_codes_and_first_line(tmp_path):
    codes = np.arange(8192) % 1024
    path = tmp_path / "tone.txt"
    write_record(path, "tone", codes, cycles=3931)
    lines = path.read_text().splitlines()
    assert lines[0] == "signet record tone 8192 cycles=3931"
    assert lines[-1] == "signet end 8192"
    assert len(lines) == 8194
    kind, back, attributes = read_record(path)
    assert kind == "tone" and attributes == {"cycles": 3931}
    assert np.array_equal(back, codes)


def test_large_ramp_round_trip(tmp_path):
    codes = np.repeat(np.arange(1024), 512)
    path = tmp_path / "ramp.txt"
    write_record(path, "ramp", codes)
    kind, back, _ = read_record(path)
    assert kind == "ramp" and back.size == 524288
    assert np.array_equal(back, codes)


@pytest.mark.parametrize("name, reason", [
    ("ramp_truncated.txt", "truncated"),
    ("ramp_garbled.txt", "line 11 is not an integer"),
    ("ramp_wrong_count.txt", "holds 22 lines but its count is 23"),
    ("ramp_end_mismatch.txt", "does not repeat the count 22"),
    ("ramp_out_of_range.txt", "code 1024, outside 0 to 1023"),
    ("ramp_negative_code.txt", "code -1, outside 0 to 1023"),
    ("ramp_bad_first_line.txt", "is not 'signet record KIND COUNT'"),
    ("empty.txt", "empty"),
    ("tone_shared_factor.txt", "share the factor 2"),
    ("tone_no_cycles.txt", "needs cycles=J"),
])
def test_bad_record_fails(name, reason):
    with pytest.raises(MeasurementError, match=reason.replace("(", r"\(")):
        read_record(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no record file"):
        read_record(tmp_path / "absent.txt")


def test_unknown_kind_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("signet record step 2\n1\n2\nsignet end 2\n")
    with pytest.raises(MeasurementError, match="is not ramp, tone or points"):
        read_record(path)


def test_tone_cycles_beyond_half_the_record_fail(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text("signet record tone 16 cycles=9\n" + "512\n" * 16 + "signet end 16\n")
    with pytest.raises(MeasurementError, match="do not fit"):
        read_record(path)


def test_text_after_the_end_line_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("signet record ramp 2\n1\n2\nsignet end 2\n3\n")
    with pytest.raises(MeasurementError, match="follow the end line"):
        read_record(path)


def test_writer_refuses_what_the_reader_would_refuse(tmp_path):
    with pytest.raises(MeasurementError, match="outside 0 to 1023"):
        write_record(tmp_path / "ramp.txt", "ramp", [0, 1024])
    with pytest.raises(MeasurementError, match="share the factor"):
        write_record(tmp_path / "tone.txt", "tone", np.zeros(16, dtype=int), cycles=4)
    with pytest.raises(MeasurementError, match="needs cycles=J"):
        write_record(tmp_path / "tone.txt", "tone", np.zeros(16, dtype=int))
    with pytest.raises(MeasurementError, match="integers"):
        write_record(tmp_path / "ramp.txt", "ramp", [0.5, 1.0])


def test_points_record_reads_its_codes_in_order(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("signet record points 3\n25\n1000\n511\nsignet end 3\n")
    kind, codes, _ = read_record(path)
    assert kind == "points"
    assert list(codes) == [25, 1000, 511]
