kontra-rail output noise at 10 mA
.include ../ip/kontra_rail.spice

* supply, reference and pins
* The reference's source resistance is noiseless, so the spectrum holds the regulator's own noise alone.
vin vin 0 {vdd}
vref ref_source 0 dc 1.2 ac 1
rref ref_source vref 10k noisy=0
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
let ns_vout = v(vout)
set ns_vout = "$&ns_vout"

* one summary a point, so every device's own spectrum is kept beside the total
noise v(vout) vref dec 20 10 10meg 1
require_range $ns_vout 1.7 1.9 noise_vout_v

* write the total and every device's spectrum for the datasheet
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_waves.txt all

* print the total over the sweep
setplot noise2
let ns_total = onoise_total*1e6
echo "output_noise_10hz_10mhz_uv = $&ns_total"
.endc
.end
