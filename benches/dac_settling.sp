DAC settling of both sides through the VREF path, all decisions forced

.param period=62.5n edge=0.2n tstart=10n step=62.5n off=0
* clock edges from the sampling instant, one clock apart, or three for the final values
* the drivers hold the last code (zero) until the falling edge of clock 0
.param release={tstart+0.5*period}
.param c2={tstart+2*period}
.param c3={c2+1*step}
.param c4={c2+2*step}
.param c5={c2+3*step}
.param c6={c2+4*step}
.param c7={c2+5*step}
.param c8={c2+6*step}
.param c9={c2+7*step}
.param c10={c2+8*step}
.param c11={c2+9*step}
.param c12={c2+10*step}
.param c13={c2+11*step}
.param c14={c2+12*step}
.param c15={c2+13*step}

.include $ROOT/spice/sar_core.spice

* supplies
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref_l 1
lref vref_l vref 1n
xdecap vref 0 decap

* inputs at the common mode, switches held open
vip_source ip_source 0 0.75
vin_source in_source 0 0.75
rip ip_source ip 500
rin in_source in 500
* input pin capacitors as in sar_core
xcinp ip 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn in 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* top plates held at vcm from the start until the rising edge of clock 2
* off below ground turns the top-plate switches off hard, for the reference runs without leakage
vsample sample_source 0 pwl(0 {vdd} {c2} {vdd} {c2+edge} {off})
rsample sample_source sample 100

* sequencer outputs, P-side sense: released on the falling edge of clock 0, b9 to b0 at ground
* from clock 3, b10 trial, every bit decided 0 except the pair, kept at 1
vhi_b10 hi_b10_source 0 pwl(0 0 {c3} 0 {c3+edge} {vdd} {c4} {vdd} {c4+edge} 0)
rhi_b10 hi_b10_source hi_b10 100
vlo_b10 lo_b10_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {c4} 0 {c4+edge} {vdd})
rlo_b10 lo_b10_source lo_b10 100
vhi_b9 hi_b9_source 0 pwl(0 0 {c4} 0 {c4+edge} {vdd} {c5} {vdd} {c5+edge} 0)
rhi_b9 hi_b9_source hi_b9 100
vlo_b9 lo_b9_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {c3} 0 {c3+edge} {vdd}
+ {c4} {vdd} {c4+edge} 0 {c5} 0 {c5+edge} {vdd})
rlo_b9 lo_b9_source lo_b9 100
vhi_b8 hi_b8_source 0 pwl(0 0 {c5} 0 {c5+edge} {vdd} {c6} {vdd} {c6+edge} 0)
rhi_b8 hi_b8_source hi_b8 100
vlo_b8 lo_b8_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {c3} 0 {c3+edge} {vdd}
+ {c5} {vdd} {c5+edge} 0 {c6} 0 {c6+edge} {vdd})
rlo_b8 lo_b8_source lo_b8 100
vhi_b7 hi_b7_source 0 pwl(0 0 {c6} 0 {c6+edge} {vdd} {c7} {vdd} {c7+edge} 0)
rhi_b7 hi_b7_source hi_b7 100
vlo_b7 lo_b7_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {c3} 0 {c3+edge} {vdd}
+ {c6} {vdd} {c6+edge} 0 {c7} 0 {c7+edge} {vdd})
rlo_b7 lo_b7_source lo_b7 100
vhi_b6 hi_b6_source 0 pwl(0 0 {c9} 0 {c9+edge} {vdd} {c10} {vdd} {c10+edge} 0)
rhi_b6 hi_b6_source hi_b6 100
vlo_b6 lo_b6_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {c3} 0 {c3+edge} {vdd}
+ {c9} {vdd} {c9+edge} 0 {c10} 0 {c10+edge} {vdd})
rlo_b6 lo_b6_source lo_b6 100
vhi_b5 hi_b5_source 0 pwl(0 0 {c10} 0 {c10+edge} {vdd} {c11} {vdd} {c11+edge} 0)
rhi_b5 hi_b5_source hi_b5 100
vlo_b5 lo_b5_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {c3} 0 {c3+edge} {vdd}
+ {c10} {vdd} {c10+edge} 0 {c11} 0 {c11+edge} {vdd})
rlo_b5 lo_b5_source lo_b5 100
vhi_b4 hi_b4_source 0 pwl(0 0 {c11} 0 {c11+edge} {vdd} {c12} {vdd} {c12+edge} 0)
rhi_b4 hi_b4_source hi_b4 100
vlo_b4 lo_b4_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {c3} 0 {c3+edge} {vdd}
+ {c11} {vdd} {c11+edge} 0 {c12} 0 {c12+edge} {vdd})
rlo_b4 lo_b4_source lo_b4 100
vhi_b3 hi_b3_source 0 pwl(0 0 {c12} 0 {c12+edge} {vdd} {c13} {vdd} {c13+edge} 0)
rhi_b3 hi_b3_source hi_b3 100
vlo_b3 lo_b3_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {c3} 0 {c3+edge} {vdd}
+ {c12} {vdd} {c12+edge} 0 {c13} 0 {c13+edge} {vdd})
rlo_b3 lo_b3_source lo_b3 100
vhi_b2 hi_b2_source 0 pwl(0 0 {c13} 0 {c13+edge} {vdd} {c14} {vdd} {c14+edge} 0)
rhi_b2 hi_b2_source hi_b2 100
vlo_b2 lo_b2_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {c3} 0 {c3+edge} {vdd}
+ {c13} {vdd} {c13+edge} 0 {c14} 0 {c14+edge} {vdd})
rlo_b2 lo_b2_source lo_b2 100
vhi_b1 hi_b1_source 0 pwl(0 0 {c14} 0 {c14+edge} {vdd} {c15} {vdd} {c15+edge} 0)
rhi_b1 hi_b1_source hi_b1 100
vlo_b1 lo_b1_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {c3} 0 {c3+edge} {vdd}
+ {c14} {vdd} {c14+edge} 0 {c15} 0 {c15+edge} {vdd})
rlo_b1 lo_b1_source lo_b1 100
vhi_b0 hi_b0_source 0 pwl(0 0 {c15} 0 {c15+edge} {vdd})
rhi_b0 hi_b0_source hi_b0 100
vlo_b0 lo_b0_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {c3} 0 {c3+edge} {vdd} {c15} {vdd} {c15+edge} 0)
rlo_b0 lo_b0_source lo_b0 100
vhi_pa hi_pa_source 0 pwl(0 {vdd})
rhi_pa hi_pa_source hi_pa 100
vlo_pa lo_pa_source 0 pwl(0 0)
rlo_pa lo_pa_source lo_pa 100
vhi_pb hi_pb_source 0 pwl(0 0 {c8} 0 {c8+edge} {vdd})
rhi_pb hi_pb_source hi_pb 100
vlo_pb lo_pb_source 0 pwl(0 {vdd} {c8} {vdd} {c8+edge} 0)
rlo_pb lo_pb_source lo_pb 100
vlo_bd lo_bd_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {tstart+2.5*period} 0 {tstart+2.5*period+edge} {vdd})
rlo_bd lo_bd_source lo_bd 100

