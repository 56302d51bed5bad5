* improved bootstrap switch driver after "A 72-dB-SNDR rail-to-rail successive approximation
* ADC using mismatch calibration techniques", section 3.3 (device names follow its figure 4;
* mn1 is the input switch of each driver, and mn12 is added here)

.subckt bootstrap VDD VSS TRACK PUMP IN GATE

* Every device that holds the full supply between two terminals in some phase is thick oxide
* (g5v0d10v5, l 0.5 um). At VDD = 1.98 V a 1.8 V device has no margin there, and IN, bottom,
* lift, GATE, tail and the loaded control lines all move past the rails for more than 0.2 ns.
* mn2, mn8, mn9 and mn10 never hold more than about 0.93 VDD and stay 1.8 V devices.
* Thick drive at ss, |vgs| 1.62 V and |vds| 0.81 V (dc sweep of the kit models): nfet 62 uA/um,
* pfet 15 uA/um, against 320 and 81 uA/um for nfet_01v8 and pfet_01v8.

* track delay
* the drivers are released by the same edge of sample_in, through a thick inverter and a
* 1.8 V one, and must let go of the bottom plates before the switch closes, so every use of
* TRACK waits for this pair. The first stage's minimum nmos discharges about 60 fF, so the
* track edge waits 1.3 ns at ff to 4 ns at ss, and the hold edge 1 to 3.3 ns
xtrack_ap track_a TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_an track_a TRACK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack_ac track_a VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xtrack_ip track_i track_a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtrack_in track_i track_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control buffers
* thick pull-ups three to four times their pull-downs for the pfet's lower drive; track_b
* drives mn12 and the next stage, track_d the rc below
xtrack_np track_b track_i VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtrack_nn track_b track_i VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_pp track_d track_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrack_pn track_d track_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* delay of track_e
* mn5 holds the bottom of c3 at ground until the boost has settled, so the charge that c3
* hands to GATE comes from VSS rather than from IN. track_e falls about 2 ns after track_i at ff
* and 4 ns at ss, against a boost that settles in 0.75 and 1.7 ns
xtrack_r track_d track_s VSS sky130_fd_pr__res_high_po w=0.35 l=24
xtrack_c track_s VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xtrack_ep track_e track_s VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtrack_en track_e track_s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump clock buffers, each drives one 0.2 pF pump capacitor
xpump_np pump_n PUMP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpump_nn pump_n PUMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpump_pp pump_p pump_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpump_pn pump_p pump_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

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
* mn5 also carries the boost current at the track edge. At 20 um it drives about four times
* what mp1 sources (62 against 15 uA/um), so bottom stays near ground under that current
xmn5 bottom track_e VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* mp2 lifts lift and mp1's 20 um gate to VDD at the hold edge, well before track_e pulls bottom down
xmp2 lift track_i VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mn12 and mn6 in series conduct only while both track_b and track_e are high, so GATE is
* released first at the track edge and pulled down last at the hold edge. mn12 holds GATE's
* 3.1 V itself, so no follower protects it. The pair discharges GATE in about 3 ns at ss
xmn12 GATE track_b tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn6 tail track_e VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* track: c3 between IN and GATE
* mp2 and mn4 take track_i, two inverter delays ahead of track_d, so the switch closes within
* about 0.5 ns of track_i at ff.
* mn3 is minimum, since it only holds lift once mn4 has pulled it down. It holds lift to
* bottom rather than to IN, because the input switches' charge pulls IN below ground at the
* hold edge while lift sits at VDD
xmn4 lift track_i bottom VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3 lift GATE bottom VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mp1 20 um at |vgs| 1.3 V is about 2.7 kohm at ss, -40 C, and the boost settles in about
* 1.7 ns at ss (benches/bootstrap.sp)
xmp1 GATE lift top top sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2 bottom GATE IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load: GATE line along the twelve drivers of one side
cwire_gate GATE VSS 50f
.ends bootstrap
