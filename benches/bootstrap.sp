bootstrap with a full-scale input step every conversion, pump and tracking as in conversion

.param period=62.5n edge=0.2n
.param tstart=10n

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
vip_source ip_source 0 pulse(1.5 0 {tstart+8*period} 5n 5n {16*period-5n} {32*period})
vin_source in_source 0 pulse(0 1.5 {tstart+8*period} 5n 5n {16*period-5n} {32*period})
rip0 ip_source ip0 500
rin0 in_source in0 500
rip1 ip_source ip1 500
rin1 in_source in1 500

* sequencer outputs: track on clocks 0 to 2.5, top switches on clocks 0 and 1, pump high on
* odd clocks 3 to 13, drivers from clock 3 at the code of the sample (full scale, then zero)
vtrack track_source 0 pulse(0 {vdd} {tstart} {edge} {edge} {2.5*period-edge} {16*period})
vsample sample_source 0 pulse(0 {vdd} {tstart} {edge} {edge} {2*period-edge} {16*period})
vhi hi_source 0 pulse(0 {vdd} {tstart+3*period} {edge} {edge} {13*period-edge} {32*period})
vlo lo_source 0 pulse(0 {vdd} {tstart+19*period} {edge} {edge} {13*period-edge} {32*period})
vdummy dummy_source 0 pulse(0 {vdd} {tstart+3*period} {edge} {edge} {13*period-edge} {16*period})
vpump pump_source 0 pwl(0 0 {3*period} 0 {3*period+edge} {vdd} {4*period} {vdd} {4*period+edge} 0
+ {5*period} 0 {5*period+edge} {vdd} {6*period} {vdd} {6*period+edge} 0
+ {7*period} 0 {7*period+edge} {vdd} {8*period} {vdd} {8*period+edge} 0
+ {9*period} 0 {9*period+edge} {vdd} {10*period} {vdd} {10*period+edge} 0
+ {11*period} 0 {11*period+edge} {vdd} {12*period} {vdd} {12*period+edge} 0
+ {13*period} 0 {13*period+edge} {vdd} {14*period} {vdd} {14*period+edge} 0 {16*period} 0) td={tstart} r=0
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
save v(ip0) v(ip1) v(in0) v(in1) v(ip_source) v(in_source) v(xs0.bn10) v(xs1.bn10) v(xs0.gatep) v(xs1.gatep) v(xs0.bp10) v(xs1.bp10) v(xs0.xbootp.top) v(xs0.xbootp.pump_b)
save v(vdd) v(vref) v(track) v(pump) v(hi) v(lo) v(dummy_lo) v(hold_a)
foreach copy xs0 xs1
  foreach side p n
    set boot = {$copy}.xboot{$side}
    save v({$copy}.gate{$side}) v({$boot}.track_b) v({$boot}.track_d) v({$boot}.track_s) v({$boot}.track_e)
    save v({$boot}.pump_n) v({$boot}.pump_p) v({$boot}.pump_a) v({$boot}.pump_b)
    save v({$boot}.top) v({$boot}.bottom) v({$boot}.lift) v({$boot}.tail)
    foreach driver xb10 xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0 xpa xpb xbd
      set inner = {$copy}.xdrivers{$side}.{$driver}
      save v({$inner}.hi_b) v({$inner}.lo_b) v({$inner}.lo_d)
    end
  end
  save v({$copy}.bp9) v({$copy}.bp8) v({$copy}.bp7) v({$copy}.bp6) v({$copy}.bp5) v({$copy}.bp4) v({$copy}.bp3)
  save v({$copy}.bp2) v({$copy}.bp1) v({$copy}.bp0) v({$copy}.bpa) v({$copy}.bpb) v({$copy}.bpd)
  save v({$copy}.bn9) v({$copy}.bn8) v({$copy}.bn7) v({$copy}.bn6) v({$copy}.bn5) v({$copy}.bn4) v({$copy}.bn3)
  save v({$copy}.bn2) v({$copy}.bn1) v({$copy}.bn0) v({$copy}.bna) v({$copy}.bnb) v({$copy}.bnd)
end
tran 10p 4.2u 0 0.5n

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
let last = 10n + 4 * 16 * period
let from = last + 10n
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

