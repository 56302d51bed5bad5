"""Area of the converter: drawn blocks, the logic from the flow, and the rest from devices."""

import argparse
import ast
import json
import operator
import sys
from dataclasses import dataclass, field
from pathlib import Path

from signet_sar.linearity import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
TOP = "sar_core"
DRAWN = ("cdac",)
LOGIC = "sar_logic"
FLOW_FORMATS = ("openroad-json",)
# the footprint of the placed block, core and margins, rather than its cell area alone
FLOW_AREA_KEY = "finish__design__die__area"

# estimate rules
# twice the gate area covers the diffusion and contacts of the long and wide devices that
# hold most of the area (decap, vcm, preamp, bias). Minimum-length devices take several times
# their gate area, but they add little to the total
MOS_LAYOUT_FACTOR = 2.0
# each end of a res_high_po carries a contact head of about this length
# (1.985 um from the body to the contact in the kit's Magic generator, plus the contact)
RESISTOR_HEAD_UM = 2.2
# blocks whose MIM capacitors are placed over their own MOS devices
MIM_OVER_DEVICES = ("decap",)
ESTIMATE_RULE = (f"MOS {MOS_LAYOUT_FACTOR:g} x W x L, res_high_po w x (l + 2 x {RESISTOR_HEAD_UM:g} um), "
                 f"MIM w x l; {', '.join(MIM_OVER_DEVICES)} counts the larger of its MOS and its MIM, "
                 "which is placed over them")


@dataclass
class Subcircuit:
    name: str
    defaults: dict
    lines: list = field(default_factory=list)


@dataclass(frozen=True)
class Row:
    block: str
    instances: int
    area_um2: float
    source: str
    note: str


# subcircuits

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def _evaluate(text, scope, where):
    expression = text[1:-1] if text.startswith("{") and text.endswith("}") else text

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in scope:
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError

    try:
        return walk(ast.parse(expression, mode="eval"))
    except (SyntaxError, ValueError, ZeroDivisionError):
        raise MeasurementError(f"{where}: cannot evaluate {text!r}") from None


def _split(tokens):
    positional = [token for token in tokens if "=" not in token]
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    return positional, parameters


def read_subcircuits(folder):
    folder = Path(folder)
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise MeasurementError(f"no SPICE files in {folder}")
    subcircuits = {}
    for path in files:
        logical = []
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not logical:
                    raise MeasurementError(f"{path}:{number}: continuation without a line before it")
                logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:])
            else:
                logical.append((number, line))

        current = None
        for number, line in logical:
            where = f"{path.name}:{number}"
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current or len(tokens) < 2:
                    raise MeasurementError(f"{where}: misplaced .subckt")
                _, defaults = _split(tokens[2:])
                current = Subcircuit(tokens[1], defaults)
                if current.name in subcircuits:
                    raise MeasurementError(f"{where}: subcircuit {current.name} is defined twice")
            elif keyword == ".ends":
                if not current:
                    raise MeasurementError(f"{where}: .ends without .subckt")
                subcircuits[current.name] = current
                current = None
            elif keyword.startswith("."):
                raise MeasurementError(f"{where}: no area rule for the control line {tokens[0]}")
            elif current:
                current.lines.append((where, tokens))
            else:
                raise MeasurementError(f"{where}: element outside a subcircuit")
        if current:
            raise MeasurementError(f"{path.name}: subcircuit {current.name} has no .ends")
    return subcircuits


# devices

def _device_area(model, values, where):
    def value(name):
        if name not in values:
            raise MeasurementError(f"{where}: {model} has no {name}")
        return values[name]

    count = values.get("m", 1.0) * values.get("mult", 1.0)
    name = model.lower()
    if "__nfet" in name or "__pfet" in name:
        return "mos", count * MOS_LAYOUT_FACTOR * value("w") * value("l")
    if "__res_high_po" in name:
        return "resistor", count * value("w") * (value("l") + 2 * RESISTOR_HEAD_UM)
    if "__cap_mim_m3" in name:
        return "mim", count * value("w") * value("l")
    raise MeasurementError(f"{where}: no area rule for device {model}")


def _check_multiplier(model, values, where):
    if "m" in values or "mult" in values:
        raise MeasurementError(f"{where}: a multiplier on subcircuit {model} is not counted, "
                               "repeat the instance instead")


def estimate(subcircuits, name, parameters=None, descend=True, depth=0):
    """Area in um2 of one instance by kind (mos, resistor, mim), walking its hierarchy.

    With descend false only the devices placed directly in the subcircuit are counted.
    """
    if depth > 32:
        raise MeasurementError(f"subcircuit {name} nests deeper than 32 levels")
    subcircuit = subcircuits[name]
    scope = {}
    for key, text in subcircuit.defaults.items():
        scope[key] = _evaluate(text, scope, f"{name} default {key}")
    scope.update(parameters or {})

    totals = {"mos": 0.0, "resistor": 0.0, "mim": 0.0}
    for where, tokens in subcircuit.lines:
        letter = tokens[0][0].lower()

        # ideal capacitors stand for wire loads and take no area of their own
        if letter == "c":
            continue
        if letter != "x":
            raise MeasurementError(f"{where}: no area rule for element {tokens[0]}")
        positional, given = _split(tokens[1:])
        if not positional:
            raise MeasurementError(f"{where}: instance {tokens[0]} names no model")
        model = positional[-1]
        values = {key.lower(): _evaluate(text, scope, where) for key, text in given.items()}

        if model not in subcircuits:
            kind, area = _device_area(model, values, where)
            totals[kind] += area
        elif descend:
            _check_multiplier(model, values, where)
            inner = estimate(subcircuits, model, values, depth=depth + 1)
            for kind in totals:
                totals[kind] += inner[kind]
    return totals


