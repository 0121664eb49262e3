# kontra-rail

kontra-rail is a 1.8 V, 10 mA low-dropout regulator for a microcontroller core domain, built from the SKY130 5 V devices. It runs from 2.1 V to 3.6 V, keeps regulating with 300 mV of headroom, and works from -40 C to 85 C. The 1.2 V reference comes in on a pin, and enable and a 4-bit output trim are pins too. The output needs a 1 uF capacitor with 10 mOhm to 0.3 Ohm of ESR.

```
 vin ──┬──────────────┬──────────────────────────┬──────────────────────┐
       │              │                          │                      │
 en ──►┌─────────┐en_i┌──────┐ ib ┌───────────────────────┐ pg ┌────────────┐
trim ─►│ control ├───►│ bias ├───►│ error_amp (drawn)     ├───►│ pass_stage ├──► vout
 [3:0] └────┬────┘    └──────┘    │ cascoded NMOS pair    │    │ MP MPU MDIS│    1 uF
            │ t, t_b         vref►│ native level shifter  │    └────────────┘    + ESR
            │                  fb►│ driver MCS, replica MD│                      │
            │                  ▲  └───────────────────────┘                      │
            │            ┌─────┴──────────────────┐                              │
            └───────────►│ divider and trim tree  │◄─────────────────────────────┘
                         └────────────────────────┘
```

The error amplifier has two stages. An NMOS pair with cascodes drives a PMOS mirror, and the gain of that stage is set by a res_high_po resistor RL against a replica of the d2 level, so it follows a ratio of two resistors over corner and temperature. A diode-connected native NMOS shifts d2 down into the common-source driver MCS, and a twin native diode on the mirror's diode side keeps the pair balanced. MCS works into MD, one finger of the pass device, so the pass current is 300 times the driver current. There is no Miller capacitor, because the output pole is dominant at every load.

The error amplifier is drawn by `layout/error_amp.py` and simulated in every bench as Magic's extraction with RL's edge capacitance added. The other blocks are simulated as schematics with estimated wire loads.

`model/kontra_rail.sv` is a real-number SystemVerilog model of the top cell, for Icarus Verilog and Verilator. Its parameters come from block runs of the transistors at each corner, made by the `model` bench. The datasheet, `doc/datasheet.md`, describes its equations and use beside the regulator's figures and curves.

kontra-rail has no clocked or synthesised logic. en and trim drive transistor buffers in the control block, which every bench simulates, so no logic bench, OpenROAD flow or logic fault applies.

## Results

Two runs of `signoff run signoff/kontra_rail.toml` give the figures below, over the three locked corners (tt 3.3 V 27 C, ss 2.1 V -40 C, ff 3.6 V 85 C) and four more crossings (ss at 3.6 V, ff at 2.1 V, and each process corner with the opposite resistor and capacitor corner). Worst is the worst value over all seven, with its corner.

- Schematic: every block as transistors with estimated wire loads, on the last circuit before the amplifier was drawn (RL 590 kOhm, 12 uA tail).
- Extracted: the drawn error amplifier as extracted, with RL's edge capacitance, and the other blocks as schematic (RL 500 kOhm, 14 uA tail).

