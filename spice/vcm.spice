.subckt vcm VDD VSS VREF SAMPLE TOPP TOPN

* divider to 0.4 VREF
* five equal 8 kohm units, three above vcm and two below, so the ratio holds over process.
* 9.6 kohm at vcm against about 28 pF with the top plates settles vcm within 50 mV in about 1 us
xr1 VREF upper1 VSS sky130_fd_pr__res_high_po w=0.35 l=7.2
xr2 upper1 upper2 VSS sky130_fd_pr__res_high_po w=0.35 l=7.2
xr3 upper2 vcm VSS sky130_fd_pr__res_high_po w=0.35 l=7.2
xr4 vcm lower1 VSS sky130_fd_pr__res_high_po w=0.35 l=7.2
xr5 lower1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7.2

* decoupling, about 12 pF
* kept small because the top plates (11.6 pF) already hold vcm while tracking and a larger
* capacitor slows the start-up from VDD. lvt pfets with their wells at VDD stay inverted at
* 0.6 V (vth 0.55 V at ss, pfet_01v8_lvt ss table)
xcdec1 VDD vcm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcdec2 VDD vcm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=15 ad=14.5 as=14.5 pd=100.58 ps=100.58

* top-plate switches
* lvt, because a standard device with its source at 0.6 V has under 0.1 V of overdrive at ss and
* slews the tracking charge off the top plate too slowly. 8 um passes 0.5 mA at vgs 0.95 V
* (73 uA/um, nfet_01v8_lvt ss table). It leaks about 5 nA/um at vgs 0.1 V at ff (nfet_01v8_lvt ff
* table), which matters only while a top plate sits below ground at the ends of the input range
xtopp TOPP SAMPLE vcm VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtopn TOPN SAMPLE vcm VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends vcm
