kontra-rail quiescent current with no load
.include ../ip/kontra_rail.spice

* supply, reference and pins at the rails
vin vin 0 {vdd}
vref ref_source 0 1.2
rref ref_source vref 10k
ren vin en 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* regulator and output capacitor, no load
xdut vin 0 vout vref en trim3 trim2 trim1 trim0 kontra_rail
cout vout esr_node 1u
resr esr_node 0 0.1

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
save v(vout) i(vin)
tran 0.5u 300u
measure_average i(vin) 200u 300u -1e6 iq_ua v(vout) 1.7 1.9
.endc
.end