* both sides, the N side with hi and lo swapped, input switches held open
xdriversp vdd 0 vref ip 0 hi_b0 hi_b1 hi_b2 hi_b3 hi_b4 hi_b5 hi_b6 hi_b7 hi_b8 hi_b9 hi_b10 hi_pa hi_pb lo_b0 lo_b1 lo_b2 lo_b3 lo_b4 lo_b5 lo_b6 lo_b7 lo_b8 lo_b9 lo_b10 lo_pa lo_pb lo_bd bp_b10 bp_b9 bp_b8 bp_b7 bp_b6 bp_b5 bp_b4 bp_b3 bp_b2 bp_b1 bp_b0 bp_pa bp_pb bp_bd driver_bank
xdacp topp bp_b10 bp_b9 bp_b8 bp_b7 bp_b6 bp_b5 bp_b4 bp_b3 bp_b2 bp_b1 bp_b0 bp_pa bp_pb bp_bd 0 cdac
xdriversn vdd 0 vref in 0 lo_b0 lo_b1 lo_b2 lo_b3 lo_b4 lo_b5 lo_b6 lo_b7 lo_b8 lo_b9 lo_b10 lo_pa lo_pb hi_b0 hi_b1 hi_b2 hi_b3 hi_b4 hi_b5 hi_b6 hi_b7 hi_b8 hi_b9 hi_b10 hi_pa hi_pb lo_bd bn_b10 bn_b9 bn_b8 bn_b7 bn_b6 bn_b5 bn_b4 bn_b3 bn_b2 bn_b1 bn_b0 bn_pa bn_pb bn_bd driver_bank
xdacn topn bn_b10 bn_b9 bn_b8 bn_b7 bn_b6 bn_b5 bn_b4 bn_b3 bn_b2 bn_b1 bn_b0 bn_pa bn_pb bn_bd 0 cdac

xvcm vdd 0 vref sample topp topn vcm

* comparator input as in sar_core
ibias vdd ibias {ibias}
xbias vdd 0 ibias pb pc bias
xpreamp vdd 0 topp topn outp outn pb preamp

