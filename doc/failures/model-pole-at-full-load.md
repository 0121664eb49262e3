# Model bench voided by the current-cap fault

This run used the `model` bench at tt on a copy with tests/faults/current_cap_cut.patch applied and the amplifier drawn and extracted again.

The bench took the d2 pole from the loop's AC run at 0.1 mA and at 10 mA. With MLIM cut tenfold the cap is about 5.5 mA at 1.8 V out, so the loop cannot hold 10 mA. The operating point at 10 mA had d2 pinned at the top of its swing, the first stage's transfer showed no pole, measure_pole printed no d2_pole_heavy_hz, and the bench exited 1. A fault that voids its bench is not a catch.

The pole is now taken at 1 mA alone, the load of the trim and accuracy benches, which a faulted cap still carries. On the clean amplifier the pole at 1 mA (2.62 MHz at tt) lies about 2 % below the two-load mean that the bench used before (2.67 MHz), and the load step does not dip below its static drop, so the model's undershoot moved by under 0.01 %. With the fault the bench gives a model undershoot of 423 mV against the transistors' 423 mV, and the faults check reads it against the 40 mV row.
