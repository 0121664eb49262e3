# A planted fault that the start-up bench could only crash on

The planted fault that leaves the amplifier's hold to the soft start's copy (`tests/faults/hold_left_to_copy.patch`) was aimed at row startup_output, whose figure the start-up bench printed as the output averaged over 250 us to 300 us of the run, 240 us to 290 us after enable. In the faults check of a `.ci/run` on a clean clone, all five runs of the faulted bench ended in an ngspice error, so the row gave no value and the fault was not caught.

## Cause

Two measurements refused before the row's figure could be given. The output's average was guarded by the output itself (1.7 V to 1.9 V), so an output that falls once the loop opens was refused rather than given to the row. Before that, the soft-start time refused to time the ramp: at the enable edge the ramp and half of vref both stand at 0 V, and in the faulted copy the ramp stood 33 uV above half, which the crossing measurement reads as a ramp that starts above its reference. In the built circuit the same difference is -3.7 uV to -13.1 uV over the five corners (startup at every corner in that run), a tie that any small change could turn.

## Fix

A short bench, `benches/asleep.sp`, runs one regulator at 10 mA from an en edge and gives the output averaged over 240 us to 290 us after en rises, with a guard on the latch instead: it is refused only if sleep is not at vin. Row startup_output now reads that figure at every corner. On the faulted copy it reads 0.980 V at tt, 1.023 V at slow, 0.805 V at fast, 0.712 V at slow_passives_low and 1.259 V at fast_passives_high (`signoff sim` of the asleep bench on a patched copy), against 1.788 V to 1.798 V on the built circuit. The bench takes about 6 s a corner.

The start-up bench now times the soft start until the ramp passes half of vref by 1 mV, so the tie at the enable edge reads 1 mV below. The figure moves by the ramp's time to rise 1 mV, 0.08 us (slow_passives_low) to 0.16 us (fast_passives_high): 69.70 us at tt, 0.11 us later than before.
