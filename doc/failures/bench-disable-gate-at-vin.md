# Disable bench timing the pass gate to vin inside 30 us

These runs were the first whole `signoff run signoff/kontra_rail.toml` with the switched pass well, the extracted amplifier and the other blocks as schematics.

The first disable bench timed the pass gate from en falling until pg was within 10 mV of vin, in a 30 us run with a 10 ns step. At tt and the corners at 3.6 V it read well under 1 us. At the corners at 2.1 V the gate never came within 10 mV of vin in that run, the measurement refused to give a figure, and the bench failed, taking disabled_current with it at those corners.

Near dropout neither device of the well selector conducts, so the well floats. When en falls, MPU moves the pass gate's charge onto the well, which drops below vin, and pg follows the well, not vin. The gate reaches vin only when vout has fallen far enough for the selector to tie the well to vin again: 1.1 ms at fast_low to 2.9 ms at slow. MP is off throughout, since its gate sits at its own well.

The bench now prints two figures. gate_off_us times pg to within 10 mV of the well in the fine run (0.31 us to 0.79 us), which is when MP turns off. gate_at_vin_ms times pg to within 10 mV of vin in the 25 ms run that also gives the discharge and the disabled current.
