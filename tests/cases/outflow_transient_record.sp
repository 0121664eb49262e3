outflow, a transient record in place of an operating point
* expect refused
vsupply in 0 1
iback 0 in 250n
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 1u 10u
measure_outflow i(vsupply) 1e9 reverse_held_na
.endc
.end
