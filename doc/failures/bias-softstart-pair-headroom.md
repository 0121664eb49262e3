# Soft start pair leaving saturation at the bottom of the ramp

These runs were DC runs of the whole regulator with the ramp node forced by a source and the output held by another, finding the ramp level at which fb equals vref for outputs from 0 V to 1.75 V, and start-up decks as in the other soft start notes.

With the pair in wells on vin (w=20, l=1, 1.5 uA a side) and NMOS mirrors of w=4, l=4, the output rose 2.6 V per volt of ramp at the bottom of the ramp and 3.2 V per volt at the top at tt, and less than 2.5 V per volt at fast. At fast the injection held fb at only 1.17 V with the ramp at 0 V, so the amplifier saw a step at enable and the input current peaked at 77 mA.

The body effect raised the pair's V_SG to 1.35 V at 3.3 V in, and at fast the ramp side's drain, held by the NMOS diode at 0.89 V, sat only 70 mV below its source with the ramp at 0 V, so that transistor left saturation.

Each half of the pair now sits in its own well on its source, the pair is w=10, l=2, and the NMOS mirrors are w=20, l=4, which leaves 0.3 V across the ramp side at fast. With the output at 0 V, fb now reaches vref only once the ramp is 20 mV to 46 mV up, over the seven corners, so the amplifier never sees a step at enable.
