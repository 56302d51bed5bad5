on-resistance of the b10 input switches while tracking, the bootstrap pump settled first

.param period=62.5n edge=0.2n
.param delta=5m
* the pump runs for pump_warmup as in the last clocks of calibration, with the input switches
* open, then each conversion tracks one input level
.param pump_warmup={8*period}
.param cycle={16*period}
.param t1={pump_warmup+cycle}
.param t2={pump_warmup+2*cycle}
.param t3={pump_warmup+3*cycle}
.param t4={pump_warmup+4*cycle}

.include $ROOT/spice/sar_core.spice

* supplies
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref_l 1
lref vref_l vref 1n
xdecap vref 0 decap

* input levels 0 to vref in quarters, changed two clocks before each tracking phase.
* The input is an ideal source rather than the 500 ohm of the other benches, because the
* probe below draws about 100 uA through the switches and would pull a 500 ohm source 0.1 V
* off its level; at DC the switch's resistance does not depend on the source impedance
vin_source in 0 pwl(0 0 {t1-2*period} 0 {t1-2*period+5n} {0.25*vref} {t2-2*period} {0.25*vref}
+ {t2-2*period+5n} {0.5*vref} {t3-2*period} {0.5*vref} {t3-2*period+5n} {0.75*vref}
+ {t4-2*period} {0.75*vref} {t4-2*period+5n} {vref})

* b10 bottom plates held delta below the input, so each source carries the switch current
ebp_source bp_level 0 in 0 1
vbp10_p bp_level bp10_p {delta}
vbp10_n bp_level bn10_n {delta}

* sequencer outputs from clock 0 of each conversion: track from the falling edge of clock 0 to
* that of clock 2, pump high on clocks 4, 6 ... 14, and before the first conversion on clocks
* 1, 3 and 5 as at the end of calibration
vtrack track_source 0 pulse(0 {vdd} {pump_warmup+0.5*period} {edge} {edge} {2*period-edge} {cycle})
vpump_calibration pump_calibration 0 pwl(0 0 {period} 0 {period+edge} {vdd} {2*period} {vdd} {2*period+edge} 0
+ {3*period} 0 {3*period+edge} {vdd} {4*period} {vdd} {4*period+edge} 0
+ {5*period} 0 {5*period+edge} {vdd} {6*period} {vdd} {6*period+edge} 0)
vpump pump_source pump_calibration pwl(0 0 {4*period} 0 {4*period+edge} {vdd} {5*period} {vdd} {5*period+edge} 0
+ {6*period} 0 {6*period+edge} {vdd} {7*period} {vdd} {7*period+edge} 0
+ {8*period} 0 {8*period+edge} {vdd} {9*period} {vdd} {9*period+edge} 0
+ {10*period} 0 {10*period+edge} {vdd} {11*period} {vdd} {11*period+edge} 0
+ {12*period} 0 {12*period+edge} {vdd} {13*period} {vdd} {13*period+edge} 0
+ {14*period} 0 {14*period+edge} {vdd} {15*period} {vdd} {15*period+edge} 0 {16*period} 0) td={pump_warmup} r=0
rtrack track_source track 100
rpump pump_source pump 100

* both sides as in sar_core, drivers floating
xbootp vdd 0 track pump in gatep bootstrap
xbootn vdd 0 track pump in gaten bootstrap
xdriversp vdd 0 vref in gatep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bp10_p bp9_p bp8_p bp7_p bp6_p bp5_p bp4_p bp3_p bp2_p bp1_p bp0_p bpa_p bpb_p bd_p driver_bank
xdriversn vdd 0 vref in gaten 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bn10_n bn9_n bn8_n bn7_n bn6_n bn5_n bn4_n bn3_n bn2_n bn1_n bn0_n bna_n bnb_n bd_n driver_bank

.control
save v(in) v(track) v(pump) v(gatep) v(gaten) v(bp10_p) v(bn10_n) i(vbp10_p) i(vbp10_n)
let pump_warmup = 0.5u
let cycle = 1u
tran 1n 4.625u 0 10n

* the last 50 ns before each sampling instant, where the switch current flows into each bottom plate
let k = 0
while k lt 5
  let from = pump_warmup + k * cycle + 75n
  let to = from + 50n
  let level = -1
  let bottom_p = 0
  let bottom_n = 0
  let current_p = 0
  let current_n = 0
  let gate_p = -1
  let gate_n = -1
  meas tran level avg v(in) from=$&from to=$&to
  meas tran bottom_p avg v(bp10_p) from=$&from to=$&to
  meas tran bottom_n avg v(bn10_n) from=$&from to=$&to
  meas tran current_p avg i(vbp10_p) from=$&from to=$&to
  meas tran current_n avg i(vbp10_n) from=$&from to=$&to
  meas tran gate_p avg v(gatep) from=$&from to=$&to
  meas tran gate_n avg v(gaten) from=$&from to=$&to
  let ron_p = (level - bottom_p) / (-current_p)
  let ron_n = (level - bottom_n) / (-current_n)
  echo "track $&level $&ron_p $&ron_n $&gate_p $&gate_n"
  let k = k + 1
end
.endc

.end
