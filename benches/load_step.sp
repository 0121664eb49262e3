kontra-rail load step from 0.1 mA to 10 mA
.include ../ip/kontra_rail.spice

* supply, reference and pins
vin vin 0 {vdd}
vref ref_source 0 1.2
rref ref_source vref 10k
ven en_source 0 1.8
ren en_source en 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* regulator, output capacitor and the stepped load
xdut vin 0 vout vref en trim3 trim2 trim1 trim0 kontra_rail
cout vout esr_node 1u
resr esr_node 0 0.3
iload vout 0 pwl(0 0.1m 100u 0.1m 101u 10m)

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
save v(vout)
tran 0.02u 200u

* write the output for the datasheet
set wr_vecnames
set wr_singlescale
wrdata load_step_waves.txt v(vout)

* measure the step
measure_undershoot v(vout) 80u 100u 200u undershoot_mv 1.7 1.9
measure_drop v(vout) 80u 100u 180u 200u 1e3 load_regulation_mv 1.7 1.9
.endc
.end
