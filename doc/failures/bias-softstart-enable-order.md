# Amplifier driving the pass gate before the soft start held fb

These runs used a start-up deck of the whole regulator at the seven corners, with the extracted amplifier and the other blocks as schematics, unloaded and at 10 mA.

With the ramp, the pair and the injection in place but nothing to order the wake-up, the input current still peaked at 120 mA at tt, 0.9 us after enable. The amplifier's tail and the soft start's OTA both come up with the bias current, but the OTA must first pull its output down from vin and then charge top, so half reached 0.6 V about 1.2 us after enable. The amplifier had already driven the pass gate down with fb at 0 V, and the output sat at the current limit until fb reached vref 10 us after enable.

The soft start now holds the amplifier until top is within about 30 mV of vref, which the OTA signals when its diode side carries a quarter of the tail. Until then the amplifier's bias line is grounded, the OTA gets 3 uA more tail and the ramp waits. With that hold alone, fast_passives_high still let through 54 mA, because the injection path (1.5 uA a side in the pair, 1 MOhm of degeneration) needed about 1 us after the release to lift fb, while the amplifier woke in 0.7 us. Halving the degeneration and doubling the pair current made that path twice as fast, and the peak at that corner is now 20.4 mA.

Two other holds were tried and dropped. Pulling the injection mirror's gate down during the hold lifted fb at once, but after the release that gate recovered only at the small injection current, so after a 5 us low pulse on en, fb stayed above vref 1.8 us longer and the output fell 30 mV at 10 mA. A separate pull-up on fb released quickly, but then the injection path started from zero with the amplifier already awake, and the peak at tt was 141 mA.
