import json
from pathlib import Path

import gdstk
import pytest

from signet_sar import area
from signet_sar.linearity import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

CORE = """\
.subckt sar_core VDD VSS VREF
xarrayp topp b VSS cdac
xarrayn topn b VSS cdac
xbias VDD VSS pb bias
xbank VDD VSS b bank
xdecap VREF VSS decap
xinv out in VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.2
cwire VREF VSS 200f
.ends sar_core
"""

BLOCKS = """\
.subckt cdac TOP BOT VSS
xc TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends cdac

.subckt bias VDD VSS PB
* a comment line
xm PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16
xr PB VSS VSS sky130_fd_pr__res_high_po w=0.69 l=60
xc PB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=5
.ends bias

.subckt cell VDD VSS OUT wp=1
xp OUT VSS VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29}
xn OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 w={wp/2} l=0.15
.ends cell

.subckt bank VDD VSS OUT
x1 VDD VSS OUT cell wp=8
x2 VDD VSS OUT cell
.ends bank

.subckt decap VREF VSS
xmos VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10
xmim VREF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends decap
"""


def spice_folder(folder, blocks=BLOCKS, core=CORE):
    folder.mkdir()
    (folder / "sar_core.spice").write_text(core)
    (folder / "blocks.spice").write_text(blocks)
    return folder


def gds_file(path, unit=1e-6, name="cdac"):
    library = gdstk.Library("test", unit=unit, precision=unit / 1000)
    scale = 1e-6 / unit
    child = library.new_cell("unit")
    child.add(gdstk.rectangle((0, 0), (2 * scale, 2 * scale)))
    top = library.new_cell(name)
    top.add(gdstk.rectangle((0, 0), (10 * scale, 20 * scale)))
    top.add(gdstk.Reference(child, (18 * scale, 5 * scale)))
    library.write_gds(str(path))
    return path


def flow_report(path, value=1234.5):
    path.write_text(json.dumps({"finish__design__die__area": value, "finish__timing__setup__ws": 1.0}))
    return path


@pytest.fixture
def files(tmp_path):
    return (gds_file(tmp_path / "cdac.gds"), flow_report(tmp_path / "metrics.json"),
            spice_folder(tmp_path / "spice"))


def rows_by_block(rows):
    return {row.block: row for row in rows}


# known answers

def test_rows_of_a_small_design(files):
    gds, report, spice = files
    rows = rows_by_block(area.area_report([gds], report, spice=spice))
    factor = area.MOS_LAYOUT_FACTOR
    head = area.RESISTOR_HEAD_UM

    # 20 um x 20 um bounding box of the top cell, one array each side
    assert rows["cdac"].area_um2 == pytest.approx(2 * 400)
    assert rows["cdac"].instances == 2
    assert rows["cdac"].source == "drawn"
    assert "times 2" in rows["cdac"].note

    assert rows["sar_logic"].area_um2 == 1234.5
    assert rows["sar_logic"].source == "from the flow"

    assert rows["bias"].area_um2 == pytest.approx(factor * 4 * 1 + 0.69 * (60 + 2 * head) + 10 * 5)
    assert rows["bank"].area_um2 == pytest.approx(factor * 0.15 * (8 + 4 + 1 + 0.5))
    # the MIM of decap is placed over its MOS, so the larger of the two counts
    assert rows["decap"].area_um2 == pytest.approx(max(factor * 20 * 10, 400))
    assert rows["sar_core (own devices)"].area_um2 == pytest.approx(factor * 0.5 * 0.2)
    for name in ("bias", "bank", "decap", "sar_core (own devices)"):
        assert rows[name].source == "estimate from devices"


def test_gds_in_nanometre_units_gives_the_same_area(tmp_path, files):
    _, report, spice = files
    gds = gds_file(tmp_path / "nm.gds", unit=1e-9)
    assert rows_by_block(area.area_report([gds], report, spice=spice))["cdac"].area_um2 == pytest.approx(800)


def test_decap_rule_takes_the_mim_when_it_is_larger(tmp_path, files):
    gds, report, _ = files
    spice = spice_folder(tmp_path / "wide", blocks=BLOCKS.replace("w=20 l=20", "w=60 l=60"))
    rows = rows_by_block(area.area_report([gds], report, spice=spice))
    assert rows["decap"].area_um2 == pytest.approx(3600)


