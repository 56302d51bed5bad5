bootstrap with a full-scale input step every conversion, pump and tracking as in conversion

.param period=62.5n edge=0.2n
* reset release at tstart, clock 0 of the first conversion after the 114 clocks of calibration
.param tstart=10n
.param first={tstart+114*period}

.include $ROOT/spice/sar_core.spice

.subckt front_side vdd vref ip in track pump sample hi lo dummy_lo hold_a ibias
xbootp vdd 0 track pump ip gatep bootstrap
xbootn vdd 0 track pump in gaten bootstrap

* input pin capacitors as in sar_core
xcinp ip 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn in 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* drivers, pair at neutral
xdriversp vdd 0 vref ip gatep hi hi hi hi hi hi hi hi hi hi hi hold_a 0 lo lo lo lo lo lo lo lo lo lo lo 0 hold_a dummy_lo bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpa bpb bpd driver_bank
xdriversn vdd 0 vref in gaten lo lo lo lo lo lo lo lo lo lo lo 0 hold_a hi hi hi hi hi hi hi hi hi hi hi hold_a 0 dummy_lo bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bna bnb bnd driver_bank
xdacp topp bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpa bpb bpd 0 cdac
xdacn topn bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bna bnb bnd 0 cdac
xvcm vdd 0 vref sample topp topn vcm

* comparator input as in sar_core
xbias vdd 0 ibias pb pc bias
xpreamp vdd 0 topp topn outp outn pb preamp
.ends front_side

* supplies
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref_l 1
lref vref_l vref 1n
xdecap vref 0 decap

* inputs swapped in the middle of every conversion, each pin through its own source impedance
vip_source ip_source 0 pulse(1.5 0 {first+8*period} 5n 5n {16*period-5n} {32*period})
vin_source in_source 0 pulse(0 1.5 {first+8*period} 5n 5n {16*period-5n} {32*period})
rip0 ip_source ip0 500
rin0 in_source in0 500
rip1 ip_source ip1 500
rin1 in_source in1 500

* sequencer outputs
* Calibration comes first, as after every reset, so that VCM and the pump have settled when
* the first conversion starts. Its top-plate switches and pump follow the sequencer, and its
* drivers hold the zero code, the last code before the first sample of 1.5 V.
* From clock 0 of each conversion: top switches on clocks 0 and 1, track from the falling edge
* of clock 0 to that of clock 2, drivers released with track and taken on clock 3 at the code
* of the sample (full scale, then zero), pump high on clocks 4, 6 ... 14.
vtrack track_source 0 pulse(0 {vdd} {first+0.5*period} {edge} {edge} {2*period-edge} {16*period})
vsample_high sample_high 0 {vdd}
vsample_calibration sample_calibration sample_high pulse(0 {-vdd} {tstart+20*period} {edge} {edge} {10*period-edge} {12*period} 8)
vsample_conversion sample_source sample_calibration pulse(0 {-vdd} {first+2*period} {edge} {edge} {14*period-edge} {16*period})
vhi hi_source 0 pulse(0 {vdd} {first+3*period} {edge} {edge} {13.5*period-edge} {32*period})
vlo_start lo_start 0 pwl(0 {vdd} {first+0.5*period} {vdd} {first+0.5*period+edge} 0)
vlo lo_source lo_start pulse(0 {vdd} {first+19*period} {edge} {edge} {13.5*period-edge} {32*period})
vdummy dummy_source 0 pulse({vdd} 0 {first+0.5*period} {edge} {edge} {2*period-edge} {16*period})
vpump_calibration pump_calibration 0 pulse(0 {vdd} {tstart+3*period} {edge} {edge} {period-edge} {2*period} 55)
vpump pump_source pump_calibration pwl(0 0 {4*period} 0 {4*period+edge} {vdd} {5*period} {vdd} {5*period+edge} 0
+ {6*period} 0 {6*period+edge} {vdd} {7*period} {vdd} {7*period+edge} 0
+ {8*period} 0 {8*period+edge} {vdd} {9*period} {vdd} {9*period+edge} 0
+ {10*period} 0 {10*period+edge} {vdd} {11*period} {vdd} {11*period+edge} 0
+ {12*period} 0 {12*period+edge} {vdd} {13*period} {vdd} {13*period+edge} 0
+ {14*period} 0 {14*period+edge} {vdd} {15*period} {vdd} {15*period+edge} 0 {16*period} 0) td={first} r=0
vhold hold_source 0 {vdd}
rtrack track_source track 100
rsample sample_source sample 100
rhi hi_source hi 100
rlo lo_source lo 100
rdummy dummy_source dummy_lo 100
rpump pump_source pump 100
rhold hold_source hold_a 100

