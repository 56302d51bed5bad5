#!/usr/bin/env python3
"""Real-number model of the converter at the run's corner and seed.

Run by signoff as the model bench. The block parameters come from short ngspice runs of the
blocks at the corner and seed (benches/model_params.py). The model then runs with the
sequencer in Verilator: calibration, a ramp for code density and a coherent tone.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import zlib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_params  # noqa: E402
from signet_sar import density, linearity, records, spectrum  # noqa: E402

SAMPLE_RATE = 1e6
TONE_SAMPLES = 8192
TONE_FREQUENCY = 480e3
TONE_DBFS = -1.0
HITS_PER_CODE = 512
RAMP_OVERDRIVE = 0.01

# cap_mim_m3_1 mismatch of the models that signoff loads, for a unit of 1 um x 1 um
SIGNOFF_UNIT_MISMATCH_PCT = 0.41
UNITS = [2 ** i for i in range(11)] + [64, 64, 1]

SOURCES = ["rtl/sar_logic.sv", "model/sar_model.sv", "benches/model_tb.sv"]


def environment():
    settings = model_params.environment("model bench")
    mismatch = os.environ.get("SIGNOFF_MIM_MISMATCH_PCT")
    settings["mim_mismatch_pct"] = float(mismatch) if mismatch else None
    return settings


def noise_seed(settings):
    """A fixed seed for the model's own noise, different for each corner and sample."""
    return zlib.crc32(f"{settings['corner']}:{settings['seed']}".encode()) & 0x7FFFFFFF


def widen_mismatch(parameters, settings):
    """Adds the difference between a larger unit mismatch and signoff's to every weight.

    The extra draw of a weight of n units has a sigma of sqrt(n) units times the added
    relative figure, seeded by the corner and sample.
    """
    target = settings["mim_mismatch_pct"]
    if target is None:
        return parameters
    if target < SIGNOFF_UNIT_MISMATCH_PCT:
        raise SystemExit(f"model bench: a unit mismatch of {target} % is below the {SIGNOFF_UNIT_MISMATCH_PCT} % already simulated")
    extra = math.sqrt(target ** 2 - SIGNOFF_UNIT_MISMATCH_PCT ** 2) / 100
    generator = numpy.random.default_rng(noise_seed(settings))
    widened = dict(parameters)
    for side in ("p", "n"):
        unit = parameters[f"cap_{side}0"]
        for index, units in enumerate(UNITS):
            widened[f"cap_{side}{index}"] += generator.normal() * math.sqrt(units) * extra * unit
    return widened


def write_parameters(parameters, path):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9e}\n")


def start_build(folder):
    """The sequencer, the model and the bench, compiled by Verilator into the run folder.

    The build needs no parameter, so it runs beside the block runs.
    """
    command = [
        "verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
        "--top-module", "model_tb", "-Mdir", "obj", "-o", "model_tb",
    ] + [str(ROOT / source) for source in SOURCES]
    handle = open(folder / "build.log", "w")
    process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, text=True)
    handle.close()
    return process


def finish_build(folder, process):
    if process.wait() != 0:
        raise SystemExit(f"model bench: verilator failed\n{(folder / 'build.log').read_text()[-3000:]}")
    return folder / "obj" / "model_tb"


def build(folder):
    return finish_build(folder, start_build(folder))


def simulate(folder, command, log_name):
    """One run of a built model; a parameter file that the model refuses ends the bench with the
    model's own one-line reason."""
    with open(folder / log_name, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, text=True)
    log = (folder / log_name).read_text()
    if result.returncode != 0:
        refused = re.search(r"sar_model: (.+)$", log, re.MULTILINE)
        if refused:
            raise SystemExit(f"model bench: parameter file {refused.group(1).strip()}")
        raise SystemExit(f"model bench: the model run failed\n{log[-3000:]}")
    figures = {}
    for line in log.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.replace("_", "").isalnum():
            figures[name.strip()] = value.strip()
    for name in ("cal_clocks", "cal_fault", "word_b7", "word_b8", "word_b9", "word_b10"):
        if name not in figures:
            raise SystemExit(f"model bench: the model run printed no {name}\n{log[-3000:]}")
    return figures


def ramp_conversions():
    return round(HITS_PER_CODE * 1024 * (1 + RAMP_OVERDRIVE))


