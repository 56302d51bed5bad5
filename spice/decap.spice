.subckt decap VREF VSS

* gate-oxide capacitors, about 15.6 pF each at tt
* l = 10 um keeps the channel time constant near 0.3 ns, well below a DAC step
xmos1 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58
xmos2 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58
xmos3 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58
xmos4 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58
xmos5 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58
xmos6 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=10 ad=58 as=58 pd=400.58 ps=400.58

* mim stacked over the same area, about 5 pF each at tt
xmim1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmim2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmim3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmim4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends decap
