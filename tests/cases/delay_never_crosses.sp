delay, a fall that stops above the level
* expect refused
v1 a 0 pwl(0 1 10u 1 30u 0.5)
r1 a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.01u 60u
measure_delay v(a) 0.1 fall 10u 1e6 delay_us
.endc
.end
