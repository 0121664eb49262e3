undershoot, window beyond the record
* expect refused
va a 0 1.8
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 40u
measure_undershoot v(a) 30u 50u 150u undershoot_mv 1.7 1.9
.endc
.end
