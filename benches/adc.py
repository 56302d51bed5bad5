#!/usr/bin/env python3
"""Whole converter in ngspice with the sequencer in d_cosim (Icarus).

Run by signoff as the adc and power benches. Reads the corner from the
SIGNOFF_* environment, writes its deck and log into SIGNOFF_DIR and prints
its figures as `name = value` lines.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_params  # noqa: E402
import stress  # noqa: E402
from signet_sar import linearity, records  # noqa: E402

PERIOD_NS = 62.5
RESET_CLOCKS = 4
CAL_CLOCKS = 114
CONVERSION_CLOCKS = 16
LSB_FRACTION = 2 / 1024
SOURCE_OHMS = 500

# fraction of full scale, input common mode in volts
DC_POINTS = [
    (-0.95, 0.75), (-0.5, 0.75), (-0.25, 0.75), (-LSB_FRACTION, 0.75),
    (LSB_FRACTION, 0.75), (0.25, 0.75), (0.5, 0.75), (0.95, 0.75),
    (0.5, 0.65), (-0.5, 0.85),
]
POWER_POINTS = [(0.3, 0.75), (-0.7, 0.75), (0.9, 0.75), (-0.1, 0.75)]

PLANTED_UNITS = model.PLANTED_UNITS
CALIBRATED_BITS = model.CALIBRATED_BITS

MAX_STEP_NS = 2

# driver banks judged by benches/stress.py, and the pattern of their pull-ups
DRIVER_BANKS = ["xcore.xdriversp", "xcore.xdriversn"]
PULLUP_PATTERN = r"xb[0-9]+[.]xmp$"

LOGIC_OUTPUTS = (
    [f"hi{i}" for i in range(12, -1, -1)]
    + [f"lo{i}" for i in range(12, -1, -1)]
    + ["sample_in", "sample_top", "pump"]
    + [f"data{i}" for i in range(9, -1, -1)]
    + ["valid", "ready", "cal_fault"]
)
ANALOG_CONTROLS = [f"hi{i}" for i in range(13)] + [f"lo{i}" for i in range(13)] + ["sample_in", "sample_top", "pump"]


def environment():
    settings = model_params.environment("adc bench")
    settings["start"] = int(float(os.environ.get("SIGNOFF_START") or 0))
    settings["errors"] = int(float(os.environ.get("SIGNOFF_ERRORS") or 0))
    return settings


def compile_logic(folder):
    """The sequencer for d_cosim, named relative to the run folder.

    ngspice lowercases the strings of a .model line, so an absolute path that holds a
    capital letter would not be found.
    """
    target = folder / "adc_logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), str(ROOT / "rtl/sar_logic.sv"), str(ROOT / "benches/adc_logic.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"adc bench: iverilog failed\n{result.stdout}{result.stderr}")
    return target


def input_sources(points, vref, ready_ns):
    """PWL sources for VIP and VIN: point j is applied half a conversion before conversion j."""
    times_p, times_n = [], []
    ramp = 5.0

    def levels(fraction, common_mode):
        differential = fraction * vref
        return common_mode + differential / 2, common_mode - differential / 2

    first_p, first_n = levels(*points[0])
    times_p.append((0.0, first_p))
    times_n.append((0.0, first_n))
    for index, point in enumerate(points[1:], start=1):
        change = ready_ns + (index * CONVERSION_CLOCKS - CONVERSION_CLOCKS // 2) * PERIOD_NS
        previous_p, previous_n = levels(*points[index - 1])
        level_p, level_n = levels(*point)
        times_p += [(change, previous_p), (change + ramp, level_p)]
        times_n += [(change, previous_n), (change + ramp, level_n)]

    def pwl(pairs):
        return " ".join(f"{t:.3f}n {v:.6f}" for t, v in pairs)

    return pwl(times_p), pwl(times_n)


def start_conditions(start, vdd):
    level = vdd if start else 0.0
    nodes = ["xcore.topp", "xcore.topn"]
    nodes += [f"xcore.bp{i}" for i in range(11)] + [f"xcore.bn{i}" for i in range(11)]
    nodes += ["xcore.bppa", "xcore.bppb", "xcore.bnpa", "xcore.bnpb", "xcore.bpd", "xcore.bnd"]
    nodes += [f"xcore.{name}" for name in core_state_nodes()]
    return "\n".join(f".ic v({node})={level}" for node in nodes)


def core_state_nodes():
    """Nodes inside the blocks that hold state at power-up, read from sar_core's own list."""
    text = (ROOT / "spice/sar_core.spice").read_text()
    nodes = []
    for line in text.splitlines():
        match = re.match(r"\*\s*state:\s*(.+)", line.strip())
        if match:
            nodes += match.group(1).split()
    return nodes


