nearest, the value 1.3 mV above 1.8 V comes first
* expect trimmed_error_mv 1.3 0.01
* expect trim_code -2 0.01
r1 a 0 1k
va a 0 1
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
op
compose codes values 1.8013 1.8100 1.8200 1.7850
measure_nearest codes 4 1.8 -2 1e3 trimmed_error_mv trim_code 1.6 2.0
.endc
.end
