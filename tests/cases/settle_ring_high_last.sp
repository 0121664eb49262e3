settle, ringing that leaves the band last on the high side
* expect settle_us 45.6 0.3
va a 0 pwl(0 0 10u 0 20u 1.8 30u 1.75 50u 1.85 70u 1.8)
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 200u
measure_settle v(a) 10u 150u 200u 0.02 1.7 1.9 settle_us
.endc
.end
