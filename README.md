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

The capacitor array (cdac) is drawn by layout/cdac.py, and every bench of the converter
simulates its extraction (Magic, capacitance with coupling, one device a unit), so the
rows marked "extracted array" simulate it with every other block (bootstrap, driver,
preamp, latch, bias, vcm, decap) still a schematic with estimated wire loads. The figures below come from the sign-off runs recorded with
this revision, `signoff run signoff/sar_adc.toml` (SIGNOFF OPEN, every open item on
signoff/pending) and `signoff run signoff/cdac.toml` (SIGNOFF PASS). The corners are tt
(1.8 V, 27 C), ss (1.62 V, -40 C, passives high) and ff (1.98 V, 105 C, passives low), and
the adc bench starts its DAC, latch, bootstrap and VCM nodes at ground and at the supply.

| Row | Limit | Result | Where the worst is | Source |
|---|---|---|---|---|
| Clocks from reset release to READY | at most 120 | 114 | every corner and start state | extracted array |
| Middle codes against the line through the end codes, after calibration | at most 2 LSB | 0.5 LSB | ss; 0.5 LSB in three mismatch seeds at tt | extracted array |
| Window-edge codes (common mode 0.65 V and 0.85 V) against the same line | at most 2 LSB | 0.553 LSB | ss | extracted array |
| Calibration sets no range fault | 0 | 0 | every corner | extracted array |
| Each measured error with 3, 6 and 5 units added to b7, b8 and b10, against the simulated array's own errors | within 1 raw code | 0.989 raw code | tt | extracted array |
| Middle codes with those units added | at most 2 LSB | 0.502 LSB | tt | extracted array |
| Comparator resolve time, 1 mV after a full-scale decision of the other sign | at most 8 ns | 1.14 ns | ss | extracted array |
| Comparator input-referred noise (.noise estimate, latch included) | at most 0.6 mV at ss, 105 C | 0.166 mV | ss, 105 C | extracted array |
| Comparator noise at every corner (design target) | at most 0.25 mV | 0.211 mV | ff | extracted array |
| Preamplifier gain, ff at 1.62 V | at least 5 | 6.50 | ff, 1.62 V | extracted array |
| Comparator offset over 20 mismatch seeds | at most 50 mV | 3.83 mV | tt | extracted array |
| Comparator device stress, held 0.2 ns | at most 1.98 V | 1.98 V | ff | extracted array |
| Input switch gate drive tracking 1.5 V | at least 1.2 V | 1.39 V | ss | extracted array |
| Bootstrap device stress, held 0.2 ns | at most 1.98 V | 1.99 V (1.986 unrounded), not met | ff | extracted array |
| DAC settling at the latch instant, pair and b6 to b0 steps | at most 0.25 raw code | 0.048 raw code | ss | extracted array |
| Top-plate leakage at the ends of the input range | at most 0.05 raw code | 0.016 raw code | ff | extracted array |
| Uncalibrated weights (b6 to b0, pair) against their ideal shares | at most 0.25 raw code | 0.064 raw code | ff | extracted array |
| Sequencer testbench (RTL) | 0 failures, 0 unknown outputs | 0, 0 | Icarus | RTL |
| Analog power at 1 MS/s (VDD, VREF and IBIAS) | | 194 uW | tt, power bench | extracted array |
| Total power with the logic from the flow | at most 500 uW | not measured | the flow is not built | |
| Model DNL, missing codes and SNDR over 20 seeds | 0.75 LSB, 0 codes, 57 dB | not measured | the model is not built | |

At tt and ff the eight DC points convert to 25, 256, 384, 511, 513, 640, 768 and 999 with
the word of b9 at 1, and at ss to the ideal codes 25, 256, 384, 511, 513, 640, 768 and 998
with all four words at zero. The word of b9 is the drawn array's own error: b9 is 0.76 raw
code heavy at tt in the extraction. Offset and gain error are given before any trim and
bind nothing. They are 0.5 LSB and 0.12 % at tt and ff, 0 LSB and 0.02 % at ss, and -1 to
2 LSB and 0.02 % over the three mismatch seeds at tt. Each side's drawn array measures
145.7 um x 145.9 um (cdac.area_um2 = 21,250 um2), against the plan's budget of about
12,100 um2, which is listed on signoff/pending.

The bootstrap's device stress at ff is 6 mV over its row, and that row stands on
signoff/pending with the model rows, the total power and the flow rows. The crossings of
the ranges (slow and cold, fast and hot at low supply, passives against transistors) are
in doc/crossings.md.

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Every row not yet
met, and every part not yet built, is listed with its reason in signoff/pending, which CI
prints.

## Getting started

The project needs these tools on PATH, as the machine's image provides them: signoff,
ngspice 45 with d_cosim and libvvp, Icarus Verilog 13 (iverilog and vvp), Yosys with
read_slang, Magic, Netgen and KLayout, and the SKY130 kit (sky130A) under $PDK_ROOT, with
Python 3.11 and make. `.ci/run` installs only what is missing of make, patch, python3,
rsync and python3-venv (apt), numpy for python3 (pip), and pytest and gdstk into
build/venv (pip, pinned in requirements.txt); it stops with "missing tool" when one of
the tools above is not found.

The converter at the typical corner, with the drawn array built first:

    make adc

It makes two whole-converter runs side by side, from start 0 and from start 0 with the
planted capacitor errors, and prints each run's calibration words and codes as they land.
From a fresh clone on 8 cores it took 4 minutes 48 seconds, the set-up of build/venv
included. It ends by printing its table (build/signoff/adc_tt/spec/table.md) and fails:
signoff sim exits with status 1 while a row of the bench has no figure, and the row
model_agreement has none until the real-number model is built, so make reports
"Error 1" and exits with status 2. Every other row of the bench is printed as met or
missed above that.

Every test and the whole sign-off, as CI runs it:

    make test

`.ci/run` installs what is missing and calls `make test`. On a clean clone in a path with
capitals and with an empty HOME it took 702 s on 8 cores, ending SIGNOFF OPEN for
sar_adc, with every open item on signoff/pending, and SIGNOFF PASS for cdac.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to its row, and checks the drawn array (DRC, LVS, extraction) |
| ngspice 45 with d_cosim and libvvp | every circuit bench, and the whole converter |
| Icarus Verilog 13 | the sequencer's testbench, and the sequencer inside ngspice |
| Yosys with read_slang | synthesis check of the sequencer |
| Magic, Netgen, KLayout | DRC, LVS and extraction of the drawn array, through signoff |
| Python 3.11 with numpy, pytest and gdstk | the bench scripts, the measurement tests and the layout script |
| SKY130 (sky130A under $PDK_ROOT) | device models, and the kit cells at the sequencer's outputs and on COMP |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and sar_core.spice above them with the driver bank |
| layout/ | cdac.py, the drawn array (gdstk), and plot.py, which makes doc/cdac_layout.png |
| rtl/sar_logic.sv | the sequencer with calibration |
| benches/ | ngspice decks, the whole-converter bench script, the stress figure, and the crossings configuration |
| tables/ | gm/ID, ID/W, fT and gm/gds tables of the 1.8 V devices, with their generator |
| signet_sar/ | measurement code of the benches |
| tests/ | measurement tests, the sequencer's testbench and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, crossings, design failures and the layout picture |
