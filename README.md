# kontra-rail

kontra-rail is a 1.8 V, 10 mA low-dropout regulator for a microcontroller core domain, built from the SKY130 5 V devices. It runs from 2.1 V to 3.6 V, keeps regulating with 300 mV of headroom, and works from -40 C to 85 C. The 1.2 V reference comes in on a pin, and enable and a 4-bit output trim are pins too. The output needs a 1 uF capacitor with 10 mOhm to 0.3 Ohm of ESR.

```
 vin ──┬──────────────┬──────────────────────────┬──────────────────────┐
       │              │                          │                      │
 en ──►┌─────────┐en_i┌──────┐ ib ┌───────────────────────┐ pg ┌────────────┐
trim ─►│ control ├───►│ bias ├───►│ error_amp             ├───►│ pass_stage ├──► vout
 [3:0] └────┬────┘    └──────┘    │ cascoded NMOS pair    │    │ MP MPU MDIS│    1 uF
            │ t, t_b         vref►│ native level shifter  │    └────────────┘    + ESR
            │                  fb►│ driver MCS, replica MD│                      │
            │                  ▲  └───────────────────────┘                      │
            │            ┌─────┴──────────────────┐                              │
            └───────────►│ divider and trim tree  │◄─────────────────────────────┘
                         └────────────────────────┘
```

The error amplifier has two stages. An NMOS pair with cascodes drives a PMOS mirror, and the gain of that stage is set by a res_high_po resistor RL against a replica of the d2 level, so it follows a ratio of two resistors over corner and temperature. A diode-connected native NMOS shifts d2 down into the common-source driver MCS, and a twin native diode on the mirror's diode side keeps the pair balanced. MCS works into MD, one finger of the pass device, so the pass current is 300 times the driver current. There is no Miller capacitor, because the output pole is dominant at every load.

## Results

Every figure below comes from `signoff run signoff/kontra_rail.toml` on the schematic (all blocks as transistors with estimated wire loads, nothing drawn or extracted yet), over the three locked corners (tt 3.3 V 27 C, ss 2.1 V -40 C, ff 3.6 V 85 C) and four more crossings (ss at 3.6 V, ff at 2.1 V, and each process corner with the opposite resistor and capacitor corner). Worst is the worst value over all of these.

| Figure | Limit | Typical | Worst | Unit |
|---|---|---|---|---|
| Output at 1 mA, trim code 0 | 1.782 to 1.818 (tt), 1.76 to 1.84 | 1.8004 | 1.7943 | V |
| Output before trim, 2.1 V in, 1 mA, 40 mismatch draws | 1.76 to 1.84 | 1.789 to 1.802 | 1.7876 | V |
| Output at 2.1 V in and 10 mA | at least 1.764 | 1.787 | 1.784 | V |
| Phase margin, 10 uA to 10 mA, 10 mOhm to 0.3 Ohm | at least 50 | 84.4 | 83.2 | deg |
| Undershoot, 0.1 to 10 mA in 1 us | at most 40 | 9.4 | 13.5 | mV |
| Supply rejection at 10 kHz, 3.3 V, 10 mA | at least 40 | 49.1 | 48.2 | dB |
| Supply rejection at 100 kHz (stretch) | at least 30 | 45.0 | 43.7 | dB |
| Quiescent current, 3.3 V, no load | at most 80 | 27.1 | | uA |
| Start-up to 2 % after enable (stretch) | at most 100 | 33.6 | 65.9 | us |
| Bias start-up after enable | at most 20 | 0.77 | 1.54 | us |
| Line regulation, 2.1 V to 3.6 V at 1 mA | | 3.7 | 4.0 | mV/V |
| Trim step, codes -8 to +7 | 0.3 to 0.7 | 0.46 to 0.53 | 0.46 to 0.53 | % |
| Current limit, output shorted | | 59 | 33 to 80 | mA |

The real-number model and its agreement with the transistors, the drawn and extracted error amplifier and the datasheet are not built yet. They stand in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | supply | Input, 2.1 V to 3.6 V |
| gnd | ground | |
| vout | output | 1.8 V, 0 to 10 mA, 1 uF external capacitor |
| vref | input | 1.2 V reference, a gate input only |
| en | input | Enable, active high, VIH 1.2 V, VIL 0.4 V, tolerant to vin |
| trim3..trim0 | input | Output trim, two's complement, about 0.5 % of vout a step from -4 % (code -8) to +3.5 % (code +7), same levels as en |

The top cell is `kontra_rail vin gnd vout vref en trim3 trim2 trim1 trim0` in `ip/kontra_rail.spice`.

## Use

You need ngspice, Python 3, GNU make, the SKY130 PDK at `$PDK_ROOT/sky130A`, and `signoff`, the sign-off command that judges every bench against the specification's limits. `signoff` is not built here. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failure is on the pending list.

Run the regulator at the typical corner and print its main figures:

    make

Run the project's own tests (the measurement scripts against signals with known answers, and the edge capacitance script against small netlists):

    make check

`make sim BENCH=loop CORNER=slow` runs one bench at one corner, and `make signoff` runs the whole sign-off, as CI does with `.ci/run`.

Once the error amplifier is drawn, `make layout-png` renders `build/gds/error_amp.gds` into `doc/error_amp_layout.png` with KLayout, which you need for this target alone.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, and the top cell. `ip/divider.spice` is written by `ip/divider.py` |
| benches/ | ngspice testbenches, one for each figure group |
| benches/measure/ | ngspice scripts that the testbenches call to turn waveforms into figures |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| layout/ | Layout scripts, and `layout/edge_caps.py`, which adds the res_high_po edge capacitance to Magic's netlist |
| tests/ | Tests of the measurement and netlist scripts, with their cases and planted faults |
| doc/ | The design review table, notes on design failures and the script that draws the layout picture |
