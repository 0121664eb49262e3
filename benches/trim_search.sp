kontra-rail trim search at 1 mA
.include ../ip/kontra_rail.spice

* supply, reference and enable
vin vin 0 {vdd}
vref ref_source 0 1.2
rref ref_source vref 10k
ven en_source 0 1.8
ren en_source en 1k

* trim pins, set by the search below
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* regulator, output capacitor and load
xdut vin 0 vout vref en trim3 trim2 trim1 trim0 kontra_rail
cout vout esr_node 1u
resr esr_node 0 0.1
iload vout 0 1m

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )

* pin levels for codes -8 to +7 in Gray code
compose ts_trim3 values 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
compose ts_trim2 values 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1
compose ts_trim1 values 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0
compose ts_trim0 values 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0

* Every code is solved in this one run, so all sixteen share the run's mismatch draw.
let ts_values = vector(16)
let ts_index = 0
while ts_index < 16
  let ts_level3 = 1.8*ts_trim3[ts_index]
  let ts_level2 = 1.8*ts_trim2[ts_index]
  let ts_level1 = 1.8*ts_trim1[ts_index]
  let ts_level0 = 1.8*ts_trim0[ts_index]
  alter vtrim3 dc = $&ts_level3
  alter vtrim2 dc = $&ts_level2
  alter vtrim1 dc = $&ts_level1
  alter vtrim0 dc = $&ts_level0
  op
  let ts_values[ts_index] = v(vout)
  let ts_index = ts_index + 1
end
print ts_values

* untrimmed output and the nearest code to 1.8 V
let ts_untrimmed = ts_values[8]
echo "untrimmed_v = $&ts_untrimmed"
measure_nearest ts_values 16 1.8 -8 1e3 trimmed_error_mv trim_code 1.6 2.0
.endc
.end
