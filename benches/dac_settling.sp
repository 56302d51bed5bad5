DAC settling of both sides through the VREF path, all decisions forced

.param period=62.5n edge=0.2n tstart=10n step=62.5n
* clock edges from the sampling instant, one clock apart, or three for the final values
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

* top plates held at vcm from the start until the rising edge of clock 2
vsample sample_source 0 pwl(0 {vdd} {c2} {vdd} {c2+edge} 0)
rsample sample_source sample 100

* sequencer outputs, P-side sense: b10 trial, every bit decided 0 except the pair, kept at 1
vhi_b10 hi_b10_source 0 pwl(0 0 {c3} 0 {c3+edge} {vdd} {c4} {vdd} {c4+edge} 0)
rhi_b10 hi_b10_source hi_b10 100
vlo_b10 lo_b10_source 0 pwl(0 {vdd} {c3} {vdd} {c3+edge} 0 {c4} 0 {c4+edge} {vdd})
rlo_b10 lo_b10_source lo_b10 100
vhi_b9 hi_b9_source 0 pwl(0 0 {c4} 0 {c4+edge} {vdd} {c5} {vdd} {c5+edge} 0)
rhi_b9 hi_b9_source hi_b9 100
vlo_b9 lo_b9_source 0 pwl(0 {vdd} {c4} {vdd} {c4+edge} 0 {c5} 0 {c5+edge} {vdd})
rlo_b9 lo_b9_source lo_b9 100
vhi_b8 hi_b8_source 0 pwl(0 0 {c5} 0 {c5+edge} {vdd} {c6} {vdd} {c6+edge} 0)
rhi_b8 hi_b8_source hi_b8 100
vlo_b8 lo_b8_source 0 pwl(0 {vdd} {c5} {vdd} {c5+edge} 0 {c6} 0 {c6+edge} {vdd})
rlo_b8 lo_b8_source lo_b8 100
vhi_b7 hi_b7_source 0 pwl(0 0 {c6} 0 {c6+edge} {vdd} {c7} {vdd} {c7+edge} 0)
rhi_b7 hi_b7_source hi_b7 100
vlo_b7 lo_b7_source 0 pwl(0 {vdd} {c6} {vdd} {c6+edge} 0 {c7} 0 {c7+edge} {vdd})
rlo_b7 lo_b7_source lo_b7 100
vhi_b6 hi_b6_source 0 pwl(0 0 {c9} 0 {c9+edge} {vdd} {c10} {vdd} {c10+edge} 0)
rhi_b6 hi_b6_source hi_b6 100
vlo_b6 lo_b6_source 0 pwl(0 {vdd} {c9} {vdd} {c9+edge} 0 {c10} 0 {c10+edge} {vdd})
rlo_b6 lo_b6_source lo_b6 100
vhi_b5 hi_b5_source 0 pwl(0 0 {c10} 0 {c10+edge} {vdd} {c11} {vdd} {c11+edge} 0)
rhi_b5 hi_b5_source hi_b5 100
vlo_b5 lo_b5_source 0 pwl(0 {vdd} {c10} {vdd} {c10+edge} 0 {c11} 0 {c11+edge} {vdd})
rlo_b5 lo_b5_source lo_b5 100
vhi_b4 hi_b4_source 0 pwl(0 0 {c11} 0 {c11+edge} {vdd} {c12} {vdd} {c12+edge} 0)
rhi_b4 hi_b4_source hi_b4 100
vlo_b4 lo_b4_source 0 pwl(0 {vdd} {c11} {vdd} {c11+edge} 0 {c12} 0 {c12+edge} {vdd})
rlo_b4 lo_b4_source lo_b4 100
vhi_b3 hi_b3_source 0 pwl(0 0 {c12} 0 {c12+edge} {vdd} {c13} {vdd} {c13+edge} 0)
rhi_b3 hi_b3_source hi_b3 100
vlo_b3 lo_b3_source 0 pwl(0 {vdd} {c12} {vdd} {c12+edge} 0 {c13} 0 {c13+edge} {vdd})
rlo_b3 lo_b3_source lo_b3 100
vhi_b2 hi_b2_source 0 pwl(0 0 {c13} 0 {c13+edge} {vdd} {c14} {vdd} {c14+edge} 0)
rhi_b2 hi_b2_source hi_b2 100
vlo_b2 lo_b2_source 0 pwl(0 {vdd} {c13} {vdd} {c13+edge} 0 {c14} 0 {c14+edge} {vdd})
rlo_b2 lo_b2_source lo_b2 100
vhi_b1 hi_b1_source 0 pwl(0 0 {c14} 0 {c14+edge} {vdd} {c15} {vdd} {c15+edge} 0)
rhi_b1 hi_b1_source hi_b1 100
vlo_b1 lo_b1_source 0 pwl(0 {vdd} {c14} {vdd} {c14+edge} 0 {c15} 0 {c15+edge} {vdd})
rlo_b1 lo_b1_source lo_b1 100
vhi_b0 hi_b0_source 0 pwl(0 0 {c15} 0 {c15+edge} {vdd})
rhi_b0 hi_b0_source hi_b0 100
vlo_b0 lo_b0_source 0 pwl(0 {vdd} {c15} {vdd} {c15+edge} 0)
rlo_b0 lo_b0_source lo_b0 100
vhi_pa hi_pa_source 0 pwl(0 {vdd})
rhi_pa hi_pa_source hi_pa 100
vlo_pa lo_pa_source 0 pwl(0 0)
rlo_pa lo_pa_source lo_pa 100
vhi_pb hi_pb_source 0 pwl(0 0 {c8} 0 {c8+edge} {vdd})
rhi_pb hi_pb_source hi_pb 100
vlo_pb lo_pb_source 0 pwl(0 {vdd} {c8} {vdd} {c8+edge} 0)
rlo_pb lo_pb_source lo_pb 100
vlo_bd lo_bd_source 0 {vdd}
rlo_bd lo_bd_source lo_bd 100