* node voltages of both bootstraps and all four driver banks for benches/stress.py, whose
* figures are taken from the second conversion on; the first holds the pump's start from the
* bench's initial states and is printed apart
set wr_singlescale
set wr_vecnames
wrdata stress.txt v(xs0.gatep) v(xs0.xbootp.track_b) v(xs0.xbootp.track_d) v(xs0.xbootp.track_s)
+ v(xs0.xbootp.track_e) v(xs0.xbootp.pump_n) v(xs0.xbootp.pump_p) v(xs0.xbootp.pump_a)
+ v(xs0.xbootp.pump_b) v(xs0.xbootp.top) v(xs0.xbootp.bottom) v(xs0.xbootp.lift) v(xs0.xbootp.tail)
+ v(xs0.gaten) v(xs0.xbootn.track_b) v(xs0.xbootn.track_d) v(xs0.xbootn.track_s)
+ v(xs0.xbootn.track_e) v(xs0.xbootn.pump_n) v(xs0.xbootn.pump_p) v(xs0.xbootn.pump_a)
+ v(xs0.xbootn.pump_b) v(xs0.xbootn.top) v(xs0.xbootn.bottom) v(xs0.xbootn.lift) v(xs0.xbootn.tail)
+ v(xs1.gatep) v(xs1.xbootp.track_b) v(xs1.xbootp.track_d) v(xs1.xbootp.track_s)
+ v(xs1.xbootp.track_e) v(xs1.xbootp.pump_n) v(xs1.xbootp.pump_p) v(xs1.xbootp.pump_a)
+ v(xs1.xbootp.pump_b) v(xs1.xbootp.top) v(xs1.xbootp.bottom) v(xs1.xbootp.lift) v(xs1.xbootp.tail)
+ v(xs1.gaten) v(xs1.xbootn.track_b) v(xs1.xbootn.track_d) v(xs1.xbootn.track_s)
+ v(xs1.xbootn.track_e) v(xs1.xbootn.pump_n) v(xs1.xbootn.pump_p) v(xs1.xbootn.pump_a)
+ v(xs1.xbootn.pump_b) v(xs1.xbootn.top) v(xs1.xbootn.bottom) v(xs1.xbootn.lift) v(xs1.xbootn.tail)
+ v(xs0.xdriversp.xb10.hi_b) v(xs0.xdriversp.xb10.lo_b) v(xs0.xdriversp.xb10.lo_d)
+ v(xs0.xdriversp.xb9.hi_b) v(xs0.xdriversp.xb9.lo_b) v(xs0.xdriversp.xb9.lo_d)
+ v(xs0.xdriversp.xb8.hi_b) v(xs0.xdriversp.xb8.lo_b) v(xs0.xdriversp.xb8.lo_d)
+ v(xs0.xdriversp.xb7.hi_b) v(xs0.xdriversp.xb7.lo_b) v(xs0.xdriversp.xb7.lo_d)
+ v(xs0.xdriversp.xb6.hi_b) v(xs0.xdriversp.xb6.lo_b) v(xs0.xdriversp.xb6.lo_d)
+ v(xs0.xdriversp.xb5.hi_b) v(xs0.xdriversp.xb5.lo_b) v(xs0.xdriversp.xb5.lo_d)
+ v(xs0.xdriversp.xb4.hi_b) v(xs0.xdriversp.xb4.lo_b) v(xs0.xdriversp.xb4.lo_d)
+ v(xs0.xdriversp.xb3.hi_b) v(xs0.xdriversp.xb3.lo_b) v(xs0.xdriversp.xb3.lo_d)
+ v(xs0.xdriversp.xb2.hi_b) v(xs0.xdriversp.xb2.lo_b) v(xs0.xdriversp.xb2.lo_d)
+ v(xs0.xdriversp.xb1.hi_b) v(xs0.xdriversp.xb1.lo_b) v(xs0.xdriversp.xb1.lo_d)
+ v(xs0.xdriversp.xb0.hi_b) v(xs0.xdriversp.xb0.lo_b) v(xs0.xdriversp.xb0.lo_d)
+ v(xs0.xdriversp.xpa.hi_b) v(xs0.xdriversp.xpa.lo_b) v(xs0.xdriversp.xpa.lo_d)
+ v(xs0.xdriversp.xpb.hi_b) v(xs0.xdriversp.xpb.lo_b) v(xs0.xdriversp.xpb.lo_d)
+ v(xs0.xdriversp.xbd.hi_b) v(xs0.xdriversp.xbd.lo_b) v(xs0.xdriversp.xbd.lo_d) v(xs0.bp10)
+ v(xs0.bp9) v(xs0.bp8) v(xs0.bp7) v(xs0.bp6) v(xs0.bp5) v(xs0.bp4) v(xs0.bp3) v(xs0.bp2) v(xs0.bp1)
+ v(xs0.bp0) v(xs0.bpa) v(xs0.bpb) v(xs0.bpd) v(xs0.xdriversn.xb10.hi_b) v(xs0.xdriversn.xb10.lo_b)
+ v(xs0.xdriversn.xb10.lo_d) v(xs0.xdriversn.xb9.hi_b) v(xs0.xdriversn.xb9.lo_b)
+ v(xs0.xdriversn.xb9.lo_d) v(xs0.xdriversn.xb8.hi_b) v(xs0.xdriversn.xb8.lo_b)
+ v(xs0.xdriversn.xb8.lo_d) v(xs0.xdriversn.xb7.hi_b) v(xs0.xdriversn.xb7.lo_b)
+ v(xs0.xdriversn.xb7.lo_d) v(xs0.xdriversn.xb6.hi_b) v(xs0.xdriversn.xb6.lo_b)
+ v(xs0.xdriversn.xb6.lo_d) v(xs0.xdriversn.xb5.hi_b) v(xs0.xdriversn.xb5.lo_b)
+ v(xs0.xdriversn.xb5.lo_d) v(xs0.xdriversn.xb4.hi_b) v(xs0.xdriversn.xb4.lo_b)
+ v(xs0.xdriversn.xb4.lo_d) v(xs0.xdriversn.xb3.hi_b) v(xs0.xdriversn.xb3.lo_b)
+ v(xs0.xdriversn.xb3.lo_d) v(xs0.xdriversn.xb2.hi_b) v(xs0.xdriversn.xb2.lo_b)
+ v(xs0.xdriversn.xb2.lo_d) v(xs0.xdriversn.xb1.hi_b) v(xs0.xdriversn.xb1.lo_b)
+ v(xs0.xdriversn.xb1.lo_d) v(xs0.xdriversn.xb0.hi_b) v(xs0.xdriversn.xb0.lo_b)
+ v(xs0.xdriversn.xb0.lo_d) v(xs0.xdriversn.xpa.hi_b) v(xs0.xdriversn.xpa.lo_b)
+ v(xs0.xdriversn.xpa.lo_d) v(xs0.xdriversn.xpb.hi_b) v(xs0.xdriversn.xpb.lo_b)
+ v(xs0.xdriversn.xpb.lo_d) v(xs0.xdriversn.xbd.hi_b) v(xs0.xdriversn.xbd.lo_b)
+ v(xs0.xdriversn.xbd.lo_d) v(xs0.bn10) v(xs0.bn9) v(xs0.bn8) v(xs0.bn7) v(xs0.bn6) v(xs0.bn5)
+ v(xs0.bn4) v(xs0.bn3) v(xs0.bn2) v(xs0.bn1) v(xs0.bn0) v(xs0.bna) v(xs0.bnb) v(xs0.bnd)
+ v(xs1.xdriversp.xb10.hi_b) v(xs1.xdriversp.xb10.lo_b) v(xs1.xdriversp.xb10.lo_d)
+ v(xs1.xdriversp.xb9.hi_b) v(xs1.xdriversp.xb9.lo_b) v(xs1.xdriversp.xb9.lo_d)
+ v(xs1.xdriversp.xb8.hi_b) v(xs1.xdriversp.xb8.lo_b) v(xs1.xdriversp.xb8.lo_d)
+ v(xs1.xdriversp.xb7.hi_b) v(xs1.xdriversp.xb7.lo_b) v(xs1.xdriversp.xb7.lo_d)
+ v(xs1.xdriversp.xb6.hi_b) v(xs1.xdriversp.xb6.lo_b) v(xs1.xdriversp.xb6.lo_d)
+ v(xs1.xdriversp.xb5.hi_b) v(xs1.xdriversp.xb5.lo_b) v(xs1.xdriversp.xb5.lo_d)
+ v(xs1.xdriversp.xb4.hi_b) v(xs1.xdriversp.xb4.lo_b) v(xs1.xdriversp.xb4.lo_d)
+ v(xs1.xdriversp.xb3.hi_b) v(xs1.xdriversp.xb3.lo_b) v(xs1.xdriversp.xb3.lo_d)
+ v(xs1.xdriversp.xb2.hi_b) v(xs1.xdriversp.xb2.lo_b) v(xs1.xdriversp.xb2.lo_d)
+ v(xs1.xdriversp.xb1.hi_b) v(xs1.xdriversp.xb1.lo_b) v(xs1.xdriversp.xb1.lo_d)
+ v(xs1.xdriversp.xb0.hi_b) v(xs1.xdriversp.xb0.lo_b) v(xs1.xdriversp.xb0.lo_d)
+ v(xs1.xdriversp.xpa.hi_b) v(xs1.xdriversp.xpa.lo_b) v(xs1.xdriversp.xpa.lo_d)
+ v(xs1.xdriversp.xpb.hi_b) v(xs1.xdriversp.xpb.lo_b) v(xs1.xdriversp.xpb.lo_d)
+ v(xs1.xdriversp.xbd.hi_b) v(xs1.xdriversp.xbd.lo_b) v(xs1.xdriversp.xbd.lo_d) v(xs1.bp10)
+ v(xs1.bp9) v(xs1.bp8) v(xs1.bp7) v(xs1.bp6) v(xs1.bp5) v(xs1.bp4) v(xs1.bp3) v(xs1.bp2) v(xs1.bp1)
+ v(xs1.bp0) v(xs1.bpa) v(xs1.bpb) v(xs1.bpd) v(xs1.xdriversn.xb10.hi_b) v(xs1.xdriversn.xb10.lo_b)
+ v(xs1.xdriversn.xb10.lo_d) v(xs1.xdriversn.xb9.hi_b) v(xs1.xdriversn.xb9.lo_b)
+ v(xs1.xdriversn.xb9.lo_d) v(xs1.xdriversn.xb8.hi_b) v(xs1.xdriversn.xb8.lo_b)
+ v(xs1.xdriversn.xb8.lo_d) v(xs1.xdriversn.xb7.hi_b) v(xs1.xdriversn.xb7.lo_b)
+ v(xs1.xdriversn.xb7.lo_d) v(xs1.xdriversn.xb6.hi_b) v(xs1.xdriversn.xb6.lo_b)
+ v(xs1.xdriversn.xb6.lo_d) v(xs1.xdriversn.xb5.hi_b) v(xs1.xdriversn.xb5.lo_b)
+ v(xs1.xdriversn.xb5.lo_d) v(xs1.xdriversn.xb4.hi_b) v(xs1.xdriversn.xb4.lo_b)
+ v(xs1.xdriversn.xb4.lo_d) v(xs1.xdriversn.xb3.hi_b) v(xs1.xdriversn.xb3.lo_b)
+ v(xs1.xdriversn.xb3.lo_d) v(xs1.xdriversn.xb2.hi_b) v(xs1.xdriversn.xb2.lo_b)
+ v(xs1.xdriversn.xb2.lo_d) v(xs1.xdriversn.xb1.hi_b) v(xs1.xdriversn.xb1.lo_b)
+ v(xs1.xdriversn.xb1.lo_d) v(xs1.xdriversn.xb0.hi_b) v(xs1.xdriversn.xb0.lo_b)
+ v(xs1.xdriversn.xb0.lo_d) v(xs1.xdriversn.xpa.hi_b) v(xs1.xdriversn.xpa.lo_b)
+ v(xs1.xdriversn.xpa.lo_d) v(xs1.xdriversn.xpb.hi_b) v(xs1.xdriversn.xpb.lo_b)
+ v(xs1.xdriversn.xpb.lo_d) v(xs1.xdriversn.xbd.hi_b) v(xs1.xdriversn.xbd.lo_b)
+ v(xs1.xdriversn.xbd.lo_d) v(xs1.bn10) v(xs1.bn9) v(xs1.bn8) v(xs1.bn7) v(xs1.bn6) v(xs1.bn5)
+ v(xs1.bn4) v(xs1.bn3) v(xs1.bn2) v(xs1.bn1) v(xs1.bn0) v(xs1.bna) v(xs1.bnb) v(xs1.bnd) v(ip0)
+ v(in0) v(ip1) v(in1) v(track) v(pump) v(vdd) v(vref) v(hi) v(lo) v(dummy_lo) v(hold_a)
.endc
.end
