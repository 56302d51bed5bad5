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

Every figure below is from the schematic with estimated wire loads (no layout is drawn
yet), from the run of `signoff run signoff/sar_adc.toml` recorded with this revision; the
corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V, 105 C), each from DAC and
latch nodes starting at ground and at the supply.

| Row | Limit | Result | Where the worst is |
|---|---|---|---|
| Clocks from reset release to READY | at most 120 | 114 | every corner and start state |
| Middle codes against the line through the end codes, after calibration | at most 2 LSB | 0.5 LSB | every corner and start state, and three mismatch seeds at tt |
| Window-edge codes (common mode 0.65 V and 0.85 V) against the same line | at most 2 LSB | 0.55 LSB | every corner |
| Words with 3, 6 and 5 units added to b7, b8 and b10 (expected 3, 6, 0, 5) | within 1 raw code | 3, 6, 0, 5 | tt |
| Comparator resolve time, 1 mV after a full-scale decision | at most 8 ns | 1.01 ns | ss |
| Comparator input-referred noise (.noise estimate) | at most 0.6 mV at ss 105 C | 0.136 mV | ss, 105 C |
| Comparator noise at every corner (design target) | at most 0.25 mV | 0.163 mV | ff |
| DAC residue at the latch instant, pair and b6 to b0 steps | at most 0.25 raw code | 0.21 raw code | ff |
| Input switch gate drive tracking 1.5 V | at least 1.2 V | 1.43 V | ss |
| Sequencer testbench | 0 failures, 0 unknown outputs | 0, 0 | Icarus |
| Analog power at 1 MS/s (VDD, VREF and IBIAS) | | 181 uW | tt, power bench |
| Total power with the logic from the flow | at most 500 uW | not measured | the flow is not built |
| Model DNL, missing codes and SNDR over 20 seeds | 0.75 LSB, 0 codes, 57 dB | not measured | the model is not built |

At every corner the eight DC points convert to 25, 256, 384, 511, 513, 640, 768 and 998,
the ideal codes, with all four words at zero. The run ends SIGNOFF OPEN: the model rows,
the total power and the flow rows stand on signoff/pending.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/sar_adc.toml` is a sign-off.
Every row not yet met, and every part not yet built, is listed with its reason in
signoff/pending, which CI prints.

## Getting started

The converter at the typical corner (whole circuit in ngspice with the sequencer in
d_cosim). It makes two runs side by side, from start 0 and with the planted capacitor
errors, about 13 CPU minutes each:

    make adc

Every test and the whole sign-off, as CI runs it:

    make test

`.ci/run` installs what is missing and calls `make test`. On a clean clone with an empty HOME it took 22 minutes on 8 cores (1318 s, of which the sign-off run took most), ending SIGNOFF OPEN with every open item on signoff/pending.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to its row |
| ngspice 45 with d_cosim and libvvp | every circuit bench, and the whole converter |
| Icarus Verilog 13 | the sequencer's testbench, and the sequencer inside ngspice |
| Yosys with read_slang | synthesis check of the sequencer |
| Python 3.11, pytest (pinned in requirements.txt) | the adc bench script and the measurement tests |
| SKY130 (sky130A under $PDK_ROOT) | device models and the logic inverters at the bench's logic outputs |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and sar_core.spice above them |
| rtl/sar_logic.sv | the sequencer with calibration |
| benches/ | ngspice decks and the whole-converter bench script |
| tables/ | gm/ID, ID/W, fT and gm/gds tables of the 1.8 V devices, with their generator |
| signet_sar/ | measurement code of the benches |
| tests/ | measurement tests, the sequencer's testbench and the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design failures |
