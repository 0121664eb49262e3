further fall, output node not in the circuit
* expect refused
vb b 0 1.8
rb b 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.02u 100u
measure_further v(a) 25u 100u 1.6 1.9 vout_return_v vout_deepest_v further_fall_mv
.endc
.end
