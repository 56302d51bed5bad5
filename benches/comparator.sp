comparator resolve time, 1 mV after a full-scale decision of the other sign

.param period = 62.5n
.param edge = 200p
.param vcm = 0.6
.param ctop = 5.8p
.param cwire = 0.46p
.param small = 1m

* each top plate moves 0.64 V at a full-scale first decision
.param fullscale = 0.64
* the series cap and the preamp gate divide a bottom-plate step by about 0.85
.param divide = 0.85

* abstol is raised to 0.1 nA because the supply branch currents fail to converge
* at clock breakpoints with the default of 1 pA
.options abstol=1e-10

* supplies, the latch on its own source for its power figure
vdd vdd 0 {vdd}
vddlatch vddl 0 {vdd}
ib vdd ibias {ibias}
vcmsrc cmsrc 0 {vcm}

* clock, first falling edge at 93.75 ns, decisions at 156.25 ns and 218.75 ns
vclk clksrc 0 pulse({vdd} 0 {1.5*period} {edge} {edge} {period/2-edge} {period})
rclk clksrc clk 500
* estimated clock wire, which also keeps the source off a bare gate
cclk clk 0 20f

* top-plate precharge, released before the first step
vpre presrc 0 pwl(0 {vdd} 120n {vdd} {120n+edge} 0)
rpre presrc pre 500
cpre pre 0 20f
rcm cmsrc cm 500
xswp cm pre topp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn cm pre topn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dac bottom plates, full scale negative on the 125 ns edge, then +1 mV on the 187.5 ns edge
vbotp botpsrc 0 pwl(0 {vref/2} 126n {vref/2} {126n+edge} {vref/2-fullscale/divide}
+ 188.5n {vref/2-fullscale/divide} {188.5n+edge} {vref/2+small/2/divide})
vbotn botnsrc 0 pwl(0 {vref/2} 126n {vref/2} {126n+edge} {vref/2+fullscale/divide}
+ 188.5n {vref/2+fullscale/divide} {188.5n+edge} {vref/2-small/2/divide})
rbotp botpsrc botp 500
rbotn botnsrc botn 500
cdacp botp topp {ctop}
cdacn botn topn {ctop}
cwirep topp 0 {cwire}
cwiren topn 0 {cwire}

* comparator
xbias vdd 0 ibias pb pc bias
xpre vdd 0 topp topn outp outn pb preamp
xlatch vddl 0 clk outp outn comp latch

* sequencer flip-flop input and its wire
xffn ffb comp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffp ffb comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cwirecomp comp 0 5f

.control
save v(clk) v(comp) v(topp) v(topn) i(vddlatch)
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
.endc

.end
