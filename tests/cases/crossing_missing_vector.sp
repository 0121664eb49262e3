crossing, reference node not in the circuit
* expect refused
va a 0 pwl(0 0 10u 0 110u 1)
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 150u
measure_crossing v(a) v(nowhere) 10u 150u crossing_us
.endc
.end