* two converters: in xs0 the P-side state nodes start at 0 V and the N side at VDD, in xs1 the reverse
xs0 vdd vref ip0 in0 track pump sample hi lo dummy_lo hold_a ibias0 front_side
xs1 vdd vref ip1 in1 track pump sample hi lo dummy_lo hold_a ibias1 front_side
ibias0 vdd ibias0 {ibias}
ibias1 vdd ibias1 {ibias}

.ic v(xs0.xbootp.top)=0 v(xs0.xbootp.bottom)=0 v(xs0.xbootp.pump_a)=0 v(xs0.xbootp.pump_b)=0 v(xs0.gatep)=0
+ v(xs0.xbootn.top)={vdd} v(xs0.xbootn.bottom)={vdd} v(xs0.xbootn.pump_a)={vdd} v(xs0.xbootn.pump_b)={vdd} v(xs0.gaten)={vdd}
+ v(xs0.xvcm.vcm)=0 v(xs0.topp)=0 v(xs0.topn)=0
.ic v(xs1.xbootp.top)={vdd} v(xs1.xbootp.bottom)={vdd} v(xs1.xbootp.pump_a)={vdd} v(xs1.xbootp.pump_b)={vdd} v(xs1.gatep)={vdd}
+ v(xs1.xbootn.top)=0 v(xs1.xbootn.bottom)=0 v(xs1.xbootn.pump_a)=0 v(xs1.xbootn.pump_b)=0 v(xs1.gaten)=0
+ v(xs1.xvcm.vcm)={vdd} v(xs1.topp)={vdd} v(xs1.topn)={vdd}

.options reltol=1e-4
.control
save allv
tran 10p 11.325u 0 0.5n

* every node voltage for benches/stress.py, whose figures are taken from clock 0 of the first
* conversion on; calibration holds the start from the bench's initial states and is printed apart
write stress.raw

let source0 = (v(ip0) gt v(xs0.bp10)) * v(ip0) + (v(ip0) le v(xs0.bp10)) * v(xs0.bp10)
let source1 = (v(ip1) gt v(xs1.bp10)) * v(ip1) + (v(ip1) le v(xs1.bp10)) * v(xs1.bp10)
let vgs0 = v(xs0.gatep) - source0
let vgs1 = v(xs1.gatep) - source1
* a single side also carries the common-mode recovery of vcm, which the differential error cancels
let error0 = 1000 * (v(ip_source) - v(xs0.bp10))
let error1 = 1000 * (v(ip_source) - v(xs1.bp10))
let diff0 = 1000 * (v(ip_source) - v(in_source) - v(xs0.bp10) + v(xs0.bn10))
let diff1 = 1000 * (v(ip_source) - v(in_source) - v(xs1.bp10) + v(xs1.bn10))

* last tracking phase, from 10 ns after TRACK rises
let period = 62.5n
let last = 10n + 114 * period + 4 * 16 * period
let from = last + 0.5 * period + 10n
let sampled = last + 2 * period
let opened = last + 2.5 * period - 0.3n
let pump_from = last - 4 * period

* every measure is preset to a value that fails its row
let vgs_start0 = -1e3
let vgs_start1 = -1e3
let sample_error0 = 1e3
let sample_error1 = 1e3
let sample_diff0 = 1e3
let sample_diff1 = 1e3
let open_error0 = 1e3
let open_error1 = 1e3
let top_hold = -1e3
let pump_high = 1e3
meas tran vgs_start0 min vgs0 from=$&from to=$&opened
meas tran vgs_start1 min vgs1 from=$&from to=$&opened
meas tran sample_error0 find error0 at=$&sampled
meas tran sample_error1 find error1 at=$&sampled
meas tran sample_diff0 find diff0 at=$&sampled
meas tran sample_diff1 find diff1 at=$&sampled
meas tran open_error0 find error0 at=$&opened
meas tran open_error1 find error1 at=$&opened
meas tran top_hold find v(xs0.xbootp.top) at=$&last
meas tran pump_high max v(xs0.xbootp.pump_b) from=$&pump_from to=$&last

