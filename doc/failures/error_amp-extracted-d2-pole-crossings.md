# d2 pole under five times the crossover at two crossing corners

Once the d2 and ls tracks were short, the whole sign-off on the extracted amplifier with RL's edge capacitance added met every row, but its loop runs at 10 mA, 10 mOhm and -40 C put the d2 pole at 4.50 times the crossover at ff with high passives (2.10 MHz against 467 kHz) and 4.95 times at ss at 3.6 V (2.19 MHz against 442 kHz). The plan keeps every internal pole five times above the crossover there. The phase margin was still 78 deg.

The pole sits below the schematic's because of the drawn wiring on d2 and ls (about 17 fF and 7 fF) and RL's edge capacitance, about 65 fF spread along the ten stripes, which alone took the pole down by about 15 %, as the review expected.

Shortening RL alone, as the review suggested, would have cost A1, and the extraction had already lost 0.57 dB of A1 against the schematic at tt, -40 C. The drawn NMOS bias copies are 1.5 um fingers, so MT mirrors MB at its finger ratio, while the schematic's single 6 um MB and 36 um MT gave a larger tail. A scratch ngspice run of the loop deck on the schematic, with only those devices split into 1.5 um fingers, lowered A1 by 0.47 dB. With RL 10 % shorter, the amplifier's own gain row would have fallen from 33.38 dB by about 0.9 dB at the slow corner, under its 33.0 dB minimum. RL and the tail were changed together instead, so A1 holds.

| Attempt | RL | Tail (MT) | d2 pole over crossover, ff high passives | ss at 3.6 V | Gain row, slow |
|---|---|---|---|---|---|
| As drawn first | 590 kOhm | 12 uA (6x) | 4.50 | 4.95 | 33.38 dB |
| 1 | 530 kOhm | 13.5 uA (6.75x) | 4.77 | 5.27 | 33.55 dB |
| 2 | 500 kOhm | 14 uA (7x) | 5.07 | 5.60 | 33.43 dB |

The second attempt was kept. The quiescent current rose from 27.7 uA to 29.5 uA at tt. Every row still holds at the seven corners, with a phase margin of at least 80.3 deg.
