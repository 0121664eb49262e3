steps, a 0.7 % step before a 0.3 % step
* expect trim_step_min_pct 0.3 0.001
* expect trim_step_max_pct 0.7 0.001
r1 a 0 1k
va a 0 1
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
op
compose codes values 1.8 1.8126 1.818
measure_steps codes 0 trim_step_min_pct trim_step_max_pct
.endc
.end
