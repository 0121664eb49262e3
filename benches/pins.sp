kontra-rail enable and trim pins at their input levels
.include ../ip/kontra_rail.spice

* supply, reference and pins at one level for all five inputs
vin vin 0 {vdd}
vref ref_source 0 1.2
rref ref_source vref 10k
vlevel level 0 1.2
ren level en 1k
rtrim3 level trim3 1k
rtrim2 level trim2 1k
rtrim1 level trim1 1k
rtrim0 level trim0 1k

* regulator, output capacitor and load
xdut vin 0 vout vref en trim3 trim2 trim1 trim0 kontra_rail
cout vout esr_node 1u
resr esr_node 0 0.1
iload vout 0 1m

.control
* read the buffered inputs at the high input level
op
let pn_supply = v(vin)
foreach pn_name en_i t3 t2 t1 t0
  let pn_true = v(xdut.$pn_name)/pn_supply
  echo "input_high_true_frac = $&pn_true"
end
foreach pn_name en_b t3_b t2_b t1_b t0_b
  let pn_complement = v(xdut.$pn_name)/pn_supply
  echo "input_high_complement_frac = $&pn_complement"
end
let pn_vout = v(vout)
echo "vout_at_input_high_v = $&pn_vout"

* read them again at the low input level
alter vlevel dc = 0.4
op
let pn_supply = v(vin)
foreach pn_name en_i t3 t2 t1 t0
  let pn_true = v(xdut.$pn_name)/pn_supply
  echo "input_low_true_frac = $&pn_true"
end
foreach pn_name en_b t3_b t2_b t1_b t0_b
  let pn_complement = v(xdut.$pn_name)/pn_supply
  echo "input_low_complement_frac = $&pn_complement"
end

* current into each pin held at vin, from the drop across its 1 kOhm
alter vlevel dc = $&pn_supply
op
foreach pn_name en trim3 trim2 trim1 trim0
  let pn_current = abs(v(level) - v($pn_name))/1k*1e6
  echo "pin_current_ua = $&pn_current"
end
.endc
.end
