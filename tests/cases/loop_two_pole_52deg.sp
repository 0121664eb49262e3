loop, two poles at 1 kHz and 1 MHz with a gain of 1000
* expect pm_deg 51.90 0.5
* expect ugf_hz 786151 8000
vx x 0 dc 0 ac 1
e1 n1 0 x 0 1000
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 159.155p
e3 out 0 n4 0 -1
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
ac dec 200 1 1g
let loop_gain = -v(out)/v(x)
measure_loop loop_gain pm_deg ugf_hz
.endc
.end
