#!/usr/bin/env python3
"""Datasheet curves from the run folders of the adc and model benches.

    plots.py conversion RUN_FOLDER   one conversion's top plates and comparator output
    plots.py linearity RUN_FOLDER    DNL and INL of the model's ramp
    plots.py spectrum RUN_FOLDER     spectrum of the model's tone
    plots.py worst SPEC_FOLDER       the model run with the worst DNL, and the one with the
                                     lowest SNDR, of a sign-off's spec folder

Each plot names the run folder that made it in its title, and goes to doc/.
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from signet_sar import density, records, spectrum  # noqa: E402

PERIOD_NS = 62.5
CONVERSION_CLOCKS = 16


def short(folder):
    folder = Path(folder).resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def conversion(folder, output):
    """The first conversion after READY, from the waveforms that the adc bench writes."""
    folder = Path(folder)
    log = (folder / "adc.log").read_text()
    ready = re.search(r"signet ready at ([\d.]+) ns", log)
    if not ready:
        raise SystemExit(f"{folder}/adc.log has no ready time")
    table = numpy.loadtxt(folder / "waveforms.txt")
    if table.ndim != 2 or table.shape[1] != 8:
        raise SystemExit(f"{folder}/waveforms.txt does not hold four vectors")
    time = table[:, 0] * 1e9
    start = float(ready.group(1))
    window = (time >= start - PERIOD_NS) & (time <= start + (CONVERSION_CLOCKS + 1) * PERIOD_NS)
    figure, (plates, decision) = plt.subplots(2, 1, figsize=(8, 5), sharex=True, height_ratios=[3, 1])
    plates.plot(time[window] - start, table[window, 1], label="top P")
    plates.plot(time[window] - start, table[window, 3], label="top N")
    plates.set_ylabel("V")
    plates.legend(loc="upper right")
    plates.grid(alpha=0.3)
    decision.plot(time[window] - start, table[window, 5], color="black", label="COMP")
    decision.plot(time[window] - start, table[window, 7], color="grey", alpha=0.5, label="CLK")
    decision.set_ylabel("V")
    decision.set_xlabel("ns from READY")
    decision.legend(loc="upper right")
    figure.suptitle(f"one conversion, transistors with the extracted array\n{short(folder)}", fontsize=9)
    save(figure, output)


def linearity(folder, output):
    _, codes, _ = records.read_record(Path(folder) / "model_ramp.txt")
    static = density.code_density(codes)
    interior = numpy.arange(1, 1023)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    upper.plot(interior, static.dnl[interior], linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.grid(alpha=0.3)
    lower.plot(interior, static.inl[interior], linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.grid(alpha=0.3)
    figure.suptitle(
        f"model after calibration, {static.mean_hits:.0f} hits a code: DNL {static.worst_dnl:+.3f} LSB at {static.worst_dnl_code},"
        f" INL {static.worst_inl:+.3f} LSB\n{short(folder)}",
        fontsize=9,
    )
    save(figure, output)


def tone(folder, output):
    _, codes, attributes = records.read_record(Path(folder) / "model_tone.txt")
    result = spectrum.coherent_spectrum(codes, attributes["cycles"])
    samples = len(codes)
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    level = 10 * numpy.log10(numpy.maximum(power, 1e-30) / power.max()) + result.signal_dbfs
    frequency = numpy.arange(len(power)) / samples * 1e3
    figure, axes = plt.subplots(figsize=(8, 4))
    axes.plot(frequency[1:], level[1:], linewidth=0.5)
    axes.set_xlabel("kHz")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-140, 5)
    axes.grid(alpha=0.3)
    axes.set_title(
        f"model, {samples} samples, {attributes['cycles'] * 1e3 / samples:.1f} kHz at {result.signal_dbfs:.1f} dBFS:"
        f" SNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_db:.1f} dB\n{short(folder)}",
        fontsize=9,
    )
    save(figure, output)


def worst(spec_folder):
    """Model runs of a spec folder with the worst DNL and the lowest SNDR."""
    runs = []
    for folder in sorted((Path(spec_folder) / "model").iterdir()):
        log = folder / "command.log"
        if not log.exists():
            continue
        figures = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE))
        if "dnl_lsb" in figures and "sndr_db" in figures:
            runs.append((folder, float(figures["dnl_lsb"]), float(figures["sndr_db"])))
    if not runs:
        raise SystemExit(f"{spec_folder} holds no model runs")
    dnl_run = max(runs, key=lambda run: run[1])
    sndr_run = min(runs, key=lambda run: run[2])
    print(f"worst DNL {dnl_run[1]} LSB in {short(dnl_run[0])}")
    print(f"lowest SNDR {sndr_run[2]} dB in {short(sndr_run[0])}")
    return dnl_run[0], sndr_run[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=["conversion", "linearity", "spectrum", "worst"])
    parser.add_argument("folder")
    parser.add_argument("--output")
    args = parser.parse_args()
    if args.plot == "conversion":
        conversion(args.folder, args.output or ROOT / "doc/conversion.png")
    elif args.plot == "linearity":
        linearity(args.folder, args.output or ROOT / "doc/model_linearity.png")
    elif args.plot == "spectrum":
        tone(args.folder, args.output or ROOT / "doc/model_spectrum.png")
    else:
        dnl_folder, sndr_folder = worst(args.folder)
        linearity(dnl_folder, ROOT / "doc/model_linearity.png")
        tone(sndr_folder, ROOT / "doc/model_spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
