average, guard vector outside its range
* expect refused
vin in 0 3.3
r1 in out 23.5k
r2 out 0 23.5k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 1u 100u
measure_average i(vin) 50u 100u -1e6 iq_ua v(out) 1.76 1.84
.endc
.end
