nearest, one code at 0 V, below the expected range
* expect refused
r1 a 0 1k
va a 0 1
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
op
let codes = 1.7482 + 0.009*vector(16)
let codes[3] = 0
measure_nearest codes 16 1.8 -8 1e3 trimmed_error_mv trim_code 1.6 2.0
.endc
.end
