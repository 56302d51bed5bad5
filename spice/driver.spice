* sampling switch and bottom-plate driver of one weight
* wsw, wp and wn are the widths in um of the input switch, pull-up and pull-down, set per weight
* in the driver bank of sar_core.spice

.subckt driver VDD VSS VREF IN GATE HI LO BP wsw=0.42 wp=0.42 wn=0.42

* input switch
* lvt because the bootstrapped gate leaves about 0.35 V of overdrive at IN = 1.5 V and ss
xmn1 IN GATE BP VSS sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}

* gate buffers
xhi_p hi_b HI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi_n hi_b HI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlo_p lo_b LO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo_n lo_b LO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlo_dp lo_d lo_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo_dn lo_d lo_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* split-gate output stage
* the pull-up well sits at VREF, and hi_b at VDD (above VREF) keeps it off while BP floats
xmp BP hi_b VREF VREF sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmn BP lo_d VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends driver
