outflow, sense source not in the circuit
* expect refused
vsupply in 0 1
rload in 0 2.5meg
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
op
measure_outflow i(vsense) 1e9 reverse_held_na
.endc
.end
