#!/usr/bin/env python3
"""Largest voltage across the transistors of some blocks in a bench run.

Run as a deck's post script in the run folder ($SIGNOFF_DIR). The deck writes its node
voltages with wrdata to stress.txt, or with write to a binary rawfile given by --data (a
deck that saves every node this way needs no list of its blocks' inner nodes); the
devices of each named instance are read from
the run's own netlists (run.sp and cells.spice), so every transistor of the block is
counted and a node that the deck did not save is an error.

For each transistor the figure is the largest of |Vgs|, |Vgd| and |Vds| that lasts for
at least the window (0.2 ns by default). Shorter excursions are the overshoot of logic
edges at the rails, about 0.1 ns long; the instantaneous peak is printed beside it. The bulk is left out: where a gate rises above
VDD its channel is inverted and shields the oxide from the bulk.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
THICK = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5", re.IGNORECASE)


def fail(message):
    raise SystemExit(f"stress: {message}")


def logical_lines(path):
    return text_lines(path.read_text())


def text_lines(text):
    """SPICE lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "body": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            cells[current]["body"].append(words)
    return cells


def instance(lines, name):
    # top level only, since an included netlist can use the same instance name inside a subcircuit
    depth = 0
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            depth += 1
        elif words[0].lower() == ".ends":
            depth -= 1
        elif depth == 0 and words[0].lower() == name:
            nets = [w.lower() for w in words[1:] if "=" not in w]
            return nets[:-1], nets[-1]
    fail(f"no instance {name} in run.sp")


