# Divider feed-forward capacitor too small

The first cut of the divider used a 0.6 pF feed-forward capacitor (MIM 17.2 um square), twice the 0.3 pF amplifier input, with 1 fF of wire load on every string node. An AC run of the divider alone from vout to fb at tt, code 0, with 0.3 pF at fb showed the fb ratio falling 9 % by 1 MHz and 30 % near 10 MHz, with 9 deg of lag at 1 MHz, which is a residual fb pole right at the 10 mA crossover.

The cause is the string's own capacitance to substrate, about 0.15 pF of resistor parasitic plus the wiring, which the 2 x C_in rule leaves out. Spread along the string it loads the tap about half as strongly as a capacitor at fb would. Without the feed-forward capacitor the fb pole sits at 3.3 MHz.

The fix is a 1 pF capacitor (MIM 22 um square), with the strap wiring between neighbouring units estimated at 0.3 fF a node. The fb phase then stays between -1.7 and +5 deg from 1 kHz to 100 MHz at tt, and within -2.7 and +5.2 deg at the slow and fast corners, in the same run at each corner.
