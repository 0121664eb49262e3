pole, gain of 30 with a pole at 1.75 MHz
* expect gain_db 29.542 0.01
* expect pole_hz 1.75e6 1.75e4
vx x 0 dc 0 ac 1
e1 n1 0 x 0 30
r1 n1 out 1k
c1 out 0 90.946p
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
ac dec 100 1k 1g
let transfer = v(out)/v(x)
measure_pole transfer gain_db pole_hz
.endc
.end
