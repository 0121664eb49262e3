kontra-rail divider fb ratio at the loop's crossover and above
* the divider alone at code 0, its top driven from an ideal source, with the amplifier's input on fb
vsupply vdd 0 {vdd}
vtop vout 0 dc 1.8 ac 1
xdivider vout 0 fb third 0 0 0 0 vdd vdd vdd vdd divider
cinput fb 0 0.3p

.control
set num_threads=1
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
ac dec 20 1k 100meg

* attenuation from vout to fb, 3.52 dB (a ratio of 2/3) at low frequency
measure_rejection v(fb) v(vout) 1k divider_1k_db
measure_rejection v(fb) v(vout) 400k divider_400k_db
measure_rejection v(fb) v(vout) 2meg divider_2meg_db
.endc
.end
