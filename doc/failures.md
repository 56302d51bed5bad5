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

**Bottom plates floating for half a clock at the track edge.** The sequencer released every
sampling weight on the rising edge of clock 0, which also closed the top-plate switches,
while sample_in rose only on the falling edge. For 31 ns the bottom plates floated while
the top plates stepped to VCM, so a plate at ground was pulled below it. The drivers now
hold the last code through clock 0 and are released by sample_in itself, and their
registers take the tracking state one clock later.

**Release path timed from the wrong edge.** Once sample_in gated hi and lo, the flow timed
that path against the rising-edge output budget and missed setup by 30.3 ns. hi and lo get
the same 3 ns from the falling edge as sample_in, and each path is timed only from the edge
that launches it.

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

**Bottom of C3 dragged 0.72 V below ground at the track edge.** mn5 released the bottom
plate before C3 had charged GATE, which put 2.67 V on mn4 and 2.64 V on mp2 at ff. A
delayed copy of the track control (track_e) now drives mn5, which is wider.

**A long-channel inverter as a delay was kicked 0.6 V past the rails.** Its large
gate-drain capacitance drove a weakly held node. The delay is now an RC (9 kohm into
53 fF) ahead of a normal inverter.

**mn7 at 2.36 V at the hold edge.** A pull-down as wide as mn7 took tail to ground while
GATE was still high. mn7 is now ten times as wide as the series pull-down.

**mn2 at 2.3 V gate to drain at the hold edge.** A strong mn5 pulled the bottom plate down
faster than a weak GATE pull-down could follow. The two were balanced.

**Tail and GATE 20 mV below ground for 0.2 ns.** The released pull-down's channel charge
lands on GATE, which holds only about 80 fF with the switches off. mn12 was narrowed and
the dummy mn13 added.

**mn3 at 1.9875 V.** The input switches' charge pulls IN 7 mV below ground while lift sits
at VDD. mn3 now holds lift to the bottom plate instead of IN.

**Leakage taken out by a straight-line drift gave 0.63 raw code at ff.** The leakage under
a plate below ground decays as the plate rises toward ground, so it is not a constant
current. The settling bench now compares against reference runs with the top-plate
switches held hard off (SAMPLE at -0.3 V).

**The lvt top-plate switch leaked 0.080 raw code at ff with the drawn array.** With less
top-plate parasitic than the schematic's estimate the attenuation rose to about 0.92 and a
plate reached -0.09 V. Load capacitors on the top plates were tried (1.7 pF left ss at
+0.024 V, 2.3 pF held every plate above +0.07 V) and withdrawn after review, because they
cut the comparator's signal by a quarter. Standard-threshold switches of 16 um leak 0.016
raw code at ff.

