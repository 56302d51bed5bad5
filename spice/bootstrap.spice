* improved bootstrap switch driver after "A 72-dB-SNDR rail-to-rail successive approximation
* ADC using mismatch calibration techniques", section 3.3 (device names follow its figure 4;
* mn1 is the input switch of each driver)

.subckt bootstrap VDD VSS TRACK PUMP IN GATE

* control buffers
xtrack_np track_b TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrack_nn track_b TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack_pp track_d track_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrack_pn track_d track_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* recharge of c3 while PUMP is high
* 2 um at 1.3 V overdrive gives about 1 kohm (0.24 mA/um at vgs 1.3, nfet_01v8_lvt ss table), so c3 recovers in one pump phase
xmn10 top pump_b VDD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bootstrap capacitor
* 1.2 pF against about 0.3 pF on GATE keeps 0.8 of VDD across the switches
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* hold: bottom and GATE to VSS, mp1 off
xmn5 bottom track_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 lift track_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn7 GATE VDD tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6 tail track_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* track: c3 between IN and GATE
* mp1 4 um at |vgs| 1.62 V sources 0.33 mA (pfet_01v8 ss table) and lifts GATE in about 3 ns
xmn4 lift track_d bottom VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp1 GATE lift top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 bottom GATE IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 lift GATE IN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire load: GATE line along the twelve drivers of one side
cwire_gate GATE VSS 50f
.ends bootstrap
