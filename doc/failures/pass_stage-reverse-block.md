# Reverse block gated by vin alone misses the 1 mA peak

These runs used the collapse case of `benches/reverse.sp` (enabled, 1 mA, vin from 3.3 V to 0 in 10 us through 0.1 Ohm) on the extracted amplifier, as scratch decks that wrote the supply current, vin, vout, pg and the well.

The first block was a PMOS MRB from the well to pg with its gate on vin, so that it lifts pg once vin falls a threshold below the well. Three sizings were tried, each missing the 1 mA row.

| MRB | Selector MWI, MWO | Well tie MWT | tt | slow | fast |
|---|---|---|---|---|---|
| 100 um by 0.5 um | 10 um by 0.5 um | 1 um by 4 um | 8.85 mA | 18.7 mA | 1.81 mA |
| 200 um by 0.5 um | 10 um by 0.5 um | none | 2.73 mA | | |
| 200 um by 0.5 um | 2 um by 4 um | none | 0.74 mA | 3.47 mA | 0.10 mA |

In every run the driver holds pg low until the first stage collapses, at about 1.65 V of vin, and pg then stays near 0.5 V (slow) to 0.75 V (tt), so MP conducts backwards with about 1 V of V_SG. The block relies on the well staying above vout while vin crosses it, but the well falls with vin through MP's source junction and gate capacitance. The currents through the selector devices and MRB stayed in the nA range, so the fall is capacitive and no device size holds the well up. At the slow corner the well was 0.84 V above vin when vin had reached 1.32 V, still below MRB's threshold.

The block now compares vin with vout through matched thresholds. MRD, a diode-connected PMOS fed from vin into 1 MOhm of res_high_po, sets the gate of MRS one V_SG below vin, and MRS, 50 times wider, pulls pg up to vout. In normal operation MRS's V_SG falls short of MRD's by the headroom, so it passes under 30 nA at 2.1 V and 85 C, where the driver sinks tens of uA. It turns on as vin crosses vout, whatever the corner's threshold, and pg reaches vout within about 1 us. MRB stays at 20 um to hold pg at the well with vin near 0, where the sink is off. The peak current out of vin is now 0.93 uA at tt, 0.99 uA at slow and 0.89 uA at fast, the displacement current of the vin node's own capacitance. The sink adds about 2.2 uA of quiescent current at 3.3 V.