def test_blocks_of_the_project_are_all_estimated(files):
    gds, report, _ = files
    rows = rows_by_block(area.area_report([gds], report))
    assert {"bootstrap", "driver_bank", "preamp", "latch", "bias", "vcm", "decap"} <= set(rows)
    assert rows["bootstrap"].instances == 2 and rows["driver_bank"].instances == 2
    for name in ("bootstrap", "driver_bank", "preamp", "latch", "bias", "vcm", "decap"):
        assert rows[name].area_um2 > 0
        assert rows[name].source == "estimate from devices"


# the command

def test_command_prints_every_source(files, capsys):
    gds, report, spice = files
    assert area.main(["--gds", str(gds), "--flow-report", str(report), "--spice", str(spice)]) == 0
    out = capsys.readouterr().out
    assert "| cdac | 2 | 800.0 | drawn |" in out
    assert "drawn: cdac" in out
    assert "from the flow: sar_logic" in out
    assert "estimate from devices: bias, bank, decap, sar_core (own devices)" in out
    assert f"MOS {area.MOS_LAYOUT_FACTOR:g} x W x L" in out
    total = sum(row.area_um2 for row in area.area_report([gds], report, spice=spice))
    assert f"| total | | {total:,.1f} |" in out


def test_command_without_flow_report_fails(files, capsys):
    gds, _, spice = files
    assert area.main(["--gds", str(gds), "--spice", str(spice)]) == 1
    assert "no flow report" in capsys.readouterr().err


# inputs that give no report

def test_missing_flow_report_fails(tmp_path, files):
    gds, _, spice = files
    with pytest.raises(MeasurementError, match="no flow report"):
        area.area_report([gds], tmp_path / "absent.json", spice=spice)
    with pytest.raises(MeasurementError, match="no flow report"):
        area.area_report([gds], None, spice=spice)


@pytest.mark.parametrize("text, reason", [
    ('{"finish__design__instance__area": 10}', "has no finish__design__die__area"),
    ('{"finish__design__die__area": 0}', "not a positive area"),
    ('{"finish__design__die__area": "ERR"}', "not a positive area"),
    ("finish__design__die__area 10", "not JSON"),
])
def test_flow_report_without_an_area_fails(tmp_path, files, text, reason):
    gds, _, spice = files
    (tmp_path / "bad.json").write_text(text)
    with pytest.raises(MeasurementError, match=reason):
        area.area_report([gds], tmp_path / "bad.json", spice=spice)


def test_unknown_flow_format_fails(files):
    gds, report, spice = files
    with pytest.raises(MeasurementError, match="format"):
        area.area_report([gds], report, "def", spice=spice)


def test_missing_or_ambiguous_gds_fails(tmp_path, files):
    _, report, spice = files
    with pytest.raises(MeasurementError, match="no GDS file"):
        area.area_report([tmp_path / "absent.gds"], report, spice=spice)
    with pytest.raises(MeasurementError, match="no GDS of the drawn cdac"):
        area.area_report([], report, spice=spice)

    library = gdstk.Library()
    for name in ("cdac", "other"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1)))
    library.write_gds(str(tmp_path / "two.gds"))
    with pytest.raises(MeasurementError, match="one top cell, found 2"):
        area.area_report([tmp_path / "two.gds"], report, spice=spice)

    gds = gds_file(tmp_path / "stray.gds", name="stray")
    with pytest.raises(MeasurementError, match="not a block placed"):
        area.area_report([gds], report, spice=spice)


@pytest.mark.parametrize("line, reason", [
    ("xq a b c sky130_fd_pr__pnp_05v5_W0p68L0p68", "no area rule for device"),
    ("m1 a b c d nfet w=1 l=1", "no area rule for element"),
    ("xm a b c d sky130_fd_pr__nfet_01v8 w=1", "has no l"),
    ("xm a b c d sky130_fd_pr__nfet_01v8 w={size} l=1", "cannot evaluate"),
])
def test_device_without_an_area_rule_fails(tmp_path, files, line, reason):
    gds, report, _ = files
    blocks = BLOCKS.replace("* a comment line", line)
    spice = spice_folder(tmp_path / "odd", blocks=blocks)
    with pytest.raises(MeasurementError, match=reason):
        area.area_report([gds], report, spice=spice)


def test_multiplier_on_a_subcircuit_fails(tmp_path, files):
    gds, report, _ = files
    spice = spice_folder(tmp_path / "m", core=CORE.replace("xbias VDD VSS pb bias", "xbias VDD VSS pb bias m=2"))
    with pytest.raises(MeasurementError, match="multiplier"):
        area.area_report([gds], report, spice=spice)