| Figure | Limit | Schematic typical | Schematic worst | Extracted typical | Extracted worst | Unit |
|---|---|---|---|---|---|---|
| Output at 1 mA, trim code 0 | 1.782 to 1.818 (tt), 1.76 to 1.84 | 1.8004 | 1.7943 (ss) | 1.8020 | 1.8045 (ff) | V |
| Output before trim, 2.1 V in, 1 mA, 40 mismatch draws | 1.76 to 1.84 | 1.789 to 1.802 | 1.7876 (ss) | 1.790 to 1.802 | 1.7885 (ss) | V |
| Output at 2.1 V in and 10 mA | at least 1.764 | 1.787 | 1.784 (ss, low passives, 85 C) | 1.788 | 1.785 (ss, low passives, 85 C) | V |
| Phase margin, 10 uA to 10 mA, 10 mOhm to 0.3 Ohm | at least 50 | 84.4 | 83.2 (ff, -40 C, 10 mA) | 81.4 | 80.3 (ff, -40 C, 10 mA) | deg |
| Undershoot, 0.1 to 10 mA in 1 us | at most 40 | 9.3 | 13.5 (ff, 2.1 V) | 9.7 | 13.8 (ff, 2.1 V) | mV |
| Supply rejection at 10 kHz, 3.3 V, 10 mA | at least 40 | 49.1 | 48.2 (ff, high passives) | 48.7 | 47.8 (ff, high passives) | dB |
| Supply rejection at 100 kHz (stretch) | at least 30 | 45.0 | 43.7 (ff, high passives) | 44.9 | 43.7 (ff, high passives) | dB |
| Quiescent current, 3.3 V, no load | at most 80 | 27.1 | | 29.5 | | uA |
| Start-up to 2 % after enable (stretch) | at most 100 | 33.6 | 65.9 (ss) | 31.8 | 59.2 (ss) | us |
| Bias start-up after enable | at most 20 | 0.77 | 1.54 (ss, low passives) | 0.78 | 1.52 (ss, low passives) | us |
| Systematic input offset at 1 mA, 2.1 V and 3.6 V in | -5 to 5 | -2.9 to 0.8 | -3.8 (ss, 2.1 V) | -2.1 to 1.9 | 3.0 (ff, 3.6 V) | mV |
| Trim step, codes -8 to +7 | 0.3 to 0.7 | 0.46 to 0.53 | 0.46 to 0.53 | 0.46 to 0.53 | 0.46 to 0.53 | % |
| Line regulation, 2.1 V to 3.6 V at 1 mA | | 3.7 | 4.0 | 4.0 | 4.3 (ff) | mV/V |
| Load regulation, 0.1 to 10 mA | | | | 9.7 | 13.8 (ff, 2.1 V) | mV |
| Current limit, output shorted | | 59 | 33 to 80 | 63 | 37 (ss) to 79 (ff) | mA |
| Peak input current after enable, no load | | | | 126 | 189 (ss, 3.6 V) | mA |
| Output after trim, 2.1 V in, 1 mA, 40 mismatch draws | at most 6.3 (project) | | | 0.04 to 4.53 | 4.53 (tt) | mV |
| Model undershoot against the transistors' (tt) | at most 20 | | | 0.008 | 0.55 (ss) | % |
| Model's own undershoot, 0.1 to 10 mA in 1 us (tt) | at most 40 (project) | | | 9.67 | 13.79 (ff, 2.1 V) | mV |
| Model against transistors at the 16 trim codes, 1 mA | at most 900 (project) | | | 8.8 | 43.8 (ss, low passives) | uV |

The last four rows were added once the amplifier was drawn, so they have extracted figures only, from a later `signoff run signoff/kontra_rail.toml` of the same circuit, whose other figures equal the extracted column. The output after trim is the distance from 1.8 V of the code that `trim_search` picks from all 16 in one run of each draw, and every draw picked code 0 or +1. Its limit is half of the 0.7 % step that trim_step_max admits. The model rows come from the `model` bench. model_agreement and the model's own undershoot are judged at tt and printed at every corner (the worst column gives the worst of those prints), and the trim comparison is judged at every corner.

Two figures moved by more than a tenth of their margin, both because the drawn bias copies are fingers where the schematic has single devices. Start-up at the slow corner is 6.7 us faster, because the current limit there rose from 33 mA to 37 mA. A `signoff sim --schematic` run of the startup bench at the slow corner, with only MB, MT, MLN, MLD and MNP split into the drawn 1.5 um fingers, moved the limit from 33.5 mA to 37.5 mA and the start-up from 65.9 us to 58.9 us. The input offset at ff, 3.6 V rose by 1.0 mV, and the same kind of run of the balance bench, with only MPR split into its six drawn 2 um fingers, moved it by 0.9 mV. The quiescent current rose by 2.4 uA with the larger tail. Load regulation equals the undershoot at every corner, so the undershoot figure is the static drop after the step and the output never dips below it.

