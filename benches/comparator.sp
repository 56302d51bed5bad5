comparator resolve time, 1 mV after a full-scale decision of the other sign

.param period = 62.5n
.param edge = 200p
.param small = 1m

* a full-scale first decision swings each bottom plate by half of vref
.param fullscale = {vref/2}
* top-plate step over bottom-plate step, measured by the first run of the control block
.param divide = 1

* abstol is raised to 0.1 nA because the supply branch currents fail to converge
* at clock breakpoints with the default of 1 pA
.options abstol=1e-10

* supplies, the latch on its own source for its power figure
vdd vdd 0 {vdd}
vddlatch vddl 0 {vdd}
ib vdd ibias {ibias}
vref_source vref_source 0 {vref}
rref vref_source vref_l 1
lref vref_l vref 1n
xdecap vref 0 decap

* clock, first falling edge at 93.75 ns, decisions at 156.25 ns and 218.75 ns
vclk clksrc 0 pulse({vdd} 0 {1.5*period} {edge} {edge} {period/2-edge} {period})
rclk clksrc clk 500
* estimated clock wire, which also keeps the source off a bare gate
cclk clk 0 20f

* top plates at vcm through the project's switches until 120 ns
vsample samplesrc 0 pwl(0 {vdd} 120n {vdd} {120n+edge} 0)
rsample samplesrc sample 500
csample sample 0 20f
xvcm vdd 0 vref sample topp topn vcm

* every bottom plate of a side on one driven line: full scale negative on the 125 ns edge,
* then +1 mV at the top plates on the 187.5 ns edge
vbotp botpsrc 0 pwl(0 {vref/2} 126n {vref/2} {126n+edge} {vref/2-fullscale}
+ 188.5n {vref/2-fullscale} {188.5n+edge} {vref/2+small/2/divide})
vbotn botnsrc 0 pwl(0 {vref/2} 126n {vref/2} {126n+edge} {vref/2+fullscale}
+ 188.5n {vref/2+fullscale} {188.5n+edge} {vref/2-small/2/divide})
rbotp botpsrc botp 500
rbotn botnsrc botn 500
xcdacp topp botp botp botp botp botp botp botp botp botp botp botp botp botp botp 0 cdac
xcdacn topn botn botn botn botn botn botn botn botn botn botn botn botn botn botn 0 cdac

* comparator
xbias vdd 0 ibias pb pc bias
xpre vdd 0 topp topn outp outn pb preamp
xlatch vddl 0 clk outp outn comp latch

* the sequencer's input flip-flop and its wire
xflop clk comp 0 0 vdd vdd comp_q sky130_fd_sc_hd__dfxtp_1
cwirecomp comp 0 5f

.control
save v(botp) v(botn) v(clk) v(comp) v(outn) v(outp) v(pb) v(topn) v(topp) v(vdd) v(vddl) v(xlatch.clkb) v(xlatch.clki) v(xlatch.dn) v(xlatch.dp) v(xlatch.ln) v(xlatch.lnb) v(xlatch.lp) v(xlatch.lpb) v(xlatch.q) v(xlatch.qb) v(xlatch.tail) v(xpre.tail) i(vddlatch)

* top-plate step over bottom-plate step of the full-scale decision
tran 10p 187n 0 20p
meas tran top_before find v(topp) at=125n
meas tran top_after find v(topp) at=186n
meas tran bottom_before find v(botp) at=125n
meas tran bottom_after find v(botp) at=186n
let division = (top_after - top_before) / (bottom_after - bottom_before)
echo "division = $&division"
alterparam divide = $&division
reset

tran 10p 270n 0 20p

let half = 0.5*v(clk)[0]
let tend = time[length(time) - 1]

* a failed meas keeps the value it had, so every result starts out invalid
let tclk = -1
let tcomp = -1
let before = 1000
let after = -1
meas tran tclk when v(clk)=$&half fall=3
let tbefore = tclk - 1e-9
let tafter = tclk + 45e-9
meas tran before find v(comp) at=$&tbefore
meas tran after find v(comp) at=$&tafter

* comp must be low from the full-scale decision and high through the next reset,
* and only then is the crossing searched for
if tend > 265e-9 and tclk > 0 and before < half and after > half
  meas tran tcomp when v(comp)=$&half rise=1 from=$&tclk
end

if tcomp > tclk and tclk > 0
  let resolve_ns = 1e9*(tcomp - tclk)
  echo "resolve_ns = $&resolve_ns"

  let dtop = v(topp) - v(topn)
  meas tran input find dtop at=$&tclk
  let input_mv = 1000*input
  echo "input_mv = $&input_mv"

  meas tran latchcurrent avg i(vddlatch) from=187.5e-9 to=250e-9
  let latch_uw = -1e6*latchcurrent*2*half
  echo "latch_uw = $&latch_uw"
else
  echo "no valid decision, comp $&before V before and $&after V after"
  echo "resolve_ns = 1000"
end

* node voltages of the preamp and latch for the stress figure of benches/stress.py
set wr_singlescale
set wr_vecnames
wrdata stress.txt v(clk) v(comp) v(outn) v(outp) v(pb) v(topn) v(topp) v(vdd) v(vddl) v(xlatch.clkb) v(xlatch.clki) v(xlatch.dn) v(xlatch.dp) v(xlatch.ln) v(xlatch.lnb) v(xlatch.lp) v(xlatch.lpb) v(xlatch.q) v(xlatch.qb) v(xlatch.tail) v(xpre.tail)
meas tran outp_min min v(outp)
meas tran outn_min min v(outn)
let output_min_v = (outp_min lt outn_min) * outp_min + (outp_min ge outn_min) * outn_min
echo "preamp_output_min_v = $&output_min_v"
.endc

.end
