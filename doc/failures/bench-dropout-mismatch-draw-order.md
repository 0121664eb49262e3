# Dropout over mismatch losing its worst draw to a new draw order

These runs used `signoff sim signoff/kontra_rail.toml dropout --samples 40` at slow and fast, each at -40 C and 85 C with vin at 2.1 V and 10 mA, on the extracted amplifier with the other blocks as schematics. The same runs were made on the tree before the pins and rails work (commit 57932ed) with the dropout_mismatch row added.

An earlier mismatch run at slow and 85 C had lost about 6 mV of its worst draw with the pins and rails work (1.7828 V to 1.7765 V). These runs did not reproduce that loss. The worst draw moved from 1.7794 V (sample 17) to 1.7792 V (sample 32), and with the schematic amplifier from 1.7781 V to 1.7773 V. Sample by sample, however, the two trees differ by -13.2 mV to +10.7 mV, with a standard deviation of 5.0 mV. That is what two unrelated sets of draws give when each has a spread of about 3.3 mV, while the nominal output moved by 10 uV (1.78642 V to 1.78641 V).

The kit's models draw one Gaussian number for each device's threshold (and for each resistor's head and body) as ngspice expands the netlist, in netlist order, from the run's seed. The pins and rails work added 60 pull-down devices to control and 31 MOS devices and 22 resistors to bias, and both are expanded ahead of the amplifier. With the same seed, every device of the amplifier, the pass stage and the divider therefore receives a different number, so sample N before and after are different chips. Moving MD from the amplifier to the pass stage also renumbered the extracted amplifier's devices.

To compare the same chips, each device's drawn delvto and each resistor model's sheet resistance were read from ngspice's expanded listing of the earlier runs. They were then set with `alter` and `altermod` on the later netlist with mismatch switched off. Devices were matched by name, the extracted amplifier's devices by their nets and size, and MD from the amplifier to the pass stage. The devices that the work added were run once at nominal and once with their own draws. Replayed on the earlier netlist, this method gives the earlier runs' own figures to the printed digit at all 160 draws.

| Case | Worst draw before | Worst draw after | Spread after (sigma) | After less before, draws held |
|---|---|---|---|---|
| slow, 85 C | 1.7794 V | 1.7792 V | 3.38 mV | -16 to -11 uV |
| slow, -40 C | 1.7805 V | 1.7802 V | 3.55 mV | -5 uV |
| fast, 85 C | 1.7826 V | 1.7823 V | 3.23 mV | -17 to -8 uV |
| fast, -40 C | 1.7837 V | 1.7833 V | 3.37 mV | -4 uV |

With the draws held, the circuit after the work gives the same output at dropout to within 17 uV at every draw, so the loss was not a defect. The worst draw is set by the amplifier's own mismatch. At slow and 85 C, sample 32 sits 7.20 mV below nominal, and the amplifier's draws alone account for 7.44 mV of this, with the pass stage's draws at +0.05 mV.

The remaining shift at 85 C is leakage. With the draws held at slow and 85 C, turning the injection mirror MIF and MIT fully off raises the output by 3.7 uV, and turning MRS, MRB and MRD off raises it by 3.5 uV. Neither was changed.

When you compare mismatch runs across a netlist change, compare the per-device draws, not the sample numbers.

The sleep latch and the ramp's start added devices to bias again, ahead of the amplifier, so the draws moved once more. In the sign-off run of the circuit with the latch (row dropout_mismatch), the worst draw reads 1.7785 V at slow and 85 C (sample 37), 1.7797 V at slow and -40 C, 1.7813 V at fast and 85 C and 1.7823 V at fast and -40 C. Those draws were not held against the earlier ones.
