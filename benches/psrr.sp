kontra-rail supply rejection at 10 mA
.include ../ip/kontra_rail.spice

* supply with the ripple stimulus, reference and pins
vin vin 0 dc {vdd} ac 1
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
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
* keep the operating point, because a script call leaves its own empty circuit behind
op
let ps_vout = v(vout)
set ps_vout = "$&ps_vout"
ac dec 20 100 10meg

* write the output and the supply for the datasheet
set wr_vecnames
set wr_singlescale
wrdata psrr_waves.txt v(vout) v(vin)

require_range $ps_vout 1.7 1.9 psrr_vout_v
measure_rejection v(vout) v(vin) 10k psrr_10k_db
measure_rejection v(vout) v(vin) 100k psrr_100k_db
.endc
.end
