preamplifier gain at the balance point

* the tail mirrors one bias unit at 10 uA, as spice/bias.spice sets it, without the cascode
vdd vdd 0 {vdd}
ib pb 0 {ibias}
xunit pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* inputs at the top-plate level through the bench source resistance
vcm cm 0 0.6
vdm dm 0 dc 0 ac 1
ep inpsrc cm dm 0 0.5
en innsrc cm dm 0 -0.5
rinp inpsrc inp 500
rinn innsrc inn 500

xdut vdd 0 inp inn outp outn pb preamp

* the latch's input pair as the load
xloadp vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
let supply_ua = -1e6*i(vdd)
echo "supply_ua = $&supply_ua"
let output_cm = 0.5*(v(outp) + v(outn))
echo "output_cm_v = $&output_cm"
ac dec 10 100k 1g
let response = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
let gain = response[0]
echo "gain = $&gain"
.endc

.end