# supply groups of the power bench: instance of sar_core, its supply ports, group
SUPPLY_GROUPS = {
    "xbootp": ("VDD", "bootstrap"), "xbootn": ("VDD", "bootstrap"),
    "xdriversp": ("VDD VREF", "drivers"), "xdriversn": ("VDD VREF", "drivers"),
    "xsample_n_p": ("VDD", "drivers"),
    "xvcm": ("VDD VREF", "vcm"), "xdecap": ("VREF", "decap"),
    "xbias": ("VDD", "bias"), "xpreamp": ("VDD", "preamp"), "xlatch": ("VDD", "latch"),
}
GROUPS = ["bootstrap", "drivers", "vcm", "decap", "bias", "preamp", "latch"]


def power_netlist(settings):
    """A copy of sar_core whose blocks draw VDD and VREF through 0 V sources, one per group.

    The VREF wiring load stays on the VREF port, so the groups' VREF currents add up to
    less than the pin's by the charge of that load.
    """
    text = (ROOT / "spice/sar_core.spice").read_text()
    lines = text.splitlines()
    found = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in SUPPLY_GROUPS:
            supplies, group = SUPPLY_GROUPS[words[0]]
            for supply in supplies.split():
                words = [f"{supply.lower()}_{group}" if word == supply else word for word in words]
            lines[index] = " ".join(words)
            found.add(words[0])
    if found != set(SUPPLY_GROUPS):
        raise SystemExit(f"adc bench: sar_core lacks {sorted(set(SUPPLY_GROUPS) - found)}")
    sources = []
    for group in GROUPS:
        supplies = {supply for supplies, name in SUPPLY_GROUPS.values() if name == group for supply in supplies.split()}
        for supply in sorted(supplies):
            sources.append(f"vsense_{supply.lower()}_{group} {supply} {supply.lower()}_{group} 0")
    text = "\n".join(lines).replace(".ends sar_core", "\n".join(sources) + "\n.ends sar_core")
    copy = settings["dir"] / "sar_core_power.spice"
    copy.write_text(text + "\n")
    return copy, [source.split()[0] for source in sources]


def core_netlist(settings):
    """sar_core as it is, or a copy with units added to b7, b8 and b10 of both arrays.

    The added units are kit devices rather than cdac_u1, which an extracted array lacks.
    """
    source = ROOT / "spice/sar_core.spice"
    if settings.get("power"):
        return power_netlist(settings)[0]
    if not settings["errors"]:
        return source
    extra = []
    for bit, units in PLANTED_UNITS.items():
        for side in ("p", "n"):
            for unit in range(units):
                extra.append(f"xplanted_{side}{bit}_{unit} top{side} b{side}{bit} sky130_fd_pr__cap_mim_m3_1 w=1 l=1")
    text = source.read_text()
    if ".ends sar_core" not in text:
        raise SystemExit("adc bench: sar_core has no .ends line")
    text = text.replace(".ends sar_core", "\n".join(extra) + "\n.ends sar_core")
    copy = settings["dir"] / "sar_core_errors.spice"
    copy.write_text(text)
    return copy


def driver_nodes(settings, text):
    """Every terminal net of the driver banks' transistors, as the deck names them."""
    folder = settings["dir"]
    (folder / "adc.sp").write_text(text)
    lines = stress.logical_lines(folder / "adc.sp")
    cells = stress.subcircuits(stress.logical_lines(Path(settings["netlist"])) + stress.logical_lines(core_netlist(settings)) + lines)
    nets = {net for device in stress.transistors_of(lines, cells, DRIVER_BANKS) for net in device[1:4]}
    return sorted(nets - {"0"})


