settle, rising ramp with overshoot
* expect settle_us 65.6 0.3
* expect overshoot_mv 50 0.5
va a 0 pwl(0 0 10u 0 60u 1.8 70u 1.85 90u 1.8)
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 200u
measure_settle v(a) 10u 150u 200u 0.02 1.7 1.9 settle_us overshoot_mv
.endc
.end
