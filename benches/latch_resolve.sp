latch resolve time, 5 mV through 500 ohm after a decision of the other sign

.param period = 62.5n
.param edge = 200p
.param level = 0.6
* 1 mV at the comparator input times the least preamplifier gain of 5
.param small = 5m
.param large = 20m

* abstol is raised to 0.1 nA because the source branch currents fail to converge at the
* clock breakpoints with the default of 1 pA
.options abstol=1e-10

vdd vdd 0 {vdd}

* clock, falling edges at 31.25 ns and 93.75 ns
vclk clksrc 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
rclk clksrc clk 500
cclk clk 0 20f

* inputs at the preamplifier's output level: 20 mV of one sign, then the small step of the other
* from 65 ns
vdiff diff 0 pwl(0 {-large} 65n {-large} {65n+edge} {small})
vcm cm 0 {level}
ep inpsrc cm diff 0 0.5
en innsrc cm diff 0 -0.5
rinp inpsrc inp 500
rinn innsrc inn 500

xdut vdd 0 clk inp inn comp latch

* the sequencer's input flip-flop and its wire
xflop clk comp 0 0 vdd vdd comp_q sky130_fd_sc_hd__dfxtp_1
cwirecomp comp 0 5f

.control
save v(clk) v(comp) v(inp) v(inn) v(vdd)
tran 10p 125n 0 20p

let half = 0.5*v(vdd)[0]
let tclk = -1
let tcomp = -1
let before = 1000
let after = -1
meas tran tclk when v(clk)=$&half fall=2
let tbefore = tclk - 1e-9
let tafter = tclk + 25e-9
meas tran before find v(comp) at=$&tbefore
meas tran after find v(comp) at=$&tafter

* comp must be low from the first decision and high after the second
if tclk > 0 and before < half and after > half
  meas tran tcomp when v(comp)=$&half rise=1 from=$&tclk
end
if tcomp > tclk and tclk > 0
  let resolve_ns = 1e9*(tcomp - tclk)
  echo "resolve_ns = $&resolve_ns"
else
  echo "no valid decision, comp $&before V before and $&after V after"
  echo "resolve_ns = 1000"
end
.endc

.end