* both sides, the N side with hi and lo swapped
xdp_b10 vdd 0 vref ip 0 hi_b10 lo_b10 bp_b10 driver wsw=16 wp=8 wn=2
xdp_b9 vdd 0 vref ip 0 hi_b9 lo_b9 bp_b9 driver wsw=8 wp=4 wn=1
xdp_b8 vdd 0 vref ip 0 hi_b8 lo_b8 bp_b8 driver wsw=4 wp=2 wn=0.5
xdp_b7 vdd 0 vref ip 0 hi_b7 lo_b7 bp_b7 driver wsw=2 wp=1 wn=0.42
xdp_b6 vdd 0 vref ip 0 hi_b6 lo_b6 bp_b6 driver wsw=1 wp=1 wn=0.42
xdp_b5 vdd 0 vref ip 0 hi_b5 lo_b5 bp_b5 driver wsw=0.5 wp=0.5 wn=0.42
xdp_b4 vdd 0 vref ip 0 hi_b4 lo_b4 bp_b4 driver
xdp_b3 vdd 0 vref ip 0 hi_b3 lo_b3 bp_b3 driver
xdp_b2 vdd 0 vref ip 0 hi_b2 lo_b2 bp_b2 driver
xdp_b1 vdd 0 vref ip 0 hi_b1 lo_b1 bp_b1 driver
xdp_b0 vdd 0 vref ip 0 hi_b0 lo_b0 bp_b0 driver
xdp_pa vdd 0 vref ip 0 hi_pa lo_pa bp_pa driver wsw=0.42 wp=1 wn=0.42
xdp_pb vdd 0 vref ip 0 hi_pb lo_pb bp_pb driver wsw=0.42 wp=1 wn=0.42
xdp_bd vdd 0 vref ip 0 0 lo_bd bp_bd driver
xdacp topp bp_b10 bp_b9 bp_b8 bp_b7 bp_b6 bp_b5 bp_b4 bp_b3 bp_b2 bp_b1 bp_b0 bp_pa bp_pb bp_bd 0 cdac

