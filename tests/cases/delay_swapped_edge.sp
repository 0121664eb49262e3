delay, a rising signal asked for a fall
* expect refused
v1 a 0 pwl(0 0 10u 0 20u 1)
r1 a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.01u 60u
measure_delay v(a) 0.25 fall 10u 1e6 delay_us
.endc
.end
