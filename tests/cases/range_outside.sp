range guard, value below
* expect refused
va a 0 0.05
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
op
require_range v(a) 1.7 1.9 op_vout_v
.endc
.end
