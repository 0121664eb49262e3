kontra-rail trim codes from -8 to +7
.include ../ip/kontra_rail.spice

* supply, reference and enable
vin vin 0 {vdd}
vref ref_source 0 1.2
rref ref_source vref 10k
ven en_source 0 pwl(0 0 10u 0 10.01u 1.8)
ren en_source en 1k

* trim pins count up from -8 in Gray code, one code every 40 us from 200 us
* Code -8 is set before enable, because only the load can pull the output down to it.
vtrim3 trim3_source 0 pwl(0 1.8 520u 1.8 520.01u 0)
vtrim2 trim2_source 0 pwl(0 1.8 360u 1.8 360.01u 0 680u 0 680.01u 1.8)
vtrim1 trim1_source 0 pulse(0 1.8 280u 10n 10n 160u 320u)
vtrim0 trim0_source 0 pulse(0 1.8 240u 10n 10n 80u 160u)
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* regulator, output capacitor and 1 mA load
xdut vin 0 vout vref en trim3 trim2 trim1 trim0 kontra_rail
cout vout esr_node 1u
resr esr_node 0 0.1
rload vout 0 1.8k

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
save v(vout)
tran 0.1u 840u

* read the output at the end of each code's window, code -8 first
let tr_values = vector(16)
let tr_index = 0
while tr_index < 16
  let tr_from = 200u + tr_index*40u + 30u
  let tr_to = tr_from + 10u
  let tr_mean = 1e99
  meas tran tr_mean avg v(vout) from=$&tr_from to=$&tr_to
  if tr_mean > 1e98
    echo "trim: no output read for code index $&tr_index"
    quit 1
  end
  let tr_values[tr_index] = tr_mean
  let tr_index = tr_index + 1
end
print tr_values

* write the code outputs for the datasheet
* wrdata reads past the end of a vector shorter than its plot's scale, so the codes go out
* from a plot of their own with the code as its scale.
set tr_plot = $curplot
setplot new
let code = vector(16) - 8
let vout = {$tr_plot}.tr_values
setscale code
set wr_vecnames
set wr_singlescale
wrdata trim_codes.txt vout
setplot $tr_plot

* steps in % of the code 0 output, and the ends of the range
measure_steps tr_values 8 trim_step_min_pct trim_step_max_pct
let tr_bottom = (tr_values[0]/tr_values[8] - 1)*100
let tr_top = (tr_values[15]/tr_values[8] - 1)*100
echo "trim_range_low_pct = $&tr_bottom"
echo "trim_range_high_pct = $&tr_top"
.endc
.end
