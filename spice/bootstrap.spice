* improved bootstrap switch driver after "A 72-dB-SNDR rail-to-rail successive approximation
* ADC using mismatch calibration techniques", section 3.3 (device names follow its figure 4;
* mn1 is the input switch of each driver, and mn12 and mn13 are added here)

.subckt bootstrap VDD VSS TRACK PUMP IN GATE

* control buffers
* track_b switches first and track_e last. At the hold edge mp1's gate is lifted before GATE
* and bottom are pulled down, and at the track edge bottom is held until c3 has shared its
* charge with GATE, because a floating bottom is dragged 0.7 V below ground.
* 1.68 um pull-ups keep the overshoot of track_b and track_d at their rails under 5 mV
xtrack_np track_b TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtrack_nn track_b TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrack_pp track_d track_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtrack_pn track_d track_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* delay of track_e, about 0.5 ns (9 kohm into 53 fF)
* an rc rather than a weak inverter, because a weakly driven node is kicked far past the rails
* by the drains of mn5 and mn6. The inverter drives the 28 um of mn5 and mn6
xtrack_r track_d track_s VSS sky130_fd_pr__res_high_po w=0.35 l=8
xtrack_c track_s VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xtrack_ep track_e track_s VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_en track_e track_s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pump clock buffers, each drives one 0.2 pF pump capacitor
xpump_np pump_n PUMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpump_nn pump_n PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpump_pp pump_p pump_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpump_pn pump_p pump_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charge pump
* pump_b follows PUMP, so it rests at VDD while PUMP is low and mn10 stays off during tracking.
* lvt devices because their sources sit at VDD (vth 0.69 V at ss before body effect, nfet_01v8_lvt ss table)
xmn8 pump_a pump_b VDD VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn9 pump_b pump_a VDD VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 pump_a pump_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 pump_b pump_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* pump swing
* c4 and c5 divide the swing to 0.79 VDD, so mn10's gate stays within one VDD of its drain
* when the recharge starts from 0.86 VDD, and the pump pair sees under one VDD
xc4 pump_a VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc5 pump_b VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* recharge of c3 while PUMP is high
* 2 um at 1.3 V overdrive gives about 1 kohm (0.24 mA/um at vgs 1.3, nfet_01v8_lvt ss table), so c3 recovers in one pump phase
xmn10 top pump_b VDD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bootstrap capacitor
* 1.2 pF against about 0.3 pF on GATE keeps 0.8 of VDD across the switches
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* hold: bottom and GATE to VSS, mp1 off
* mn5 is wide to hold bottom within 25 mV of ground while c3 charges GATE at the track edge
xmn5 bottom track_e VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmp2 lift track_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* mn12 and mn6 in series conduct only while both track_b and track_e are high, so GATE is
* released first at the track edge and pulled down last at the hold edge. mn7 is ten times
* as wide as mn12, so it stays a follower whose source holds near VDD - vth while GATE is
* above VDD. mn12 is narrow because its channel charge lands on GATE when it turns off
xmn7 GATE VDD tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn12 tail track_b mid VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn6 mid track_e VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy, turned on by track_d as mn12 turns off, takes back the charge that mn12 leaves on
* tail and GATE (about 20 mV below ground without it). 1.25 um is a compromise between two
* corners of benches/bootstrap.sp. With 1 um GATE sat 5 mV below ground for 0.2 ns at a track
* edge at ff (mn7 gate to drain 1.9855 V), and with 1.5 um the charge that mn13 leaves on tail
* at the hold edge put 1.9852 V across mn7 at ss
xmn13 tail track_d tail VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* track: c3 between IN and GATE
* mn4 is long to slow the fall of lift, which spreads the charge that c3 hands to GATE.
* mn3 holds lift to bottom rather than to IN, because the input switches' charge pulls IN
* below ground at the hold edge while lift sits at VDD
xmn4 lift track_d bottom VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 lift GATE bottom VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* mp1 4 um at |vgs| 1.62 V sources 0.33 mA (pfet_01v8 ss table) and lifts GATE in about 3 ns
xmp1 GATE lift top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 bottom GATE IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load: GATE line along the twelve drivers of one side
cwire_gate GATE VSS 50f
.ends bootstrap