* time constant of the whole input network from the decay of the tracking error between 10 ns
* and 40 ns after TRACK rises, past the charge sharing with the pin capacitors
let tau_from = last + 0.5 * period + 10n
let tau_to = tau_from + 30n
let early0 = 1e-3
let early1 = 1e-3
let late0 = 1e3
let late1 = 1e3
meas tran early0 find diff0 at=$&tau_from
meas tran early1 find diff1 at=$&tau_from
meas tran late0 find diff0 at=$&tau_to
meas tran late1 find diff1 at=$&tau_to
let tau0 = 30 / ln(abs(early0) / abs(late0))
let tau1 = 30 / ln(abs(early1) / abs(late1))
let input_tau_ns = (tau0 gt tau1) * tau0 + (tau0 le tau1) * tau1

* release of the b10 drivers against the closing of the input switches at the last track edge,
* where the P plate is held at ground against 1.5 V at its pin and the N plate at VREF against
* 0 V. A driver is off once its gate is within 0.5 V of its source, and a switch is on once its
* gate is 0.5 V above the lower of its terminals
let edge_at = last + 0.5 * period
let edge_to = edge_at + 20n
foreach index 0 1
  let released_p = 1
  let released_n = 1
  let closed_p = -1
  let closed_n = -1
  let off_level = v(vref)[0] - 0.5
  let switch_p = v(xs{$index}.gatep) - ((v(ip{$index}) lt v(xs{$index}.bp10)) * v(ip{$index}) + (v(ip{$index}) ge v(xs{$index}.bp10)) * v(xs{$index}.bp10))
  let switch_n = v(xs{$index}.gaten) - ((v(in{$index}) lt v(xs{$index}.bn10)) * v(in{$index}) + (v(in{$index}) ge v(xs{$index}.bn10)) * v(xs{$index}.bn10))
  meas tran released_p when v(xs{$index}.xdriversp.xb10.lo_d)=0.5 fall=1 from=$&edge_at to=$&edge_to
  meas tran released_n when v(xs{$index}.xdriversn.xb10.hi_b)=$&off_level rise=1 from=$&edge_at to=$&edge_to
  meas tran closed_p when switch_p=0.5 rise=1 from=$&edge_at to=$&edge_to
  meas tran closed_n when switch_n=0.5 rise=1 from=$&edge_at to=$&edge_to
  let lead_p = 1e9 * (closed_p - released_p)
  let lead_n = 1e9 * (closed_n - released_n)
  echo "release_lead_xs{$index}_ns $&lead_p $&lead_n"
  let lead_{$index} = (lead_p lt lead_n) * lead_p + (lead_p ge lead_n) * lead_n
end
let release_lead_ns = (lead_0 lt lead_1) * lead_0 + (lead_0 ge lead_1) * lead_1
echo "release_lead_ns = $&release_lead_ns"

let vgs_track_v = (vgs_start0 lt vgs_start1) * vgs_start0 + (vgs_start0 ge vgs_start1) * vgs_start1
let settle_error_mv = (abs(open_error0) gt abs(open_error1)) * abs(open_error0) + (abs(open_error0) le abs(open_error1)) * abs(open_error1)
let sample_error_mv = (abs(sample_error0) gt abs(sample_error1)) * abs(sample_error0) + (abs(sample_error0) le abs(sample_error1)) * abs(sample_error1)
echo "vgs_track_v = $&vgs_track_v"
echo "settle_error_mv = $&settle_error_mv"
echo "sample_error_mv = $&sample_error_mv"
let sample_diff_mv = (abs(sample_diff0) gt abs(sample_diff1)) * abs(sample_diff0) + (abs(sample_diff0) le abs(sample_diff1)) * abs(sample_diff1)
echo "sample_diff_mv = $&sample_diff_mv"
echo "vgs_start0_v = $&vgs_start0"
echo "vgs_start1_v = $&vgs_start1"
echo "c3_top_hold_v = $&top_hold"
echo "pump_high_v = $&pump_high"
echo "input_tau_ns = $&input_tau_ns"

.endc
.end
