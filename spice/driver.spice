* sampling switch and bottom-plate driver of one weight
* wsw, wp and wn are the widths in um of the input switch, pull-up and pull-down, wh that of the
* pull-up's gate driver and lpd the pull-down length, set per weight in the driver bank of sar_core.spice

.subckt driver VDD VSS VREF IN GATE HI LO BP wsw=0.42 wp=0.42 wn=0.42 lpd=0.15 wh=1

* input switch
* lvt because the bootstrapped gate leaves about 0.35 V of overdrive at IN = 1.5 V and ss
xmn1 IN GATE BP VSS sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}

* level shift to VREF
* thick oxide, because a 1.8 V device with its gate at VDD and its drain at ground holds the
* whole 1.98 V at ff, and ringing or a kick of a millivolt takes it over. Every stage runs
* from VREF, and VDD reaches no device. The hi_b inverter drives the pull-up directly, so its
* pmos takes wh (about 9 uA/um at |vgs| 1.5 V, pfet_g5v0d10v5 ss table) for a rise in about
* 0.5 ns at ss, and the nmos half of it (66 uA/um at vgs 1.62 V)
xhi_p hi_b HI VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w={wh} l=0.5 ad={wh*0.29} as={wh*0.29} pd={2*wh+0.58} ps={2*wh+0.58}
xhi_n hi_b HI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wh/2} l=0.5 ad={wh*0.145} as={wh*0.145} pd={wh+0.58} ps={wh+0.58}
xlo_p lo_b LO VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_n lo_b LO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-down gate buffer on VREF
xlo_dp lo_d lo_b VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo_dn lo_d lo_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* split-gate output stage
* both gates swing between ground and VREF, so a plate that a DAC step kicks below ground
* leaves each device about 0.3 V under 1.98 V. hi_b at VREF keeps the pull-up off for any
* input up to VREF while the plate tracks
xmp BP hi_b VREF VREF sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmn BP lo_d VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lpd} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends driver
