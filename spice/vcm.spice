.subckt vcm VDD VSS VREF SAMPLE TOPP TOPN

* divider to 0.4 VREF
* five equal 8 kohm units, three above vcm and two below, so the ratio holds over process.
* 9.6 kohm at vcm against about 25 pF with the top plates settles vcm within 50 mV in about 1 us
xr1 VREF upper1 VSS sky130_fd_pr__res_high_po w=0.35 l=7.2
xr2 upper1 upper2 VSS sky130_fd_pr__res_high_po w=0.35 l=7.2
xr3 upper2 vcm VSS sky130_fd_pr__res_high_po w=0.35 l=7.2
xr4 vcm lower1 VSS sky130_fd_pr__res_high_po w=0.35 l=7.2
xr5 lower1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7.2

* decoupling, about 12 pF
* kept small because the top plates already hold vcm while tracking and a larger
* capacitor slows the start-up from VDD. lvt pfets with their wells at VDD stay inverted at
* 0.6 V (vth 0.55 V at ss, pfet_01v8_lvt ss table)
xcdec1 VDD vcm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcdec2 VDD vcm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58

* top-plate switches
* standard threshold, because at the first decision a top plate reaches VCM - 0.75 a, -0.06 V
* at ff and -0.12 V at ss with the drawn array (runs of benches/dac_settling.sp), and at
* -0.064 to -0.106 V and 105 C an lvt 8 um with its gate at ground leaks 19 to 50 nA, this one
* 0.4 to 1.6 nA. 16 um keeps the on-resistance near 205 ohm at ss, -40 C, 1.62 V with its
* source at 0.6 V, about that of the lvt 8 um it replaces
xtopp TOPP SAMPLE vcm VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtopn TOPN SAMPLE vcm VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends vcm
