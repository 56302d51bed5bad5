#!/usr/bin/env python3
"""Parameters of the real-number model from short block runs at one corner and seed.

measure() runs the block decks in the run folder with the corner's header and cells and
returns every parameter as a float in SI units. The command line does the same for a header
and netlist given by hand and also writes params.txt.
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# model index order: b0 to b10, pair A, pair B, sampling dummy
PORTS = [f"b{bit}" for bit in range(11)] + ["pa", "pb", "bd"]
LEAK_LEVELS = [-0.2, -0.1, -0.05, 0.0, 0.1, 0.3, 0.6, 1.0]
TRACK_FRACTIONS = [0.0, 0.25, 0.5, 0.75, 1.0]



class Run:
    def __init__(self, name, log, cpu_s):
        self.name = name
        self.log = log
        self.cpu_s = cpu_s

    def fail(self, reason):
        raise SystemExit(f"model parameters: {self.name}: {reason}\n{self.log[-3000:]}")

    def figure(self, name):
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", self.log, re.MULTILINE)
        if len(found) != 1:
            self.fail(f"{len(found)} values of {name}, expected one")
        return self.number(name, found[0])

    def number(self, name, text):
        try:
            value = float(text)
        except ValueError:
            self.fail(f"{name} is not a number: {text}")
        if not math.isfinite(value):
            self.fail(f"{name} is not finite: {text}")
        return value


def environment(bench="model parameters"):
    """The run's folder, header, netlist and corner from signoff's environment, shared by the
    command benches (adc, power and model) that simulate blocks at the corner."""
    env = os.environ
    required = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_IBIAS", "SIGNOFF_TEMP")
    missing = [name for name in required if not env.get(name)]
    if missing:
        raise SystemExit(f"{bench}: missing {', '.join(missing)}")
    return {
        "dir": Path(env["SIGNOFF_DIR"]),
        "header": env["SIGNOFF_HEADER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "vdd": float(env["SIGNOFF_VDD"]),
        "vref": float(env["SIGNOFF_VREF"]),
        "ibias": float(env["SIGNOFF_IBIAS"]),
        "temp": float(env["SIGNOFF_TEMP"]),
        "corner": env.get("SIGNOFF_CORNER", "?"),
        "seed": env.get("SIGNOFF_SEED", ""),
    }


def check_header(settings):
    """The copies of temp, vdd and vref must be what the header simulates."""
    text = Path(settings["header"]).read_text()
    expected = {
        "temp": re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE),
        "vdd": re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE),
        "vref": re.search(r"^\.param\s+vref\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE),
    }
    for key, match in expected.items():
        if not match:
            raise SystemExit(f"model parameters: the header sets no {key}")
        if abs(float(match.group(1)) - float(settings[key])) > 1e-9 * max(1.0, abs(float(settings[key]))):
            raise SystemExit(f"model parameters: {key} is {settings[key]}, the header simulates {match.group(1)}")


def simulate(settings, bench):
    """One deck bench as signoff runs it: header, cells and the deck's body with $ROOT set."""
    folder = settings["dir"]
    source = (BENCHES / f"{bench}.sp").read_text()
    title, _, body = source.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    includes = [settings["header"], settings["netlist"]]
    netlist = Path(settings["netlist"]).read_text()
    # kit cells are not in a command bench's netlist
    for cell in sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", body))):
        if not re.search(rf"^\.subckt\s+{cell}\b", netlist, re.MULTILINE | re.IGNORECASE):
            includes.append(str(STDCELLS))
            break
    deck = f"{title}, corner {settings['corner']}\n" + "".join(f".include {path}\n" for path in includes) + body
    (folder / f"{bench}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{bench}.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    run = Run(bench, (folder / f"{bench}.log").read_text(), cpu_s)
    if result.returncode != 0:
        run.fail(f"ngspice exited with {result.returncode}")
    problem = re.search(r"^.*(\bError\b|[Tt]imestep too small|simulation\(s\) aborted|no such vector|failed).*$", run.log, re.MULTILINE)
    if problem:
        run.fail(f"ngspice reported: {problem.group(0).strip()}")
    return run


def array_parameters(run, params, details):
    for side in ("p", "n"):
        for index, port in enumerate(PORTS):
            weight = run.figure(f"weight_{side}_{port}")
            if weight <= 0:
                run.fail(f"weight {port} of side {side} is not positive: {weight}")
            params[f"cap_{side}{index}"] = weight
        weights = sum(params[f"cap_{side}{index}"] for index in range(len(PORTS)))
        total = run.figure(f"total_{side}")
        if total <= weights:
            run.fail(f"top node {side} holds {total} F, less than its weights")
        params[f"parasitic_{side}"] = total - weights
        details[f"top_total_{side}"] = total
        details[f"parasitic_differential_{side}"] = run.figure(f"differential_{side}") - weights
    params["vcm_v"] = run.figure("vcm_v")

    leaks = re.findall(r"^leak (\S+) (\S+)\s*$", run.log, re.MULTILINE)
    if len(leaks) != len(LEAK_LEVELS):
        run.fail(f"{len(leaks)} leakage points, expected {len(LEAK_LEVELS)}")
    for index, ((level, current), expected) in enumerate(zip(leaks, LEAK_LEVELS)):
        level = run.number(f"leak_v{index}", level)
        if abs(level - expected) > 1e-9:
            run.fail(f"leakage point {index} is at {level} V, not {expected} V")
        params[f"leak_v{index}"] = level
        params[f"leak_i{index}"] = run.number(f"leak_i{index}", current)


def tracking_parameters(run, settings, params, details):
    points = re.findall(r"^track (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", run.log, re.MULTILINE)
    if len(points) != len(TRACK_FRACTIONS):
        run.fail(f"{len(points)} tracking levels, expected {len(TRACK_FRACTIONS)}")
    for index, (point, fraction) in enumerate(zip(points, TRACK_FRACTIONS)):
        level, ron_p, ron_n, gate_p, gate_n = (run.number(f"track level {index}", value) for value in point)
        if abs(level - fraction * settings["vref"]) > 1e-3:
            run.fail(f"tracking level {index} is {level} V, not {fraction * settings['vref']} V")
        for side, ron in (("p", ron_p), ("n", ron_n)):
            if ron <= 0:
                run.fail(f"on-resistance of side {side} at {level} V is not positive: {ron}")
            params[f"track_tau_{side}{index}"] = ron * params[f"cap_{side}10"]
            details[f"track_ron_{side}{index}"] = ron
        params[f"track_v{index}"] = level
        details[f"track_gate_p{index}"] = gate_p
        details[f"track_gate_n{index}"] = gate_n


def measure(settings, details=None):
    """Every model parameter at the corner and seed of settings.

    details, if given, is a dict that receives the figures behind the parameters and the
    CPU seconds of each run.
    """
    if details is None:
        details = {}
    missing = [key for key in ("dir", "header", "netlist", "vdd", "vref", "ibias", "temp") if settings.get(key) in (None, "")]
    if missing:
        raise SystemExit(f"model parameters: settings lack {', '.join(missing)}")
    settings = dict(settings)
    settings.setdefault("corner", "?")
    settings["dir"] = Path(settings["dir"])
    settings["dir"].mkdir(parents=True, exist_ok=True)
    for key in ("header", "netlist"):
        settings[key] = str(Path(settings[key]).resolve())
    check_header(settings)
    params = {}

    array = simulate(settings, "model_array")
    array_parameters(array, params, details)

    offset = simulate(settings, "model_offset")
    params["offset_v"] = offset.figure("offset_mv") * 1e-3
    details["offset_step_mv"] = offset.figure("search_step_mv")

    noise = simulate(settings, "comparator_noise")
    params["noise_v"] = noise.figure("noise_mv") * 1e-3
    details["noise_gain"] = noise.figure("gain")

    settling = simulate(settings, "model_settling")
    params["settle_tau_ns"] = settling.figure("settle_tau_ns")
    if params["settle_tau_ns"] <= 0:
        settling.fail(f"settle_tau_ns is not positive: {params['settle_tau_ns']}")

    tracking = simulate(settings, "model_tracking")
    tracking_parameters(tracking, settings, params, details)

    params["temp_c"] = float(settings["temp"])
    params["vref_v"] = float(settings["vref"])
    params["vdd_v"] = float(settings["vdd"])
    for run in (array, offset, noise, settling, tracking):
        details[f"cpu_{run.name}_s"] = run.cpu_s
    details["cpu_total_s"] = sum(run.cpu_s for run in (array, offset, noise, settling, tracking))
    return params


def order(params):
    names = [f"cap_{side}{index}" for side in ("p", "n") for index in range(len(PORTS))]
    names += ["parasitic_p", "parasitic_n", "vcm_v", "offset_v", "noise_v", "settle_tau_ns"]
    names += [f"leak_v{index}" for index in range(len(LEAK_LEVELS))]
    names += [f"leak_i{index}" for index in range(len(LEAK_LEVELS))]
    names += [f"track_v{index}" for index in range(len(TRACK_FRACTIONS))]
    names += [f"track_tau_{side}{index}" for side in ("p", "n") for index in range(len(TRACK_FRACTIONS))]
    names += ["temp_c", "vref_v", "vdd_v"]
    if sorted(names) != sorted(params):
        raise SystemExit(f"model parameters: unexpected set of names {sorted(set(names) ^ set(params))}")
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vref", type=float, default=1.5)
    parser.add_argument("--ibias", type=float, default=10e-6)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--corner", default="?")
    parser.add_argument("--seed", default="")
    args = parser.parse_args()

    settings = {
        "dir": Path(args.dir), "header": args.header, "netlist": args.netlist,
        "vdd": args.vdd, "vref": args.vref, "ibias": args.ibias, "temp": args.temp,
        "corner": args.corner, "seed": args.seed,
    }
    details = {}
    params = measure(settings, details)
    names = order(params)
    for name in names:
        print(f"{name} = {params[name]:.6g}")
    for name, value in details.items():
        print(f"{name} = {value:.6g}")
    (Path(args.dir) / "params.txt").write_text("".join(f"{name} {params[name]!r}\n" for name in names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