xdn_b10 vdd 0 vref in 0 lo_b10 hi_b10 bn_b10 driver wsw=16 wp=8 wn=2
xdn_b9 vdd 0 vref in 0 lo_b9 hi_b9 bn_b9 driver wsw=8 wp=4 wn=1
xdn_b8 vdd 0 vref in 0 lo_b8 hi_b8 bn_b8 driver wsw=4 wp=2 wn=0.5
xdn_b7 vdd 0 vref in 0 lo_b7 hi_b7 bn_b7 driver wsw=2 wp=1 wn=0.42
xdn_b6 vdd 0 vref in 0 lo_b6 hi_b6 bn_b6 driver wsw=1 wp=1 wn=0.42
xdn_b5 vdd 0 vref in 0 lo_b5 hi_b5 bn_b5 driver wsw=0.5 wp=0.5 wn=0.42
xdn_b4 vdd 0 vref in 0 lo_b4 hi_b4 bn_b4 driver
xdn_b3 vdd 0 vref in 0 lo_b3 hi_b3 bn_b3 driver
xdn_b2 vdd 0 vref in 0 lo_b2 hi_b2 bn_b2 driver
xdn_b1 vdd 0 vref in 0 lo_b1 hi_b1 bn_b1 driver
xdn_b0 vdd 0 vref in 0 lo_b0 hi_b0 bn_b0 driver
xdn_pa vdd 0 vref in 0 lo_pa hi_pa bn_pa driver wsw=0.42 wp=1 wn=0.42
xdn_pb vdd 0 vref in 0 lo_pb hi_pb bn_pb driver wsw=0.42 wp=1 wn=0.42
xdn_bd vdd 0 vref in 0 0 lo_bd bn_bd driver
xdacn topn bn_b10 bn_b9 bn_b8 bn_b7 bn_b6 bn_b5 bn_b4 bn_b3 bn_b2 bn_b1 bn_b0 bn_pa bn_pb bn_bd 0 cdac

xvcm vdd 0 vref sample topp topn vcm

.options reltol=1e-4
.control
set numdgt=12
save v(topp) v(topn) v(vref) v(vref_source)

* final values: every state held for three clocks
alterparam step=187.5n
reset
tran 0.1n 2.8u 0 0.5n
let vd = v(topp) - v(topn)
let step = 187.5n
let at2 = 10n + 2 * 62.5n + step - 1n
meas tran final2 find vd at=$&at2
set final2 = "$&final2"
let at3 = at2 + 1 * step
meas tran final3 find vd at=$&at3
set final3 = "$&final3"
let at4 = at2 + 2 * step
meas tran final4 find vd at=$&at4
set final4 = "$&final4"
let at5 = at2 + 3 * step
meas tran final5 find vd at=$&at5
set final5 = "$&final5"
let at6 = at2 + 4 * step
meas tran final6 find vd at=$&at6
set final6 = "$&final6"
let at7 = at2 + 5 * step
meas tran final7 find vd at=$&at7
set final7 = "$&final7"
let at8 = at2 + 6 * step
meas tran final8 find vd at=$&at8
set final8 = "$&final8"
let at9 = at2 + 7 * step
meas tran final9 find vd at=$&at9
set final9 = "$&final9"
let at10 = at2 + 8 * step
meas tran final10 find vd at=$&at10
set final10 = "$&final10"
let at11 = at2 + 9 * step
meas tran final11 find vd at=$&at11
set final11 = "$&final11"
let at12 = at2 + 10 * step
meas tran final12 find vd at=$&at12
set final12 = "$&final12"
let at13 = at2 + 11 * step
meas tran final13 find vd at=$&at13
set final13 = "$&final13"
let at14 = at2 + 12 * step
meas tran final14 find vd at=$&at14
set final14 = "$&final14"
let at15 = at2 + 13 * step
meas tran final15 find vd at=$&at15
set final15 = "$&final15"

