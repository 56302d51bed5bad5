# signet-sar datasheet

signet-sar converts a differential input of ±1.5 V (each side 0 to 1.5 V, common mode
0.75 V ± 0.1 V) to a 10-bit code at 1 MS/s from a 16 MHz clock. It samples on the bottom
plates of two binary cap_mim_m3_1 arrays, so the full scale is ±VREF whatever the
top-plate parasitics. After every reset it measures its four largest capacitors against
the lower array and corrects every code from then on. The macro is an analog core,
sar_core, and its sequencer, sar_logic, which the integrator places side by side.

## Delivered views

| View | File | Made by |
|---|---|---|
| Analog core, transistor level | spice/sar_core.spice with one subcircuit a block in spice/ | hand-written SPICE |
| Capacitor array layout | build/gds/cdac.gds, one side | layout/cdac.py (`make layout`), not committed |
| Preamplifier and latch layouts | build/gds/preamp.gds, build/gds/latch.gds | layout/preamp.py and layout/latch.py with the kit's Magic generators (`make layout`), not committed |
| Sequencer RTL | rtl/sar_logic.sv | synthesisable SystemVerilog |
| Sequencer, placed and routed | build/flow/results/sky130hd/sar_logic/base/6_final.{odb,gds,v,spef} | flow/run.sh (`make flow`), not committed |
| Real-number model of sar_core | model/sar_model.sv | SystemVerilog with real ports, the ports of sar_core |

The remaining blocks of sar_core (bootstrap, drivers, bias, VCM and decoupling) are not
drawn yet, so their area below is an estimate from their devices.

## Connection

sar_logic drives sar_core directly, with every signal at VDD levels. In the benches each
sequencer output reaches sar_core through a sky130_fd_sc_hd__inv_1 and COMP drives the
D input of a sky130_fd_sc_hd__dfxtp_1, so an integrator's wiring should present no more
than those loads and their lines.

| sar_logic | sar_core | Meaning |
|---|---|---|
| clk | CLK | the same 16 MHz clock; sar_core latches on its falling edge |
| comp | COMP | decision of the comparator, 1 when the P top plate is above the N top plate |
| hi[i], lo[i] | HIi, LOi | driver controls, i = 0 to 10 for b0 to b10, 11 for pair A, 12 for pair B |
| sample_in | SAMPLE_IN | input switches |
| sample_top | SAMPLE_TOP | top-plate switches |
| pump | PUMP | charge pump of the bootstrap switches |

## Pins

| Pin | Block | Direction | Description |
|---|---|---|---|
| VDD | both | supply | 1.62 to 1.98 V |
| VSS | both | supply | ground |
| VREF | sar_core | reference | 1.5 V, decoupled inside the IP |
| IBIAS | sar_core | bias | 10 µA from VDD into the pin |
| VIP, VIN | sar_core | analog in | 0 to 1.5 V each, common mode 0.75 V ± 0.1 V |
| CLK | both | in | 16 MHz, 50 % duty cycle |
| RST_N | sar_logic | in | asynchronous reset, active low, released through two flops |
| DATA[9:0] | sar_logic | out | corrected code, offset binary, 512 at zero differential input |
| VALID | sar_logic | out | high for one clock with each new code |
| READY | sar_logic | out | end of calibration, held until reset |
| CAL_FAULT | sar_logic | out | a calibration measurement reached its range or a word saturated, held until reset |

## Absolute maximum ratings

| Parameter | Limit |
|---|---|
| VDD | 1.98 V |
| VREF | 1.5 V nominal, never above VDD |
| VIP, VIN | 0 V to VREF |
| Junction temperature | -40 to 105 C |

Inside the IP every 1.8 V device is held within 1.98 V between gate and source, gate and
drain, and drain and source, judged on the largest voltage held for 0.2 ns or more and
unrounded, at every corner, over a power-up and over every conversion from the first. The
bulk is not counted while the channel is inverted. Devices that must hold a whole supply
against a node that can pass a rail are thick oxide (g5v0d10v5) and are held within their
5 V rating. These limits are the stress rows of the sign-off, and the comparator's row
stands unmet on signoff/pending.

