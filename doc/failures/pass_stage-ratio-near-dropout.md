# Pass ratio near dropout is not 300

The pass stage's own row was first meant to hold MP's current over MD's within a few percent of 300, with MD fed from a current source and vout 300 mV below vin. The first run of `benches/pass_ratio.sp` on the schematic, with 33.3 uA into MD, gave 214.4 at tt, 207.9 at slow and 218.9 at fast, and MP carried only about 7 mA.

MD is diode-connected, so its drain sits at V_SG (1.2 to 1.4 V) below vin, while MP's drain sits only 0.3 V below it. MP is then at the edge of saturation and loses about 30 % to channel-length modulation and the approach to the linear region. The ratio of 300 holds only with equal drains, which the same deck confirms with a second copy whose vout follows pg (300.0 at every corner).

The drive was raised to 47 uA, so that MP carries 9.8 to 10.1 mA, and the window was set about 4 % around the schematic's 207.9 to 215.8. The equal-drain ratio is printed beside it.
