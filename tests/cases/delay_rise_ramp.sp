delay, a 10 us rise from 0 V crossing 0.25 V
* expect delay_us 2.5 0.02
v1 a 0 pwl(0 0 10u 0 20u 1)
r1 a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.01u 60u
measure_delay v(a) 0.25 rise 10u 1e6 delay_us
.endc
.end
