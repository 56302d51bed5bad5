import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402

PERIOD = 62.5e-9
HALF = PERIOD / 2
VDD = 1.8
# a bench edge may lag the sequencer's by its own rise time, never by a whole clock edge
TOLERANCE = 0.25

# control kinds: track (sample_in), top (sample_top), pump, drive (hi or lo of a sampling
# weight) and dummy (the dummy pull-down, sample_n = not sample_in)
ALL_KINDS = ("track", "top", "pump", "drive", "dummy")

# reference: the deck's expression for the rising edge of clock 0 of its first conversion;
# start: the expression from which the deck's controls are sequencer outputs
BENCHES = {
    "bootstrap": {"deck": "benches/bootstrap.sp", "reference": "first", "start": "0", "kinds": ALL_KINDS},
    "bootstrap_powerup": {"deck": "benches/bootstrap_powerup.sp", "reference": "convert", "start": "ramp",
                          "kinds": ALL_KINDS},
    # the deck starts in clock 0 with the top plates at VCM, its input switches held open and no
    # bootstrap placed; its second tran is the conversion run, on the deck's own parameters
    "dac_settling": {"deck": "benches/dac_settling.sp", "reference": "tstart", "start": "tstart+0.25*period",
                     "kinds": ("top", "drive", "dummy"), "tran": 1},
    # the model's settling run: one b10 trial after the sampling instant, input switches open
    "model_settling": {"deck": "benches/model_settling.sp", "reference": "tstart", "start": "tstart+0.25*period",
                       "kinds": ("top", "drive", "dummy")},
    # no array and no top-plate switches; each b10 plate is held by its probe source, so
    # every driver is held off
    "model_tracking": {"deck": "benches/model_tracking.sp", "reference": "pump_warmup", "start": "0",
                       "kinds": ("track", "pump"), "held": ("drive", "dummy")},
}


logical_lines = stress.text_lines


