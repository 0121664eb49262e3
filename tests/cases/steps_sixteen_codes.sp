steps, sixteen codes of 0.5 % around 1.8 V
* expect trim_step_min_pct 0.5 0.001
* expect trim_step_max_pct 0.5 0.001
r1 a 0 1k
va a 0 1
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
op
let codes = 1.728 + 0.009*vector(16)
measure_steps codes 8 trim_step_min_pct trim_step_max_pct
.endc
.end
