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

RESULTS_TABLE

Only a last line of `SIGNOFF PASS` from `signoff run signoff/sar_adc.toml` is a sign-off.
Every row not yet met, and every part not yet built, is listed with its reason in
signoff/pending, which CI prints.

## Getting started

The converter at the typical corner (whole circuit in ngspice with the sequencer in
d_cosim, about 13 CPU minutes):

    make adc

Every test and the whole sign-off, as CI runs it:

    make test

`.ci/run` installs what is missing and calls `make test`. CI_TIME_LINE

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
