# Design failures

Each failure met while designing, with its cause and the fix. Figures are from the
schematic unless a note says otherwise.

## Comparator

**Preamplifier tail at 68 uA instead of 40 uA.** With L = 0.5 um (gm/gds about 27) the
four-to-one mirror was far off, because the bias unit and the tail sit at different
source-drain voltages. Both now use L = 1 um.

**Preamplifier gain of 5.8 instead of 8.** A 64/0.5 input pair shunted the 30 kohm loads
with its own output resistance. A 100/1 pair (gm/gds about 70) gives a gain of 8.05 at tt.

**Gain of 1.0 at ff, 105 C, high resistors, inputs at 0.51 V.** The lvt pair entered
triode, because its threshold is about 0.1 V when hot and the high resistors lifted the
outputs to 0.77 V. The pair's wells are now tied to VDD, so the body effect lifts the
tail (gain 7.3 at that crossing), and the tail was widened to stay saturated at ss,
-40 C.

**"Timestep too small" at source breakpoints in the comparator bench.** Ideal bench
sources drove bare gates through 500 ohm, and the default abstol of 1 pA was too tight
for the supply currents. The clock and precharge gate nets carry 20 fF of estimated wire
and the deck sets abstol to 1e-10.

**First noise figure of 4 mV.** The deck took a square root of onoise_total, which
ngspice already reports as an rms value. The figure is now onoise_total divided by the
gain.

**The 1 mV test step arrived as 0.95 mV.** The preamplifier's gate capacitance (about
0.36 pF a side) lowers the series-capacitor division. The bench corrects the step for it
and prints the applied difference as input_mv.

**A failed measure voided the run under the planted fault.** The bench now looks for the
COMP crossing only when COMP was low before and high after the decision, and otherwise
prints resolve_ns = 1000, so a wrong decision shows as a miss.

**A preamplifier output load that broke settling.** The preamplifier outputs dip below
ground when the latch resets (the gate-drain overlap of the latch inputs) and when the DAC
steps (the overlap of the input pair), to -0.32 V at ff with the drawn array. A 0.1 pF MIM
on each output held the dip to -0.20 V, but its 4 to 5.6 ns output pole added to the DAC's
and left more than the 0.25 raw code allowed at the latch instant after a 64-code step
(review of the second change to the plan). The capacitor was removed. The dip forward
biases no junction on that node and holds no device beyond 1.98 V for 0.2 ns.

**SR latch nodes held 0.2 V below ground.** The middle node of each NAND stack of the SR
latch floated whenever both of its devices were off, and the falling gate of the lower
device pulled it 0.18 V below ground for the whole reset phase, so the upper device held
VDD + 0.18 V (1.98 V at tt). Swapping the order of the stack only moved the fault to the
other transition. The SR latch is now two PMOS set devices with weak cross-coupled
keepers, which has no stacked node.

**Every logic edge read as overstress.** The first stress figure took the instantaneous
peak, and at ff every clocked node of the latch overshoots its rail by 20 to 180 mV for
about 0.1 ns (2.16 V peak). The figure now holds a voltage only where it lasts 0.2 ns, in
10 mV steps, and prints the peak beside it. With the first SR keepers (PMOS 0.42 um) the
node q still read 1.986 V for 0.2 ns at ff, kicked by its set device at each reset; keeper
PMOS of 1 um hold it to 1.98 V.

**Timestep too small in the comparator bench.** Driving the tied bottom plates of both
arrays (about 6 pF a side) from the bench through 100 ohm stopped ngspice at the source
breakpoints. The bench drives them through 500 ohm, as the other benches do.

**Undefined parameter in the noise bench.** A `.param vcm` of the deck shared its name with
the vcm subcircuit, and ngspice could not substitute it. The parameter is now vcm_level.

## Sequencer

**Wrong words with no wait before calibration.** With WAIT_CLOCKS = 0 the first
measurement ran with the drivers still in their reset state. State A is now also loaded
in measurement clocks 0 and 1.

**Forward result zero-extended.** The reverse difference took an unsigned part-select of
the stored forward result. Every operand of that arithmetic is now sized and signed. It
was found by reading, before simulation.

**Icarus rejected constant part-selects in always_comb.** They were moved into
continuous assignments.

**Pump move flagged before the first reset.** The bench monitor ran while every register
was unknown. The monitors now start at the first reset.