def stress_saves(nodes):
    """save and write lines for the stress nodes, besides the vectors that the run measures."""
    vectors = [f"v({node})" for node in nodes]
    lines = ["save i(vdd) i(vref_source) v(ibias) v(xcore.topp) v(xcore.topn) v(comp) v(clk)"]
    lines += ["save " + " ".join(vectors[i:i + 8]) for i in range(0, len(vectors), 8)]
    writes = ["write stress.raw " + " ".join(vectors[:8])]
    writes += ["+ " + " ".join(vectors[i:i + 8]) for i in range(8, len(vectors), 8)]
    return "\n".join(lines) + "\n", "\n".join(writes) + "\n"


def driver_stress(settings):
    """Driver-bank stress of the run, as driver_* figures, and the pull-ups alone as pullup_*."""
    banks = ",".join(DRIVER_BANKS)
    command = [sys.executable, str(ROOT / "benches/stress.py"), *DRIVER_BANKS, "--group", f"pullup={banks}@{PULLUP_PATTERN}",
               "--deck", "adc.sp", "--cells", str(settings["netlist"]), "--cells", str(core_netlist(settings)), "--data", "stress.raw"]
    result = subprocess.run(command, cwd=settings["dir"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(settings["dir"])})
    if result.returncode != 0:
        # the row then has no figure and fails
        print(f"note: no driver stress: {(result.stdout + result.stderr).strip()[-500:]}")
        return
    for line in result.stdout.splitlines():
        if line.startswith("note:") or line.startswith("pullup_"):
            print(line)
        else:
            print("driver_" + line)


def deck(settings, vvp, points, stop_ns, nodes=None):
    vdd = settings["vdd"]
    vref = settings["vref"]
    ready_ns = reset_release_ns() + CAL_CLOCKS * PERIOD_NS
    vip, vin = input_sources(points, vref, nominal_ready_ns())
    analog = " ".join(f"d_{name}" for name in ANALOG_CONTROLS)
    buffered = " ".join(f"b_{name}" for name in ANALOG_CONTROLS)
    digital = " ".join(f"~d_{name}" if name in ANALOG_CONTROLS else f"d_{name}" for name in LOGIC_OUTPUTS)
    buffers = "\n".join(
        f"xout_{name} b_{name} 0 0 vdd_logic vdd_logic {name} sky130_fd_sc_hd__inv_1" for name in ANALOG_CONTROLS
    )
    core_controls = " ".join([f"hi{i}" for i in range(13)] + [f"lo{i}" for i in range(13)])
    release = reset_release_ns()
    saves, writes = stress_saves(nodes) if nodes else ("", "")
    return f"""signet-sar whole converter, corner {settings['corner']}, start {settings['start']}
.include {settings['header']}
.include {settings['netlist']}
.include {core_netlist(settings)}
.include {model_params.STDCELLS}

* supplies
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref_l 1
lref vref_l vref 1n
vbias_supply vbias_supply 0 {vdd}
ibias vbias_supply ibias {settings['ibias']}

* inputs through the source impedance
vip_source vip_source 0 pwl({vip})
vin_source vin_source 0 pwl({vin})
rip vip_source vip {SOURCE_OHMS}
rin vin_source vin {SOURCE_OHMS}

* clock and reset
vclk clk_source 0 pulse(0 {vdd} 10n 0.2n 0.2n {PERIOD_NS / 2 - 0.2}n {PERIOD_NS}n)
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 {release}n 0 {release + 0.2}n {vdd})

* sequencer
abits [clk rst_n comp] [d_clk d_rst_n d_comp] to_digital
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alogic [d_clk d_rst_n d_comp] [{digital}] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=0.3n
alevels [{analog}] [{buffered}] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n

* output cells of the sequencer, fed inverted so that each ends in a kit inverter
{buffers}

* comp also loads the sequencer's input flip-flop
xcomp_flop clk comp 0 0 vdd_logic vdd_logic comp_q sky130_fd_sc_hd__dfxtp_1

* converter
xcore vdd 0 vref ibias vip vin clk sample_in sample_top pump {core_controls} comp sar_core

{start_conditions(settings['start'], vdd)}

.control
{saves}tran 1n {stop_ns}n 0 {MAX_STEP_NS}n
meas tran i_vdd avg i(vdd) from={ready_ns}n to={stop_ns}n
meas tran i_vref avg i(vref_source) from={ready_ns}n to={stop_ns}n
meas tran v_ibias avg v(ibias) from={ready_ns}n to={stop_ns}n
echo "signet supply $&i_vdd $&i_vref $&v_ibias"
{group_measures(settings, ready_ns, stop_ns)}wrdata waveforms.txt v(xcore.topp) v(xcore.topn) v(comp) v(clk)
{writes}.endc
.end
"""