def block_area(totals, name):
    devices = totals["mos"] + totals["resistor"]
    if name in MIM_OVER_DEVICES:
        return max(devices, totals["mim"])
    return devices + totals["mim"]


def placed_blocks(subcircuits):
    """Instances of each subcircuit placed in the top cell, with their parameters."""
    if TOP not in subcircuits:
        raise MeasurementError(f"no subcircuit {TOP} among the SPICE files")
    placed = {}
    for where, tokens in subcircuits[TOP].lines:
        if tokens[0][0].lower() != "x":
            continue
        positional, given = _split(tokens[1:])
        if positional and positional[-1] in subcircuits:
            values = {key.lower(): _evaluate(text, {}, where) for key, text in given.items()}
            _check_multiplier(positional[-1], values, where)
            placed.setdefault(positional[-1], []).append(values)
    return placed


# drawn cells and the flow

def drawn_cell(path):
    """Name, width and height in um of the single top cell of a GDS file."""
    try:
        import gdstk
    except ImportError:
        raise MeasurementError("gdstk is not installed, run the report with build/venv/bin/python") from None

    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no GDS file: {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: cannot read GDS ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise MeasurementError(f"{path}: expected one top cell, found {len(tops)}")
    box = tops[0].bounding_box()
    if box is None:
        raise MeasurementError(f"{path}: top cell {tops[0].name} is empty")
    scale = library.unit / 1e-6
    (left, bottom), (right, top) = box
    return tops[0].name, (right - left) * scale, (top - bottom) * scale


def flow_area(path, flow_format="openroad-json"):
    """Standard-cell instance area in um2 from the flow's metrics file."""
    if flow_format not in FLOW_FORMATS:
        raise MeasurementError(f"flow report format {flow_format!r} is not one of {', '.join(FLOW_FORMATS)}")
    if path is None or not Path(path).is_file():
        raise MeasurementError(f"no flow report{f': {path}' if path else ''}")
    try:
        metrics = json.loads(Path(path).read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: flow report is not JSON ({error})") from None
    if not isinstance(metrics, dict) or FLOW_AREA_KEY not in metrics:
        raise MeasurementError(f"{path}: flow report has no {FLOW_AREA_KEY}")
    area = metrics[FLOW_AREA_KEY]
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not area > 0:
        raise MeasurementError(f"{path}: {FLOW_AREA_KEY} is {area!r}, not a positive area")
    return float(area)


# report

def area_report(gds_paths, flow_report, flow_format="openroad-json", spice=ROOT / "spice"):
    subcircuits = read_subcircuits(spice)
    placed = placed_blocks(subcircuits)
    logic = flow_area(flow_report, flow_format)

    rows = []
    drawn = set()
    for path in gds_paths:
        name, width, height = drawn_cell(path)
        if name not in placed:
            raise MeasurementError(f"{path}: top cell {name} is not a block placed in {TOP}")
        if name in drawn:
            raise MeasurementError(f"{path}: block {name} is drawn twice")
        drawn.add(name)
        count = len(placed[name])
        sides = ", one each side" if count == 2 else ""
        rows.append(Row(name, count, count * width * height, "drawn",
                        f"top cell bounding box {width:.1f} um x {height:.1f} um in {path}, "
                        f"times {count}{sides}"))

    undrawn = [name for name in DRAWN if name not in drawn]
    if undrawn:
        raise MeasurementError(f"no GDS of the drawn {', '.join(undrawn)}, give it with --gds")

    rows.append(Row(LOGIC, 1, logic, "from the flow", f"{FLOW_AREA_KEY} in {flow_report}"))

    for name, instances in placed.items():
        if name in drawn:
            continue
        area = sum(block_area(estimate(subcircuits, name, values), name) for values in instances)
        rows.append(Row(name, len(instances), area, "estimate from devices", ""))

    own = estimate(subcircuits, TOP, descend=False)
    own_area = block_area(own, TOP)
    if own_area > 1e-9:
        rows.append(Row(f"{TOP} (own devices)", 1, own_area, "estimate from devices", ""))
    return rows


def format_report(rows):
    total = sum(row.area_um2 for row in rows)
    lines = ["| Block | Instances | Area (um2) | Source | Note |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.block} | {row.instances} | {row.area_um2:,.1f} | {row.source} | {row.note} |")
    lines.append(f"| total | | {total:,.1f} | | {total / 1e6:.4f} mm2 |")
    lines.append("")
    for source in ("drawn", "from the flow", "estimate from devices"):
        names = [row.block for row in rows if row.source == source]
        lines.append(f"{source}: {', '.join(names) if names else 'none'}")
    lines.append(f"rule of the estimates: {ESTIMATE_RULE}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m signet_sar.area",
                                     description="area report of signet-sar in um2")
    parser.add_argument("--gds", action="append", default=[], metavar="FILE",
                        help="GDS of a drawn block, its top cell named as the block (repeatable); "
                             f"needed for {', '.join(DRAWN)}")
    parser.add_argument("--flow-report", metavar="FILE", help="metrics file of the OpenROAD flow")
    parser.add_argument("--flow-format", choices=FLOW_FORMATS, default=FLOW_FORMATS[0])
    parser.add_argument("--spice", default=str(ROOT / "spice"), metavar="DIR",
                        help="folder of the block subcircuits")
    arguments = parser.parse_args(argv)
    try:
        rows = area_report(arguments.gds, arguments.flow_report, arguments.flow_format, arguments.spice)
    except MeasurementError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(format_report(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
