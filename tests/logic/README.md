# Sequencer and its testbench

The sequencer, rtl/sar_logic.sv, runs the conversion and the power-up calibration of signet-sar. It is one synthesisable SystemVerilog module with no latches. Every flop is reset asynchronously through a two-flop synchroniser, so reset is asserted at once and released on the second rising clock edge. The same source is simulated by Icarus in this testbench and inside ngspice through d_cosim.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | 16 MHz clock |
| rst_n | in | 1 | reset, active low |
| comp | in | 1 | 1 when the P top plate is above the N top plate |
| hi, lo | out | 13 | driver controls, index 0 to 10 for b0 to b10, 11 for pair A, 12 for pair B |
| sample_in | out | 1 | input switches |
| sample_top | out | 1 | top-plate switches |
| pump | out | 1 | bootstrap pump clock |
| data | out | 10 | corrected code |
| valid | out | 1 | one-clock strobe with each new code |
| ready | out | 1 | end of calibration, held until reset |
| cal_fault | out | 1 | range or saturation fault of calibration, held until reset |

The parameter WAIT_CLOCKS (default 16) sets the wait before the first measurement. On the P side a weight is at VREF while hi is 1 and at ground while lo is 1. The two are never 1 together, and both are 0 only for the sampling weights while tracking. In the d_cosim vectors of ngspice the bits of hi, lo and data are listed from the highest index down, as declared.

During reset the outputs are sample_top = 1, lo = all ones and every other output 0.

## Conversion

A conversion takes 16 clocks, numbered at rising edges. The drivers move on rising edges, and comp is read at the rising edge after the falling edge on which the comparator resolved. A trial weight has hi = 1, a decided weight has hi = b and lo = !b, and a weight not yet tried has lo = 1. The bit under trial is kept when comp is 0.

| Clock | Drivers and switches |
|---|---|
| 0 | sample_top rises, the drivers hold the last code until sample_in rises on the falling edge |
| 1 | track, pair A at VREF and pair B at ground, sample_top = 1 |
| 2 | sample_top falls on the rising edge and sample_in on the falling edge |
| 3 to 6 | b10 to b7 tried, each decided on the next edge |
| 7 | pair A tried, which is the tracking state of the pair |
| 8 | pair B tried |
| 9 to 15 | b6 to b0 tried |
| 0 of the next | b0 decided, data registered, valid high for this clock |

The top-plate switches close on the rising edge of clock 0 while the drivers still hold the last code, so the top plates settle to VCM against driven bottom plates. sample_in rises on the falling edge of clock 0 and releases the drivers itself: every bit of hi and lo whose tracking value is 0 is gated by an AND with !sample_in, and every bit whose tracking value is 1 by an OR with sample_in. The bottom plates therefore float only for the bootstrap's delay, and an input switch never closes onto a driven bottom plate. The registers behind hi and lo take the tracking state on the rising edge of clock 1 and keep it until clock 3, so that neither edge of sample_in glitches the outputs. Closing the input switches before the top-plate switches would move each floating top plate by the input's change since the last sample, past both rails.

pump is high in clocks 4, 6, 8, 10, 12 and 14 and low otherwise, so it never moves while sample_in is high.

The raw code is R = Σ b_i 2^i + 64 (p_A + p_B − 1), from −64 to 2111. The words are added as b10 to b7 are decided, so the corrected sum D = R + Σ b_k δ_k (k = 7 to 10) is complete when b0 is taken. The output is data = clamp(floor((D + 1) / 2), 0, 1023).

## Calibration

Calibration starts on the second clock after reset release and waits WAIT_CLOCKS clocks with the top plates at VCM and the drivers in state A of the first measurement. Eight measurements of 12 clocks follow in the order b7 forward, b7 reverse, b8 forward and so on to b10 reverse. sample_in stays low throughout, and pump toggles on every clock except the last one of calibration, where it is low. ready rises on the edge that takes the last b0, which is also clock 0 of the first conversion, so calibration ends 2 + WAIT_CLOCKS + 96 clocks after reset release (114 at the default). The drivers hold the last measurement's code through that clock, as they hold a conversion's.

| Measurement clock | Drivers |
|---|---|
| 0, 1 | state A, sample_top = 1 |
| 2 | state A, sample_top falls |
| 3 | fixed part of state B, pair A tried, b6 to b0 at ground |
| 4 to 11 | pair B and b6 to b0 tried as in a conversion, b0 decided on clock 0 of the next measurement |

