kontra-rail function at 1 mA and output from no load to 10 mA
.include ../ip/kontra_rail.spice

* supply steps for line regulation
vin vin 0 pwl(0 {vdd} 400u {vdd} 410u 2.1 500u 2.1 510u 3.6 600u 3.6 610u {vdd})

* reference and pins
vref ref_source 0 1.2
rref ref_source vref 10k
ven en_source 0 pwl(0 0 20u 0 20.01u 1.8)
ren en_source en 1k
* code 0 to 600 us, then -8 (trim3 and trim2 high), +7 (trim2 high alone) and 0 from 800 us
vtrim3 trim3_source 0 pwl(0 0 600u 0 600.01u 1.8 700u 1.8 700.01u 0)
vtrim2 trim2_source 0 pwl(0 0 600u 0 600.01u 1.8 800u 1.8 800.01u 0)
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* regulator, output capacitor and 1 mA load
xdut vin 0 vout vref en trim3 trim2 trim1 trim0 kontra_rail
cout vout esr_node 1u
resr esr_node 0 0.1
rload load_node 0 1.8k

* Switch the 1 mA load off at 900 us, then draw 10 mA, 0.1 mA and nothing. With no load
* the pass device carries only the divider's 5 uA and settles slowly, so its window ends last.
sload vout load_node load_control 0 load_switch
.model load_switch sw(vt=0.5 ron=1m roff=1t)
vload_control load_control 0 pwl(0 1 900u 1 900.01u 0)
iload vout 0 pwl(0 0 900u 0 901u 10m 1000u 10m 1001u 0.1m 1200u 0.1m 1201u 0)

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
save v(vout) v(vin)
tran 0.1u 2600u

* read each window
meas tran fn_off avg v(vout) from=10u to=20u
meas tran fn_nominal avg v(vout) from=380u to=400u
meas tran fn_low avg v(vout) from=480u to=500u
meas tran fn_high avg v(vout) from=580u to=600u
meas tran fn_minus8 avg v(vout) from=680u to=700u
meas tran fn_plus7 avg v(vout) from=780u to=800u
meas tran fn_10ma avg v(vout) from=980u to=1000u
meas tran fn_100ua avg v(vout) from=1180u to=1200u
meas tran fn_no_load avg v(vout) from=2580u to=2600u

* report
let fn_line = (fn_high - fn_low)/1.5*1e3
echo "vout_v = $&fn_nominal"
echo "vout_disabled_v = $&fn_off"
echo "line_regulation_mv_per_v = $&fn_line"
echo "vout_trim_minus8_v = $&fn_minus8"
echo "vout_trim_plus7_v = $&fn_plus7"
echo "vout_10ma_v = $&fn_10ma"
echo "vout_100ua_v = $&fn_100ua"
echo "vout_no_load_v = $&fn_no_load"
.endc
.end