The amplifier alone is judged by `signoff run signoff/error_amp.toml` (DRC, LVS, extraction and one row). Its gain from fb to pg at 10 Hz, with the pass stage on pg and 1 mA of load, must lie between 33.0 and 35.8 dB. The extracted amplifier gives 34.45 dB at tt, 33.43 dB at the slow corner and 34.43 dB at the fast one.

Three planted faults are caught by the faults checks. The missing twin sink (MLD left out of the schematic and the layout) is caught by input_offset at -15.6 to -9.3 mV. The current cap cut tenfold in the schematic and the layout is caught by the model's own undershoot, 423 mV at tt, while model_agreement still passes because the model and the transistors fall together. The missing contact column of one pair finger's drain is caught by LVS in `signoff/error_amp.toml`.

`signoff/pending`, which CI prints, now holds only the figures of the plan and of its review that the project cannot edit and that the drawn amplifier no longer follows.

## Layout of the error amplifier

![Error amplifier layout](doc/error_amp_layout.png)

The amplifier is 134.8 um by 133.5 um (18,000 um2). Each group of devices sits in a band with its own tap ring and its met1 tracks, and vertical met2 spines on the right join the bands, with RL's ten stripes beside them. The n-well with the PMOS mirror, bias and replica MD runs along the top. The cascodes, the native shifters with MCS, and the NMOS bias row lie under it, then the input pair on two rows and MLIM at the bottom.

| Group | As drawn |
|---|---|
| M1, M2 | Eight 10 um fingers each on two rows, ABBAABBA over BAABBAAB, each finger on its own diffusion with source left and drain right, a dummy at each row end |
| M3, M4 | Four 10 um fingers, M3 M4 M4 M3 with a shared source, dummies at both ends |
| MC1, MC2; MLT, MLS | Side by side in the same orientation |
| MB and its copies | One row of 1.5 um fingers on the ib line (MT, MNP, MLD, MB, MLN), dummies at both ends |
| MLIM | 24 fingers of 20 um |
| RL | Ten res_high_po stripes of 0.35 um by 50 um, joined at alternate ends |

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

You need ngspice, Icarus Verilog and Verilator, Python 3 with the klayout module (`$PYTHON_EXE` names the interpreter, python3 by default), GNU make, the SKY130 PDK at `$PDK_ROOT/sky130A`, and `signoff`, the sign-off command that judges every bench against the specification's limits. `signoff` is not built here. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failure is on the pending list.

Run the regulator at the typical corner and print its main figures:

    make

Run the project's own tests (the measurement scripts against signals with known answers, the edge capacitance script against small netlists, the datasheet script's readers, and the model in Icarus and Verilator against typed parameters with known answers):

    make check

`make sim BENCH=loop CORNER=slow` runs one bench at one corner, and `make signoff` runs the whole sign-off on both configurations, as CI does with `.ci/run`. `make model CORNER=tt` characterises the model at one corner and holds it to the transistors, and `make datasheet` runs the datasheet's benches (15 `signoff sim` runs, three at a time, about three minutes) and redraws `doc/curve_*.png` with `doc/datasheet_plots.py`, installing matplotlib with pip when it is missing.

`make layout` draws the error amplifier into `build/gds/error_amp.gds` with KLayout's Python module, extracts it with `signoff extract` and adds RL's edge capacitance, giving `build/pex/error_amp.spice`, the netlist that every bench simulates. `make`, `make sim` and `make signoff` run it first. `make layout-png` renders the GDS into `doc/error_amp_layout.png` with KLayout.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, and the top cell. `ip/divider.spice` is written by `ip/divider.py` |
| benches/ | ngspice testbenches, one for each figure group |
| benches/measure/ | ngspice scripts that the testbenches call to turn waveforms into figures |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| layout/ | Layout scripts, and `layout/edge_caps.py`, which adds the res_high_po edge capacitance to Magic's netlist |
| model/ | The real-number model and its testbench, the `model` bench (`model/characterise.py`), its block decks in `model/decks/` and its measurements |
| tests/ | Tests of the measurement and netlist scripts, with their cases and planted faults |
| doc/ | The datasheet, its curves and the script that draws them, the design review table, notes on design failures and the script that draws the layout picture |
