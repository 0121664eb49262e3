nearest, sixteen codes of 9 mV with code -3 3.8 mV below 1.8 V
* expect trimmed_error_mv 3.8 0.01
* expect trim_code -3 0.01
r1 a 0 1k
va a 0 1
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
op
let codes = 1.7512 + 0.009*vector(16)
measure_nearest codes 16 1.8 -8 1e3 trimmed_error_mv trim_code 1.6 2.0
.endc
.end
