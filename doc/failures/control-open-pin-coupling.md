# Open enable read high while vin ramps

These runs used the control block alone, en and trim3 open with 10 GOhm to gnd, vin ramping from 0 to the supply in 100 us, at tt, slow, fast, slow_high and fast_low, and at ff, 3.6 V, -40 C.

The first pull-down was the stack of twelve 0.42/20 thick-oxide NMOS with their gates at vin, with nothing else on the pin. It holds an open pin at 10 to 20 mV once vin has arrived, and the regulator's output stayed below 30 uV in the floating bench at every corner. During the ramp, however, en rose to 0.79 V (fast_low) to 1.10 V (slow_high), and en_i followed vin up to 1.2 to 1.5 V for a few us before the stack pulled the pin back down. The pin read high for that time at every corner, and the regulator stayed off only because its bias cannot start at that vin.

Two effects add up while vin is still near the NMOS threshold. The input PMOS gates, about 50 fF with their channels at vin, couple en up to about 0.6 of vin, and the stack does not conduct yet. When its channels then invert, their charge is drawn partly from en, which left the pin 0.1 to 0.2 V higher than with no stack at all.

Each pin now also has a 12 um by 12 um MIM capacitor (about 0.3 pF) to gnd. The open pin stays below 0.21 V and en_i below 0.27 V over the whole ramp at the same corners and at ss, 3.6 V, 85 C, and once vin has arrived the stack alone keeps the pin low.
