kontra-rail quiescent current with no load
.include ../ip/kontra_rail.spice

* supply, reference and trim pins
vin vin 0 {vdd}
vref ref_source 0 1.2
ven en_source 0 pwl(0 0 10u 0 10.01u {vdd})
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* regulator from an en edge, so its soft start runs and goes to sleep as in use
rref ref_source vref 10k
ren en_source en 1k
vsense_dut vin vin_dut 0
xdut vin_dut 0 vout vref en trim3 trim2 trim1 trim0 kontra_rail
* the output current, all of it into the capacitor, is taken from the input current
vsense_out vout vout_cap 0
cout vout_cap esr_node 1u
resr esr_node 0 0.1

* blocks wired as in the top cell, with the bias block's supply and output sensed. This copy repeats
* ip/kontra_rail.spice, so the budget below is given only while its total matches the top cell's.
rref_blocks ref_source vref_blocks 10k
ren_blocks en_source en_blocks 1k
vsense_bias vin vin_bias 0
vsense_ib ib_bias ib 0
vsense_control vin vin_control 0
vsense_amp vin vin_amp 0
vsense_pass vin vin_pass 0
vsense_divider vout_blocks vout_divider 0
vsense_cap vout_blocks vout_cap_blocks 0
xcontrol vin_control 0 en_blocks trim3 trim2 trim1 trim0 en_i en_b t3 t2 t1 t0 t3_b t2_b t1_b t0_b control
xbias vin_bias 0 en_i en_b vref_blocks fb third ib_bias bias
xamp vin_amp 0 vref_blocks fb ib en_i en_b pg error_amp
xpass vin_pass 0 pg vout_blocks en_i en_b pass_stage
xdivider vout_divider 0 fb third t3 t2 t1 t0 t3_b t2_b t1_b t0_b divider
cw_pg pg 0 30f
cw_fb fb 0 5f
cw_ib ib 0 5f
cw_en_i en_i 0 15f
cw_en_b en_b 0 15f
cout_blocks vout_cap_blocks esr_blocks 1u
resr_blocks esr_blocks 0 0.1

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
save v(vout) v(vout_blocks) i(vsense_dut) i(vsense_out) i(vsense_bias) i(vsense_ib)
+ i(vsense_control) i(vsense_amp) i(vsense_pass) i(vsense_divider) i(vsense_cap)
tran 0.5u 300u

* input less output current, once the soft start has gone to sleep
let ground_current = i(vsense_dut) - i(vsense_out)
measure_average ground_current 250u 300u 1e6 iq_ua v(vout) 1.7 1.9

* every block figure is refused unless the copy draws the top cell's current within 1 %, so a copy
* that has fallen behind a change of the top cell gives no budget
let blocks_ground = i(vsense_bias) + i(vsense_control) + i(vsense_amp) + i(vsense_pass) - i(vsense_cap)
let blocks_share = blocks_ground/ground_current
measure_average i(vsense_bias) 250u 300u 1e6 bias_current_ua blocks_share 0.99 1.01

* soft start's share: the bias block's supply less its core, whose two branches and output
* mirror carry 1.5, 1.5 and 2 units of the 2 uA sent on ib, so 2.5 times ib
let softstart_supply = i(vsense_bias) - 2.5*i(vsense_ib)
measure_average softstart_supply 250u 300u 1e6 softstart_share_ua blocks_share 0.99 1.01

* the sleep budget block by block; the pass stage's own share is its input current less what
* reaches the output, which goes into the divider and the capacitor
measure_average i(vsense_amp) 250u 300u 1e6 amp_current_ua blocks_share 0.99 1.01
measure_average i(vsense_control) 250u 300u 1e6 control_current_ua blocks_share 0.99 1.01
measure_average i(vsense_divider) 250u 300u 1e6 divider_current_ua blocks_share 0.99 1.01
let pass_own = i(vsense_pass) - i(vsense_divider) - i(vsense_cap)
measure_average pass_own 250u 300u 1e6 pass_stage_current_ua blocks_share 0.99 1.01
measure_average blocks_ground 250u 300u 1e6 blocks_total_ua blocks_share 0.99 1.01
.endc
.end
