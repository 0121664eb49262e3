loop, gain below unity at every frequency
* expect refused
vx x 0 dc 0 ac 1
e1 n1 0 x 0 0.5
r1 n1 n2 1k
c1 n2 0 159.155n
e3 out 0 n2 0 -1
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
ac dec 50 1 1g
let loop_gain = -v(out)/v(x)
measure_loop loop_gain pm_deg ugf_hz
.endc
.end
