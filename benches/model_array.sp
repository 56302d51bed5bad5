both arrays with their top-plate load, the vcm level and the top-plate switch leakage

* supplies
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref_l 1
lref vref_l vref 1n
xdecap vref 0 decap

* vcm with the top-plate switches on and the preamplifier on the top plates
vsample_on sample_on 0 {vdd}
xvcm_on vdd 0 vref sample_on topp_on topn_on vcm
ib_on vdd ibias_on {ibias}
xbias_on vdd 0 ibias_on pb_on pc_on bias
xpre_on vdd 0 topp_on topn_on outp_on outn_on pb_on preamp

* both arrays, every port held by a source, as in a decision
vtopp topp 0 dc {0.4*vref} ac 0
vtopn topn 0 dc {0.4*vref} ac 0
vpb10 pb10 0 dc 0 ac 0
vpb9 pb9 0 dc 0 ac 0
vpb8 pb8 0 dc 0 ac 0
vpb7 pb7 0 dc 0 ac 0
vpb6 pb6 0 dc 0 ac 0
vpb5 pb5 0 dc 0 ac 0
vpb4 pb4 0 dc 0 ac 0
vpb3 pb3 0 dc 0 ac 0
vpb2 pb2 0 dc 0 ac 0
vpb1 pb1 0 dc 0 ac 0
vpb0 pb0 0 dc 0 ac 0
vppa ppa 0 dc 0 ac 0
vppb ppb 0 dc 0 ac 0
vpbd pbd 0 dc 0 ac 0
vnb10 nb10 0 dc 0 ac 0
vnb9 nb9 0 dc 0 ac 0
vnb8 nb8 0 dc 0 ac 0
vnb7 nb7 0 dc 0 ac 0
vnb6 nb6 0 dc 0 ac 0
vnb5 nb5 0 dc 0 ac 0
vnb4 nb4 0 dc 0 ac 0
vnb3 nb3 0 dc 0 ac 0
vnb2 nb2 0 dc 0 ac 0
vnb1 nb1 0 dc 0 ac 0
vnb0 nb0 0 dc 0 ac 0
vnpa npa 0 dc 0 ac 0
vnpb npb 0 dc 0 ac 0
vnbd nbd 0 dc 0 ac 0
xcdacp topp pb10 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 ppa ppb pbd 0 cdac
xcdacn topn nb10 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 npa npb nbd 0 cdac

* top-plate load: switches off, preamplifier at the balance point
vsample sample 0 0
xvcm vdd 0 vref sample topp topn vcm
ib vdd ibias {ibias}
xbias vdd 0 ibias pb pc bias
xpre vdd 0 topp topn outp outn pb preamp

* switch leakage: the P top plate swept, the N one at the vcm level
vsample_leak sample_leak 0 0
vleakp topp_leak 0 dc 0
vleakn topn_leak 0 dc {0.4*vref}
xvcm_leak vdd 0 vref sample_leak topp_leak topn_leak vcm

.control
set numdgt=8
set frequency = 1e6

op
let vcm_v = v(xvcm_on.vcm)
echo "vcm_v = $&vcm_v"
alter vtopp dc = $&vcm_v
alter vtopn dc = $&vcm_v
alter vleakn dc = $&vcm_v

* the caps are linear, so the top plates may sit at the vcm level for the weights
* charge of each port onto its held top plate, both sides at once
foreach port b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 pa pb bd
  alter @vp{$port}[acmag] = 1
  alter @vn{$port}[acmag] = 1
  ac lin 1 $frequency $frequency
  let weight_p = imag(i(vtopp))/(2*pi*$frequency)
  let weight_n = imag(i(vtopn))/(2*pi*$frequency)
  echo "weight_p_$port = $&weight_p"
  echo "weight_n_$port = $&weight_n"
  alter @vp{$port}[acmag] = 0
  alter @vn{$port}[acmag] = 0
end

* whole top node, the other top plate and every port at ac ground
alter @vtopp[acmag] = 1
ac lin 1 $frequency $frequency
let total_p = -imag(i(vtopp))/(2*pi*$frequency)
echo "total_p = $&total_p"
alter @vtopp[acmag] = 0
alter @vtopn[acmag] = 1
ac lin 1 $frequency $frequency
let total_n = -imag(i(vtopn))/(2*pi*$frequency)
echo "total_n = $&total_n"
alter @vtopn[acmag] = 0

* both top plates in antiphase, as in a decision, for the preamplifier's differential load
alter @vtopp[acmag] = 1
alter @vtopn[acmag] = 1
alter @vtopn[acphase] = 180
ac lin 1 $frequency $frequency
let differential_p = -imag(i(vtopp))/(2*pi*$frequency)
let differential_n = imag(i(vtopn))/(2*pi*$frequency)
echo "differential_p = $&differential_p"
echo "differential_n = $&differential_n"
alter @vtopp[acmag] = 0
alter @vtopn[acmag] = 0
alter @vtopn[acphase] = 0

* current from the off switch into the top plate
foreach level -0.2 -0.1 -0.05 0 0.1 0.3 0.6 1.0
  alter vleakp dc = $level
  op
  let leak_i = i(vleakp)
  echo "leak $level $&leak_i"
end
.endc

.end
