steps, a single value
* expect refused
r1 a 0 1k
va a 0 1
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
op
compose codes values 1.8
measure_steps codes 0 trim_step_min_pct trim_step_max_pct
.endc
.end
