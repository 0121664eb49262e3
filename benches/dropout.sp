kontra-rail dropout at 10 mA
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

* regulator, output capacitor and load
xdut vin 0 vout vref en trim3 trim2 trim1 trim0 kontra_rail
cout vout esr_node 1u
resr esr_node 0 0.1
iload vout 0 10m

.control
op
let dr_vout = v(vout)
let dr_gate = v(xdut.pg)
let dr_well = v(vin) - v(xdut.xpass.vw)
echo "vout_v = $&dr_vout"
echo "pass_gate_v = $&dr_gate"
echo "well_below_vin_v = $&dr_well"
.endc
.end
