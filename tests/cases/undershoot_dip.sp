undershoot, dip of 30 mV
* expect undershoot_mv 30 0.2
va a 0 pwl(0 1.8 50u 1.8 52u 1.77 80u 1.8)
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 150u
measure_undershoot v(a) 30u 50u 150u undershoot_mv 1.7 1.9
.endc
.end
