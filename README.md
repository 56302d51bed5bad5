# signet-sar

signet-sar is a 10-bit, 1 MS/s fully differential SAR ADC in SKY130 for supply and
thermal telemetry. It samples each input (0 to 1.5 V, so +-1.5 V differential full scale)
on the bottom plates of two binary cap_mim_m3_1 arrays, resolves half an output LSB with
a redundant capacitor pair after the fourth bit, and converts in 16 cycles of a 16 MHz
clock. After every reset it measures the errors of its four largest capacitors against
the lower array, forward and reverse, and adds the four error words to every raw code
before rounding to 10 bits.

```
 VIP ──[bootstrap P]── gate ──┐
       input switches ────────┴─ bottom plates ─[cdac P]─ top P ──┬──[vcm]── 0.6 V
 VREF ──[decap]── drivers P ──┘                                   ├──[preamp]──[latch]── comp ──┐
 VREF ─────────── drivers N ──┐                                   │                             │
       input switches ────────┴─ bottom plates ─[cdac N]─ top N ──┘                             │
 VIN ──[bootstrap N]── gate ──┘                                                                 │
 IBIAS ──[bias]── tail bias of the preamp                                                       │
 CLK, RST_N ──[sar_logic]── hi[12:0], lo[12:0], sample_in, sample_top, pump ◄───────────────────┘
                   └── DATA[9:0], VALID, READY, CAL_FAULT
```

## Results

The capacitor array (cdac) is drawn by layout/cdac.py, and every transistor bench of the
converter simulates its extraction (Magic, capacitance with coupling, one device a unit)
with every other block (bootstrap, driver, preamp, latch, bias, vcm, decap) still a
schematic with estimated wire loads. The real-number model takes its parameters from
block runs at the same corner and mismatch seed, the extracted array's weights among
them. The sequencer goes through the stock OpenROAD flow (sky130hd). The figures below
come from the sign-off run of `make test` recorded with this revision, RESULT_RUN. The
corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, passives high) and ff (1.98 V, 105 C,
passives low).

RESULT_TABLE

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Every row not yet
met is listed with its reason in signoff/pending, which CI prints. The datasheet,
doc/datasheet.md, gives the pins, timing, power by block, area and every characteristic
at each corner, with its curves.

## Getting started

The project needs these tools on PATH, as the machine's image provides them: signoff,
ngspice 45 with d_cosim and libvvp, Icarus Verilog 13 (iverilog and vvp), Verilator 5
with a C++ compiler, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in
$FLOW_HOME, Magic, Netgen and KLayout, and the SKY130 kit (sky130A under $PDK_ROOT), with
Python 3.11 and make. `.ci/run` installs only what is missing of make, patch, python3,
rsync, g++ and python3-venv (apt), numpy for python3 (pip), and pytest, gdstk, numpy and
matplotlib into build/venv (pip, pinned in requirements.txt); it stops with "missing
tool" when one of the tools above is not found.

The converter at the typical corner, with the drawn array built first:

    make adc

It makes two whole-converter runs side by side, from start 0 and from start 0 with the
planted capacitor errors, and prints each run's calibration words and codes as they land,
then the model's block runs and the model at the same DC points. It ends by printing its
table (build/signoff/adc_tt/spec/table.md) and exits with status 0 when every row of the
bench is met at tt. MAKE_ADC_RUN

Every test and the whole sign-off, as CI runs it:

    make test

`.ci/run` installs what is missing and calls `make test`. CI_RUN

Longer runs are make targets outside CI: `make margin` (the model's 20 seeds at each
corner with the 2.8 % unit mismatch of the kit's libs.ref models), `make crossings` (each
block's short benches at the crossings of the ranges), `make flow` and `make area` (the
sequencer's flow alone and the area report), and `make plots` (the datasheet's curves
from the last sign-off).

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to its row, and checks the drawn array (DRC, LVS, extraction) |
| ngspice 45 with d_cosim and libvvp | every circuit bench, and the whole converter |
| Icarus Verilog 13 | the sequencer's testbench around the model, and the sequencer inside ngspice |
| Verilator 5 | the sequencer with the real-number model in the model bench |
| Yosys with read_slang | synthesis check of the sequencer, and its synthesis in the flow |
| OpenROAD and the OpenROAD flow scripts | the sequencer placed and routed on sky130hd, its slack at the slow and fast corners and its power |
| Magic, Netgen, KLayout | DRC, LVS and extraction of the drawn array, through signoff |
| Python 3.11 with numpy, pytest, gdstk and matplotlib | the bench scripts, the measurements and their tests, the layout script and the plots |
| SKY130 (sky130A under $PDK_ROOT) | device models, and the kit cells at the sequencer's outputs and on COMP |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and sar_core.spice above them with the driver bank |
| layout/ | cdac.py, the drawn array (gdstk), and plot.py, which makes doc/cdac_layout.png |
| rtl/sar_logic.sv | the sequencer with calibration |
| model/sar_model.sv | the real-number model of sar_core |
| flow/ | the sequencer's flow script, constraints and switching-activity testbench |
| benches/ | ngspice decks, the whole-converter and model bench scripts, the model's block runs, the stress figure, the datasheet's tables and plots, and the crossings configuration |
| tables/ | gm/ID, ID/W, fT and gm/gds tables of the 1.8 V devices, with their generator |
| signet_sar/ | measurements: DC points, code density, coherent FFT, code records and the area report |
| tests/ | measurement tests, the sequencer's testbench and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet with its curves, measurements, design review, crossings and design failures |
