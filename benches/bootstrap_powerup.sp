bootstrap power-up from a discharged die, through reset, calibration and the first conversions

.param period=62.5n edge=0.2n
.param ramp=10u
.param release={ramp+4*period}
.param convert={release+114*period}
.param stop={convert+35*period}

.include $ROOT/spice/sar_core.spice

.subckt front_side vdd vref ip in track pump sample hi lo pair_hi pair_lo hold ibias
xbootp vdd 0 track pump ip gatep bootstrap
xbootn vdd 0 track pump in gaten bootstrap

* dummy pull-down while the inputs are not tracked, as in sar_core
xdelay_ap sample_a track vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_an sample_a track 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdelay_r sample_a sample_r 0 sky130_fd_pr__res_high_po w=0.35 l=80
xdelay_c sample_r 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdelay_bp sample_d sample_r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_bn sample_d sample_r 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_n_pd sample_stack sample_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_n_p sample_n track sample_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_n_nd sample_n sample_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_n_n sample_n track 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pin capacitors as in sar_core
xcinp ip 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn in 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* drivers, n side with hi and lo swapped as in sar_core
xdriversp vdd 0 vref ip gatep hi hi hi hi hi hi hi hi hi hi hi pair_hi 0 lo lo lo lo lo lo lo lo lo lo lo pair_lo hold sample_n bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpa bpb bpd driver_bank
xdriversn vdd 0 vref in gaten lo lo lo lo lo lo lo lo lo lo lo pair_lo hold hi hi hi hi hi hi hi hi hi hi hi pair_hi 0 sample_n bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bna bnb bnd driver_bank
xdacp topp bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpa bpb bpd 0 cdac
xdacn topn bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bna bnb bnd 0 cdac
xvcm vdd 0 vref sample topp topn vcm

* comparator input as in sar_core
xbias vdd 0 ibias pb pc bias
xpreamp vdd 0 topp topn outp outn pb preamp
.ends front_side

* supplies, all ramped together from 0 V
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vlogic logic 0 pwl(0 0 {ramp} {vdd})
vref_source vref_source 0 pwl(0 0 {ramp} {vref})
rref vref_source vref_l 1
lref vref_l vref 1n
xdecap vref 0 decap
ibias vdd ibias pwl(0 0 {ramp} {ibias})

* inputs through the source impedance, present before the supply
vip_source ip_source 0 pwl(0 0 5n 1.5)
vin_source in_source 0 0
rip ip_source ip 500
rin in_source in 500

* sequencer states as 0 or 1
* clock k after reset release starts at release + k periods. The pump is high on clocks 3, 5 ...
* 111 of the wait and calibration, and on clocks 4, 6 ... 14 of each conversion. The top-plate
* switches open from clock 2 to clock 12 of each measurement and from clock 2 to the end of
* each conversion. The drivers keep their reset state through calibration and hold it until
* track rises, so the first sample meets bottom plates a full 1.5 V away on both sides. From
* then on they are released with track and take the full-scale code on clock 3.
vtrack_state track_state 0 pulse(0 1 {convert+0.5*period} {edge} {edge} {2*period-edge} {16*period})
vpump_calibration pump_calibration 0 pulse(0 1 {release+3*period} {edge} {edge} {period-edge} {2*period} 55)
vpump_conversion pump_conversion 0 pulse(0 1 {convert+4*period} {edge} {edge} {period-edge} {2*period})
vpump_window pump_window 0 pulse(0 1 {convert+3.5*period} {edge} {edge} {12*period-edge} {16*period})
vtop_calibration top_calibration 0 pulse(0 1 {release+20*period} {edge} {edge} {10*period-edge} {12*period} 8)
vtop_conversion top_conversion 0 pulse(0 1 {convert+2*period} {edge} {edge} {14*period-edge} {16*period})
vcode_state code_state 0 pulse(0 1 {convert+3*period} {edge} {edge} {13.5*period-edge} {16*period})
vconverting converting 0 pwl(0 0 {convert} 0 {convert+edge} 1)
vreleased released 0 pwl(0 0 {convert+0.5*period} 0 {convert+0.5*period+edge} 1)

* sequencer outputs at the level of the logic supply, so the reset values ramp with it
btrack track_source 0 v = v(logic) * v(track_state)
bpump pump_source 0 v = v(logic) * (v(pump_calibration) + v(pump_conversion) * v(pump_window))
bsample sample_source 0 v = v(logic) * (1 - v(top_calibration) - v(top_conversion))
bhi hi_source 0 v = v(logic) * v(code_state)
blo lo_source 0 v = v(logic) * (1 - v(released))
bpair_hi pair_hi_source 0 v = v(logic) * v(released)
bpair_lo pair_lo_source 0 v = v(logic) * (1 - v(released))
bhold hold_source 0 v = v(logic)
rtrack track_source track 100
rpump pump_source pump 100
rsample sample_source sample 100
rhi hi_source hi 100
rlo lo_source lo 100
rpair_hi pair_hi_source pair_hi 100
rpair_lo pair_lo_source pair_lo 100
rhold hold_source hold 100

* P side tracks 1.5 V, N side 0 V
xs0 vdd vref ip in track pump sample hi lo pair_hi pair_lo hold ibias front_side

* every node starts at 0 V, with no operating point
.tran 10p {stop} 0 0.5n uic

.options reltol=1e-4
.control
save allv
run

* every node voltage for benches/stress.py, over the whole run
write stress.raw

* schedule from the sequencer states, preset past the run so that a miss voids the figures below
let first_pump_edge = 1
let first_conversion = 1
meas tran first_pump_edge when v(pump_calibration)=0.5 rise=1
meas tran first_conversion when v(converting)=0.5 rise=1
let period = 62.5n
let before_pump = first_pump_edge - 1n
let from = first_conversion + 0.5 * period + 10n
let sampled = first_conversion + 2 * period
let opened = first_conversion + 2.5 * period - 0.3n

let source = (v(ip) gt v(xs0.bp10)) * v(ip) + (v(ip) le v(xs0.bp10)) * v(xs0.bp10)
let vgs = v(xs0.gatep) - source
* a single side also carries the common-mode recovery of vcm, which the differential error cancels
let error = 1000 * (v(ip_source) - v(in_source) - v(xs0.bp10) + v(xs0.bn10))

* every measure is preset to a value that fails
let first_vgs_v = -1e3
let first_sample_diff_mv = 1e3
let pump_a_start_v = 1e3
let pump_b_start_v = 1e3
let c3_top_first_v = -1e3
let pump_peak_p = 1e3
let pump_peak_n = 1e3
meas tran first_vgs_v min vgs from=$&from to=$&opened
meas tran first_sample_diff_mv find error at=$&sampled
meas tran pump_a_start_v find v(xs0.xbootp.pump_a) at=$&before_pump
meas tran pump_b_start_v find v(xs0.xbootp.pump_b) at=$&before_pump
meas tran c3_top_first_v find v(xs0.xbootp.top) at=$&first_conversion
meas tran pump_peak_p max v(xs0.xbootp.pump_b)
meas tran pump_peak_n max v(xs0.xbootn.pump_b)
let pump_peak_v = (pump_peak_p gt pump_peak_n) * pump_peak_p + (pump_peak_p le pump_peak_n) * pump_peak_n
echo "first_vgs_v = $&first_vgs_v"
echo "first_sample_diff_mv = $&first_sample_diff_mv"
echo "pump_a_start_v = $&pump_a_start_v"
echo "pump_b_start_v = $&pump_b_start_v"
echo "c3_top_first_v = $&c3_top_first_v"
echo "pump_peak_v = $&pump_peak_v"

.endc
.end
