kontra-rail output after a short enable pulse and a supply dip
.include ../ip/kontra_rail.spice

* reference and trim pins shared by both regulators
vref ref_source 0 1.2
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* en low for 5 us, 10 mA
vin vin 0 {vdd}
ven en_source 0 pwl(0 1.8 20u 1.8 20.01u 0 25u 0 25.01u 1.8)
rref_pulse ref_source vref_pulse 10k
ren_pulse en_source en_pulse 1k
xpulse vin 0 vout_pulse vref_pulse en_pulse trim3 trim2 trim1 trim0 kontra_rail
cout_pulse vout_pulse esr_pulse 1u
resr_pulse esr_pulse 0 0.1
iload_pulse vout_pulse 0 10m

* supply dip to 1.0 V with en tied to the supply, 10 mA
vdip vin_dip 0 pwl(0 {vdd} 20u {vdd} 23u 1.0 28u 1.0 31u {vdd})
rref_dip ref_source vref_dip 10k
ren_dip vin_dip en_dip 1k
xdip vin_dip 0 vout_dip vref_dip en_dip trim3 trim2 trim1 trim0 kontra_rail
cout_dip vout_dip esr_dip 1u
resr_dip esr_dip 0 0.1
iload_dip vout_dip 0 10m

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
save v(vout_pulse) v(vout_dip)
tran 0.02u 120u

* fall after en is back high, then after the supply is back at its level
measure_further v(vout_pulse) 25.01u 120u 1.6 1.9 vout_return_v vout_deepest_v further_fall_mv
measure_further v(vout_dip) 31u 120u 1.4 1.9 vout_return_v vout_deepest_v further_fall_mv

* recovery into the 2 % band from each return
measure_settle v(vout_pulse) 25.01u 100u 120u 0.02 1.7 1.9 recovery_us
measure_settle v(vout_dip) 31u 100u 120u 0.02 1.7 1.9 recovery_us
.endc
.end
