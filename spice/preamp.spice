.subckt preamp VDD VSS INP INN OUTP OUTN PB

* tail
* 1.25 bias units give 13 uA at the tt tail voltage, a third of the former 40 uA; the noise
* is set by the output capacitance at a given gain, so it hardly moves
* gm/id 12 at l 1 (pfet_01v8_lvt tt table), wide for a low vdsat, because the tail
* has the least headroom at ss with the inputs at the top of their window
xmtail tail PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* input pair
* gm/id 15 at l 1 (pfet_01v8_lvt tt table), l 1 for gm/gds 70 against the load
* w 48, half the former width: at w 32 the smaller drain capacitance raised the noise to
* 0.254 mV at ff, and longer loads for more gain push the pair out of saturation at
* ff, 105 C, 1.62 V with high resistors (gain 0.8 with l 256)
* wells stay on vdd, because the body effect lifts the tail and keeps the pair
* saturated at ff, 105 C with high resistors
* the pair inverts, so outp is the drain of the inn device
xminp OUTN INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=98.32 ps=98.32
xminn OUTP INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=98.32 ps=98.32

* loads
* three times the former length for the third of the current (runs of benches/comparator_noise.sp)
xrp OUTP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=192
xrn OUTN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=192

.ends preamp
