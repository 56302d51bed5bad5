#!/usr/bin/env python3
"""Real-number model of the converter at the run's corner and seed.

Run by signoff as the model bench. The block parameters come from short ngspice runs of the
blocks at the corner and seed (benches/model_params.py). The model then runs with the
sequencer in Verilator: calibration, a ramp for code density and a coherent tone.
"""
import argparse
import hashlib
import math
import os
import re
import resource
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
BINARY = "build/model/model_tb"

# extra units that the planted case adds to each side's array
PLANTED_UNITS = {7: 3, 8: 6, 10: 5}
CALIBRATED_BITS = (7, 8, 9, 10)


def environment():
    settings = model_params.environment("model bench")
    mismatch = os.environ.get("SIGNOFF_MIM_MISMATCH_PCT")
    settings["mim_mismatch_pct"] = float(mismatch) if mismatch else None
    settings["errors"] = int(float(os.environ.get("SIGNOFF_ERRORS") or 0))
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


def plant_units(parameters, unit):
    """The weights with the planted units added to both sides, each unit of capacitance unit."""
    planted = dict(parameters)
    for bit, units in PLANTED_UNITS.items():
        for side in ("p", "n"):
            planted[f"cap_{side}{bit}"] += units * unit
    return planted


def calibration_errors(weights):
    """eps_k = c_k - sum of c_j for j from 7 to k - 1, less 128, in raw codes of the lower array.

    weights maps each bit from 0 to 10 and the dummy to the mean of the two sides' capacitance.
    """
    raw = sum(weights[bit] for bit in (0, 1, 2, 3, 4, 5, 6, "dummy")) / 128
    codes = {bit: weights[bit] / raw for bit in CALIBRATED_BITS}
    return {bit: codes[bit] - sum(codes[lower] for lower in CALIBRATED_BITS if lower < bit) - 128 for bit in CALIBRATED_BITS}


def errors_from_words(words):
    """eps_k = delta_k - sum of delta_j for j from 7 to k - 1, from the accumulated words.

    Applied to planted units e_k it gives e_k - sum of e_j, the error that the measurement of
    b_k sees. Each eps is held on its own, because one raw code of error in one measurement
    reappears in every word above it.
    """
    return {bit: words[bit] - sum(words[lower] for lower in CALIBRATED_BITS if lower < bit) for bit in CALIBRATED_BITS}


def planted_check(settings, parameters, binary):
    """Calibration alone with the planted units, noise off: each measured eps against the eps of
    the model's own weights plus the planted units, worked out here from the weights."""
    dummy = UNITS.index(1, 11)
    unit = (parameters["cap_p0"] + parameters["cap_n0"]) / 2

    def mean(index):
        return (parameters[f"cap_p{index}"] + parameters[f"cap_n{index}"]) / 2

    weights = {bit: mean(bit) for bit in range(11)}
    weights["dummy"] = mean(dummy)
    for bit, units in PLANTED_UNITS.items():
        weights[bit] += units * unit
    expected = calibration_errors(weights)

    figures = run_model(settings, plant_units(parameters, unit), binary, quiet=True, ramp=False, tone=False, prefix="planted")
    words = {bit: float(figures[f"word_b{bit}"]) for bit in CALIBRATED_BITS}
    measured = errors_from_words(words)
    for bit in CALIBRATED_BITS:
        print(f"word_b{bit} = {words[bit]:.0f}")
        print(f"eps_b{bit} = {measured[bit]:.0f}")
        print(f"expected_eps_b{bit} = {expected[bit]:.3f}")
    print(f"cal_fault = {figures['cal_fault']}")
    print(f"planted_eps_error_codes = {max(abs(measured[bit] - expected[bit]) for bit in CALIBRATED_BITS):.4f}")


def write_parameters(parameters, path):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9e}\n")


def sources_digest():
    digest = hashlib.sha256()
    for source in SOURCES:
        digest.update((ROOT / source).read_bytes())
    return digest.hexdigest()


def model_binary():
    """The sequencer, the model and the bench, compiled once by `make model-binary` into build/model.

    The build records a digest of its sources beside the binary, and a binary built from other
    sources would judge another model, so it is refused.
    """
    binary = ROOT / BINARY
    digest = binary.with_name("sources.sha256")
    if not binary.exists() or not digest.exists():
        raise SystemExit(f"model bench: {BINARY} is missing; make model-binary builds it")
    if digest.read_text().split()[0] != sources_digest():
        raise SystemExit(f"model bench: {BINARY} was built from other sources; make model-binary rebuilds it")
    return binary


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

    binary = model_binary()
    details = {}
    parameters = widen_mismatch(model_params.measure(settings, details), settings)
    for name in ("offset_v", "noise_v", "settle_tau_ns", "parasitic_p", "vcm_v"):
        print(f"parameter_{name} = {parameters[name]:.6g}")
    print(f"block_cpu_s = {details['cpu_total_s']:.2f}")
    if settings["errors"]:
        planted_check(settings, parameters, binary)
        return 0

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = run_model(settings, parameters, binary)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_cpu_s = {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.2f}")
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
