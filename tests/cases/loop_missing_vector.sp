loop, loop gain vector never made
* expect refused
vx x 0 dc 0 ac 1
rx x 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
ac dec 50 1 1g
measure_loop loop_gain pm_deg ugf_hz
.endc
.end
