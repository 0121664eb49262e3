further fall, output that never came up
* expect refused
va a 0 0
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.02u 100u
measure_further v(a) 25u 100u 1.6 1.9 vout_return_v vout_deepest_v further_fall_mv
.endc
.end
