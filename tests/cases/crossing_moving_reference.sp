crossing, ramp through a slower ramp
* expect crossing_us 35 0.1
va a 0 pwl(0 0 120u 1.2)
vb b 0 pwl(0 0.3 120u 0.6)
ra a 0 1k
rb b 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 150u
measure_crossing v(a) v(b) 5u 150u crossing_us
.endc
.end
