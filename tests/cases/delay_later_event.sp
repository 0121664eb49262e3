delay, event between two falls, the second counts
* expect delay_us 10 0.02
v1 a 0 pwl(0 1 10u 1 20u 0 30u 0 35u 1 45u 1 55u 0)
r1 a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.01u 60u
measure_delay v(a) 0.5 fall 40u 1e6 delay_us
.endc
.end
