# Drawn divider loads its nodes more than the schematic assumed

The schematic gave every string node 0.3 fF and every tap 2 fF of estimated wiring. With the feed-forward capacitor sized for those estimates, the schematic's fb ratio at 2 MHz stayed within 0.3 dB of its low-frequency value at every corner (`benches/divider_ratio.sp`, 0.3 pF on fb, code 0).

The first drawn divider passed DRC and LVS at once, but its extraction lost 0.71 dB at 2 MHz at tt (0.38 dB at slow, 0.86 dB at fast), with the phase at 1 MHz 2.7 deg behind (3.7 deg at fast). Magic's extraction gives the string nodes about 250 fF to ground in all, a median of 1.7 fF a node with the coupling to neighbours, and the taps 54 fF to ground. Most of it is the poly of the contact heads, which must run 2.4 um past each resistor mark, so it cannot be drawn away. The edge capacitance adds 78 fF more, and taking it out moves the figure by only 0.13 dB. Note that the kit's res_high_po model already places the area capacitance of 1.04 um of each head at its ends (its cap_p2ps runs over l + 2.08 um), and Magic extracts the whole head as poly wiring, so about 0.2 fF a node is counted twice.

The 1 pF capacitor was kept. On the drawn divider the loop bench's worst phase margin at tt fell from 82.1 deg to 80.3 deg (81.0 deg with the old wire estimates), about the lag at the 0.45 MHz crossover, and at slow from 87.5 deg to 87.0 deg, against a limit of 50 deg. The row `divider_2meg` holds the drawn figure, so a missing or half-sized capacitor, or a string drawn with twice this load, fails it.

Moving the capacitor's met4 from a full sheet to strips did not change the extracted 42 fF between fb and vout, so the sheet was kept. The first floorplan also put the tap channel 0.1 um into the tree's inner tracks, which the script's own check refused; the channel was moved out by 0.2 um.
