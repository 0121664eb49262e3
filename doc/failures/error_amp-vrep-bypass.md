# Error amplifier phase loss from a capacitor on the replica level

These runs used the amplifier's block test loop, with an ideal 2 uA bias, the pass device and a plain 120 kOhm over 240 kOhm divider.

A 2 pF MIM capacitor from vrep to ground was tried to hide the replica stack's impedance from RL above a few hundred kHz. The loop gain run at tt, 27 C, 10 mA and 10 mOhm lost about 6 deg of phase margin (74.7 deg against 80.3 deg without it).

The capacitor with the stack's 190 kOhm formed a pole near 410 kHz and a zero near 570 kHz in A1, right at the 0.45 MHz crossover. The capacitor was removed, and the stack impedance was lowered by running the replica at 3 uA instead.