.options reltol=1e-4
.control
set numdgt=12
save v(topp) v(topn) v(vref) v(vref_source)

* settling and leakage are told apart by three runs. The reference runs hold the top-plate
* switches off 0.3 V below ground, where they leak about a thousand times less, and the
* leakage is the difference of the conversion run from its reference. Every measure is
* preset to a value that fails its row
let clock = 62.5n
let held = 187.5n
let latch_delay = 28.25n
let edge3 = 10n + 3 * clock

* final values without leakage: every state held for three clocks
alterparam off=-0.3
alterparam step=187.5n
reset
tran 0.1n 2.8u 0 0.5n
let vd = v(topp) - v(topn)
let finals = vector(16)
let k = 2
while k le 15
  let at_end = 10n + 2 * clock + (k - 1) * held - 1n
  let held_end = 1e3
  meas tran held_end find vd at=$&at_end
  let finals[k] = held_end
  let k = k + 1
end
let vref_value = 1e-3
meas tran vref_value find v(vref_source) at=$&edge3
set held_plot = $curplot

* conversion timing: latch 28 ns after each rising edge, the logic delay taken off the low phase
set normal_plot = none
foreach level -0.3 0
  alterparam off=$level
  alterparam step=62.5n
  reset
  tran 0.1n 1u 0 0.5n
  let vd = v(topp) - v(topn)
  let latches = vector(16)
  let k = 3
  while k le 15
    let latch_at = edge3 + (k - 3) * clock + latch_delay
    let latch_value = 1e3
    meas tran latch_value find vd at=$&latch_at
    let latches[k] = latch_value
    let k = k + 1
  end
  set reference_plot = $normal_plot
  set normal_plot = $curplot
end

let finals = {$held_plot}.finals
let vref_value = {$held_plot}.vref_value
let reference = {$reference_plot}.latches
let latches = {$normal_plot}.latches

* one raw code is the b10 step over 1024
let code = (finals[3] - finals[2]) / 1024
let attenuation = (finals[3] - finals[2]) / vref_value
let errors = vector(9)
let k = 7
while k le 15
  let errors[k - 7] = (reference[k] - finals[k]) / code
  let k = k + 1
end
let residue_codes = vecmax(abs(errors))
let top_errors = vector(4)
let k = 3
while k le 6
  let top_errors[k - 3] = (reference[k] - finals[k]) / code
  let k = k + 1
end
let top_error_codes = vecmax(abs(top_errors))
let leaks = vector(13)
let k = 3
while k le 15
  let leaks[k - 3] = (latches[k] - reference[k]) / code
  let k = k + 1
end
let leakage_codes = vecmax(abs(leaks))

* lowest top plate from the sampling instant
let sampled = 10n + 2 * clock
let top_min_p = -1e3
let top_min_n = -1e3
meas tran top_min_p min v(topp) from=$&sampled to=1u
meas tran top_min_n min v(topn) from=$&sampled to=1u
let top_min_v = (top_min_p lt top_min_n) * top_min_p + (top_min_p ge top_min_n) * top_min_n

* time constants from the last crossing of 95 % of each step, driver delay included
let b10_mark = finals[3] - 0.05 * (finals[3] - finals[2])
let pair_mark = finals[8] - 0.05 * (finals[8] - finals[7])
let edge8 = edge3 + 5 * clock
let b10_stop = edge3 + clock - 1n
let pair_stop = edge8 + clock - 1n
let b10_cross = 1
let pair_cross = 1
meas tran b10_cross when vd=$&b10_mark cross=last from=$&edge3 to=$&b10_stop
meas tran pair_cross when vd=$&pair_mark cross=last from=$&edge8 to=$&pair_stop
let tau_b10_ns = (b10_cross - edge3) / 3 * 1e9
let tau_pair_ns = (pair_cross - edge8) / 3 * 1e9
let b10_end = edge3 + clock
let vref_min = -1e3
meas tran vref_min min v(vref) from=$&edge3 to=$&b10_end
let vref_droop_mv = 1000 * (vref_value - vref_min)
let code_mv = 1000 * code

echo "residue_codes = $&residue_codes"
echo "leakage_codes = $&leakage_codes"
echo "top_error_codes = $&top_error_codes"
echo "tau_b10_ns = $&tau_b10_ns"
echo "tau_pair_ns = $&tau_pair_ns"
echo "attenuation = $&attenuation"
echo "code_mv = $&code_mv"
echo "top_min_v = $&top_min_v"
echo "vref_droop_mv = $&vref_droop_mv"
echo "step_errors_codes $&errors"
echo "leakage_by_decision_codes $&leaks"
.endc
.end
