outflow, a supply feeding 400 nA into its load reads zero
* expect reverse_held_na 0 0.001
vsupply in 0 1
rload in 0 2.5meg
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
op
measure_outflow i(vsupply) 1e9 reverse_held_na
.endc
.end
