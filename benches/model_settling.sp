DAC settling time constant of the b10 trial through the VREF path, for the model

.param period=62.5n edge=0.2n tstart=10n
* clock 0 starts at tstart; the drivers release on its falling edge, the top plates open on the
* rising edge of clock 2 and the b10 trial is set on the rising edge of clock 3
.param release={tstart+0.5*period}
.param c2={tstart+2*period}
.param c3={tstart+3*period}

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
xcinp ip 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn in 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* top-plate switches off 0.3 V below ground after the sampling instant, so that their leakage
* does not enter the time constant
vsample sample_source 0 pwl(0 {vdd} {c2} {vdd} {c2+edge} -0.3)
rsample sample_source sample 100

* sequencer outputs, P-side sense: the b10 trial, b9 to b0 decided 0 from clock 3, pair A
* high and pair B low as while tracking, the dummy released while sample_in would be high
vhi_b10 hi_b10_source 0 pwl(0 0 {c3} 0 {c3+edge} {vdd})
rhi_b10 hi_b10_source hi_b10 100
vlo_b10 lo_b10_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
rlo_b10 lo_b10_source lo_b10 100
vlo_rest lo_rest_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {c3} 0 {c3+edge} {vdd})
rlo_rest lo_rest_source lo_rest 100
vlo_bd lo_bd_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {tstart+2.5*period} 0 {tstart+2.5*period+edge} {vdd})
rlo_bd lo_bd_source lo_bd 100
vhigh high_source 0 {vdd}
rhigh high_source high 100

xdriversp vdd 0 vref ip 0 0 0 0 0 0 0 0 0 0 0 hi_b10 high 0 lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_b10 0 high lo_bd
+ bp_b10 bp_b9 bp_b8 bp_b7 bp_b6 bp_b5 bp_b4 bp_b3 bp_b2 bp_b1 bp_b0 bp_pa bp_pb bp_bd driver_bank
xdacp topp bp_b10 bp_b9 bp_b8 bp_b7 bp_b6 bp_b5 bp_b4 bp_b3 bp_b2 bp_b1 bp_b0 bp_pa bp_pb bp_bd 0 cdac
xdriversn vdd 0 vref in 0 lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_b10 0 high 0 0 0 0 0 0 0 0 0 0 hi_b10 high 0 lo_bd
+ bn_b10 bn_b9 bn_b8 bn_b7 bn_b6 bn_b5 bn_b4 bn_b3 bn_b2 bn_b1 bn_b0 bn_pa bn_pb bn_bd driver_bank
xdacn topn bn_b10 bn_b9 bn_b8 bn_b7 bn_b6 bn_b5 bn_b4 bn_b3 bn_b2 bn_b1 bn_b0 bn_pa bn_pb bn_bd 0 cdac

xvcm vdd 0 vref sample topp topn vcm

* comparator input as in sar_core
ibias vdd ibias {ibias}
xbias vdd 0 ibias pb pc bias
xpreamp vdd 0 topp topn outp outn pb preamp

.options reltol=1e-4
.control
save v(topp) v(topn)
tran 0.1n 384n 0 0.5n

* the b10 trial from clock 3 until 1 ns before clock 6
let c3 = 10n + 3 * 62.5n
let before_at = c3 - 1n
let final_at = 384n

* time constant from the last crossing of 95 % of the step, driver delay included
let vd = v(topp) - v(topn)
let before = 1e3
let final = -1e3
meas tran before find vd at=$&before_at
meas tran final find vd at=$&final_at
let mark = final - 0.05 * (final - before)
let cross = -1
meas tran cross when vd=$&mark cross=last from=$&c3 to=$&final_at
if cross > c3 and abs(final - before) > 0.1
  let settle_tau_ns = (cross - c3) / 3 * 1e9
  let step_v = final - before
  echo "settle_tau_ns = $&settle_tau_ns"
  echo "settle_step_v = $&step_v"
else
  echo "no b10 step: $&before V before and $&final V after"
end
.endc

.end