**Two bench gaps.** Runs of deliberately broken copies of the RTL outside the tree showed
that negative saturation and the reset of sample_in were not tested. The bench gained an
eps_7 = -70 case and a reset during tracking.

## Sampling front end

**VREF decoupling of 10 pF instead of 100 pF.** The gate-oxide capacitors were written in
d-g-s-b order with the gate on VSS. The gate now goes to VREF.

**No model for a 30 um long pfet_01v8_lvt.** The kit bins stop at L = 20 um, so the VCM
decoupling uses L = 15 um.

**Bench arithmetic read as redirection.** Inside .control, `>` in a let was taken as a file
redirection, and .param values could not be read. The benches use gt and le, and let
values.

**DAC residue of 0.48 raw code at tt in the settling bench.** Charge leaked off a top plate
sitting at -0.24 V, because the bench connected the top plates only after start, so VCM
collapsed through the divider. SAMPLE is now high from the start of the bench, and the
divider and its decoupling were resized.

**Top plates charged too slowly at ss.** Standard-threshold top-plate switches had under
0.1 V of overdrive with their source at 0.6 V. They are lvt devices again.

**Bootstrap bench dragged VCM by 3.2 mV.** The bottom plates were held 1.28 V away from the
sample, which pulled a top plate below ground. The bench now holds the previous sample's
code and steps the input by full scale each conversion.

**VCM 58 mV off at ss after a wait of 12 clocks from start 1.** The divider needs about
1 us to bring the top plates down from VDD at ss, so the sequencer now waits 16 clocks
before the first measurement (calibration takes 114 clocks).

## Whole converter

**The adc bench took over 25 CPU minutes.** The transient's output step of 0.2 ns also
capped the internal step, so every clock took over 300 time points. The bench now runs
with a maximum step of 2 ns, which roughly halves the time points, and ends each logic
output in one kit inverter rather than a buffer.

**The adc bench's input schedule was one clock late.** It took the end of calibration as
the first edge at or after 110 periods from reset release, but the synchroniser's first
edge already counts as clock 1, so READY came one edge earlier and the bench stopped.
The schedule now counts that edge.

**Planted words off by up to 3 raw codes at ss.** With the first driver sizes (b10 pull-up
24 um, pull-down 8 um) and a 12-clock wait, the case with 3, 6 and 5 units added to b7, b8
and b10 gave words of 2, 5, -1, 2 at ss against 3, 6, 0, 5. With the sizes of the settling
bench and the 16-clock wait it gave 3, 5, 0, 4 at ss and 3, 6, 1, 6 at ff, each within
1 raw code. These were single runs outside CI. Which of the two changes removed the error
was not isolated, and the row that holds the words stays at tt.

**Driver sizes are written in three places.** Per-weight driver subcircuits in
driver.spice were tried so that each size stands once, but signoff adds a cell's file to a
deck only when the deck instantiates the cell by its own name, and the bootstrap bench then
failed with an unknown subcircuit. The sizes stay written out in sar_core.spice,
benches/bootstrap.sp and benches/dac_settling.sp, against the table in driver.spice.

## Capacitor array layout

**Via3 ties on the bus shields failed met4 enclosure.** The ties had 0.05 um of met4
around them across a 0.3 um shield (KLayout m4.3, Magic met4.3). Each tie now sits on a
0.5 um met4 pad.

**Top-plate joins in every column gap loaded the small weights unevenly.** Met4 joins of
the top-plate rows ran over the bottom-plate joints of both neighbouring columns, so a
unit of b6 or b10 (with joints) carried 0.37 fF of wiring to TOP and a unit of b0 or b1
0.21 fF, and b1 came out 0.105 raw code low at tt. Joins at two interior gaps moved the
error to b6 and the pair (0.233 raw code). With joins at the core edges only and narrow
0.4 um joints across the wide gaps, the worst uncalibrated weight is 0.040 raw code.

**Ring plates 0.58 um apart failed capm.2b.** The bottom plates of neighbouring ring units
must be 1.2 um apart or merged, so the close gaps of the ring are filled with met3.

**The weight bench read every weight as zero.** `alter @v$port[acmag]` was read by ngspice
as an index into the variable, so nothing was altered; the deck writes `@v{$port}[acmag]`.
A one-point AC analysis gives a scalar, and `destroy` drops the stored vectors, so the
values are kept in variables.
