drop, level ramps before the step, so only the window's average counts
* expect load_regulation_mv 10 0.05
va a 0 pwl(0 1.7 10u 1.7 30u 1.8 50u 1.82 52u 1.78 80u 1.8 150u 1.8)
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 150u
measure_drop v(a) 30u 50u 120u 150u 1e3 load_regulation_mv 1.7 1.9
.endc
.end
