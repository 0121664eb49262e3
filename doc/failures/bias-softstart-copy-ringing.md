# Soft start reference copy ringing without compensation

These runs used a start-up deck of the whole regulator at tt, with the extracted amplifier and the other blocks as schematics, unloaded and at 10 mA.

In the first cut of the soft start the OTA drove the PMOS copy device directly, with nothing on its output but the copy's gate. The copy of vref on the timing resistor rang through the whole start-up. half swung between 0.52 V and 0.67 V, the injection followed it, and the input current moved between 11 mA and 45 mA while the output climbed.

The OTA output and the top of the 600 kOhm timing resistor gave two poles close together, and the gain of the OTA times that of the copy device put the crossover above both.

A 0.5 pF MIM Miller capacitor from the OTA output to top now splits them. A 50 mV step of vref overshoots by 2.8 mV at tt, 5.2 mV at fast and 0.8 mV at slow, and half stays at 0.600 V through the ramp.
