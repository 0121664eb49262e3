crossing, the last of two rising crossings
* expect crossing_us 70 0.1
va a 0 pwl(0 0.5 20u 0.5 40u 0.7 60u 0.5 70u 0.5 90u 0.7)
vb b 0 0.6
ra a 0 1k
rb b 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 150u
measure_crossing v(a) v(b) 10u 150u crossing_us
.endc
.end
