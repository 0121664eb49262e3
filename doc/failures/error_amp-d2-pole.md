# Error amplifier d2 pole too close to the crossover when cold

These runs used the amplifier's block test loop, with an ideal 2 uA bias, the pass device and a plain 120 kOhm over 240 kOhm divider.

The first sizing of the error amplifier put the d2 pole at 3.0 MHz against a loop crossover of 683 kHz at tt, -40 C, 10 mA and 10 mOhm, only 4.4 times apart where at least five times is required. This was found by running the first-stage AC run (loop opened at the divider top, A1 taken as v(d2)/v(fb)) next to the loop gain at the same point.

The d2 node carried about 90 fF. M4 at 40 um wide and the 20 um gate of MCS, seen through the MLS shifter, were most of it. The replica stack also added about 190 kOhm in series with RL because it ran at only 1.5 uA.

M3 and M4 were cut to 20 um at L = 4 um, the cascodes to 10 um, MCS to 10 um at L = 1 um and MRC with it, and the replica current was raised to 3 uA. RL was then lengthened to 590 kOhm to bring A1 back to 36 dB. The d2 node now carries about 50 fF and the pole sits at 3.6 MHz against a 593 kHz crossover at -40 C, and the phase margin there is 82 deg.
