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
come from the sign-off run of `.ci/run` on a clean clone of commit bd102c0 in a path with
capitals and an empty HOME (its run folders are build/signoff/sar_adc/spec/BENCH/...). The
corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, passives high) and ff (1.98 V, 105 C,
passives low).

| Row | Limit | Result | Worst at | Source | Bench |
|---|---|---|---|---|---|
| Clocks from reset release to READY | at most 120 | 114 | every corner and start state | extracted array | adc |
| Middle codes against the line through the end codes, after calibration | at most 2 LSB | 0.5 LSB | ss; 0.5 LSB in three mismatch seeds at tt | extracted array | adc |
| Window-edge codes (common mode 0.65 V and 0.85 V) against the same line | at most 2 LSB | 0.553 LSB | ss | extracted array | adc |
| Calibration sets no range fault | 0 | 0 | every corner | extracted array | adc |
| Each measured error with 3, 6 and 5 units added to b7, b8 and b10 | within 1 raw code | 0.989 raw code | tt | extracted array | adc |
| Middle codes with those units added | at most 2 LSB | 0.502 LSB | tt | extracted array | adc |
| Model with its noise off against the transistors, ten DC points | within 1 LSB | 1 LSB | tt and ff | model and extracted array | adc |
| Model DNL after calibration, 20 seeds at each corner | at most 0.75 LSB | 0.518 LSB | ss, seed 8 | model | model |
| Model missing codes, 20 seeds at each corner | 0 | 0 | every run | model | model |
| Model SNDR, -1 dBFS at 479.9 kHz, 20 seeds at each corner | at least 57 dB | 59.43 dB | ss, seed 14 | model | model |
| Model SNDR at tt, 20 seeds (stretch) | at least 60 dB | 60.07 dB, met | tt, seed 12 | model | model |
| Model DNL within 0.5 LSB (stretch) | at most 0.5 LSB | 0.518 LSB, missed in 2 of 60 runs | ss, seed 8 | model | model |
| Model SNDR without mismatch, the row of the planted circuit fault | at least 57 dB | 60.62 dB | tt | model | model |
| Comparator resolve time, 1 mV after a full-scale decision of the other sign | at most 8 ns | 1.14 ns | ss | extracted array | comparator |
| Comparator input-referred noise (.noise estimate, latch included) | at most 0.6 mV at ss, 105 C | 0.166 mV | ss, 105 C | extracted array | comparator_noise |
| Comparator noise at every corner (design target) | at most 0.25 mV | 0.211 mV | ff | extracted array | comparator_noise |
| Preamplifier gain, ff at 1.62 V | at least 5 | 6.50 | ff, 1.62 V | extracted array | comparator_noise |
| Comparator offset over 20 mismatch seeds | at most 50 mV | 3.83 mV | tt, seed 10 | extracted array | comparator_offset |
| Comparator device stress, held 0.2 ns | at most 1.98 V | 1.98 V | ff | extracted array | comparator |
| Input switch gate drive tracking 1.5 V | at least 1.2 V | 1.39 V | ss | extracted array | bootstrap |
| Bootstrap device stress, held 0.2 ns | at most 1.98 V | 1.99 V (1.986 unrounded), not met | ff | extracted array | bootstrap |
| Bootstrap device stress over a power-up from 0 V | at most 1.98 V | 2.00 V, not met | ff | extracted array | bootstrap_powerup |
| DAC settling at the latch instant, pair and b6 to b0 steps | at most 0.25 raw code | 0.048 raw code | ss | extracted array | dac_settling |
| Top-plate leakage at the ends of the input range | at most 0.05 raw code | 0.016 raw code | ff | extracted array | dac_settling |
| Uncalibrated weights (b6 to b0, pair) against their ideal shares | at most 0.25 raw code | 0.064 raw code | ff | extracted array | cdac configuration |
| Total power at 1 MS/s, logic from the flow's report | at most 500 uW | 394.8 uW (193.3 analog, 201.5 logic) | tt | extracted array and flow | power |
| Sequencer testbench around the model, and the reset test | 0 failures, 0 unknown outputs | 0, 0 | Icarus | RTL and model | logic |
| Routed sequencer: route violations, worst setup and hold slack at the slow and fast corners, 5 % derate | 0, at least 0 ns, at least 0 ns | 0, 1.231 ns, 0.116 ns | setup at the slow library corner, hold at the fast one | flow | flow |

