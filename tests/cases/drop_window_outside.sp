drop, settled window beyond the record
* expect refused
va a 0 1.8
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 150u
measure_drop v(a) 30u 50u 180u 200u 1e3 load_regulation_mv 1.7 1.9
.endc
.end
