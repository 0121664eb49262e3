* kontra-rail top cell
.include control.spice
.include bias.spice
.include error_amp.spice
.include pass_stage.spice
.include divider.spice

.subckt kontra_rail vin gnd vout vref en trim3 trim2 trim1 trim0
xcontrol vin gnd en trim3 trim2 trim1 trim0 en_i en_b t3 t2 t1 t0 t3_b t2_b t1_b t0_b control
xbias vin gnd en_i en_b vref fb third ib bias
xamp vin gnd vref fb ib en_i en_b pg error_amp
xpass vin gnd pg vout en_i en_b pass_stage
xdivider vout gnd fb third t3 t2 t1 t0 t3_b t2_b t1_b t0_b divider

* wire load estimates
cw_pg pg gnd 30f
cw_fb fb gnd 5f
cw_ib ib gnd 5f
cw_en_i en_i gnd 15f
cw_en_b en_b gnd 15f
.ends kontra_rail
