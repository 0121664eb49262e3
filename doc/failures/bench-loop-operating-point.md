# Loop bench stopping at a wrong operating point

When the five pins were given one buffer cell (the enable buffer's output inverters halved to the trim pins' size), a `.ci/run` on a clean clone ended in an error on row phase_margin: two of the 80 loop runs, tt at -40 C and 10 uA with either ESR, gave no value. The bench's guard found the output at 0.31 V after the operating point and refused the figures.

## Cause

ngspice's operating point did not converge: dynamic and true gmin stepping and source stepping all failed, and its last resort, a short transient from the sources' start, stopped with the output at 0.31 V. The same deck, run by hand without the start-up file that signoff writes (which sets one thread among other things), converged through source stepping and gave 88.10 deg, so the point lies on a knife's edge of the solver rather than in the circuit. The bench starts from an operating point with en high, so nothing like a real enable sequence guides it.

## Fix

`benches/loop.sp` gives the solver a starting guess, `.nodeset` of 1.8 V at vout and the opened loop's top and 1.2 V at fb. ngspice releases a nodeset once it has converged, so the point found is the circuit's own. With it the failing case converges at once and gives 88.10 deg, and the 16 loop runs at tt agree with the run before the change within 0.014 deg (`signoff sim signoff/kontra_rail.toml loop --corner tt`). The other benches that start from an operating point with en high were not given a guess; they converged in the same CI run.
