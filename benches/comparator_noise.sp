comparator input-referred noise, a .noise estimate at the balance point

* the preamplifier's share is a .noise run at the balance point, integrated over the whole
* preamplifier band; ngspice has no periodic noise analysis, so the latch's own share is
* estimated from its integration phase: each input device integrates its channel noise on
* the drain node for the time t_int from the tail turning on to the start of regeneration, so
* the latch input noise is sqrt(4 k T gamma / (gm t_int)) for the pair, with gm the average of
* one input device over t_int, gamma = 1 for short channels and T = 378 K at every corner,
* both on the high side. That share is divided by the preamplifier gain.

.param vcm_level = 0.6

* klu breaks .noise
.options sparse

* supplies, the preamplifier on its own source for its current, the latch held in reset
* for the noise run and released once for the transient
vdd vdd 0 {vdd}
vddpre vddpre 0 {vdd}
ib vdd ibias {ibias}
vref_source vref_source 0 {vref}
rref vref_source vref_l 1
lref vref_l vref 1n
xdecap vref 0 decap
vclk clksrc 0 pwl(0 {vdd} 15n {vdd} 15.2n 0)
rclk clksrc clk 500
cclk clk 0 20f

* differential drive of the bottom plates
vdm dm 0 dc 0 ac 1
vbot botsrc 0 {vref/2}
ebotp botpsrc botsrc dm 0 0.5
ebotn botnsrc botsrc dm 0 -0.5

* the test fixture adds no noise of its own, so only the comparator is counted; the top
* plates float at vcm as in a decision, held only for the operating point
rbotp botpsrc botp 500 noisy=0
rbotn botnsrc botn 500 noisy=0
xcdacp topp botp botp botp botp botp botp botp botp botp botp botp botp botp botp 0 cdac
xcdacn topn botn botn botn botn botn botn botn botn botn botn botn botn botn botn 0 cdac
vsample sample 0 0
xvcm vdd 0 vref sample topp topn vcm
vcmsrc cm 0 {vcm_level}
rholdp cm topp 1g noisy=0
rholdn cm topn 1g noisy=0

* comparator
xbias vdd 0 ibias pb pc bias
xpre vddpre 0 topp topn outp outn pb preamp
xlatch vdd 0 clk outp outn comp latch
xflop clk comp 0 0 vdd vdd comp_q sky130_fd_sc_hd__dfxtp_1

* replica of the latch's inp device for its gm: the extracted latch numbers its devices, so a
* kit device of the same size is held at the drawn device's terminal voltages and probed instead
ereplicagate replicagate 0 outp 0 1
ereplicasource replicasource 0 xlatch.tail 0 1
ereplicadrain replicadrain 0 xlatch.dp 0 1
xreplica replicadrain replicagate replicasource vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
let outcm = 0.5*(v(outp) + v(outn))
echo "preamp output common mode $&outcm V"
let preamp_ua = -1e6*i(vddpre)
echo "preamp_ua = $&preamp_ua"
set outcm = "$&outcm"

ac dec 10 100k 10g
let gainac = mag(v(outp) - v(outn))/mag(v(topp) - v(topn))
let gain = gainac[0]
meas ac bandwidth when gainac=$&gain*0.7071
let bandwidth_mhz = bandwidth/1e6
echo "gain = $&gain"
echo "preamp bandwidth $&bandwidth_mhz MHz"
set gain = "$&gain"

* output noise from 1 kHz to 10 GHz, referred to the input by the dc gain
* onoise_total is already an rms value
noise v(outp, outn) vdm dec 20 1k 10g
setplot noise2
let preamp_mv = 1000*onoise_total/$gain
set preamp_mv = "$&preamp_mv"
setplot const

* integration phase of the latch at balance
save v(clk) v(xlatch.clki) v(xlatch.lp) v(xlatch.ln) @m.xreplica.msky130_fd_pr__pfet_01v8_lvt[gm]
tran 10p 35n 0 20p
let tail_on = -1
let regenerate = -1
let gm_latch = -1
let half = 0.5*v(clk)[0]
meas tran tail_on when v(xlatch.clki)=$&half fall=1
let lcm = 0.5*(v(xlatch.lp) + v(xlatch.ln))
meas tran regenerate when lcm=0.45 rise=1 from=$&tail_on
meas tran gm_latch avg @m.xreplica.msky130_fd_pr__pfet_01v8_lvt[gm] from=$&tail_on to=$&regenerate

if $outcm > 0.3 and $outcm < 1.0 and tail_on > 0 and regenerate > tail_on and gm_latch > 0
  let t_int = regenerate - tail_on
  let latch_mv = 1000*sqrt(4*1.380649e-23*378/(gm_latch*t_int))
  let latch_referred_mv = latch_mv/$gain
  let noise_mv = sqrt($preamp_mv^2 + latch_referred_mv^2)
  let t_int_ns = 1e9*t_int
  let gm_latch_us = 1e6*gm_latch
  echo "preamp_noise_mv = $preamp_mv"
  echo "latch_noise_mv = $&latch_mv"
  echo "latch_t_int_ns = $&t_int_ns"
  echo "latch_gm_us = $&gm_latch_us"
  echo "noise_mv = $&noise_mv"
else
  echo "operating point or latch integration not reached, no noise figure"
end
.endc

.end
