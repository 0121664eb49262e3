kontra-rail with enable and trim left open on a supply ramp
.include ../ip/kontra_rail.spice

* reference shared by both regulators
vref ref_source 0 1.2

* supply ramp in 100 us, pins open with 10 GOhm of leakage
vin_fast vin_fast 0 pwl(0 0 100u {vdd})
rref_fast ref_source vref_fast 10k
rleak_en_fast en_fast 0 10g
rleak_trim3_fast trim3_fast 0 10g
rleak_trim2_fast trim2_fast 0 10g
rleak_trim1_fast trim1_fast 0 10g
rleak_trim0_fast trim0_fast 0 10g
xfast vin_fast 0 vout_fast vref_fast en_fast trim3_fast trim2_fast trim1_fast trim0_fast kontra_rail
cout_fast vout_fast esr_fast 1u
resr_fast esr_fast 0 0.1

* supply ramp in 10 ms, pins open with 10 GOhm of leakage
vin_slow vin_slow 0 pwl(0 0 10m {vdd})
rref_slow ref_source vref_slow 10k
rleak_en_slow en_slow 0 10g
rleak_trim3_slow trim3_slow 0 10g
rleak_trim2_slow trim2_slow 0 10g
rleak_trim1_slow trim1_slow 0 10g
rleak_trim0_slow trim0_slow 0 10g
xslow vin_slow 0 vout_slow vref_slow en_slow trim3_slow trim2_slow trim1_slow trim0_slow kontra_rail
cout_slow vout_slow esr_slow 1u
resr_slow esr_slow 0 0.1
.csparam fl_supply={vdd}

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
save v(vout_fast) v(vout_slow) v(vin_fast) v(vin_slow)
save v(en_fast) v(trim3_fast) v(trim2_fast) v(trim1_fast) v(trim0_fast)
save v(en_slow) v(trim3_slow) v(trim2_slow) v(trim1_slow) v(trim0_slow)
save v(xfast.en_i) v(xfast.t3) v(xfast.t2) v(xfast.t1) v(xfast.t0)
save v(xslow.en_i) v(xslow.t3) v(xslow.t2) v(xslow.t1) v(xslow.t0)
tran 5u 11m

* highest output over each run, the ramp and what follows it
measure_peak abs(v(vout_fast)) 0 11m 1 vout_peak_v
measure_peak abs(v(vout_slow)) 0 11m 1 vout_peak_v

* highest level of each open pin over its ramp
foreach fl_ramp fast slow
  foreach fl_pin en trim3 trim2 trim1 trim0
    let fl_peak = vecmax(v({$fl_pin}_{$fl_ramp}))
    echo "open_pin_peak_v = $&fl_peak"
  end
end

* settled output at the end, with the supply arrived
let fl_low = 0.99*fl_supply
let fl_high = 1.01*fl_supply
measure_average v(vout_fast) 10.9m 11m 1 vout_settled_v v(vin_fast) $&fl_low $&fl_high
measure_average v(vout_slow) 10.9m 11m 1 vout_settled_v v(vin_slow) $&fl_low $&fl_high

* buffered pin levels at the end, as a share of the supply
foreach fl_ramp fast slow
  foreach fl_line en_i t3 t2 t1 t0
    let fl_share = v(x{$fl_ramp}.{$fl_line})[length(time) - 1]/v(vin_{$fl_ramp})[length(time) - 1]
    echo "open_pin_true_frac = $&fl_share"
  end
end
.endc
.end