def start_flow(folder):
    """The sequencer through the stock flow, with its power at typical over conversions at 1 MS/s."""
    handle = open(folder / "flow.log", "w")
    return subprocess.Popen(["bash", str(ROOT / "flow/run.sh"), str(folder / "flow")], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True)


def finish_flow(folder, flow):
    flow.wait()
    log = (folder / "flow.log").read_text()
    if flow.returncode != 0:
        raise SystemExit(f"adc bench: the flow failed\n{log[-3000:]}")
    found = re.findall(r"^logic_power_uw = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"adc bench: the flow printed {len(found)} logic_power_uw lines\n{log[-3000:]}")
    return float(found[0])


def group_measures(settings, ready_ns, stop_ns):
    if not settings.get("power"):
        return ""
    lines = []
    for name in power_netlist(settings)[1]:
        lines.append(f"meas tran {name} avg i(v.xcore.{name}) from={ready_ns}n to={stop_ns}n")
        lines.append(f'echo "signet group {name} $&{name}"')
    return "\n".join(lines) + "\n"


def reset_release_ns():
    return 10 + RESET_CLOCKS * PERIOD_NS + 20


def nominal_ready_ns():
    """The edge that ends calibration: the synchroniser's first edge counts as clock 1."""
    release = reset_release_ns()
    edges = (release + (CAL_CLOCKS - 1) * PERIOD_NS - 10) / PERIOD_NS
    return 10 + int(edges + 0.999) * PERIOD_NS


def array_charges(settings):
    """Charge of each weight onto the held top plate, and of one added kit unit.

    A short AC run of the corner's own cdac (extracted where it is drawn).
    """
    ports = ["b10", "b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "pa", "pb", "bd"]
    sources = "\n".join(f"v{port} {port} 0 dc 0 ac 0" for port in ports)
    folder = settings["dir"]
    text = f"""charge of each weight onto the held top plate
.include {settings['header']}
.include {settings['netlist']}
vtop top 0 dc 0 ac 0
{sources}
xarray top {' '.join(ports)} 0 cdac
vunit_top unit_top 0 dc 0 ac 0
vunit unit_bottom 0 dc 0 ac 1
xunit unit_top unit_bottom sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.control
foreach port {' '.join(ports)}
  alter @v{{$port}}[acmag] = 1
  ac lin 1 1e6 1e6
  let charge = imag(i(vtop))/(2*pi*1e6)
  echo "weight $port $&charge"
  alter @v{{$port}}[acmag] = 0
end
let planted = imag(i(vunit_top))/(2*pi*1e6)
echo "weight unit $&planted"
.endc
.end
"""
    (folder / "weights.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "weights.sp"], cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"^weight (\w+) (\S+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or len(found) != len(ports) + 1:
        raise SystemExit(f"adc bench: the weight run failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {name: abs(float(value)) for name, value in found.items()}


def array_bit_errors(settings):
    """The error each calibration measurement must find, from the array the run simulates.

    The raw code is the unit of the lower array (b6 to b0 and the dummy over 128), which the
    measurement's SAR resolves. Returns eps_k = c_k - sum of c_j for j from 7 to k - 1, less
    128, with the planted units on c_k.
    """
    charge = array_charges(settings)
    unit = sum(charge[port] for port in ("b6", "b5", "b4", "b3", "b2", "b1", "b0", "bd")) / 128
    codes = {bit: (charge[f"b{bit}"] + PLANTED_UNITS.get(bit, 0) * charge["unit"]) / unit for bit in CALIBRATED_BITS}
    return {bit: codes[bit] - sum(codes[lower] for lower in CALIBRATED_BITS if lower < bit) - 128 for bit in CALIBRATED_BITS}


def parse_log(text):
    codes = [(int(m.group(1)), float(m.group(2))) for m in re.finditer(r"signet code (\d+) at ([\d.]+) ns", text)]
    ready = re.search(r"signet ready at ([\d.]+) ns", text)
    words = re.search(r"signet words (-?\d+(?:\.\d)?) (-?\d+(?:\.\d)?) (-?\d+(?:\.\d)?) (-?\d+(?:\.\d)?) fault (\d+)", text)
    supply = re.search(r"signet supply (\S+) (\S+) (\S+)", text)
    return codes, ready, words, supply


def main():
    flows = []
    try:
        return run(flows)
    finally:
        # a bench that stops early must not leave its flow running
        for flow in flows:
            if flow.poll() is None:
                flow.kill()


def run(flows):
    parser = argparse.ArgumentParser()
    parser.add_argument("--power", action="store_true", help="the power bench: a few conversions, supply figures only")
    args = parser.parse_args()

    settings = environment()
    settings["power"] = args.power
    folder = settings["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    vvp = compile_logic(folder)
    points = POWER_POINTS if args.power else DC_POINTS
    stop_ns = nominal_ready_ns() + (len(points) * CONVERSION_CLOCKS + 1) * PERIOD_NS
    text = deck(settings, vvp, points, stop_ns)
    if not args.power:
        text = deck(settings, vvp, points, stop_ns, driver_nodes(settings, text))
    (folder / "adc.sp").write_text(text)
    (folder / ".spiceinit").write_text(model_params.SPICEINIT)
    # the power bench makes its own flow run for the logic power, beside the transistors
    flow = start_flow(folder) if args.power else None
    if flow:
        flows.append(flow)
    with open(folder / "adc.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", "adc.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, text=True)
    log = (folder / "adc.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        print(log[-3000:])
        raise SystemExit("adc bench: ngspice failed")

    codes, ready, words, supply = parse_log(log)
    if not ready or not words or not supply:
        raise SystemExit("adc bench: the log has no ready time, words or supply currents")
    if not args.power:
        driver_stress(settings)
    ready_ns = float(ready.group(1))
    cal_clocks = (ready_ns - reset_release_ns()) / PERIOD_NS
    print(f"cal_clocks = {int(cal_clocks + 0.999)}")
    print(f"cal_fault = {int(words.group(5))}")
    words_read = {bit: float(words.group(index + 1)) for index, bit in enumerate(CALIBRATED_BITS)}
    for bit, word in words_read.items():
        print(f"word_b{bit} = {word:.1f}")
    if settings["errors"]:
        # the array's own errors are measured as well as the planted ones, so each eps is
        # held against the capacitors that the run simulates
        measured = model.errors_from_words(words_read)
        planted = model.errors_from_words({bit: PLANTED_UNITS.get(bit, 0) for bit in CALIBRATED_BITS})
        expected = array_bit_errors(settings)
        for bit in CALIBRATED_BITS:
            print(f"eps_b{bit} = {measured[bit]:.1f}")
            print(f"planted_eps_b{bit} = {planted[bit]}")
            print(f"array_eps_b{bit} = {expected[bit]:.3f}")
        print(f"word_error_codes = {max(abs(measured[bit] - expected[bit]) for bit in CALIBRATED_BITS)}")

    i_vdd, i_vref, v_ibias = (float(x) for x in supply.groups())
    analog_uw = (-i_vdd * settings["vdd"] - i_vref * settings["vref"] + v_ibias * settings["ibias"]) * 1e6
    print(f"i_vdd_ua = {-i_vdd * 1e6:.3f}")
    print(f"i_vref_ua = {-i_vref * 1e6:.3f}")
    print(f"analog_uw = {analog_uw:.2f}")

    if abs(ready_ns - nominal_ready_ns()) > 1:
        raise SystemExit(f"adc bench: ready came at {ready_ns} ns, not at {nominal_ready_ns()} ns as the input schedule assumes")
    if args.power:
        groups = dict(re.findall(r"^signet group (\S+) (\S+)$", log, re.MULTILINE))
        for group in GROUPS:
            group_uw = 0.0
            for supply, level in (("vdd", settings["vdd"]), ("vref", settings["vref"])):
                name = f"vsense_{supply}_{group}"
                if name in power_netlist(settings)[1]:
                    if name not in groups:
                        raise SystemExit(f"adc bench: no current of {name} in the log")
                    group_uw += float(groups[name]) * level * 1e6
            if group == "bias":
                group_uw += v_ibias * settings["ibias"] * 1e6
            print(f"{group}_uw = {group_uw:.2f}")
        logic_uw = finish_flow(folder, flow)
        print(f"logic_uw = {logic_uw:.2f}")
        print(f"total_uw = {analog_uw + logic_uw:.2f}")
        return 0

    converted = [code for code, at in codes if at > ready_ns]
    print("codes " + " ".join(str(c) for c in converted))
    if len(converted) < len(points):
        raise SystemExit(f"adc bench: {len(converted)} codes after ready, expected {len(points)}")
    dc = [linearity.DcPoint(f, cm, c) for (f, cm), c in zip(points, converted)]
    for number, point in enumerate(dc, start=1):
        print(f"code{number} = {point.code}")
    try:
        offset, gain = linearity.offset_gain(dc)
        print(f"offset_lsb = {offset:.2f}")
        print(f"gain_error_pct = {gain:.2f}")
    except linearity.MeasurementError as error:
        print(f"note: no offset or gain error: {error}")
    try:
        print(f"line_error_lsb = {linearity.line_error_lsb(dc, LSB_FRACTION):.3f}")
        window = linearity.window_errors_lsb(dc)
        print(f"window_low_error_lsb = {window['low']:.3f}")
        print(f"window_high_error_lsb = {window['high']:.3f}")
    except linearity.MeasurementError as error:
        print(f"note: no line error: {error}")
    if mismatch_sample(settings):
        # the model's block runs draw their own mismatch at this seed, in other netlists than
        # this run's, so their devices do not share this run's draws and no comparison holds
        print("note: the model is compared with the transistors only without mismatch samples")
    else:
        compare_model(settings, converted[: len(points)], words_read)
    return 0


def mismatch_sample(settings):
    header = Path(settings["header"]).read_text()
    switch = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header, re.MULTILINE | re.IGNORECASE)
    if not switch:
        raise SystemExit("adc bench: the header sets no MC_MM_SWITCH, so it cannot tell a mismatch sample")
    return float(switch.group(1)) != 0


def compare_model(settings, transistor_codes, transistor_words):
    """The model with its noise off, at the same corner and seed, at the same DC points.

    Its parameters come from the block runs of benches/model_params.py. With planted units
    the model's weights carry the same kit units, from the AC run of one of them, so that its
    words must follow the transistors' as well as its codes.
    """
    folder = settings["dir"]
    binary = model.model_binary()
    parameters = model_params.measure(settings)
    if settings["errors"]:
        parameters = model.plant_units(parameters, array_charges(settings)["unit"])
    figures = model.run_model(settings, parameters, binary, quiet=True, points=True, ramp=False, tone=False)
    kind, codes, _ = records.read_record(folder / "model_points.txt")
    if kind != "points" or len(codes) != len(transistor_codes):
        raise SystemExit(f"adc bench: the model gave a {kind} record of {len(codes)} codes")
    print("model_codes " + " ".join(str(c) for c in codes))
    print("transistor_codes " + " ".join(str(c) for c in transistor_codes))
    model_words = {bit: float(figures[f"word_b{bit}"]) for bit in CALIBRATED_BITS}
    print("model_words " + " ".join(f"{model_words[bit]:.1f}" for bit in CALIBRATED_BITS))
    print("transistor_words " + " ".join(f"{transistor_words[bit]:.1f}" for bit in CALIBRATED_BITS))
    for bit in CALIBRATED_BITS:
        print(f"model_word_b{bit} = {model_words[bit]:.1f}")
    word_error = max(abs(model_words[bit] - transistor_words[bit]) for bit in CALIBRATED_BITS)
    code_error = max(abs(int(a) - int(b)) for a, b in zip(codes, transistor_codes))
    print(f"model_word_error_codes = {word_error}")
    print(f"model_code_error_lsb = {code_error}")
    # calibration brings both to the ideal codes whatever errors each array holds, so with planted
    # units the codes alone cannot show a model that lost them, and its words must agree as well
    if settings["errors"] and word_error > 1:
        print(f"note: no model_error_lsb, because the model's words differ from the transistors' by {word_error} raw codes")
    else:
        print(f"model_error_lsb = {code_error}")


if __name__ == "__main__":
    sys.exit(main())
