kontra-rail falling edge of enable, unloaded
.include ../ip/kontra_rail.spice

* supply, reference and pins
vin vin 0 {vdd}
vref ref_source 0 1.2
rref ref_source vref 10k
ven en_source 0 pwl(0 1.8 10u 1.8 10.01u 0)
ren en_source en 1k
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
save v(xdut.pg) v(xdut.xpass.vw) v(vin) v(vout) i(vin)

* Both runs go before the first script call, because a sourced script leaves its own
* empty circuit behind.
tran 0.01u 30u
set gate_plot = $curplot
tran 2u 25m

* Within a threshold of dropout the well floats, and the gate charge that MPU moves
* pulls it below vin. The gate then reaches vin only once vout has fallen far enough
* for the well selector to conduct.
let gate_gap = v(vin) - v(xdut.pg)
measure_delay gate_gap 0.01 fall 10u 1e3 gate_at_vin_ms

* discharge and the disabled supply current
measure_delay v(vout) 0.1 fall 10u 1e3 discharge_ms
measure_average i(vin) 24m 25m -1e6 disabled_current_ua v(vout) 0 0.1

* gate release to the well, from the fine run
setplot $gate_plot
let gate_well_gap = v(xdut.xpass.vw) - v(xdut.pg)
measure_delay gate_well_gap 0.01 fall 10u 1e6 gate_off_us
.endc
.end
