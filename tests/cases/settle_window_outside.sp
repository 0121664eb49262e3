settle, final window beyond the record
* expect refused
va a 0 pwl(0 0 10u 0 60u 1.8)
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 100u
measure_settle v(a) 10u 150u 200u 0.02 1.7 1.9 settle_us
.endc
.end
