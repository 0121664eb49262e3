# Soft start pair short of gain and headroom

These runs were DC runs of the whole regulator with the ramp node forced by a source, and start-up decks of the whole regulator, with the extracted amplifier and the other blocks as schematics.

The first pair (w=20, l=1, 1.5 uA a side) sat in wells on vin. The body effect raised its V_SG to 1.35 V at 3.3 V in, its g_m fell, and the output rose only 2.65 V per volt of ramp at tt against the 3 V planned.

With each half in its own well on its source, tt came right, but at fast the injection held fb at only 1.17 V with the ramp at 0 V, so the amplifier saw a step at enable and the input current peaked at 77 mA. The ramp side's drain, held by the NMOS diode (w=4, l=4) at 0.89 V, sat only 70 mV below its source with the ramp near 0 V, so that transistor left saturation, and the injection's transconductance near the bottom of the ramp was 31 % below its value at mid ramp.

The pair is now w=10, l=2 and the NMOS mirrors w=20, l=4, which leaves 0.3 V across the ramp side at fast. With the output at 0 V, fb now reaches vref only once the ramp is 20 mV to 46 mV up, over the seven corners, so the amplifier never sees a step at enable.
