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
| Sequencer RTL | rtl/sar_logic.sv | synthesisable SystemVerilog |
| Sequencer, placed and routed | build/flow/results/sky130hd/sar_logic/base/6_final.{odb,gds,v,spef} | flow/run.sh (`make flow`), not committed |
| Real-number model of sar_core | model/sar_model.sv | SystemVerilog with real ports, the ports of sar_core |

The remaining blocks of sar_core (bootstrap, drivers, preamplifier, latch, bias, VCM and
decoupling) are not drawn yet, so their area below is an estimate from their devices.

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
| DATA[9:0] | sar_logic | out | corrected code, offset binary, 512 just above zero differential input |
| VALID | sar_logic | out | high for one clock with each new code |
| READY | sar_logic | out | end of calibration, held until reset |
| CAL_FAULT | sar_logic | out | a calibration measurement reached its range or a word saturated, held until reset |

## Timing

One conversion takes 16 clocks, counted from the rising edge on which VALID of the
previous code rises (clock 0).

| Event | Clock edge |
|---|---|
| input switches close (tracking) | falling edge of clock 0 |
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
or of calibration returns every output to its reset value within a clock edge.

## Analog interface

| Parameter | Value |
|---|---|
| Input range, each side | 0 to 1.5 V (VREF) |
| Differential full scale | ±VREF |
| Input common mode | 0.75 V ± 0.1 V |
| Sampling capacitance, each side | 2048 units of cap_mim_m3_1: 5.81 pF at tt, 7.44 pF at ss, 4.42 pF at ff (extracted array) |
| Tracking time | 2 clocks (125 ns), through a bootstrapped switch of about 50 Ω for b10 |
| Source impedance assumed | 500 Ω, with which every bench drives the inputs |
| VREF input current | 55 µA mean at tt, 1 MS/s (55 pC a conversion), of which the VCM divider takes 37.5 µA |
| VREF decoupling inside the IP | about 94 pF of MOS capacitance with 20 pF of MIM above it, plus 200 fF of wiring |
| VCM | 0.6 V (0.4 VREF) from a res_high_po divider, decoupled by about 12 pF to VDD |
| IBIAS | 10 µA into the pin from a source at VDD, mirrored by a low-voltage cascode to the preamplifier tail |

With a source impedance R, each side settles through R and the sampling capacitance in
the two tracking clocks, so R up to about 2 kΩ keeps the settling error of a full-scale
step under a quarter LSB at ss. This is an estimate from the time constant, not a
simulated figure. The input draws a charge of the sampling capacitance times the change
of the input since the previous sample at the start of every tracking phase.

The design has no feedback amplifier and no self-biased block. The preamplifier is a
resistively loaded differential pair and the bias is a mirror of the external IBIAS, so
no stability or start-up condition applies.

## Power and area

Power at tt, 1.8 V, 27 C and 1 MS/s comes from the power bench, which simulates the whole
converter with transistors and adds the sequencer's power from the flow's report made in
the same run. The sequencer's switching activity is a simulation of the routed sequencer
netlist (with the kit's cell models) around the real-number model at its nominal
parameters, over 64 conversions at 1 MS/s of a 203 kHz sine at 0.99 of full scale.

The area report takes the drawn array from its GDS, the sequencer's footprint from the
flow's final report and estimates every other block from its devices.

<!-- power and area tables, generated by benches/characteristics.py, not edited by hand -->
<!-- end of the power and area tables -->

## Characteristics

The transistor figures simulate the extracted capacitor array with every other block as
a schematic with estimated wire loads. The model figures come from the model bench at the
same corners, whose parameters (each weight of the extracted array at the run's mismatch
seed, the comparator's offset and noise, the settling, the top-plate leakage and the
switch's tracking error) are taken from block simulations made in the same run. The
corners are tt (1.8 V, 27 C), ss (1.62 V, −40 C, resistors and capacitors high) and ff
(1.98 V, 105 C, low). Offset and gain error are given before any trim and are not
specified. An ideal array gives an offset of +0.25 LSB, because a raw code of half an
LSB is rounded up at its halves.

The margin run (`make margin`, outside CI) repeats the model's 20 seeds at each corner
with the unit mismatch of the kit's libs.ref model file, 2.8 %/sqrt(area), in place of the
0.41 % of the models that signoff loads. Each weight of n units gets an extra seeded draw of
sqrt(n) units times sqrt(2.8² − 0.41²) %. Its last table below comes from the run in
build/margin, made on commit 5e159f5, whose circuits, model and benches are those of this
revision. Every one of its 60 runs met the DNL, missing-code and SNDR rows (worst DNL
0.518 LSB at ff, worst SNDR 58.8 dB at ff). The stretch rows were missed there: 3 runs
above 0.5 LSB of DNL, and SNDR below 60 dB in 23 runs over the three corners.

<!-- characteristics tables, generated by benches/characteristics.py, not edited by hand -->
<!-- end of the characteristics tables -->

## Curves

![DNL and INL of the model run with the worst DNL](model_linearity.png)

![Spectrum of the model run with the lowest SNDR](model_spectrum.png)

![One conversion of the whole converter at tt, transistors with the extracted array](conversion.png)

![Layout of one side of the capacitor array](cdac_layout.png)

Each plot names the run folder that made it in its title. benches/plots.py makes the
first three (`make plots` after `make signoff`) and layout/plot.py the last.

## Capacitor array

One side of the array is drawn in a 145.7 µm × 145.9 µm cell (21,250 µm²) by
layout/cdac.py: 2176 units of cap_mim_m3_1 (1 µm × 1 µm) placed common-centroid in a
49 × 49 grid with grounded dummies, bottom plates joined on met3 along their columns,
and the top plate a met4 line over every row above a met2 shield. The sign-off of
signoff/cdac.toml passes DRC (KLayout and Magic), LVS and extraction. Inside the array the
columns of b6 to b3 and of the pair couple up to 5.6 fF to neighbouring weights, above the
plan's goal of 1 fF. Those lines are driven, so the coupling does not move the weights,
and the model's DNL over the seeds, which simulates the extracted array, shows the result.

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
has no periodic noise analysis. The crossings of the ranges are in doc/crossings.md.
