excursion, a 4 mV dip below the old level on a rising step
* expect excursion_mv 4 0.01
vout out 0 pwl(0 1.0 20u 1.0 20.5u 0.996 25u 1.01 60u 1.01 70u 1.0 100u 1.0)
rout out 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.05u 100u
compose steps values 20u 60u
measure_excursion v(out) steps 40u 5u 1e3 excursion_mv 0.9 1.1
.endc
.end
