settle, ten percent band on a bias voltage difference
* expect bias_settle_us 9.2 0.1
va a 0 pwl(0 0 2u 0 12u 0.1)
vb b 0 0.02
ra a 0 1k
rb b 0 1k
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
tran 0.01u 40u
let bias = v(a) - v(b)
measure_settle bias 2u 30u 40u 0.1 0.01 1 bias_settle_us
.endc
.end
