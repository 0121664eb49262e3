nearest, called without the level range
* expect refused
r1 a 0 1k
va a 0 1
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
op
let codes = 1.7482 + 0.009*vector(16)
measure_nearest codes 16 1.8 -8 1e3 trimmed_error_mv trim_code
.endc
.end
