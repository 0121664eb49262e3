crossing, vector that stays below the reference
* expect refused
va a 0 pwl(0 0 10u 0 110u 0.5)
vb b 0 0.6
ra a 0 1k
rb b 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 150u
measure_crossing v(a) v(b) 10u 150u crossing_us
.endc
.end
