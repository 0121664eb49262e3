pole, gain of 60 with a pole at 3.5 MHz
* expect gain_db 35.563 0.01
* expect pole_hz 3.5e6 3.5e4
vx x 0 dc 0 ac 1
e1 n1 0 x 0 -60
r1 n1 out 1k
c1 out 0 45.473p
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
ac dec 100 1k 1g
let transfer = v(out)/v(x)
measure_pole transfer gain_db pole_hz
.endc
.end
