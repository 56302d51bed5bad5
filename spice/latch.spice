.subckt latch VDD VSS CLK INP INN COMP

* clock buffer
* minimum first stage, second stage 2x for the tail and reset gates
xbn1 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn2 clki clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2 clki clkb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail switch
* 1 mV resolves in 1.0 ns at ss with this tail (ss run of benches/comparator.sp)
xtail tail clki VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* lvt because pfet_01v8 has a vth near 0.9 V at ss (pfet_01v8 ss table) against about 1 V of gate drive
* w 4 keeps the load on the preamp outputs small
xinp dp INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dn INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regeneration
* minimum length for speed, same delay figure as the tail
xcp lp ln dp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn ln lp dn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp lp ln VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn ln lp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to ground
* minimum switches, each node is a few fF
xrdp dp clki VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdn dn clki VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrlp lp clki VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrln ln clki VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* equalizer
* shorts lp to ln while they reset, so that the falling output pulls the other one up instead
* of kicking it below ground through their coupling. Drawn as two mirrored halves of 0.42 um;
* wider ones did not lower the stress figure (ff runs of benches/comparator.sp, 0.42 to 1.5 um)
xeq lp clki ln VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverters
* lp and ln rise together to about 0.8 V before they split (ff run of benches/comparator.sp),
* so the nmos is kept narrow to hold the threshold above that. The pmos is 1.68 um because at
* 0.84 um that common rise kicked lpb and lnb 30 mV past VDD for 0.2 ns at ff
xon1 lpb lp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop1 lpb lp VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04
xon2 lnb ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop2 lnb ln VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04

* sr latch
* the set devices pull q or qb up while lnb or lpb is low, and the weak cross-coupled
* inverters hold the state through the reset phase. It has no stacked devices, because the
* floating middle node of a nand stack is kicked 0.2 V below ground by its gates and holds
* the device above it beyond VDD
xsetq q lnb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04
xsetqb qb lpb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04
* keepers: the nmos is long so that a set device overpowers it by about four to one, and the
* pmos is 1 um because at 0.42 um a set device's gate kicked q 6 mV past VDD for 0.2 ns at ff
xholdqp q qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdqn q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdqbp qb q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdqbn qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
* 2x inverter for the sequencer flip-flop and its wire
xcompn COMP qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcompp COMP qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04

.ends latch