Two rows are not met, both on the bootstrap switches at ff. Devices that hold VDD against
the bottom plate of C3 see 6 to 20 mV more than the highest supply of 1.98 V for a fraction
of a nanosecond when that plate is pulled below ground, as the top plates are released and
at a track edge with the input held at 0 V. Three recorded attempts each (doc/failures.md)
show that no size in the bootstrap removes it. Both rows stand on signoff/pending, and a
change of topology is needed. Offset and gain error are given before any trim and bind
nothing. The datasheet gives them with every other figure.

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Every row not yet
met is listed with its reason in signoff/pending, which CI prints. The datasheet,
doc/datasheet.md, gives the pins, timing, power by block, area and every characteristic
at each corner, with its curves.

## Getting started

The project needs these tools on PATH, as the machine's image provides them: signoff,
ngspice 45 with d_cosim and libvvp, Icarus Verilog 13 (iverilog and vvp), Verilator 5
with a C++ compiler, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in
$FLOW_HOME, Magic, Netgen and KLayout, and the SKY130 kit (sky130A under $PDK_ROOT), with
Python 3 and make. `.ci/run` installs only what is missing of make, patch, python3, rsync,
g++, procps (pkill), util-linux (setsid) and python3-venv, and numpy for python3 (apt's
python3-numpy for the system python, pip for any other), and the benches run in
build/venv, which `make` builds with pytest, gdstk, numpy and matplotlib (pinned in
requirements.txt). Both commands below first check their tools and the kit, and stop with
one line such as `setup: missing tool: ngspice is not on PATH` or `setup: PDK_ROOT is not
set` when one is missing.

The converter at the typical corner, with the drawn blocks built first:

    make adc

It makes two whole-converter runs side by side, from start 0 and from start 0 with the
planted capacitor errors, and prints each run's calibration words and codes as they land,
then the model's block runs and the model at the same DC points. It ends by printing its
table (build/signoff/adc_tt/spec/table.md) and exits with status 0 when every row of the
bench is met at tt. A run writes into build/signoff/adc_tt.new, which replaces the last
complete results only when the run completes. Ctrl-C ends every ngspice run it started and
leaves the last complete results in place. ADC_RUN_NOTE

Every test and the whole sign-off, as CI runs it:

    make test

`.ci/run` installs what is missing and calls `make test`, which runs the measurement and
set-up tests, the sequencer's testbench and synthesis check, and `signoff run` on every
configuration in signoff/ (cdac, preamp and latch of kind analog, sar_adc and
sar_adc_crossing of kind models), then prints signoff/pending. CI_RUN_NOTE

Longer runs are make targets outside CI: `make margin` (the model's 20 seeds at each
corner with the 2.8 % unit mismatch of the kit's libs.ref models), `make crossings` (each
block's short benches at the crossings of the ranges), `make flow` and `make area` (the
sequencer's flow alone and the area report), and `make plots` (the datasheet's tables
and curves from the last sign-off).

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to its row, and checks the drawn blocks (DRC, LVS, extraction) |
| ngspice 45 with d_cosim and libvvp | every circuit bench, and the whole converter |
| Icarus Verilog 13 | the sequencer's testbench around the model, and the sequencer inside ngspice |
| Verilator 5 | the sequencer with the real-number model in the model bench |
| Yosys with read_slang | synthesis check of the sequencer, and its synthesis in the flow |
| OpenROAD and the OpenROAD flow scripts | the sequencer placed and routed on sky130hd, its slack at the slow and fast corners and its power |
| Magic, Netgen, KLayout | the kit's transistor generators for the preamplifier and latch (Magic), and DRC, LVS and extraction of the drawn blocks through signoff |
| Python 3 with numpy, pytest, gdstk and matplotlib | the bench scripts, the measurements and their tests, the layout scripts and the plots |
| SKY130 (sky130A under $PDK_ROOT) | device models, and the kit cells at the sequencer's outputs and on COMP |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and sar_core.spice above them with the driver bank |
| layout/ | cdac.py, the drawn array (gdstk), preamp.py and latch.py, the drawn comparator (the kit's Magic generators, through magic_layout.py), and the plot scripts of doc/cdac_layout.png and doc/comparator_layout.png |
| rtl/sar_logic.sv | the sequencer with calibration |
| model/sar_model.sv | the real-number model of sar_core |
| flow/ | the sequencer's flow script, constraints and switching-activity testbench |
| benches/ | ngspice decks, the whole-converter and model bench scripts, the model's block runs, the stress figure, and the crossings configuration |
| tables/ | gm/ID, ID/W, fT and gm/gds tables of the 1.8 V devices, with their generator |
| signet_sar/ | measurements: DC points, code density, coherent FFT, code records and the area report |
| tests/ | measurement, set-up and model-parameter tests, the sequencer's testbench and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| scripts/ | the set-up check, the run of make adc and its progress follower |
| doc/ | datasheet with its curves and their generators (characteristics.py, plots.py), measurements, design review, crossings and design failures |
