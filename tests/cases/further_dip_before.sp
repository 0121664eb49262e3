further fall, deeper dip before the return is left out
* expect vout_return_v 1.75 0.0005
* expect vout_deepest_v 1.74 0.0005
* expect further_fall_mv 10 0.3
va a 0 pwl(0 1.8 10u 1.8 15u 1.6 18u 1.8 20u 1.8 25u 1.75 28u 1.74 40u 1.8)
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.02u 100u
measure_further v(a) 25u 100u 1.6 1.9 vout_return_v vout_deepest_v further_fall_mv
.endc
.end
