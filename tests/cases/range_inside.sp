range guard, value inside
* expect op_vout_v 1.8 0.0001
va a 0 1.8
ra a 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
op
require_range v(a) 1.7 1.9 op_vout_v
.endc
.end
