comparator input-referred noise, a .noise estimate at the balance point

.param vcm = 0.6
.param ctop = 5.8p
.param cwire = 0.46p

* klu breaks .noise
.options sparse

* supplies, with the latch held in reset
vdd vdd 0 {vdd}
ib vdd ibias {ibias}
vclk clksrc 0 {vdd}
rclk clksrc clk 500

* differential drive of the bottom plates
vdm dm 0 dc 0 ac 1
vbot botsrc 0 {vref/2}
ebotp botpsrc botsrc dm 0 0.5
ebotn botnsrc botsrc dm 0 -0.5

* the test fixture adds no noise of its own, so only the comparator is counted
rbotp botpsrc botp 500 noisy=0
rbotn botnsrc botn 500 noisy=0
cdacp botp topp {ctop}
cdacn botn topn {ctop}
cwirep topp 0 {cwire}
cwiren topn 0 {cwire}
vcmsrc cm 0 {vcm}
rholdp cm topp 1g noisy=0
rholdn cm topn 1g noisy=0

* comparator
xbias vdd 0 ibias pb pc bias
xpre vdd 0 topp topn outp outn pb preamp
xlatch vdd 0 clk outp outn comp latch

.control
op
let outcm = 0.5*(v(outp) + v(outn))
echo "preamp output common mode $&outcm V"
set outcm = "$&outcm"

ac dec 10 100k 10g
let gainac = mag(v(outp) - v(outn))/mag(v(topp) - v(topn))
let gain = gainac[0]
meas ac bandwidth when gainac=$&gain*0.7071
let bandwidth_mhz = bandwidth/1e6
echo "gain = $&gain"
echo "preamp bandwidth $&bandwidth_mhz MHz"
set gain = "$&gain"

* output noise from 1 kHz to 10 GHz, which takes in the whole preamp band,
* referred to the input by the dc gain
* onoise_total is already an rms value
noise v(outp, outn) vdm dec 20 1k 10g
setplot noise2
let noise_mv = 1000*onoise_total/$gain
echo "noise_mv is a .noise estimate of the preamp with the latch input load, latch noise not included"

* an operating point that fell back to a transient one gives no figure
if $outcm > 0.3 and $outcm < 1.0
  echo "noise_mv = $&noise_mv"
else
  echo "operating point not reached, no noise figure"
end
.endc

.end
