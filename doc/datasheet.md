# signet-sar datasheet

signet-sar converts a differential input of +-1.5 V (each side 0 to 1.5 V, common mode
0.75 V +- 0.1 V) to a 10-bit code at 1 MS/s from a 16 MHz clock. It samples on the bottom
plates of two binary MIM arrays, so the full scale is +-VREF whatever the top-plate
parasitics, and it calibrates its four largest capacitors after every reset.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VREF | reference | 1.5 V, decoupled on chip by at least 100 pF |
| IBIAS | bias | 10 uA drawn from VDD into this pin |
| VIP, VIN | analog in | inputs, 0 to 1.5 V each |
| CLK | in | 16 MHz, the comparator resolves on falling edges |
| RST_N | in | asynchronous reset, active low, released through two flops |
| DATA[9:0] | out | corrected code, offset binary, 512 at zero differential input |
| VALID | out | high for one clock with each new code |
| READY | out | end of calibration, held until reset |
| CAL_FAULT | out | a calibration measurement hit its range or a word saturated |

## Operation

A conversion takes 16 clocks: two of tracking, eleven binary decisions and two for the
redundant pair after b7. The raw result R = sum b_i 2^i + 64 (p_A + p_B - 1) covers -64 to
2111 in half-LSB steps, and the balance point is VIP - VIN = VREF (2R - 2047) / 2048.
The corrected code is DATA = clamp(round(D / 2), 0, 1023) with D = R + sum_(k=7..10)
b_k delta_k. The words delta_k are the measured weight errors of b7 to b10 in raw codes.

After reset release the sequencer waits 2 + 16 clocks for VCM, then measures b7 to b10,
each forward and reverse against the pair and the lower array, in 96 clocks. READY
rises 114 clocks after reset release. The sequencer is described in tests/logic/README.md.

## Characteristics

Figures are from the sign-off run of `signoff run signoff/sar_adc.toml` recorded with this
revision (benches adc, power, comparator, comparator_noise, comparator_offset, bootstrap
and dac_settling). Each bench simulates the extracted capacitor array, drawn by
layout/cdac.py, with the other blocks as schematics with estimated wire loads. Offset and
gain error are not trimmed and are not specified.

| Parameter | tt | ss | ff | Unit |
|---|---|---|---|---|
| Resolution | 10 | 10 | 10 | bits |
| Conversion rate | 1 | 1 | 1 | MS/s |
| Calibration time from reset release | 114 | 114 | 114 | clocks |
| Calibration words b7, b8, b9, b10 | 0, 0, 1, 0 | 0, 0, 0, 0 | 0, 0, 1, 0 | raw codes |
| Middle codes against the end-point line | 0.001 | 0.5 | 0.001 | LSB |
| Window-edge codes against the end-point line | 0.316 | 0.553 | 0.316 | LSB |
| Offset before trim | 0.5 | 0 | 0.5 | LSB |
| Gain error before trim | 0.12 | 0.02 | 0.12 | % |
| Comparator resolve time, 1 mV | 0.66 | 1.14 | 0.48 | ns |
| Comparator input-referred noise (preamplifier and latch) | 0.161 | 0.117 (0.166 at 105 C) | 0.211 | mV rms |
| Preamplifier gain | 8.05 | 9.44 | 6.86 (6.50 at 1.62 V) | V/V |
| Comparator offset, 20 mismatch seeds | 3.83 worst | | | mV |
| DAC settling at the latch instant | 0.0013 | 0.048 | 0.0007 | raw codes |
| Top-plate leakage at the ends of the range | 0.008 | 0.006 | 0.016 | raw codes |
| Lowest top plate at the first decision | -0.088 | -0.122 | -0.058 | V |
| Attenuation at the top plates | 0.862 | 0.882 | 0.834 | |
| Input switch gate drive at 1.5 V input | 1.52 | 1.39 | 1.62 | V |
| Analog power (VDD, VREF and IBIAS) | 195 | 181 | 220 | uW |

The power of the sequencer is not included. It comes from the OpenROAD flow, which is
not run yet.

## Capacitor array

One side of the array is drawn in a 145.7 um x 145.9 um cell (21,250 um2) by
layout/cdac.py: 2176 units of cap_mim_m3_1 (1 um x 1 um) placed common-centroid in a
49 x 49 grid with grounded dummies, bottom plates joined on met3 along their columns,
and the top plate a met4 line over every row above a met2 shield. The run of
`signoff run signoff/cdac.toml` recorded with this revision passes DRC (KLayout and
Magic), LVS and extraction. Its extraction gives a unit of 2.84 fF at tt (3.65 fF at
ss, 2.17 fF at ff), a top-plate parasitic of 2.0 to 3.3 % of the total at the top plate,
and errors of the uncalibrated weights (b6 to b0 and the pair) of at most 0.064 raw code
(ff). The calibrated weights at tt are b10 -0.51, b9 +0.76, b8 -0.13 and b7 -0.06 raw
code. Inside the array the columns of b6 to b3 and of the pair couple up to 5.6 fF to
neighbouring weights, above the goal of 1 fF; the lines are driven, so the weights are
not moved.

![Layout of one side of the capacitor array](cdac_layout.png)

## Conditions of the benches

Inputs are driven through 500 ohm, the clock has 200 ps edges, and VREF comes from 1.5 V
through 1 ohm and 1 nH. IBIAS is a 10 uA source from VDD. The corners are tt (1.8 V,
27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 105 C, low).
The comparator noise is a .noise estimate of the preamplifier integrated over its
bandwidth, with the latch's own noise estimated from its integration phase and divided by
the preamplifier gain, because ngspice has no periodic noise analysis. The crossings of
the ranges are in doc/crossings.md.
