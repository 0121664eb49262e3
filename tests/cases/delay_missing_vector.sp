delay, a vector that is not in the record
* expect refused
v1 a 0 pwl(0 1 10u 1 30u 0)
r1 a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.01u 60u
measure_delay v(b) 0.1 fall 10u 1e6 delay_us
.endc
.end