| Direction | State A | Fixed part of state B | Nominal result |
|---|---|---|---|
| forward | b_k at VREF, all other weights at ground | b_(k−1) to b7 at VREF | v+ = 64 + ε_k + O |
| reverse | b_(k−1) to b0 and both pair weights at VREF | b_k at VREF | v− = 63 − ε_k + O |

Each result is v = 64 (p_A + p_B − 1) + Σ_(i≤6) b_i 2^i. The error is ε_k = (v+ − v− − 1) / 2 with halves rounded toward zero, so that a difference of +1 or −1 gives 0. Rounding halves up would turn the tie that a small offset and incomplete settling can cause into an error of 1 in every word, which sums to 8 raw codes at full scale.

## Registers

The error words are kept under these names and can be read by hierarchical reference (for example dut.delta9). Each is a 9-bit signed value that saturates at −256 and 255.

| Register | Content |
|---|---|
| delta7 | ε_7 |
| delta8 | ε_8 + delta7 |
| delta9 | ε_9 + delta8 + delta7 |
| delta10 | ε_10 + delta9 + delta8 + delta7 |

cal_fault is set when any measurement ends at −64 or 191 or any word saturates. All four words return to 0 on reset.

## Testbench

The testbench, tests/logic/sar_logic_tb.sv, checks the sequencer against the real-number model of the analog part, model/sar_model.sv, with the model's noise switched off. Its nominal arrays hold each weight in whole units (with per-weight errors set by the testbench), the dummy unit and a top-plate parasitic of 233 units, which gives a = 2048/(2176 + Cp/Cu) = 0.85. The nominal unit is a power of two, so that an exact balance resolves the same way in every run. The bottom plates follow hi and lo, with the N side wired the other way round, and follow the inputs while sample_in is high. The top-plate charge is frozen when sample_top falls. comp is evaluated on every falling clock edge, with a comparator offset and an optional time constant for the last DAC step. Expected words and codes are computed in the testbench from the stated capacitor errors, from the balance of both arrays, and not from the arithmetic of the RTL.

Two more sequencers, with WAIT_CLOCKS = 0 and 22, run beside the main one on ideal arrays with a zero input.

| Case | Check |
|---|---|
| 1 ideal | ideal arrays and no offset give words of 0, no fault, 114 calibration clocks (98 and 120 for the other two sequencers) and the ideal code at 81 DC inputs across full scale |
| 2 offset | offset 0.9 raw code and ε_8 = 0.2 give every measurement and word exactly |
| 3 errors | b7 +3, b8 −5, b9 +7, b10 −4 units, then the same with the signs swapped, give every word and the code at 13 DC inputs exactly and within 0.5 LSB of the balance point, while the same bits without the words or with the words subtracted are off by more than 0.5 LSB |
| 4 saturation | ε_7 = 70 and ε_7 = −70 saturate delta10 and set cal_fault, ε_10 = 130 puts both b10 results at the ends of their range and sets cal_fault |
| 5 rounding | ideal arrays, offset −0.1 raw code and a 5 ns time constant give v+ = 64 and v− = 62 for every bit and all words 0 |
| 6 pump | pump stays low while sample_in is high and never moves within 20 ns of a sample_in edge, in every conversion and calibration of the run, and makes 12 edges in each of 150 conversions |
| 7 reset | reset in conversion clock 8, during tracking and in the b9 forward measurement gives the reset values within 1 ns, and the recalibration gives the right words and codes |
| 8 power-up | with every register unknown, outputs are known after two clocks of reset and from release on |

Every case also checks the output waveform of each conversion and calibration clock (sample_top, sample_in, pump, valid, the last code held in clock 0, the tracking state from the rise of sample_in to clock 3 and no floating or overlapping driver). A failing check prints one line naming its case, and the run ends with `cases`, `failures` and `unknown_outputs`.

`make -s logic-bench` builds the testbench from source into build/logic and runs it through tests/logic/run.sh. It fails when compilation or simulation fails or the summary is missing. `make -s logic-synth` runs generic Yosys synthesis, fails on any latch or check problem and prints the cell count.

## Results

| Run | Result |
|---|---|
| `make -s logic-bench` | cases = 8, failures = 0, unknown_outputs = 0 |
| `make -s logic-synth` | cells = 1122 generic cells |
