# Error amplifier d2 level outside its window at the corners

These runs used the amplifier's block test loop, with an ideal 2 uA bias, the pass device and a plain 120 kOhm over 240 kOhm divider.

The d2 level must stay below vin less the saturation voltage of M4 at 2.1 V, ss, -40 C and 10 mA, and above the cascode source at ff, 85 C with no load. Both ends were missed in turn while the driver and shifter were sized, as found by the operating point runs of the closed loop at those two points.

With MLS at 1 um by 8 um and MCS at 15 um by 1 um, d2 reached 1.89 V at 2.1 V, ss, -40 C, 10 mA. M4 was left with 0.21 V, its output conductance rose to 1.9 uS and A1 fell to 32 dB. Widening MLS to 3 um moved the other end instead: at ff, 85 C with no load, d2 fell to 30 mV above the MC2 source, the cascode entered triode and vout settled at 1.821 V.

A short driver (MCS at L = 0.5 um) was also tried to unload d2. Its lower threshold at 85 C, helped by drain-induced barrier lowering with pg near 3 V, left d2 only 37 mV above the cascode source with no load, and vout settled at 1.836 V.

MLS at 2 um by 8 um, MCS at 10 um by 1 um and a cascode bias diode MCB of 1 um by 6 um leave d2 at 1.81 V at the slow end (0.29 V across M4, A1 33 dB there) and 0.14 V above the MC2 source at the fast end with no load.
