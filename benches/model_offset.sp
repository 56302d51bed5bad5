comparator input offset under mismatch for the model, from the latch's imbalance at regeneration

* the top plates are driven through 1 kohm each from the bench, with the project's arrays and
* top-plate switches as their load, and every decision starts from rest. Before regeneration the
* latch's differential voltage is nearly linear in the input, so two runs at +-2 mV place the
* balance point to within a fraction of a millivolt. Two decisions 1 mV either side of that
* estimate confirm the bracket, and a binary search of the decision inside it gives the offset.
* An estimate that the decisions do not confirm falls back to a binary search over +-80 mV
.param period = 62.5n
.param edge = 200p

* supplies
vdd vdd 0 {vdd}
ib vdd ibias {ibias}
vref_source vref_source 0 {vref}
rref vref_source vref_l 1
lref vref_l vref 1n
xdecap vref 0 decap

* clock, one decision on the falling edge at 15 ns
vclk clksrc 0 pulse({vdd} 0 15n {edge} {edge} {period/2-edge} {period})
rclk clksrc clk 500
cclk clk 0 20f

* differential input at the top plates, set by alter
vtopp toppsrc 0 0.6
vtopn topnsrc 0 0.6
rtopp toppsrc topp 1k
rtopn topnsrc topn 1k
xcdacp topp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
xcdacn topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
vsample sample 0 0
xvcm vdd 0 vref sample topp topn vcm

* comparator
xbias vdd 0 ibias pb pc bias
xpre vdd 0 topp topn outp outn pb preamp
xlatch vdd 0 clk outp outn comp latch
xflop clk comp 0 0 vdd vdd comp_q sky130_fd_sc_hd__dfxtp_1

.control
save v(comp) v(vdd) v(xlatch.lp) v(xlatch.ln)

* every search variable lives in the const plot, because each tran makes a plot of its own
let common = 0.6
let runs = 0
let decided = 0
let half = 0.9
let input = 0

* latch imbalance where its common mode crosses 0.45 V, at -2 mV and +2 mV
let imbalance_low = 0
let imbalance_high = 0
foreach level -0.002 0.002
  let plus = common + $level/2
  let minus = common - $level/2
  alter vtopp dc = $&plus
  alter vtopn dc = $&minus
  tran 50p 21n 0 50p
  let latch_common = 0.5*(v(xlatch.lp) + v(xlatch.ln))
  let latch_difference = v(xlatch.lp) - v(xlatch.ln)
  let regenerate = -1
  let found = 0
  meas tran regenerate when latch_common=0.45 rise=1 from=15n
  meas tran found find latch_difference at=$&regenerate
  let middle_level = 0.5*v(vdd)[0]
  set run_plot = $curplot
  setplot const
  let half = {$run_plot}.middle_level
  let imbalance_low = imbalance_high
  let imbalance_high = {$run_plot}.found
  let runs = runs + 1
end
let estimate = 0
if imbalance_high ne imbalance_low
  let estimate = -0.002 - imbalance_low * 0.004 / (imbalance_high - imbalance_low)
end

* the decision either side of the estimate
let low = estimate - 0.001
let high = estimate + 0.001
let plus = common + low/2
let minus = common - low/2
alter vtopp dc = $&plus
alter vtopn dc = $&minus
tran 50p 21n 0 50p
let last = v(comp)[length(time) - 1]
set run_plot = $curplot
setplot const
let decided_low = {$run_plot}.last
let plus = common + high/2
let minus = common - high/2
alter vtopp dc = $&plus
alter vtopn dc = $&minus
tran 50p 21n 0 50p
let last = v(comp)[length(time) - 1]
set run_plot = $curplot
setplot const
let decided_high = {$run_plot}.last
let runs = runs + 2
let steps = 6
if decided_low > half or decided_high < half
  echo "note: the estimate $&estimate V is not bracketed by its decisions, binary search over 80 mV instead"
  let low = -0.08
  let high = 0.08
  let steps = 14
end

* binary search of the decision inside the bracket
let step_count = 0
while step_count lt steps
  let middle = 0.5*(low + high)
  let plus = common + middle/2
  let minus = common - middle/2
  alter vtopp dc = $&plus
  alter vtopn dc = $&minus
  tran 50p 21n 0 50p
  let last = v(comp)[length(time) - 1]
  set run_plot = $curplot
  setplot const
  let decided = {$run_plot}.last
  let runs = runs + 1
  if decided > half
    let high = middle
  else
    let low = middle
  end
  let step_count = step_count + 1
end
let offset = 0.5*(low + high)

* an offset at either end of the range was not found
if abs(offset) < 0.079
  let offset_mv = 1000*offset
  let search_step_mv = 1000*(high - low)
  echo "offset_mv = $&offset_mv"
  echo "search_step_mv = $&search_step_mv"
  echo "search_runs = $&runs"
else
  echo "no balance point within 80 mV"
end
.endc

.end
