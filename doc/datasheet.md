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

Figures are from the schematic with estimated wire loads, from the sign-off run of this
revision (benches adc, power, comparator, comparator_noise, bootstrap and dac_settling).
Offset and gain error are not trimmed and are not specified.

| Parameter | tt | ss | ff | Unit |
|---|---|---|---|---|
| Resolution | 10 | 10 | 10 | bits |
| Conversion rate | 1 | 1 | 1 | MS/s |
| Calibration time from reset release | 114 | 114 | 114 | clocks |
| Middle codes against the end-point line | 0.5 | 0.5 | 0.5 | LSB |
| Window-edge codes against the end-point line | 0.55 | 0.55 | 0.55 | LSB |
| Comparator resolve time, 1 mV | 0.57 | 1.01 | 0.41 | ns |
| Comparator input-referred noise | 0.125 | 0.096 (0.136 at 105 C) | 0.163 | mV rms |
| Preamplifier gain | 8.1 | 9.4 | 6.9 | V/V |
| DAC residue at the latch instant | 0.002 | 0.001 | 0.21 | raw codes |
| Input switch gate drive at 1.5 V input | 1.57 | 1.43 | 1.68 | V |
| VDD current | 54 | 51 | 61 | uA |
| VREF current | 50 | 51 | 50 | uA |
| Analog power | 182 | 170 | 206 | uW |

The power of the sequencer is not included. It comes from the OpenROAD flow, which is
not run yet.

## Conditions of the benches

Inputs are driven through 500 ohm, the clock has 200 ps edges, and VREF comes from 1.5 V
through 1 ohm and 1 nH. IBIAS is a 10 uA source from VDD. The corners are tt (1.8 V,
27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 105 C, low).
The comparator noise is a .noise estimate integrated over the preamplifier bandwidth,
because ngspice has no periodic noise analysis.