**Bootstrap stress at ff 1.987 V for 0.2 ns.** After the repairs above, tail (the middle of
GATE's pull-down) dips 7 mV below ground for 0.2 ns at ff, holding mn7 at VDD + 7 mV. A
wider dummy mn13 (1 um) removed that, and the worst device became mn4 at 1.986 V, the
bottom plate of C3 a few millivolts below ground. The row bootstrap_stress stays on
signoff/pending with two attempts recorded.

**mn4 and mp2 at 1.986 V at ff, third attempt.** Both hold VDD against the bottom plate of
C3, which follows IN while tracking. When the top plates are released in the second
conversion, IN falls 6.5 mV below ground for about 1.5 ns. The charge that the top-plate
switches of both converters on the bench's one source release makes 4.5 mV of it, and a
VCM still settling from VDD the rest. No size in the bootstrap moves this enough, because a
quarter-width mn2 gains 0.6 mV and drags lift 20 mV below ground at the track edge. mn13 is
now 1.25 um, which clears a second fault at ff (mn7 at 1.9855 V). Half-width dummy top-plate
switches in vcm, a change of topology held for review, gave 1.9844 V at ff in a copy,
still above the limit, because mn5, mp1 and the track_e inverter already sit between
1.980 and 1.985 V at ff. The bench drives both of its converters from one 500 ohm source
per input, so its dip is about twice what one converter makes on its own source. The row
is held to the bench as it stands and stays on signoff/pending with three attempts
recorded, its best figure 1.986 V.

**C3 recharged at the first pump edge after power-up.** A supply ramp from 0 V leaves the
top of C3 at 0.1 to 0.97 V and the pump nodes below VDD at reset release, while the pump
pair stays within 1.82 V (the 2.5 to 2.7 V that the bootstrap bench shows from its start
states does not occur in a real power-up). The first PUMP-high phase recharges C3 by up to
1.5 V through mn10, and the rising top couples through mp1 onto lift, which only mp2
holds. Lift stays 7 mV above VDD for 0.2 ns at ff, and mp2 and mn4 hold 1.987 V gate to
drain. An mp2 of 1.68 um gives 1.9835 V in a copy, so that effect alone can be mended.

**Bottom of C3 below ground at a track edge with IN held at 0 V.** When the input stays
at 0 V and the bottom plates already sit at 0 V, nothing lifts IN at the track edge. The
charge that C3 hands to GATE pulls bottom to -24 mV through mn5 and to -55 mV as mn5
releases, and lift follows, holding mp2 at 2.00 V drain to source at ff (row
bootstrap_powerup_stress). Three attempts were made in copies: mp2 at 1.68 and 2.52 um
(2.002 and 2.004 V), a slower track_e (resistor lengths 10 to 14 um, 1.991 to 1.986 V,
with mn5 then at 1.990 V gate to drain), and both together (1.986 V). Each size trades
one device for another, so the row stays on signoff/pending until a change of topology
has been reviewed. The bootstrap bench steps its inputs at every track edge and never
shows this case.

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

**Driver sizes written in three places.** Per-weight driver subcircuits in driver.spice
failed, because signoff adds a cell's file to a deck only when the deck instantiates the
cell by its own name. A separate level file was then avoided too, because ngspice resolves
a relative `.include` against the folder of the including file, and the planted-errors
copy of sar_core in the run folder would lose it. The sizes now stand once, in the
driver_bank subcircuit of sar_core.spice, which the front-end benches include by `$ROOT`.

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

## Benches and scripts

**Planted units unknown beside the extracted array.** The adc bench added its planted units
as instances of cdac_u1, which the flat extraction of the drawn array does not define, and
ngspice stopped with an unknown subcircuit. The units are now kit MIM devices.

**Planted words off by 2 raw codes with the drawn array.** Against the planted units alone,
the measured eps of b9 read -7 for -9 at tt, because the drawn b9 is 0.76 raw code heavy by
itself and a bare kit unit lacks the 0.19 fF of wiring of an array unit. The row now holds
each eps against the errors of the array that the run simulates, taken from a short AC run
of the same extracted cdac with the planted units added (0.989 raw code at tt).

**make adc showed the codes of the previous run.** The log follower read the old logs
before signoff emptied the output folder, and then read the new logs from the old offsets.
The target removes the folder first, and the follower starts again on a log that shrank.


**The power bench found no current for the latch.** The group measures of the power bench
were written without a closing newline, so their last echo ran into the following wrdata
line and ngspice printed neither. The block ends with a newline now.

**The comparison of the model with a mismatch sample differed by 2 LSB.** At seed 2 the
model's codes were 1 to 2 LSB above the transistors' with the same words. The block runs
that give the model its parameters draw their own mismatch in other netlists than the
whole converter, so their devices never share that run's draws. The adc bench now compares
the model only without mismatch samples, where row model_agreement holds it.

**The tracking probe moved a 500 ohm source 0.1 V.** The on-resistance of the input
switch is measured with the b10 bottom plate held 5 mV below the input, which draws about
100 uA. Through the 500 ohm source of the other benches that put the lowest level at
-0.1 V. The tracking deck keeps an ideal input source, with the reason in the deck.

**Front-end benches on their own edges.** The bootstrap bench raised TRACK on the rising
edge together with the drivers' release and ran its pump on clocks 3 to 13, and its copy
that started at VDD converted while VCM was still settling. The power-up bench closed the
top-plate switches on clock 15. Every front-end bench now follows the sequencer, the
bootstrap bench starts with the clocks of calibration, and tests/test_bench_edges.py
compares each bench's control edges with a run of the RTL.

**Model block runs that cost more than the model.** A model run took about 95 CPU seconds,
of which the comparator offset search took 18, the settling deck 28 and the Verilator build
20. The model is built once by make, the offset comes from a secant estimate of the latch's
imbalance with a short binary search inside its bracket, the settling time constant from
one b10 step, and the noise and offset decks decide on a clock edge at 15 ns instead of
50 ns, where the figures were the same at tt. The offset estimate alone was 0.64 mV off the
decision threshold at ff with mismatch, so the binary search is kept.

## Real-number model and flow

**The model broke the sequencer testbench's exact words.** With units of 2.65 fF the
charge of each side was summed in rounded floating point, so an exact balance between the
arrays, which several cases set up, fell either way and words came out one code low. The
nominal unit is now a power of two (2^-48 F), and the top plates are computed against VCM
from the moved charge alone, so a balance that is exact in units stays exact.

**A planted input switch fault gave bottom plates hundreds of volts off.** The tracking
lag was taken as the time constant times the input's slope, which holds only for a time
constant much shorter than the tracking phase. With the switch gate on VDD the time
constant at 1.5 V is 137 us. Each bottom plate now approaches the input through a
first-order step between events, so a slow switch leaves the plate near its last value.

**The planted circuit fault was not caught in CI.** Under that fault the ramp never
reached code 1023, the code-density measurement failed, and the model bench exited
without printing SNDR, so its row had no value rather than a failing one. Each record's
figures are printed on their own now, and the fault's row reads 5.1 dB.

**Ports and clock buffers of the routed sequencer.** The flow's own choice of port buffer
was a delay cell that took 0.6 ns of the output budget, and its clock tree used large
buffers. Port buffers are forced to buf_2 and clock buffers limited to clkbuf_2, 4 and 8,
which cut the sequencer's power from 234 to 202 uW and raised setup slack from 1.01 to
1.23 ns.

## Device stress of the front end

**Every 1.8 V device of the bootstrap sat at the rail at ff.** Judged unrounded, 18 of the
bootstrap's 22 device types held 1.9800 to 1.9862 V at ff, the control inverters among
them, because any node that moves a millivolt past a rail for 0.2 ns leaves no margin when
VDD is 1.98 V. Moving the bottom of C3 later could not remove the 2 mV that the boost
current leaves across mn5. Every device that holds a whole supply in some phase is now a
thick-oxide g5v0d10v5 device judged against its 5 V rating, and the four 1.8 V devices
left (mn2, the pump pair and mn10) hold at most 1.84 V.

**The thick control chain closed the switch late.** With the slower thick inverters the
bottom plates floated 0.3 ns longer at the track edge and fell to -0.52 V at ff, which put
2.45 V across a driver pull-up. mp2 and mn4 now take TRACK directly, with mn4 at 4 um and
mp1 at 20 um, which brought the driver figure back to 2.23 V, about that of the old
bootstrap in the same bench (2.235 V).

**The delay of track_e was set by the wrong stage.** A 10 um x 10 um capacitor made the
weak thick inverter ahead of it the delay (6 ns at ss). A 5 um x 5 um MIM behind 24 um of
res_high_po now sets it.

**The driver pull-ups see more than 1.98 V.** The bottom plates float between the release
of the drivers and the closing of the input switches while the top switches pull the top
plates to VCM, and they fall by up to 0.5 V when VCM is still settling from VDD. Later
conversions still leave 1.983 to 1.986 V on the b10 and b6 pull-ups from the input
switch's turn-off charge and the top-plate release. The figure is printed at every corner
and the row stands on signoff/pending, since the cure lies in the order of the drivers or
in thick-oxide pull-ups.

**The two converters of the bootstrap bench shared one source.** Both copies were driven
through one 500 ohm resistor a side, so each saw the other's kicks. Each side of each copy
now has its own source, and each input pin a 1.8 pF pin capacitor as in sar_core.

**The power-up bench judged the bootstraps alone.** Its drivers, VCM, preamplifier, bias and
VREF decoupling were on no stress row, and a source stood in for the sample_n inverter.
The deck now holds the inverter, saves every node to a rawfile and judges each block as a
group of its own.

**The driver output devices held 2.03 to 2.11 V at ff.** In the whole converter every DAC
step of calibration and conversion kicks a plate that its pull-down holds at ground to
-0.07 to -0.13 V for about a nanosecond. With gates at VDD, both the pull-up that is off
and the pull-down that is on then hold more than 1.98 V from gate to drain, and no
pull-down keeps a plate at exactly ground through another weight's step. Both gates now
swing between ground and VREF, and the output devices hold at most 1.92 V (ss, a plate
above VREF at the track edge).

**The drivers' 1.8 V gate buffers sat up to 6 mV over 1.98 V at ff.** Each buffer ran from
VDD, so with its input at VDD and its output at ground it held the whole supply, and a kick
through the pull-up's gate or the ringing of a node held at a rail took it over. HI and LO
now enter through thick-oxide inverters on VREF, and the one 1.8 V buffer left runs from
VREF.

**The dummy's input switch held 2.21 V at the hold edge.** sample_n turns the dummy's
pull-down on as sample_in falls, about 2.5 ns before the bootstrap opens the input switch,
and a 0.42/0.15 um pull-down dragged the dummy plate to 0.9 V under a gate at IN + 1.67 V.
A 0.42/4 um pull-down loses that fight and leaves 1.84 V at ff.

**The input switches closed before the drivers let go.** At the track edge sample_in both
releases the drivers and closes the switches. With the bench's sources switching together,
the b10 input switch turned on 0.05 to 0.13 ns before its driver turned off (ss and ff), and
the sequencer's gates delay the release further, so the pin met a driver held at a rail.
The bootstrap now takes TRACK through a thick inverter pair whose first stage discharges
about 60 fF, and the release leads by 1.53 ns at ff and 4.18 ns at ss (schematic bootstrap
and drivers, extracted array).

**The sample_n inverter held 1.98135 V at ff over the power-up.** The bootstraps kick the
track line about 1.5 mV above VDD at each track edge, and a 1.8 V inverter on VDD has no
margin for it. The inverter is thick oxide, and its load is the thick inverters of the two
dummy drivers.

**The dummy plate fell 0.5 V below ground at the track edge.** Once the bootstrap waited for
its track delay, the dummy's 4 um long pull-down let go of its plate 1.5 to 4 ns before the
switch closed, and its channel charge kicked the one-unit plate to -0.5 V, so the dummy's
pull-up held 1.995 V from drain to source at tt (whole converter, every corner over 1.98 V
but ss). The pull-down is minimum again, and sample_n rises only after a delayed copy of
sample_in has fallen, so the pull-down takes the plate after the bootstrap has opened the
switch instead of fighting it. The driver banks then read 1.7987 V at tt and 1.9739 V at ff
from start 1.

**The bootstrap bench's dummy fights its switch at the hold edge.** The bench drives each
dummy driver from a source at the sequencer's sample_n edges, without the analog core's
delayed sample_n, so its minimum pull-down takes the plate while the switch is still on and
the bench's own driver group reads 2.015 V at ff. That group is printed and judged by no
row. The driver banks are judged in the whole converter, where sample_n is the core's own
(1.9739 V at ff).

## Leaner comparator and its layout

**A 32 um input pair raised the noise at ff.** At a third of the former tail current the
pair was first halved twice, to 32 um. The smaller drain capacitance widened the
preamplifier's band and the noise read 0.254 mV at ff against the 0.25 mV target. The pair
is 48 um, which gives 0.226 mV on the schematic and 0.178 mV extracted.

**Longer loads pushed the pair out of saturation.** Loads of 256 um for more gain set the
output common mode so high that at ff, 105 C, 1.62 V with resistors high the pair left
saturation and the gain fell to 0.80. The loads are 192 um, three times the former
length, and the gain at that crossing is 7.27.

**The latch's stress figure stays above 1.98 V at ff.** At the reset edge lp falls and
kicks ln below ground while lnb holds VDD, so an output-inverter device sees a few tenths
of a millivolt over 1.98 V for longer than 0.2 ns on the schematic (1.9807 V). Eight sized
variants (wider reset switches, stronger keepers, a slower internal clock, a smaller tail
and smaller cross-coupled devices) moved the worst device between 1.98007 and 1.98041 V
and none reached the limit. In the drawing the lp and ln wires couple 3.3 fF and the
figure is 2.029 V at ff. The latch was left as it was and the row stands on
signoff/pending.

**The first drawn latch decided wrongly for 20 mV.** The tail's drain sat beside dn only,
and lp and ln crossed unequal numbers of tracks. The tail is drawn as two mirrored halves
and lp and ln cross over at the centre. The internal clock track then still ran to one
side only and left 3 to 10 mV of offset, which carrying it equally far to the other side
removed.

**q was kicked 0.1 V above VDD in the drawing.** With q and qb on adjacent tracks a set
edge coupled onto the other node, and the stress figure read 1.899 V at tt. They are
drawn at opposite ends of the channel (1.849 V). An order with the clock track at the top
gave 2.049 V at ff and was reverted.

**Generated devices landed 0.265 um off their grid.** The kit's generator places the
instance's corner, not its origin, at the given box. Each device's origin is now taken
from a probe run of the generator.

**Drawing rules.** Unused gate pads on metal 1 and via landings on metal 3 were below
minimum area, and equal-width wires at the lp and ln crossover replaced metal 4 notches.

**LVS failed on the wire-load capacitors.** The schematic's estimated loads (cwp, cwn)
are ideal elements with nothing drawn to match. They were removed once the preamplifier
was drawn, since its extraction carries the real wiring.

**The smaller input pair did not reduce the dip of the preamplifier outputs.** With the
pair at half its width the outputs still fall to -0.367 V at ff on the extracted
comparator (-0.318 V before). The comparator bench shows that the dip comes at the latch's
reset edge, as kickback through the latch's input pair, and not from the DAC step, and the
three times higher load resistance recovers from it more slowly. It is counted by
comparator_stress, which stands on signoff/pending.

**The drawn latch resolves 1 mV only with the preamplifier ahead of it.** Alone it has 1 to
2 mV of systematic offset and does not resolve 1 mV at tt and ff. Its own row drives it
with 5 mV, which is 1 mV at the comparator input times the preamplifier's least gain of 5.

**An equalizer alone left the latch at 2.012 V at ff.** An nmos of 0.84 um between lp and
ln, gated by clki and drawn as two mirrored halves, pulls the low output up at the reset
edge, and the dip that held xop2 at 2.029 V is gone. The worst device is then xon2, whose
drain lnb is kicked 32 mV above VDD while lp and ln rise together at the start of
evaluation (extracted comparator, ff). The equalizer adds about 0.9 fF from lp to ln and
from clki to each output, and the decision at ff takes 1.45 ns instead of 1.34 ns. It is
kept.

**A grounded shield between lp and ln left 2.022 V at ff.** A VSS track in metal 3 between
the own and cross parts of lp and ln cut their drawn coupling from 3.3 to 2.4 fF. The rest
lies in the stubs and the crossover, and the reset edge still took ln below ground against
xop2. It is kept beside the equalizer, and the two together read 2.014 V.

**Thick-oxide output inverters moved the fault to the set devices.** The inverters were
drawn as g5v0d10v5 devices (nmos 0.42/0.5 um, pmos 4/0.5 um, the pull-up of the former
0.84 um thin pmos), each pmos in a well of its own, because a shared well takes the
thick-oxide marker over the whole row and fails DRC and LVS. The inverters then held
2.055 V against their 5 V rating, but the weaker pull-up let lpb rise further past VDD and
the thin set device xsetqb held 2.024 V from gate to drain. The decision at ff slowed from
1.34 to 1.81 ns. The inverters stay thin.

**The latch still holds 2.007 V at ff.** The latch keeps the equalizer, the shield and an
output-inverter pmos of 1.68 um, which halves the rise of lpb and lnb at the start of
evaluation. The worst device is xop2 again, now at the falling clock edge, where clki
kicks the floating lp and ln to -0.12 V through the reset switches and the equalizer
before the tail lifts them. Reset switches of 0.42 um for lp and ln gave 2.008 V. In the
same run 24 of the latch's 30 devices exceed 1.98 V between some pair of terminals, by 0.1
to 27 mV, because at ff the supply is 1.98 V itself and any node that passes a rail for
0.2 ns puts a device over the limit.

## Calibration words and model agreement

**Half-code words made the model's DNL worse.** Keeping the error words in half raw codes
and rounding the corrected sum once gave a worst DNL of 0.5454 LSB over 60 model runs (ff,
seed 19) against 0.518 LSB with whole-code words. With the kit's mismatch the true errors
are about 0.15 raw code, and a measurement often lands on an exact tie (v+ - v- = 2) from
a balance of the pair against b6. Rounding toward zero drops such a tie, while a half
code keeps it as 0.5 and the sum carries the b7 word four times into the b10 word. The
sequencer keeps whole-code words.

**The model and the transistors disagreed on tied words at ss.** With half-code words the
model's nominal comparator offset of -4.9 uV sat on those ties and its words differed from
the transistors' by 2 raw codes, so model_agreement read 2 LSB. With whole-code words both
agree.

**The planted-error agreement had no figure at ff.** With the former preamplifier the
comparator offset bench, which searches from rest, gave -0.425 mV at ff, while the
converter behaved as if its offset were near zero. With that offset the model's words
(3, 6, 2.5, 6.5) differed from the transistors' (2.5, 5, 1, 3) by up to 3.5 raw codes, and
the row printed no figure. Any model offset between -0.2 and +0.2 mV brought the words
within one raw code. With the leaner, drawn comparator the row reads 1 LSB at tt, ss and
ff (build/lead/adc_all), but the model's offset is still taken from rest, so the
agreement of tied words stays sensitive to it.

**A model that lost its planted units still agreed.** Calibration brings both arrays to the
same codes whatever their errors, so the codes alone could not show a model whose b10 word
ignored its planted units. The planted-error case now fails when any word differs by more
than one raw code.

**Icarus and Verilator limits in the model's parameter reader.** A function call inside
fork and join_none did not elaborate, string-keyed associative arrays and case statements
on strings are not supported, and Verilator returns -1 from $sscanf when a trailing %s
finds nothing. The reader avoids each.

## Scripts

**The unrounded stress figure printed as a numpy type.** The first unrounded print gave
`np.float64(1.80108134743814)`, which signoff could not read, so the row had no value. The
figure is converted to a plain float before it is printed.

**An interrupt of make adc left ngspice running.** signoff starts each bench run in a
process group of its own, so a kill of signoff's group missed the ngspice runs, and the
progress follower, a background job of a script, ignores SIGINT. The run is started in a
session of its own, an interrupt ends every process of that session, and the follower is
ended by its process id.

**The set-up tests failed under make test.** A nested `make adc` inherits MAKEFLAGS and
MAKELEVEL and prints `make[1]:` lines, which the tests did not expect. The tests clear
those variables, as a user's shell would have them.