def devices(cells, prefix, cell, nets):
    """(name, drain, gate, source) of every transistor under an instance, as deck nets."""
    if cell not in cells:
        fail(f"no subcircuit {cell} in cells.spice")
    ports = cells[cell]["ports"]
    if len(ports) != len(nets):
        fail(f"{prefix} has {len(nets)} nets for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nets))

    def net(node):
        node = node.lower()
        if node == "0":
            return node
        return mapping.get(node, f"{prefix}.{node}")

    found = []
    for words in cells[cell]["body"]:
        if not words[0].lower().startswith("x"):
            continue
        terminals = [w for w in words[1:] if "=" not in w]
        model = terminals[-1]
        if MOS.fullmatch(model):
            drain, gate, source = (net(n) for n in terminals[:3])
            found.append((f"{prefix}.{words[0].lower()}", drain, gate, source, bool(THICK.fullmatch(model))))
        elif model.lower() in cells:
            found += devices(cells, f"{prefix}.{words[0].lower()}", model.lower(), [net(n) for n in terminals[:-1]])
    return found


def read_raw(path):
    """An ngspice binary rawfile of one real analysis, as ngspice's write command makes it."""
    with open(path, "rb") as handle:
        header = {}
        names = []
        while True:
            line = handle.readline()
            if not line:
                fail(f"{path} has no binary data")
            text = line.decode("ascii", "replace").strip()
            if text == "Binary:":
                break
            if text == "Variables:":
                for _ in range(int(header.get("no. variables", 0))):
                    names.append(handle.readline().decode("ascii", "replace").split()[1])
                continue
            key, _, value = text.partition(":")
            header[key.strip().lower()] = value.strip()
        if "complex" in header.get("flags", "") or not names:
            fail(f"{path} is not a real analysis")
        points = int(header.get("no. points", 0))
        data = np.fromfile(handle, dtype="<f8", count=points * len(names))
    if data.size != points * len(names):
        fail(f"{path} holds {data.size} values for {points} points of {len(names)} vectors")
    return names, data.reshape(points, len(names))


def read_waves(path):
    if not path.exists():
        fail(f"{path} is missing")
    if path.suffix == ".raw":
        header, data = read_raw(path)
        if data.shape[0] < 10:
            fail(f"{path} holds {data.shape[0]} points")
        names = [re.sub(r"^v\((.*)\)$", r"\1", h.lower()) for h in header]
        return data[:, 0], {name: data[:, i] for i, name in enumerate(names) if i > 0}
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(header):
        fail(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns for a header of {len(header)}")
    names = [re.sub(r"^v\((.*)\)$", r"\1", h.lower()) for h in header]
    return data[:, 0], {name: data[:, i] for i, name in enumerate(names) if i > 0}


def sustained(time, values, window, step, start=None, stop=None):
    grid = np.arange(time[0] if start is None else start, time[-1] if stop is None else stop, step)
    resampled = np.interp(grid, time, values)
    width = max(1, int(round(window / step)))
    if width >= len(grid):
        fail("the run is shorter than the window")
    return np.lib.stride_tricks.sliding_window_view(resampled, width).min(axis=1).max()


def transistors_of(deck, cells, names):
    found = []
    for name in names:
        path = name.lower().split(".")
        nets, cell = instance(deck, path[0])
        if len(path) == 1:
            found += devices(cells, path[0], cell, nets)
            continue
        # an instance inside a bench subcircuit, such as xs0.xbootp
        outer = cells.get(cell)
        if outer is None:
            fail(f"no subcircuit {cell} in the deck")
        mapping = dict(zip(outer["ports"], nets))
        inner = [w for w in outer["body"] if w[0].lower() == path[1]]
        if not inner:
            fail(f"no instance {path[1]} in {cell}")
        terminals = [w.lower() for w in inner[0][1:] if "=" not in w]
        inner_nets = [n if n == "0" else mapping.get(n, f"{path[0]}.{n}") for n in terminals[:-1]]
        found += devices(cells, name.lower(), terminals[-1], inner_nets)
    if not found:
        fail("no transistors found in " + " ".join(names))
    return found


def judge(transistors, time, waves, args):
    later = time >= args.start
    # a held figure never exceeds the samples that bracket its span, so a pair whose samples
    # stay below the figure found so far is not resampled
    judged = np.arange(len(time)) >= np.searchsorted(time, args.start) - 1
    early = np.arange(len(time)) <= np.searchsorted(time, args.start + args.window)
    worst, peak, startup = (0.0, ""), 0.0, 0.0
    for name, drain, gate, source, _ in transistors:
        for first, second, label in ((gate, source, "gs"), (gate, drain, "gd"), (drain, source, "ds")):
            difference = np.abs(waves[first] - waves[second])
            peak = max(peak, difference[later].max())
            if difference[judged].max() > worst[0]:
                held = sustained(time, difference, args.window, args.step, start=args.start)
                if held > worst[0]:
                    worst = (held, f"{name} {label}")
            if args.start > 0 and difference[early].max() > startup:
                startup = max(startup, sustained(time, difference, args.window, args.step,
                                                 stop=min(time[-1], args.start + args.window)))
    return worst, peak, startup


def report(prefix, transistors, time, waves, args):
    worst, peak, startup = judge(transistors, time, waves, args)
    # the rounded figure is for tables; rows read the unrounded one
    print(f"{prefix}stress_v = {worst[0]:.2f}")
    print(f"{prefix}stress_unrounded_v = {float(worst[0])!r}")
    print(f"{prefix}stress_peak_v = {peak:.4f}")
    print(f"{prefix}stress_devices = {len(transistors)}")
    if args.start > 0:
        print(f"{prefix}startup_stress_v = {float(startup)!r}")
    print(f"note: largest sustained voltage of {prefix or 'the '}group on {worst[1]}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("instances", nargs="+", help="instance names in the deck, such as xlatch or xs0.xbootp")
    parser.add_argument("--group", action="append", default=[],
                        help="NAME=INSTANCE,...[@PATTERN]: more devices, printed as NAME_stress_unrounded_v and "
                             "so on; PATTERN keeps only the devices whose path it matches (a regular expression)")
    parser.add_argument("--data", default="stress.txt", help="wrdata text, or an ngspice binary rawfile (.raw)")
    parser.add_argument("--deck", default="run.sp", help="the deck that holds the instances, in the run folder")
    parser.add_argument("--cells", action="append",
                        help="netlists that hold the subcircuits, in or beside the run folder (cells.spice if none)")
    parser.add_argument("--window", type=float, default=0.2e-9)
    parser.add_argument("--step", type=float, default=10e-12)
    parser.add_argument("--start", type=float, default=0.0,
                        help="time from which the figure is taken; before it, startup_stress_v")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = logical_lines(folder / args.deck)
    cells = subcircuits([line for name in args.cells or ["cells.spice"] for line in logical_lines(folder / name)] + deck)

    groups = [("", args.instances, "")]
    for entry in args.group:
        name, _, members = entry.partition("=")
        members, _, pattern = members.partition("@")
        if not name or not members:
            fail(f"--group {entry} is not NAME=INSTANCE,...[@PATTERN]")
        groups.append((name + "_", members.split(","), pattern))
    found = []
    for prefix, names, pattern in groups:
        transistors = transistors_of(deck, cells, names)
        if pattern:
            transistors = [t for t in transistors if re.search(pattern, t[0])]
            if not transistors:
                fail(f"no device of {','.join(names)} matches {pattern}")
        found.append((prefix, transistors))

    time, waves = read_waves(folder / args.data)
    waves["0"] = np.zeros_like(time)
    missing = sorted({n for _, group in found for _, d, g, s, _ in group for n in (d, g, s) if n not in waves})
    if missing:
        fail("the deck did not save " + " ".join(missing))
    if not time[0] <= args.start < time[-1]:
        fail(f"--start {args.start} lies outside the run")

    # thick-oxide devices are judged apart, against the rating in their name
    for prefix, group in found:
        thin = [t for t in group if not t[4]]
        thick = [t for t in group if t[4]]
        if thin:
            report(prefix, thin, time, waves, args)
        if thick:
            report(prefix + "thick_", thick, time, waves, args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
