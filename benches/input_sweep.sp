kontra-rail output against input at 10 mA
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
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
save v(vout)

* sweep down from the top of the input range, so each point starts from a regulating one
* The load is an ideal current sink, so the sweep stops at 1.8 V, below which it would pull vout negative.
dc vin 3.6 1.8 -0.02

* write the sweep for the datasheet
set wr_vecnames
set wr_singlescale
wrdata input_sweep_waves.txt v(vout)

* read the output at both ends of the input range
let is_low = 1e99
let is_high = 1e99
meas dc is_low find v(vout) at=2.1
meas dc is_high find v(vout) at=3.6
if is_low > 1e98 | is_high > 1e98
  echo "input_sweep: the sweep does not reach 2.1 V and 3.6 V"
  quit 1
end
echo "vout_at_2v1_v = $&is_low"
echo "vout_at_3v6_v = $&is_high"

* find the input at which the output has fallen to 1.764 V
let is_knee = 1e99
meas dc is_knee when v(vout)=1.764
if is_knee > 1e98
  echo "input_sweep: the output never falls to 1.764 V in the sweep"
  quit 1
end
echo "vin_at_1v764_v = $&is_knee"
.endc
.end
