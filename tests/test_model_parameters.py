import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402


@pytest.fixture(scope="module")
def reader(tmp_path_factory):
    """The model alone, whose start-up reads the parameter file and does nothing more."""
    folder = tmp_path_factory.mktemp("reader")
    binary = folder / "sar_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sar_model", "-o", str(binary), str(ROOT / "model/sar_model.sv")], check=True)
    return folder, binary


def run_bench(reader, case):
    folder, binary = reader
    command = ["vvp", "-n", str(binary), f"+model_parameters={CASES / case}"]
    with pytest.raises(SystemExit) as stop:
        model.simulate(folder, command, "reader.log")
    return str(stop.value)


def test_whole_file_is_read(reader):
    folder, binary = reader
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_parameters={CASES / 'model_parameters.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "sar_model:" not in result.stdout + result.stderr


def test_truncated_file_stops_the_bench(reader):
    message = run_bench(reader, "model_parameters_truncated.txt")
    assert "\n" not in message
    assert "model_parameters_truncated.txt" in message
    assert "38 of 68 parameters missing after line 30" in message


def test_garbled_value_stops_the_bench(reader):
    message = run_bench(reader, "model_parameters_garbled.txt")
    assert "\n" not in message
    assert "model_parameters_garbled.txt" in message
    assert "line 48 is not a name and a number: offset_v 1.2x7e-3" in message


def test_missing_file_stops_the_bench(reader):
    message = run_bench(reader, "model_parameters_absent.txt")
    assert "\n" not in message
    assert "model_parameters_absent.txt: cannot be opened" in message


def test_model_exits_nonzero_on_a_short_file(reader):
    folder, binary = reader
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_parameters={CASES / 'model_parameters_truncated.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
