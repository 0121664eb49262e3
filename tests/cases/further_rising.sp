further fall, output that rises from the return
* expect vout_return_v 1.75 0.0005
* expect vout_deepest_v 1.75 0.0005
* expect further_fall_mv 0 0.05
va a 0 pwl(0 1.8 20u 1.8 25u 1.75 35u 1.8)
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.02u 100u
measure_further v(a) 25u 100u 1.6 1.9 vout_return_v vout_deepest_v further_fall_mv
.endc
.end