## Timing

One conversion takes 16 clocks, counted from the rising edge on which VALID of the
previous code rises (clock 0).

| Event | Clock edge |
|---|---|
| top-plate switches close, drivers hold the last code | rising edge of clock 0 |
| input switches close (tracking), drivers release the sampling weights | falling edge of clock 0 |
| sampling instant, top-plate switches open | rising edge of clock 2 |
| input switches open | falling edge of clock 2 |
| b10 to b7, pair A and pair B, b6 to b0 decided | falling edges of clocks 3 to 15 |
| DATA changes and VALID rises | rising edge of clock 0 of the next conversion |
| VALID falls | rising edge of clock 1 |

The latency from the sampling instant to DATA is 14 clocks (875 ns). DATA holds its value
for the 16 clocks until the next code, so it can be taken on any rising edge while VALID
is high or later. The sampling instant follows the rising edge of CLK by the delay of the
sequencer's output and the top-plate switch, a few hundred picoseconds, and any jitter of
CLK appears in it directly.

## Power-up, reset and calibration

While RST_N is low the sequencer holds the top-plate switches closed, every bottom plate
at ground and the pump still, and DATA, VALID, READY and CAL_FAULT at 0. RST_N can be
released once VDD, VREF and IBIAS are within their ranges. Calibration starts on the
second clock after release, waits 16 clocks for VCM to settle and makes eight
measurements of 12 clocks, so READY rises 114 clocks (7.1 µs) after release. The first
conversion starts on the edge that raises READY, and its code is the first valid one.
Codes are valid only while READY is high. If CAL_FAULT is high, at least one capacitor
error was outside what the words can hold, and the codes are not corrected to
specification; a new reset repeats the calibration. A reset in the middle of a conversion
or of calibration returns every output to its reset value at once (within 1 ns in the
sequencer's testbench), and the release starts a new calibration.

## Analog interface

| Parameter | Value |
|---|---|
| Input range, each side | 0 to 1.5 V (VREF) |
| Differential full scale | ±VREF |
| Input common mode | 0.75 V ± 0.1 V |
| Sampling capacitance, each side | 2048 units of cap_mim_m3_1: 5.81 pF at tt, 7.44 pF at ss, 4.42 pF at ff (extracted array) |
| Tracking time | 1.5 clocks (93.75 ns), from the falling edge of clock 0 to the rising edge of clock 2, through a bootstrapped switch of about 50 Ω for b10 |
| Input network | each pin driven from a resistive source of 500 Ω with no capacitor of its own, into a 1.8 pF cap_mim_m3_1 (30 µm × 30 µm) from the pin to VSS inside the IP |
| VREF input current | 55 µA mean at tt, 1 MS/s (55 pC a conversion), of which the VCM divider takes 37.5 µA |
| VREF decoupling inside the IP | about 94 pF of MOS capacitance with 20 pF of MIM above it, plus 200 fF of wiring |
| VCM | 0.6 V (0.4 VREF) from a res_high_po divider, decoupled by about 12 pF to VDD |
| IBIAS | 10 µA into the pin from a source at VDD, mirrored by a low-voltage cascode to the preamplifier tail |

Every bench drives each side of each converter from its own 500 Ω source into the pin
capacitor. At the track edge the bootstrap holds the bottom of its boost capacitor at
ground until the switch's gate has risen, so the boost charge is drawn from VSS through the
input switch of b10. With 1.5 V at the input this pulls the pin down to about 0.40 V at ff
and 0.83 V at ss for a few nanoseconds (schematic runs of the bootstrap bench) and draws
up to 5.2 pC more from the source in each conversion. The pin is back within 2 mV about
50 ns after the track edge and within a few microvolts at the sampling instant, 93.75 ns
after it. A source with a filter capacitor of its own would keep part of that charge error
at the sampling instant, and nonlinearly in the input, so the source must be resistive.

The whole input network of each side, source, pin capacitor, switch and array, must settle
a full-scale step to a quarter of a raw code (0.18 mV a side) in the 93.75 ns of tracking,
which is about 8.7 time constants, so its time constant must be 10 ns or less. With the
500 Ω source of the benches it is 7.09 ns at ss with the array at cap high, 5.32 ns at tt
and 4.92 ns at ff (input_tau_ns of the bootstrap bench, from the decay of the differential
tracking error of b10 between 10 ns and 40 ns after the track edge, schematic bootstrap and
drivers with the extracted array). A source of more than about 700 Ω therefore needs its
own settling checked. The input draws a charge of the sampling capacitance times the change
of the input since the previous sample at the start of every tracking phase.

The design has no feedback amplifier and no self-biased block. The preamplifier is a
resistively loaded differential pair and the bias is a mirror of the external IBIAS, so
no stability or start-up condition applies.

## Power and area

Power at tt, 1.8 V, 27 C and 1 MS/s comes from the power bench of the same sign-off run as
the characteristics below, which simulates the whole
converter with transistors and adds the sequencer's power from the flow's report made in
the same run. The sequencer's switching activity is a simulation of the routed sequencer
netlist (with the kit's cell models) around the real-number model at its nominal
parameters, over 64 conversions at 1 MS/s of a 203 kHz sine at 0.99 of full scale.

The area report takes the drawn array from its GDS, the sequencer's footprint from the
flow's final report and estimates every other block from its devices, the preamplifier
and latch among them (drawn, they take 1846 µm² and 1463 µm²). The total, about
0.098 mm², is above the area budget of 0.09 mm², because each side of the drawn array
takes 21,250 µm² against about 12,100 µm²: rule capm.2b (1.2 µm between bottom plates of
different nets) sets a pitch of 2.48 µm between columns of different weights. The two
1.8 pF input pin capacitors add 1800 µm².

<!-- power and area tables, generated by doc/characteristics.py, not edited by hand -->

Power at tt, 1.8 V, 27 C and 1 MS/s, from the run in build/signoff/sar_adc/spec/power/tt.

| Block | Power (uW) |
|---|---|
| bootstrap switches, both sides | 11.0 |
| bottom-plate drivers, from VDD and VREF | 27.8 |
| VCM divider and top-plate switches | 55.4 |
| VREF decoupling | -0.0 |
| bias mirror, with IBIAS at its pin voltage | 28.1 |
| preamplifier | 23.6 |
| latch, SR latch and clock buffer | 8.6 |
| sequencer, from the flow's report | 196.7 |
| total | 351.9 |

The sequencer through the stock OpenROAD flow at 16 MHz, from the run in build/signoff/sar_adc/spec/flow/tt.

| Figure | Value | Unit |
|---|---|---|
| Detailed-route violations | 0 |  |
| Worst setup slack, slow and fast corners, 5 % derate | 0.541 | ns |
| Worst hold slack, slow and fast corners, 5 % derate | 0.099 | ns |
| Standard cells, without fill and taps | 1321 |  |
| Standard-cell area | 9944 | um2 |
| Core area | 22778 | um2 |
| Power at tt over 64 conversions at 1 MS/s | 196.7 | uW |

Area from build/gds/cdac.gds and build/signoff/sar_adc/spec/flow/tt/flow/logs/sky130hd/sar_logic/base/6_report.json.

| Block | Instances | Area (um2) | Source | Note |
|---|---|---|---|---|
| cdac | 2 | 42,500.7 | drawn | top cell bounding box 145.7 um x 145.9 um in build/gds/cdac.gds, times 2, one each side |
| sar_logic | 1 | 23,994.0 | from the flow | finish__design__die__area in build/signoff/sar_adc/spec/flow/tt/flow/logs/sky130hd/sar_logic/base/6_report.json |
| bootstrap | 2 | 1,976.2 | estimate from devices |  |
| driver_bank | 2 | 145.4 | estimate from devices |  |
| vcm | 1 | 3,029.9 | estimate from devices |  |
| decap | 1 | 24,000.0 | estimate from devices |  |
| bias | 1 | 182.8 | estimate from devices |  |
| preamp | 1 | 523.0 | estimate from devices |  |
| latch | 1 | 15.2 | estimate from devices |  |
| sar_core (own devices) | 1 | 1,937.5 | estimate from devices |  |
| total | | 98,304.7 | | 0.0983 mm2 |

drawn: cdac
from the flow: sar_logic
estimate from devices: bootstrap, driver_bank, vcm, decap, bias, preamp, latch, sar_core (own devices)
rule of the estimates: MOS 2 x W x L, res_high_po w x (l + 2 x 2.2 um), MIM w x l; decap counts the larger of its MOS and its MIM, which is placed over them

<!-- end of the power and area tables -->

## Characteristics

The tables below come from the sign-off run of `.ci/run` on a clean clone of commit
af0575d, whose build/signoff folder they name (doc/characteristics.py regenerates them
from such a folder). The transistor figures simulate the extracted capacitor array,
preamplifier and latch, with every other block as a schematic with estimated wire loads.
The model figures come from the model bench at the same corners, whose parameters (each
weight of the extracted array at the run's mismatch seed, the comparator's offset and
noise, the settling, the top-plate leakage and the switch's tracking error) are taken from
block simulations made in the same run. The corners are tt (1.8 V, 27 C), ss (1.62 V,
−40 C, resistors and capacitors high) and ff (1.98 V, 105 C, low). Offset and gain error
are given before any trim and are not specified. An ideal array gives an offset of
+0.25 LSB, because a raw code of half an LSB is rounded up at its halves. The model is
held against the transistors without mismatch samples, with and without the planted
capacitor errors, because the block runs that give the model its parameters draw their
own mismatch in other netlists than the whole converter's.

The model also runs in CI with the unit mismatch of the kit's libs.ref model file,
2.8 %/sqrt(area), in place of the 0.41 % of the models that signoff loads. Each weight of
n units gets an extra seeded draw of sqrt(n) units times sqrt(2.8² − 0.41²) %. All 60 of
those runs meet the DNL, missing-code and SNDR rows (worst DNL 0.584 LSB and worst SNDR
59.06 dB, both at tt, seed 6). The schematic column of earlier revisions (`make
schematic`) was not rerun for this one.

<!-- characteristics tables, generated by doc/characteristics.py, not edited by hand -->

Transistor figures, the capacitor array, preamplifier and latch extracted and every other block a schematic with estimated wire loads, from the runs in build/signoff/sar_adc/spec. Where a corner has several runs (start states or seeds) the worst is given, with the median in parentheses. Offset and gain error are given as magnitudes. A blank cell is a corner at which the bench does not run.

| Parameter | tt | ss | ff | Unit |
|---|---|---|---|---|
| Calibration time from reset release | 114 (114) | 114 (114) | 114 (114) | clocks |
| Middle codes against the end-point line | 0.001 (0.001) | 0.500 (0.500) | 0.001 (0.001) | LSB |
| Window-edge code at 0.65 V common mode | 0.684 (0.684) | 0.447 (0.447) | 0.316 (0.316) | LSB |
| Window-edge code at 0.85 V common mode | 0.316 (0.316) | 0.447 (0.447) | 0.316 (0.316) | LSB |
| Model against transistors, noise off | 0 (0) | 1 (1) | 0 (0) | LSB |
| Offset before trim | 0.50 (0.50) | 0.00 (0.00) | 0.50 (0.50) | LSB |
| Gain error before trim | 0.12 (0.12) | 0.02 (0.02) | 0.12 (0.12) | % |
| Comparator resolve time, 1 mV | 2.05 | 4.18 | 1.48 | ns |
| Comparator input-referred noise | 0.136 | 0.103 | 0.176 | mV rms |
| Preamplifier gain | 8.17 | 9.34 | 7.14 | V/V |
| DAC settling at the latch instant | 0.0012 | 0.0462 | 0.0027 | raw codes |
| Top-plate leakage at the ends of the range | 0.0077 | 0.0023 | 0.0034 | raw codes |
| Attenuation at the top plates | 0.888 | 0.901 | 0.834 |  |
| Input switch gate drive at 1.5 V input | 1.55 | 1.42 | 1.67 | V |
| Largest device voltage, bootstrap | 1.684 | 1.598 | 1.838 | V |
| Largest device voltage, bootstrap over a power-up | 1.691 | 1.597 | 1.849 | V |
| Largest device voltage, comparator | 1.866 | 1.734 | 2.007 | V |
| Largest thick-oxide device voltage, bootstrap (rating 5 V) | 3.354 | 3.315 | 3.332 | V |
| Largest device voltage, driver banks, whole converter | 1.799 (1.756) | 1.910 (1.910) | 1.974 (1.908) | V |
| Largest device voltage, driver pull-ups, whole converter | 1.730 (1.689) | 1.652 (1.652) | 1.777 (1.715) | V |
| Largest thick-oxide device voltage, driver banks (rating 5 V) | 1.803 (1.802) | 1.691 (1.691) | 1.983 (1.982) | V |
| Drivers' release ahead of the input switch, b10 | 2.33 | 4.18 | 1.53 | ns |
| Analog power (VDD, VREF and IBIAS) | 155.2 |  |  | uW |
| Logic power (flow report) | 196.7 |  |  | uW |
| Total power | 351.9 |  |  | uW |
| Comparator offset, 20 mismatch seeds, worst (median) | 5.80 (1.58) | | | mV |
| Middle codes, 3 mismatch seeds | 0.500 (0.500) | | | LSB |

Model figures over the mismatch seeds of each corner, worst (median), from the runs in build/signoff/sar_adc/spec/model.

| Model, signoff's MIM mismatch | tt | ss | ff | Unit |
|---|---|---|---|---|
| DNL after calibration | 0.410 (0.136) | 0.445 (0.192) | 0.374 (0.253) | LSB |
| INL after calibration | 0.300 (0.130) | 0.239 (0.114) | 0.281 (0.215) | LSB |
| Missing codes | 0 (0) | 0 (0) | 0 (0) | codes |
| SNDR, -1 dBFS near 480 kHz | 59.89 (60.71) | 60.40 (60.81) | 59.90 (60.29) | dB |
| SFDR | 71.4 (81.0) | 74.0 (81.7) | 71.5 (74.5) | dB |
| ENOB | 9.66 (9.79) | 9.74 (9.81) | 9.66 (9.72) | bits |
| Offset before trim | 1.69 (0.62) | 1.29 (0.50) | 1.88 (0.61) | LSB |
| Gain error before trim | 0.11 (0.04) | 0.12 (0.04) | 0.15 (0.04) | % |
| Counting error of one code's DNL | 0.044 (0.044) | 0.044 (0.044) | 0.044 (0.044) | LSB |
| Mismatch seeds | 20 | 20 | 20 | |

Model figures with a unit mismatch of 2.8 %/sqrt(area), worst (median), from the runs in build/signoff/sar_adc/spec/model.

| Model, 2.8 % unit mismatch | tt | ss | ff | Unit |
|---|---|---|---|---|
| DNL after calibration | 0.419 (0.249) | 0.484 (0.294) | 0.466 (0.311) | LSB |
| INL after calibration | 0.373 (0.257) | 0.425 (0.278) | 0.528 (0.267) | LSB |
| Missing codes | 0 (0) | 0 (0) | 0 (0) | codes |
| SNDR, -1 dBFS near 480 kHz | 59.82 (60.39) | 59.68 (60.29) | 58.93 (60.25) | dB |
| SFDR | 70.8 (77.1) | 70.2 (76.0) | 68.2 (74.7) | dB |
| ENOB | 9.64 (9.74) | 9.62 (9.72) | 9.50 (9.72) | bits |
| Offset before trim | 2.73 (0.54) | 1.41 (0.60) | 3.21 (1.03) | LSB |
| Gain error before trim | 0.56 (0.09) | 0.24 (0.06) | 0.30 (0.08) | % |
| Counting error of one code's DNL | 0.044 (0.044) | 0.044 (0.044) | 0.044 (0.044) | LSB |
| Mismatch seeds | 20 | 20 | 20 | |

<!-- end of the characteristics tables -->

## Curves

![DNL and INL of the model run with the worst DNL, at the 2.8 % unit mismatch](model_linearity.png)

![Spectrum of the model run with the lowest SNDR, at the 2.8 % unit mismatch](model_spectrum.png)

![One conversion of the whole converter at tt, transistors with the extracted array and comparator](conversion.png)

![Layout of one side of the capacitor array](cdac_layout.png)

Each plot names the run folder that made it in its title. doc/plots.py makes the
first three (`make plots` after `make signoff`) and layout/plot.py the last.

## Capacitor array

One side of the array is drawn in a 145.7 µm × 145.9 µm cell (21,250 µm²) by
layout/cdac.py: 2176 units of cap_mim_m3_1 (1 µm × 1 µm) placed common-centroid in a
49 × 49 grid with grounded dummies, bottom plates joined on met3 along their columns,
and the top plate a met4 line over every row above a met2 shield. The sign-off of
signoff/cdac.toml passes DRC (KLayout and Magic), LVS and extraction. Inside the array the
columns of b6 to b3 and of the pair couple up to 5.6 fF to neighbouring weights, above the
goal of 1 fF for the lines of weights that no word corrects. Those lines are driven, so the coupling does not move the weights,
and the model's DNL over the seeds, which simulates the extracted array, shows the result.

## Comparator

The preamplifier is a PMOS differential pair (pfet_01v8_lvt, 48 µm, l 1 µm) with
res_high_po loads of 192 µm to VSS. Its tail takes 1.25 units of the bias mirror, about
13 µA at tt, a third of the former 40 µA, and the loads are three times longer to keep
the gain near 8. The latch is a StrongARM with PMOS inputs, an SR latch without stacked
devices and a two-stage clock buffer. Both are drawn by short scripts (layout/preamp.py
and layout/latch.py) that place the kit's Magic transistor and resistor generators and
join them by hand-placed wires. The preamplifier's pair is a 2 × 6 common-centroid array
(DABBAD over DBAABD) with dummies tied to VDD, and its loads and the latch are drawn
mirror-symmetric with equal routing on both sides. Each block passes DRC, LVS and
extraction in its own configuration (signoff/preamp.toml, signoff/latch.toml), and every
transistor bench of the converter simulates both extracted. The preamplifier takes
1846 µm² and the latch 1463 µm².

![Layout of the preamplifier (left) and latch (right)](comparator_layout.png)

## Model

model/sar_model.sv holds each side's weights, the dummy and the top-plate parasitic as
capacitances, and balances the charge of each top plate against VCM. At the sampling
instant the top-plate charge is frozen with its kT/C noise. While tracking, each bottom
plate approaches the input through a first-order switch whose time constant depends on
the input level, so that it lags a moving input. After each DAC step the top-plate
difference settles with one time constant. The switches of the top plates leak a current
that depends on the plate's voltage. The comparator adds its offset and a seeded Gaussian
noise at every falling clock edge. `+model_quiet` switches the noise off. The parameters
are read from a file of `name value` lines (`+model_parameters=FILE`), which the model
bench writes from its block runs.

The model's attenuation at the top plates comes from the small-signal capacitance of the
top node at the decision point (0.887 at tt), while the settling bench's large-signal
figure is 0.862, so the model's noise and offset in raw codes are about 3 % lower than the
transistors' would be.

## Conditions of the benches

Inputs are driven through 500 Ω, the clock has 200 ps edges, and VREF comes from 1.5 V
through 1 Ω and 1 nH. IBIAS is a 10 µA source from VDD. The comparator noise is a .noise
estimate of the preamplifier integrated over its bandwidth, with the latch's own noise
estimated from its integration phase and divided by the preamplifier gain, because ngspice
has no periodic noise analysis. Every front-end bench drives the track, top-plate, driver
and pump controls on the sequencer's own clock edges, and the bootstrap bench runs the 114
clocks of calibration before its conversions, as the converter does after every reset.
The crossings of the ranges are in doc/crossings.md.
