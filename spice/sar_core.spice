* nodes that hold state at power-up, which the adc bench starts at 0 V or at VDD
* state: xvcm.vcm xvcm.upper1 xvcm.upper2 xvcm.lower1 gatep gaten outp outn
* state: xbootp.top xbootp.bottom xbootp.pump_a xbootp.pump_b xbootp.lift xbootp.tail
* state: xbootn.top xbootn.bottom xbootn.pump_a xbootn.pump_b xbootn.lift xbootn.tail
* state: xlatch.dp xlatch.dn xlatch.lp xlatch.ln xlatch.q xlatch.qb

* bottom-plate drivers of one side, also included by the front-end benches

.subckt driver_bank VDD VSS VREF IN GATE HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HI8 HI9 HI10 HI11 HI12
+ LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 DUMMY_LO
+ B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 PA PB BD

* binary weights
* the output stage scales with the series load of each weight (b10 about 2.3 pF at cap high),
* from about 4.8 kohm um for the pull-up (63 uA/um at |vgs| 1.5 V, pfet_01v8 ss table) and
* 1.45 kohm um for the pull-down, whose gate now rises only to VREF (285 uA/um at vgs 1.5 V
* against 345 uA/um at 1.62 V, nfet_01v8 ss table), for tau under 5 ns, and under 7 ns for
* b10 to b7, which need only four. The pull-up's thick gate driver scales with the pull-up
xb10 VDD VSS VREF IN GATE HI10 LO10 B10 driver wsw=16 wp=8 wn=2.4 wh=4
xb9 VDD VSS VREF IN GATE HI9 LO9 B9 driver wsw=8 wp=4 wn=1.2 wh=2
xb8 VDD VSS VREF IN GATE HI8 LO8 B8 driver wsw=4 wp=2 wn=0.6
* minimum pull-down from b7 down, and minimum pull-up from b4 down
xb7 VDD VSS VREF IN GATE HI7 LO7 B7 driver wsw=2 wp=1 wn=0.42
xb6 VDD VSS VREF IN GATE HI6 LO6 B6 driver wsw=1 wp=1 wn=0.42
xb5 VDD VSS VREF IN GATE HI5 LO5 B5 driver wsw=0.5 wp=0.5 wn=0.42
xb4 VDD VSS VREF IN GATE HI4 LO4 B4 driver wsw=0.42 wp=0.42 wn=0.42
xb3 VDD VSS VREF IN GATE HI3 LO3 B3 driver wsw=0.42 wp=0.42 wn=0.42
xb2 VDD VSS VREF IN GATE HI2 LO2 B2 driver wsw=0.42 wp=0.42 wn=0.42
xb1 VDD VSS VREF IN GATE HI1 LO1 B1 driver wsw=0.42 wp=0.42 wn=0.42
xb0 VDD VSS VREF IN GATE HI0 LO0 B0 driver wsw=0.42 wp=0.42 wn=0.42

* redundant pair
* sized as b6, whose 64 units each of them equals. The pair never samples, so its switch is held off
xpa VDD VSS VREF IN VSS HI11 LO11 PA driver wsw=0.42 wp=1 wn=0.42
xpb VDD VSS VREF IN VSS HI12 LO12 PB driver wsw=0.42 wp=1 wn=0.42

* sampling dummy, pulled down only
* minimum pull-down, because its channel charge at turn-off lands on one unit and a 4 um long
* device kicked the plate 0.5 V below ground while it floated for the bootstrap's track delay
xbd VDD VSS VREF IN GATE VSS DUMMY_LO BD driver wsw=0.42 wp=0.42 wn=0.42
.ends driver_bank

.subckt sar_core VDD VSS VREF IBIAS VIP VIN CLK SAMPLE_IN SAMPLE_TOP PUMP HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HI8 HI9 HI10 HI11 HI12 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 COMP

* input pins
* about 1.8 pF each, so the charge that the switches and the top-plate release kick back
* lands on the pin rather than on the source
xcinp VIP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn VIN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* input switch gates
xbootp VDD VSS SAMPLE_IN PUMP VIP gatep bootstrap
xbootn VDD VSS SAMPLE_IN PUMP VIN gaten bootstrap

* bottom-plate drivers, the n side with hi and lo swapped
xdriversp VDD VSS VREF VIP gatep HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HI8 HI9 HI10 HI11 HI12 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 sample_n bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bppa bppb bpd driver_bank
xdriversn VDD VSS VREF VIN gaten LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HI8 HI9 HI10 HI11 HI12 sample_n bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnpa bnpb bnd driver_bank

* dummy pull-down while the inputs are not tracked
* sample_n falls with sample_in, so the dummy lets go of its plate before its switch closes,
* and rises only once sample_d, sample_in delayed by about 8 ns at ff and 18 ns at ss, has
* fallen too, so the pull-down takes the plate after the bootstrap has opened the switch rather
* than fighting it. Thick oxide throughout, because a 1.8 V gate on VDD holds the whole 1.98 V
* at ff and the bootstraps kick sample_in a millivolt past VDD at each track edge
xdelay_ap sample_a SAMPLE_IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_an sample_a SAMPLE_IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdelay_r sample_a sample_r VSS sky130_fd_pr__res_high_po w=0.35 l=80
xdelay_c sample_r VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdelay_bp sample_d sample_r VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_bn sample_d sample_r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_n_pd sample_stack sample_d VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_n_p sample_n SAMPLE_IN sample_stack VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_n_nd sample_n sample_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_n_n sample_n SAMPLE_IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* arrays
xcdacp topp bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bppa bppb bpd VSS cdac
xcdacn topn bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnpa bnpb bnd VSS cdac

* common mode, reference and bias
xvcm VDD VSS VREF SAMPLE_TOP topp topn vcm
xdecap VREF VSS decap
xbias VDD VSS IBIAS pb pc bias

* comparator
xpreamp VDD VSS topp topn outp outn pb preamp
xlatch VDD VSS CLK outp outn COMP latch

* estimated wiring: VREF trunk to the 28 drivers
cwire_vref VREF VSS 200f
.ends sar_core
