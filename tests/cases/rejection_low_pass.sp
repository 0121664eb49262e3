rejection, first-order low pass at 1 kHz read at 10 kHz and 100 kHz
* expect psrr_10k_db 20.04 0.05
* expect psrr_100k_db 40.00 0.05
vin in 0 dc 3.3 ac 1
r1 in out 1k
c1 out 0 159.155n
.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )
ac dec 100 100 1meg
measure_rejection v(out) v(in) 10k psrr_10k_db
measure_rejection v(out) v(in) 100k psrr_100k_db
.endc
.end
