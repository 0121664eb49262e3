excursion, no list of step times
* expect refused
vout out 0 pwl(0 1.0 100u 1.0)
rout out 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 100u
compose steps values 20u 60u
measure_excursion v(out) no_steps 40u 5u 1e3 excursion_mv 0.9 1.1
.endc
.end
