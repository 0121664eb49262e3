pole, flat divider with no pole in the sweep
* expect gain_db -3.522 0.01
* expect absent pole_hz
vx x 0 dc 0 ac 1
r1 x out 120k
r2 out 0 240k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
ac dec 20 1k 100meg
let transfer = v(out)/v(x)
measure_pole transfer gain_db pole_hz
.endc
.end