* conversion timing: latch 28 ns after each rising edge, the logic delay taken off the low phase
alterparam step=62.5n
reset
tran 0.1n 1.05u 0 0.5n
let vd = v(topp) - v(topn)
let step = 62.5n
let edge3 = 10n + 3 * 62.5n
let latch_at3 = edge3 + 0 * step + 28.25n
meas tran latch3 find vd at=$&latch_at3
let latch_at4 = edge3 + 1 * step + 28.25n
meas tran latch4 find vd at=$&latch_at4
let latch_at5 = edge3 + 2 * step + 28.25n
meas tran latch5 find vd at=$&latch_at5
let latch_at6 = edge3 + 3 * step + 28.25n
meas tran latch6 find vd at=$&latch_at6
let latch_at7 = edge3 + 4 * step + 28.25n
meas tran latch7 find vd at=$&latch_at7
let latch_at8 = edge3 + 5 * step + 28.25n
meas tran latch8 find vd at=$&latch_at8
let latch_at9 = edge3 + 6 * step + 28.25n
meas tran latch9 find vd at=$&latch_at9
let latch_at10 = edge3 + 7 * step + 28.25n
meas tran latch10 find vd at=$&latch_at10
let latch_at11 = edge3 + 8 * step + 28.25n
meas tran latch11 find vd at=$&latch_at11
let latch_at12 = edge3 + 9 * step + 28.25n
meas tran latch12 find vd at=$&latch_at12
let latch_at13 = edge3 + 10 * step + 28.25n
meas tran latch13 find vd at=$&latch_at13
let latch_at14 = edge3 + 11 * step + 28.25n
meas tran latch14 find vd at=$&latch_at14
let latch_at15 = edge3 + 12 * step + 28.25n
meas tran latch15 find vd at=$&latch_at15

* one raw code is the b10 step over 1024
let code = ($final3 - $final2) / 1024
meas tran vref_value find v(vref_source) at=$&edge3
let attenuation = ($final3 - $final2) / vref_value
let errors = vector(9)
let errors[0] = (latch7 - $final7) / code
let errors[1] = (latch8 - $final8) / code
let errors[2] = (latch9 - $final9) / code
let errors[3] = (latch10 - $final10) / code
let errors[4] = (latch11 - $final11) / code
let errors[5] = (latch12 - $final12) / code
let errors[6] = (latch13 - $final13) / code
let errors[7] = (latch14 - $final14) / code
let errors[8] = (latch15 - $final15) / code
let residue_codes = vecmax(abs(errors))
let top_errors = vector(4)
let top_errors[0] = (latch3 - $final3) / code
let top_errors[1] = (latch4 - $final4) / code
let top_errors[2] = (latch5 - $final5) / code
let top_errors[3] = (latch6 - $final6) / code
let top_error_codes = vecmax(abs(top_errors))

* time constants from the last crossing of 95 % of each step, driver delay included
let b10_mark = $final3 - 0.05 * ($final3 - $final2)
let pair_mark = $final8 - 0.05 * ($final8 - $final7)
let edge8 = edge3 + 5 * step
let b10_stop = edge3 + step - 1n
let pair_stop = edge8 + step - 1n
meas tran b10_cross when vd=$&b10_mark cross=last from=$&edge3 to=$&b10_stop
meas tran pair_cross when vd=$&pair_mark cross=last from=$&edge8 to=$&pair_stop
let tau_b10_ns = (b10_cross - edge3) / 3 * 1e9
let tau_pair_ns = (pair_cross - edge8) / 3 * 1e9
let b10_end = edge3 + step
meas tran vref_min min v(vref) from=$&edge3 to=$&b10_end
let vref_droop_mv = 1000 * (vref_value - vref_min)
let code_mv = 1000 * code

echo "residue_codes = $&residue_codes"
echo "top_error_codes = $&top_error_codes"
echo "tau_b10_ns = $&tau_b10_ns"
echo "tau_pair_ns = $&tau_pair_ns"
echo "attenuation = $&attenuation"
echo "code_mv = $&code_mv"
echo "vref_droop_mv = $&vref_droop_mv"
echo "step_errors_codes $&errors"
.endc
.end
