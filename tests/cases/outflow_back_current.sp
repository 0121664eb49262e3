outflow, 250 nA pushed back into a supply that also feeds 100 nA to a load
* expect reverse_held_na 150 1
vsupply in 0 1
iback 0 in 250n
rload in 0 10meg
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
op
measure_outflow i(vsupply) 1e9 reverse_held_na
.endc
.end
