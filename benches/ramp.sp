kontra-rail start-up on a slow supply ramp with enable tied high
.include ../ip/kontra_rail.spice

* supply ramp from zero, enable tied to the supply
vin vin 0 pwl(0 0 10m {vdd})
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
save v(vout) v(xdut.xbias.rtop) v(xdut.xbias.rbot)
tran 1u 10.5m

* read the final output
meas tran rp_vout avg v(vout) from=10.4m to=10.5m
echo "vout_v = $&rp_vout"

* time the bias current and output from the end of the ramp
let bias = v(xdut.xbias.rtop) - v(xdut.xbias.rbot)
measure_settle bias 10m 10.4m 10.5m 0.1 0.03 0.2 bias_settle_us
measure_settle v(vout) 10m 10.4m 10.5m 0.02 1.7 1.9 settle_us
.endc
.end
