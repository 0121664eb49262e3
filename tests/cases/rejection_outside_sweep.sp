rejection, frequency beyond the sweep
* expect refused
vin in 0 dc 3.3 ac 1
r1 in out 99k
r2 out 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
ac dec 10 100 1k
measure_rejection v(out) v(in) 10k psrr_10k_db
.endc
.end
