kontra-rail reverse current with vin below vout
.include ../ip/kontra_rail.spice

* reference and trim pins shared by both regulators
vref ref_source 0 1.2
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* supply collapse at 1 mA, from 3.3 V to 0 in 10 us through 0.1 Ohm
vfall supply_fall 0 pwl(0 3.3 20u 3.3 30u 0)
rsource_fall supply_fall vin_fall 0.1
rref_fall ref_source vref_fall 10k
ven_fall en_fall_source 0 1.8
ren_fall en_fall_source en_fall 1k
xfall vin_fall 0 vout_fall vref_fall en_fall trim3 trim2 trim1 trim0 kontra_rail
cout_fall vout_fall esr_fall 1u
resr_fall esr_fall 0 0.1
rload_fall vout_fall 0 1.8k

* output held at 1.8 V, supply and enable set by alter
vheld supply_held 0 0
rref_held ref_source vref_held 10k
ven_held en_held_source 0 1.8
ren_held en_held_source en_held 1k
xheld supply_held 0 vout_held vref_held en_held trim3 trim2 trim1 trim0 kontra_rail
cout_held vout_held esr_held 1u
resr_held esr_held 0 0.1
vhold vout_held 0 1.8

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )

* held output, four cases of supply and enable
set held_currents = ( )
foreach supply 0 1.0
  foreach enable 1.8 0
    alter vheld dc = $supply
    alter ven_held dc = $enable
    op
    let rv_out = 1e99
    let rv_out = i(vheld)
    let rv_well = v(xheld.xpass.vw)
    echo "held at vin $supply V, en $enable V: $&rv_out A out of vin, well at $&rv_well V"
    set held_currents = ( $held_currents $&rv_out )
  end
end

* supply collapse
save i(vfall) v(vin_fall) v(vout_fall)
tran 0.05u 300u

* A script call leaves its own empty circuit behind, so the figures are taken
* after the last analysis.
measure_peak i(vfall) 20u 300u 1e6 reverse_peak_ua
foreach current $held_currents
  measure_outflow $current 1e9 reverse_held_na
end
.endc
.end
