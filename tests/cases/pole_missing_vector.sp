pole, transfer vector never made
* expect refused
vx x 0 dc 0 ac 1
r1 x 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
ac dec 20 1k 100meg
measure_pole transfer gain_db pole_hz
.endc
.end
