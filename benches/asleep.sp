kontra-rail output held by the loop once the soft start sleeps
.include ../ip/kontra_rail.spice

* en rises at 10 us; the latch sets 98 us to 200 us later over the corners
vin vin 0 {vdd}
vref ref_source 0 1.2
rref ref_source vref 10k
ven en_source 0 pwl(0 0 10u 0 10.01u 1.8)
ren en_source en 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* 10 mA, so an opened loop loses 10 mV each microsecond and shows within the window
xdut vin 0 vout vref en trim3 trim2 trim1 trim0 kontra_rail
cout vout esr_node 1u
resr esr_node 0 0.1
rload vout 0 180

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
save v(vout) v(vin) v(xdut.xbias.sleep)
tran 0.2u 300u

* the output while asleep, refused unless the latch has set; the output itself is not guarded,
* so a loop that opens once the soft start sleeps gives its low figure to the row
let as_sleep_share = v(xdut.xbias.sleep)/v(vin)
measure_average v(vout) 250u 300u 1 vout_v as_sleep_share 0.9 1.1
.endc
.end
