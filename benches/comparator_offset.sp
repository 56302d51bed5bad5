comparator input offset under mismatch, a binary search of the balance point

* the top plates are driven through 1 kohm each from the bench, with the project's arrays
* and top-plate switches as their load; each step of the search is one decision from rest,
* and the mismatch of the run stays the same across alterparam
.param vcm_level = 0.6
.param input = 0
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

* differential input at the top plates
vtopp toppsrc 0 {vcm_level+input/2}
vtopn topnsrc 0 {vcm_level-input/2}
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
save v(comp) v(topp) v(topn)
let low = -0.08
let high = 0.08
let steps = 0
repeat 14
  let middle = 0.5*(low + high)
  alterparam input = $&middle
  reset
  tran 50p 21n 0 50p
  let half = 0.5*v(vdd)[0]
  let decided = v(comp)[length(time) - 1]
  if decided > half
    let high = middle
  else
    let low = middle
  end
  let steps = steps + 1
end

* an offset at either end of the range was not found
let offset = 0.5*(low + high)
if steps eq 14 and abs(offset) < 0.079
  let offset_mv = 1000*offset
  let offset_size_mv = abs(offset_mv)
  let resolution_mv = 1000*(high - low)
  echo "offset_mv = $&offset_mv"
  echo "offset_size_mv = $&offset_size_mv"
  echo "search_step_mv = $&resolution_mv"
else
  echo "no balance point within 80 mV"
end
.endc

.end