def ports_of(path, cell):
    for line in logical_lines((ROOT / path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == cell:
            return [w.lower() for w in words[2:] if "=" not in w]
    pytest.fail(f"no subcircuit {cell} in {path}")


PORTS = {
    "bootstrap": ports_of("spice/bootstrap.spice", "bootstrap"),
    "vcm": ports_of("spice/vcm.spice", "vcm"),
    "driver_bank": ports_of("spice/sar_core.spice", "driver_bank"),
}


class Deck:
    """Top-level lines, control statements and subcircuits of one deck."""

    def __init__(self, path):
        if not path.exists():
            pytest.fail(f"the bench {path.relative_to(ROOT)} is missing")
        self.top, self.control, self.cells = [], [], {}
        cell, control = None, False
        for line in logical_lines(path.read_text())[1:]:
            words = line.split()
            head = words[0].lower()
            if head == ".control":
                control = True
            elif head == ".endc":
                control = False
            elif control:
                self.control.append(line)
            elif head == ".subckt":
                cell = words[1].lower()
                self.cells[cell] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "body": []}
            elif head == ".ends":
                cell = None
            elif cell:
                self.cells[cell]["body"].append(line)
            else:
                self.top.append(line)

    def stops(self):
        found = []
        for line in self.top + self.control:
            match = re.match(r"^\.?tran\s+\S+\s+(\S+)", line, re.IGNORECASE)
            if match:
                found.append(match.group(1))
        return found

    def instances(self, model):
        """(nets, scope) of every instance of model, at the top level or in a deck subcircuit."""
        found = []
        for scope, lines in [(None, self.top)] + [(name, cell["body"]) for name, cell in self.cells.items()]:
            for line in lines:
                words = line.split()
                terminals = [w.lower() for w in words[1:] if "=" not in w]
                if words[0].lower().startswith("x") and terminals and terminals[-1] == model:
                    found.append((terminals[:-1], scope))
        return found

    def top_nets(self, net, scope):
        """Every top-level net that a net of a scope is, one for each instance of that scope."""
        if scope is None or net == "0":
            return [net]
        ports = self.cells[scope]["ports"]
        if net not in ports:
            return [f"{scope}:{net}"]
        nets = []
        for outer, outer_scope in self.instances(scope):
            nets += self.top_nets(outer[ports.index(net)], outer_scope)
        return nets

    def inverter_input(self, net, scope):
        """The input net that inverts at once onto net: the gate shared by an nmos and the pmos
        whose drain is net, as in an inverter or the fast input of a nor."""
        lines = self.top if scope is None else self.cells[scope]["body"]
        gates = {"n": set(), "p": set()}
        for line in lines:
            terminals = [w.lower() for w in line.split()[1:] if "=" not in w]
            match = re.fullmatch(r"sky130_fd_pr__([np])fet_(?:01v8\w*|g5v0d10v5)", terminals[-1]) if terminals else None
            if match and terminals[0] == net:
                gates[match.group(1)].add(terminals[1])
        shared = gates["n"] & gates["p"]
        if len(shared) == 1:
            return shared.pop()
        return None

    def controls(self):
        """kind -> list of (name, how), how being ('net', a, b) for max(v(a), v(b)) or
        ('not', a) for an inverter from net a."""
        controls = {kind: [] for kind in ALL_KINDS}
        for nets, scope in self.instances("bootstrap"):
            for kind, port in (("track", "track"), ("pump", "pump")):
                for net in self.top_nets(nets[PORTS["bootstrap"].index(port)], scope):
                    controls[kind].append((net, ("net", net, net)))
        for nets, scope in self.instances("vcm"):
            for net in self.top_nets(nets[PORTS["vcm"].index("sample")], scope):
                controls["top"].append((net, ("net", net, net)))
        for nets, scope in self.instances("driver_bank"):
            for bit in range(11):
                high = nets[PORTS["driver_bank"].index(f"hi{bit}")]
                low = nets[PORTS["driver_bank"].index(f"lo{bit}")]
                for high_net, low_net in zip(self.top_nets(high, scope), self.top_nets(low, scope)):
                    controls["drive"].append((f"b{bit} {high_net}/{low_net}", ("net", high_net, low_net)))
            dummy = nets[PORTS["driver_bank"].index("dummy_lo")]
            source = self.inverter_input(dummy, scope)
            if source is not None:
                for net in self.top_nets(source, scope):
                    controls["dummy"].append((f"not {net}", ("not", net)))
            else:
                for net in self.top_nets(dummy, scope):
                    controls["dummy"].append((net, ("net", net, net)))
        return {kind: sorted(set(entries)) for kind, entries in controls.items()}


def source_waves(deck, nets, expressions, stop, folder):
    """Runs the deck's sources alone and returns time, waveforms and expression values."""
    kept = [".param vdd=1.8 vref=1.5 ibias=10u"]
    for line in deck.top:
        head = line.split()[0].lower()
        if head.startswith(".param") or head[0] in "vbre":
            kept.append(line)
    for index, expression in enumerate(expressions):
        kept.append(f"vexpression{index} expression{index} 0 {{{expression.strip('{}')}}}")
    names = [f"v({net})" for net in nets] + [f"v(expression{index})" for index in range(len(expressions))]
    text = "sources of the deck\n" + "\n".join(kept) + f"\n.tran 0.5n {stop} 0 0.5n\n.control\nrun\n"
    text += "set wr_singlescale\nset wr_vecnames\n"
    text += "wrdata sources.txt " + " ".join(names) + "\n.endc\n.end\n"
    (folder / "sources.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "sources.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "sources.txt").exists():
        pytest.fail(f"the sources of the deck did not run:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    with open(folder / "sources.txt") as handle:
        header = handle.readline().split()
    missing = [name for name in names if name not in header]
    if missing:
        pytest.fail(f"no source drives {' '.join(missing)}")
    data = np.loadtxt(folder / "sources.txt", skiprows=1, ndmin=2)
    waves = {net: data[:, 1 + index] for index, net in enumerate(nets)}
    values = [data[0, 1 + len(nets) + index] for index in range(len(expressions))]
    return data[:, 0], waves, values


def crossings(time, wave, start, stop):
    """Level at start and (time, +1 or -1) of every crossing of VDD / 2 in (start, stop]."""
    high = wave > VDD / 2
    inside = (time > start) & (time <= stop)
    level = bool(np.interp(start, time, wave) > VDD / 2)
    found = []
    for index in np.flatnonzero(high[1:] != high[:-1]) + 1:
        if not inside[index]:
            continue
        t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
        found.append((t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0), 1 if high[index] else -1))
    return level, found


def sequencer(folder):
    binary = folder / "bench_edges.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/sar_logic.sv"),
                    str(ROOT / "tests/bench_edges_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    clock0 = [float(line.split()[1]) * 1e-9 for line in output.splitlines() if line.startswith("clock0 ")]
    if len(clock0) != 1:
        pytest.fail("the sequencer never raised ready")
    states = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == "state":
            states.append((float(words[1]) * 1e-9, words[2:]))
    return clock0[0], states


@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    clock0, states = sequencer(tmp_path_factory.mktemp("sequencer"))
    signals = {"track": [], "top": [], "pump": [], "dummy": []}
    signals.update({f"b{bit}": [] for bit in range(11)})
    for time, (sample_in, sample_top, pump, high, low) in states:
        if "x" in sample_in + sample_top + pump + high + low:
            continue
        values = {"track": sample_in == "1", "top": sample_top == "1", "pump": pump == "1", "dummy": sample_in == "0"}
        for bit in range(11):
            values[f"b{bit}"] = high[12 - bit] == "1" or low[12 - bit] == "1"
        for name, value in values.items():
            history = signals[name]
            if not history or history[-1][1] != value:
                history.append((time, value))
    return clock0, signals


def rtl_crossings(rtl, name, start, stop):
    clock0, signals = rtl
    level = None
    found = []
    for time, value in signals[name]:
        relative = (time - clock0) / HALF
        if relative <= start:
            level = value
        elif relative <= stop:
            found.append((relative, 1 if value else -1))
    if level is None:
        pytest.fail(f"the sequencer's run does not reach back to {start} half periods before clock 0")
    return level, found


def table(level, found):
    edges = " ".join(f"{'rise' if d > 0 else 'fall'} {t:.2f}" for t, d in found)
    return ("high" if level else "low") + ", " + (edges or "no edge")


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_bench_runs_the_sequencers_edges(bench, rtl, tmp_path):
    spec = BENCHES[bench]
    deck = Deck(ROOT / spec["deck"])
    controls = deck.controls()

    for kind in spec["kinds"]:
        if not controls[kind]:
            pytest.fail(f"{bench}: no {kind} control found in {spec['deck']}")
    for kind in set(ALL_KINDS) - set(spec["kinds"]) - set(spec.get("held", ())):
        if controls[kind]:
            pytest.fail(f"{bench}: {kind} controls {controls[kind]} are not compared")
    stops = deck.stops()
    if len(stops) <= spec.get("tran", 0):
        pytest.fail(f"{bench}: {len(stops)} tran statements in {spec['deck']}")

    nets = sorted({net for entries in controls.values() for _, how in entries for net in how[1:] if net != "0"})
    unresolved = [net for net in nets if ":" in net]
    if unresolved:
        pytest.fail(f"{bench}: controls inside a subcircuit and driven by nothing: {unresolved}")
    time, waves, (reference, start, stop) = source_waves(
        deck, nets, [spec["reference"], spec["start"], stops[spec.get("tran", 0)]], stops[spec.get("tran", 0)], tmp_path)
    waves["0"] = np.zeros_like(time)
    # an edge in the last half of a half period may lie past the run's end in the deck
    window = ((start - reference) / HALF, (stop - reference) / HALF - 0.5)

    differences = []
    for kind in spec["kinds"] + tuple(spec.get("held", ())):
        for name, how in controls[kind]:
            if how[0] == "not":
                wave = VDD - waves[how[1]]
            else:
                wave = np.maximum(waves[how[1]], waves[how[2]])
            level, found = crossings((time - reference) / HALF, wave, *window)
            if kind in spec.get("held", ()):
                if found or level:
                    differences.append(f"{kind} {name} is not held off: {table(level, found)}")
                continue
            signal = name.split()[0] if kind == "drive" else kind
            expected_level, expected = rtl_crossings(rtl, signal, *window)
            same = level == expected_level and len(found) == len(expected) and all(
                d == e and abs(t - u) <= TOLERANCE for (t, d), (u, e) in zip(found, expected))
            if not same:
                differences.append(f"{kind} {name}\n  bench     {table(level, found)}\n  sequencer {table(expected_level, expected)}")
    assert not differences, (f"{bench}: edges in half periods from clock 0 of the first conversion, "
                             f"from {window[0]:.2f} to {window[1]:.2f}:\n" + "\n".join(differences))
