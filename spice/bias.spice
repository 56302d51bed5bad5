.subckt bias VDD VSS IBIAS PB PC

* nmos input branch
* the cascode gate sits i*r1 above the mirror gate, so one branch biases both
xr1 IBIAS ngate VSS sky130_fd_pr__res_high_po w=0.69 l=60
* gm/id 12 at l 1 (nfet_01v8 tt table)
xmn1 nsrc1 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/id 15 at l 0.5 (nfet_01v8 tt table)
xmc1 ngate IBIAS nsrc1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos output branch
* copies of the input branch
xmn2 nsrc2 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 PC IBIAS nsrc2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos branch
* pc sits i*r2 below pb, which puts the unit near the drain voltage of the preamp tail
xr2 PB PC VSS sky130_fd_pr__res_high_po w=0.69 l=70
* gm/id 12 at l 1 (pfet_01v8_lvt tt table), the unit of the preamp tail
xmp1 psrc PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* gm/id 12 at l 0.5 (pfet_01v8_lvt tt table)
xmpc1 PB PC psrc VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends bias
