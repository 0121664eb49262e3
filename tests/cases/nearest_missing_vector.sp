nearest, the sweep vector never made
* expect refused
r1 a 0 1k
va a 0 1
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
op
measure_nearest codes 16 1.8 -8 1e3 trimmed_error_mv trim_code 1.6 2.0
.endc
.end
