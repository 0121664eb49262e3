# Drawn error amplifier loads d2 and ls with long tracks

These runs used `signoff sim signoff/kontra_rail.toml loop --corner tt` on the extracted amplifier with RL's edge capacitance added, at 10 mA and 10 mOhm, -40 C.

The first floorplan of `layout/error_amp.py` stacked the bands flush left, put the M3/M4 mirror at the far end of the 88 um PMOS row and the MLN sink at the far end of the bias row, kept MCS in the bottom band with MLIM, and placed the d2 and ls spines last in the spine column. It passed DRC and LVS, but Magic's extraction gave d2 36 fF of wiring and ls 31 fF, against the schematic's 5 fF and 3 fF estimates. The d2 pole fell to 1.71 MHz against a 437 kHz crossover, 3.9 times, and the phase margin to 74.1 deg.

The bands were then aligned to the spines, the mirror was redrawn as four 10 um fingers in ABBA order at the spine end of the PMOS row, and the d2 spine was put first. d2 fell to 16.5 fF, but the pole only rose to 2.02 MHz (4.5 times, 76.7 deg). A scratch ngspice run of the loop deck on Magic's netlist, dropping the capacitors of one net at a time, moved the 2.32 MHz pole to 3.04 MHz without those of ls, 2.65 MHz without d2's and 2.66 MHz without lt's. The ls load reaches d2 through the gate-source capacitance of the shifter MLS.

MCS was moved beside MLS in the shifter band, the bias band was put under the shifters with MLN and MLD at its spine end, and the ls spine second. ls now carries 7.3 fF and d2 16.8 fF. The d2 pole is 2.41 MHz against 445 kHz (5.4 times) with 79.8 deg, and at the fast corner 2.70 MHz against 488 kHz (5.5 times) with 78.8 deg.
