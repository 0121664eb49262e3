delay, the same fall given in ms
* expect delay_ms 0.018 0.00002
v1 a 0 pwl(0 1 10u 1 30u 0)
r1 a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.01u 60u
measure_delay v(a) 0.1 fall 10u 1e3 delay_ms
.endc
.end
