undershoot, output not regulating before the step
* expect refused
va a 0 pwl(0 0.2 50u 0.2 52u 0.1 80u 0.2)
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 150u
measure_undershoot v(a) 30u 50u 150u undershoot_mv 1.7 1.9
.endc
.end
