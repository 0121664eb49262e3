crossing, vector that only falls through the reference
* expect refused
va a 0 pwl(0 1 10u 1 110u 0)
vb b 0 0.6
ra a 0 1k
rb b 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 150u
measure_crossing v(a) v(b) 10u 150u crossing_us
.endc
.end
