.subckt preamp VDD VSS INP INN OUTP OUTN PB

* tail
* 3.75 bias units give 40 uA at the tt tail voltage
* gm/id 12 at l 1 (pfet_01v8_lvt tt table), wide for a low vdsat, because the tail
* has the least headroom at ss with the inputs at the top of their window
xmtail tail PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58

* input pair
* gm/id 14 at l 1 (pfet_01v8_lvt tt table), l 1 for gm/gds 70 against the load
* wells stay on vdd, because the body effect lifts the tail and keeps the pair
* saturated at ff, 105 C with high resistors
* the pair inverts, so outp is the drain of the inn device
xminp OUTN INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xminn OUTP INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* loads
* gain 8 with the pair gm (tt run of benches/comparator_noise.sp)
xrp OUTP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=64
xrn OUTN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=64

* estimated wire load to the latch
cwp OUTP VSS 10f
cwn OUTN VSS 10f

.ends preamp
