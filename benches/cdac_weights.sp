extracted weights of one capacitor array, charge into the held top plate

* every port held at 0 V, so each source current is the charge that one drive delivers
vtop top 0 dc 0 ac 0
vb10 b10 0 dc 0 ac 0
vb9 b9 0 dc 0 ac 0
vb8 b8 0 dc 0 ac 0
vb7 b7 0 dc 0 ac 0
vb6 b6 0 dc 0 ac 0
vb5 b5 0 dc 0 ac 0
vb4 b4 0 dc 0 ac 0
vb3 b3 0 dc 0 ac 0
vb2 b2 0 dc 0 ac 0
vb1 b1 0 dc 0 ac 0
vb0 b0 0 dc 0 ac 0
vpa pa 0 dc 0 ac 0
vpb pb 0 dc 0 ac 0
vbd bd 0 dc 0 ac 0
vvss vss 0 dc 0

xdut top b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 pa pb bd vss cdac

.control
set ports = ( b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 pa pb bd )
set frequency = 1e6

* transcapacitance of each port onto the top plate
foreach port $ports
  alter @v{$port}[acmag] = 1
  ac lin 1 $frequency $frequency
  let charge = imag(i(vtop))/(2*pi*$frequency)
  set c_{$port} = "$&charge"
  alter @v{$port}[acmag] = 0
end

* total capacitance at the top plate
alter @vtop[acmag] = 1
ac lin 1 $frequency $frequency
let c_top = -imag(i(vtop))/(2*pi*$frequency)
let c_b10 = $c_b10
let c_b9 = $c_b9
let c_b8 = $c_b8
let c_b7 = $c_b7
let c_b6 = $c_b6
let c_b5 = $c_b5
let c_b4 = $c_b4
let c_b3 = $c_b3
let c_b2 = $c_b2
let c_b1 = $c_b1
let c_b0 = $c_b0
let c_pa = $c_pa
let c_pb = $c_pb
let c_bd = $c_bd

* unit of a raw code, from the sampling array (b10 to b0 and the dummy)
let sampling = c_b10 + c_b9 + c_b8 + c_b7 + c_b6 + c_b5 + c_b4 + c_b3 + c_b2 + c_b1 + c_b0 + c_bd
let unit = sampling/2048
let bottom = sampling + c_pa + c_pb
let parasitic_share = (c_top - bottom)/c_top
let unit_ff = unit*1e15
let top_ff = c_top*1e15
echo "unit_ff = $&unit_ff"
echo "top_ff = $&top_ff"
echo "parasitic_share = $&parasitic_share"

* error of each weight against its ideal share, in raw codes
let ideal_b10 = 1024
let ideal_b9 = 512
let ideal_b8 = 256
let ideal_b7 = 128
let ideal_b6 = 64
let ideal_b5 = 32
let ideal_b4 = 16
let ideal_b3 = 8
let ideal_b2 = 4
let ideal_b1 = 2
let ideal_b0 = 1
let ideal_pa = 64
let ideal_pb = 64
let ideal_bd = 1
let worst = 0
foreach port $ports
  let weight_ff = c_$port*1e15
  let error = c_$port/unit - ideal_$port
  echo "c_{$port}_ff = $&weight_ff"
  echo "error_{$port}_codes = $&error"
end

* only the uncalibrated weights count towards the figure
foreach port b6 b5 b4 b3 b2 b1 b0 pa pb
  let error = abs(c_$port/unit - ideal_$port)
  if error > worst
    let worst = error
  end
end
echo "worst_error_codes = $&worst"
.endc

.end
