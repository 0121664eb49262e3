# Soft start injection through the trim tree alone

These runs used DC runs of the whole regulator with the ramp node forced by a source and the output held by another, and start-up decks at the seven corners, with the extracted amplifier and the other blocks as schematics.

The planned soft start put all of its injection into fb, which reaches the divider through the four native switches of the trim tree. At 2.1 V in these switches have about 0.9 V of gate drive over sources near 1.1 V. At 15 uA the tree measures 16 kOhm at slow_passives_low and 26 kOhm at fast_low, against 9 kOhm at tt and a Thevenin resistance of 66 kOhm to 94 kOhm for the divider. At slow it saturates near 14 uA, with the tap held at 1.24 V.

With four units of mirror input and 26 units into fb, the output rose between 3.06 V (fast_passives_high) and 3.44 V (slow_passives_low and fast_low) per volt of ramp. The start-up then drew 36.5 mA above the load at fast_low and 36.3 mA at slow_passives_low, closer to the 40 mA row than the corners' own ramp times justify, and at 2.1 V in the tree ran near its saturation at every start from 0 V.

Three times the fb injection now goes into third, which reaches the divider without a switch. The tree carries at most about 5 uA, the output rises between 3.05 V and 3.22 V per volt of ramp, and those two corners draw 34.1 mA and 35.2 mA. third reaches 1.62 V at enable with 0 V out at slow, which leaves 0.48 V across the injection PMOS at 2.1 V in.
