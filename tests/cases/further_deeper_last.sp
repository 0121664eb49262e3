further fall, deeper of two dips last
* expect vout_deepest_v 1.70 0.0005
* expect further_fall_mv 50 0.3
va a 0 pwl(0 1.8 20u 1.8 25u 1.75 30u 1.74 40u 1.78 50u 1.70 60u 1.8)
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.02u 100u
measure_further v(a) 25u 100u 1.6 1.9 vout_return_v vout_deepest_v further_fall_mv
.endc
.end