def run_model(settings, parameters, binary, *, quiet=False, points=False, ramp=True, tone=True, prefix="model"):
    folder = settings["dir"]
    write_parameters(parameters, folder / f"{prefix}_parameters.txt")
    arguments = [
        f"+model_parameters={prefix}_parameters.txt",
        f"+model_seed={noise_seed(settings)}",
        f"+records={prefix}",
        f"+vref={settings['vref']}",
        f"+vdd={settings['vdd']}",
    ]
    if quiet:
        arguments.append("+model_quiet")
    if points:
        arguments.append("+points")
    if ramp:
        arguments += [f"+ramp_conversions={ramp_conversions()}", f"+ramp_overdrive={RAMP_OVERDRIVE}"]
    if tone:
        cycles = spectrum.coherent_cycles(TONE_SAMPLES, SAMPLE_RATE, TONE_FREQUENCY)
        arguments += [f"+tone_samples={TONE_SAMPLES}", f"+tone_cycles={cycles}", f"+tone_dbfs={TONE_DBFS}"]
    return simulate(folder, [str(binary)] + arguments, f"{prefix}.log")


def static_figures(folder, figures, settings):
    kind, codes, _ = records.read_record(folder / "model_ramp.txt")
    if kind != "ramp":
        raise linearity.MeasurementError(f"model_ramp.txt holds a {kind} record")
    static = density.code_density(codes)
    offset, gain = linearity.ramp_offset_gain(codes, float(figures["ramp_low_v"]), float(figures["ramp_step_v"]), settings["vref"])
    print(f"dnl_lsb = {abs(static.worst_dnl):.4f}")
    print(f"dnl_signed_lsb = {static.worst_dnl:.4f}")
    print(f"dnl_code = {static.worst_dnl_code}")
    print(f"inl_lsb = {abs(static.worst_inl):.4f}")
    print(f"inl_signed_lsb = {static.worst_inl:.4f}")
    print(f"inl_code = {static.worst_inl_code}")
    print(f"missing_codes = {len(static.missing_codes)}")
    print(f"hits_per_code = {static.mean_hits:.1f}")
    print(f"dnl_count_error_lsb = {static.counting_error_lsb:.4f}")
    print(f"offset_lsb = {offset:.3f}")
    print(f"gain_error_pct = {gain:.3f}")
    return 1


def dynamic_figures(folder):
    kind, codes, attributes = records.read_record(folder / "model_tone.txt")
    if kind != "tone":
        raise linearity.MeasurementError(f"model_tone.txt holds a {kind} record")
    dynamic = spectrum.coherent_spectrum(codes, attributes["cycles"])
    print(f"sndr_db = {dynamic.sndr_db:.3f}")
    print(f"sfdr_db = {dynamic.sfdr_db:.3f}")
    print(f"thd_db = {dynamic.thd_db:.3f}")
    print(f"enob = {dynamic.enob:.3f}")
    print(f"tone_dbfs = {dynamic.signal_dbfs:.3f}")
    print(f"tone_khz = {attributes['cycles'] * SAMPLE_RATE / TONE_SAMPLES / 1e3:.3f}")
    return 1


def main():
    parser = argparse.ArgumentParser()
    parser.parse_args()
    settings = environment()
    folder = settings["dir"]
    folder.mkdir(parents=True, exist_ok=True)

    building = start_build(folder)
    try:
        parameters = widen_mismatch(model_params.measure(settings), settings)
    except BaseException:
        building.kill()
        raise
    for name in ("offset_v", "noise_v", "settle_tau_ns", "parasitic_p", "vcm_v"):
        print(f"parameter_{name} = {parameters[name]:.6g}")
    binary = finish_build(folder, building)
    figures = run_model(settings, parameters, binary)
    for name in ("cal_clocks", "cal_fault", "word_b7", "word_b8", "word_b9", "word_b10"):
        print(f"{name} = {figures[name]}")
    if settings["mim_mismatch_pct"] is not None:
        print(f"mim_mismatch_pct = {settings['mim_mismatch_pct']}")

    # each record's figures stand on their own, so that a converter that clips its ramp still
    # reports its SNDR; a record that gives no figure leaves its rows without a value
    printed = 0
    try:
        printed += static_figures(folder, figures, settings)
    except (linearity.MeasurementError, KeyError, ValueError) as error:
        print(f"note: no static figures: {error}")
    try:
        printed += dynamic_figures(folder)
    except (linearity.MeasurementError, KeyError, ValueError) as error:
        print(f"note: no dynamic figures: {error}")
    if not printed:
        raise SystemExit("model bench: neither record gave a figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
