* nodes that hold state at power-up, which the adc bench starts at 0 V or at VDD
* state: xvcm.vcm xvcm.upper1 xvcm.upper2 xvcm.lower1 gatep gaten outp outn
* state: xbootp.top xbootp.bottom xbootp.pump_a xbootp.pump_b xbootp.lift xbootp.tail
* state: xbootn.top xbootn.bottom xbootn.pump_a xbootn.pump_b xbootn.lift xbootn.tail
* state: xlatch.dp xlatch.dn xlatch.lp xlatch.ln xlatch.q xlatch.qb

.subckt sar_core VDD VSS VREF IBIAS VIP VIN CLK SAMPLE_IN SAMPLE_TOP PUMP HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HI8 HI9 HI10 HI11 HI12 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 COMP

* input switch gates
xbootp VDD VSS SAMPLE_IN PUMP VIP gatep bootstrap
xbootn VDD VSS SAMPLE_IN PUMP VIN gaten bootstrap

* p side drivers
* sizes per weight from the table in driver.spice (tau under 5 ns, dac_settling bench)
xdp10 VDD VSS VREF VIP gatep HI10 LO10 bp10 driver wsw=16 wp=8 wn=2
xdp9 VDD VSS VREF VIP gatep HI9 LO9 bp9 driver wsw=8 wp=4 wn=1
xdp8 VDD VSS VREF VIP gatep HI8 LO8 bp8 driver wsw=4 wp=2 wn=0.5
xdp7 VDD VSS VREF VIP gatep HI7 LO7 bp7 driver wsw=2 wp=1 wn=0.42
xdp6 VDD VSS VREF VIP gatep HI6 LO6 bp6 driver wsw=1 wp=1 wn=0.42
xdp5 VDD VSS VREF VIP gatep HI5 LO5 bp5 driver wsw=0.5 wp=0.5 wn=0.42
xdp4 VDD VSS VREF VIP gatep HI4 LO4 bp4 driver wsw=0.42 wp=0.42 wn=0.42
xdp3 VDD VSS VREF VIP gatep HI3 LO3 bp3 driver wsw=0.42 wp=0.42 wn=0.42
xdp2 VDD VSS VREF VIP gatep HI2 LO2 bp2 driver wsw=0.42 wp=0.42 wn=0.42
xdp1 VDD VSS VREF VIP gatep HI1 LO1 bp1 driver wsw=0.42 wp=0.42 wn=0.42
xdp0 VDD VSS VREF VIP gatep HI0 LO0 bp0 driver wsw=0.42 wp=0.42 wn=0.42
xdppa VDD VSS VREF VIP VSS HI11 LO11 bppa driver wsw=0.42 wp=1 wn=0.42
xdppb VDD VSS VREF VIP VSS HI12 LO12 bppb driver wsw=0.42 wp=1 wn=0.42
xdpd VDD VSS VREF VIP gatep VSS sample_n bpd driver wsw=0.42 wp=0.42 wn=0.42

* n side drivers, hi and lo swapped
xdn10 VDD VSS VREF VIN gaten LO10 HI10 bn10 driver wsw=16 wp=8 wn=2
xdn9 VDD VSS VREF VIN gaten LO9 HI9 bn9 driver wsw=8 wp=4 wn=1
xdn8 VDD VSS VREF VIN gaten LO8 HI8 bn8 driver wsw=4 wp=2 wn=0.5
xdn7 VDD VSS VREF VIN gaten LO7 HI7 bn7 driver wsw=2 wp=1 wn=0.42
xdn6 VDD VSS VREF VIN gaten LO6 HI6 bn6 driver wsw=1 wp=1 wn=0.42
xdn5 VDD VSS VREF VIN gaten LO5 HI5 bn5 driver wsw=0.5 wp=0.5 wn=0.42
xdn4 VDD VSS VREF VIN gaten LO4 HI4 bn4 driver wsw=0.42 wp=0.42 wn=0.42
xdn3 VDD VSS VREF VIN gaten LO3 HI3 bn3 driver wsw=0.42 wp=0.42 wn=0.42
xdn2 VDD VSS VREF VIN gaten LO2 HI2 bn2 driver wsw=0.42 wp=0.42 wn=0.42
xdn1 VDD VSS VREF VIN gaten LO1 HI1 bn1 driver wsw=0.42 wp=0.42 wn=0.42
xdn0 VDD VSS VREF VIN gaten LO0 HI0 bn0 driver wsw=0.42 wp=0.42 wn=0.42
xdnpa VDD VSS VREF VIN VSS LO11 HI11 bnpa driver wsw=0.42 wp=1 wn=0.42
xdnpb VDD VSS VREF VIN VSS LO12 HI12 bnpb driver wsw=0.42 wp=1 wn=0.42
xdnd VDD VSS VREF VIN gaten VSS sample_n bnd driver wsw=0.42 wp=0.42 wn=0.42

* dummy pull-down while the inputs are not tracked
* minimum inverter, its load is two 0.42 um driver inputs
xsample_n_p sample_n SAMPLE_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsample_n_n sample_n SAMPLE_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
