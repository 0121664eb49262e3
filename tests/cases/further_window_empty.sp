further fall, window that ends before the return
* expect refused
va a 0 pwl(0 1.8 20u 1.8 25u 1.75 27u 1.72 40u 1.8)
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.02u 100u
measure_further v(a) 25u 20u 1.6 1.9 vout_return_v vout_deepest_v further_fall_mv
.endc
.end
