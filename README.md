# kontra-rail

kontra-rail is a 1.8 V, 10 mA low-dropout regulator for a microcontroller core domain, built from the SKY130 5 V devices. It runs from 2.1 V to 3.6 V, keeps regulating with 300 mV of headroom, and works from -40 C to 85 C. The 1.2 V reference comes in on a pin, and enable and a 4-bit output trim are pins too. The output needs a 1 uF capacitor with 10 mOhm to 0.3 Ohm of ESR.

```
 vin ──┬──────────────┬────────────────────────────┬────────────────────────┐
       │              │                            │                        │
 en ──►┌─────────┐en_i┌────────────┐ ib ┌──────────────────────┐ pg ┌───────────────┐
trim ─►│ control ├───►│ bias       ├───►│ error_amp (drawn)    ├───►│ pass_stage    ├──► vout
 [3:0] │pull-    │    │ soft start │    │ cascoded NMOS pair   │    │ MP, MD; drawn │    1 uF
       │downs    │    └──┬──────┬──┘    │ native level shifter │    │ well selector │    + ESR
       └────┬────┘       │fb    │third  │ driver MCS           │    │ reverse block │      │
            │ t, t_b     ▼      ▼  vref►└──────────────────────┘    │ MPU, MDIS     │      │
            │      ┌─────────────────────────┐ fb ▲                 └───────────────┘      │
            └─────►│ drawn divider, trim tree├────┘                                        │
                   └─────────────────────────┘◄──────────────────────────────────────────┘
```

The error amplifier has two stages. An NMOS pair with cascodes drives a PMOS mirror, and the gain of that stage is set by a res_high_po resistor RL against a replica of the d2 level, so it follows a ratio of two resistors over corner and temperature. A diode-connected native NMOS shifts d2 down into the common-source driver MCS, and a twin native diode on the mirror's diode side keeps the pair balanced. MCS works into MD, one finger of the pass device, so the pass current is 300 times the driver current. There is no Miller capacitor, because the output pole is dominant at every load.

Around that loop, the bias block holds a soft start that charges the output in about 70 us from the level where it stands, timed by a res_high_po resistor and a MIM capacitor and injecting current into the divider while its ramp lies below half of vref. Once the ramp is well past half, a latch puts the soft start to sleep until en next rises. The pass stage keeps MP and MD in an n-well held at the higher of vin and vout and turns MP off when vin falls below vout. The control block pulls every open input pin low without bias, and the divider's trim tree takes its code in Gray order, so a one-code write changes one pin.

The error amplifier, the pass stage and the divider are drawn by `layout/error_amp.py`, `layout/pass_stage.py` and `layout/divider.py`, and every bench simulates Magic's extraction of each. The res_high_po edge capacitance is added to the amplifier's and the divider's, and the pass stage's has MP's 300 fingers folded into one line and its n-well's junction to the substrate added. The bias and control blocks are simulated as schematics with estimated wire loads, and so is the wiring between the blocks.

`model/kontra_rail.sv` is a real-number SystemVerilog model of the top cell, for Icarus Verilog and Verilator. Its parameters come from block runs of the transistors at each corner, made by the `model` bench. The datasheet, `doc/datasheet.md`, describes its equations and use beside the regulator's figures and curves.

kontra-rail has no clocked or synthesised logic. en and trim drive transistor buffers in the control block, which every bench simulates, so no logic bench, OpenROAD flow or logic fault applies.

## Results

One `signoff run signoff/kontra_rail.toml` gives the figures below, and it ends in SIGNOFF PASS. It covers five corners: the three locked ones (tt 3.3 V 27 C, ss 2.1 V -40 C, ff 3.6 V 85 C) and each process corner with the opposite resistor and capacitor corner (ss with low and ff with high passives). Five rows also run ff at 2.1 V or ss at 3.6 V, the two supply crossings that the five corners leave out, by naming that supply end, and the rows that the specification sets at 2.1 V or at both supply ends name them too. In that run the error amplifier, the pass stage and the divider are Magic's extractions of their drawn layouts (with the res_high_po edge capacitance added, MP's fingers folded and the pass well's junction added), and the control and bias are schematics with estimated wire loads. Worst is the worst value over the five corners and the conditions each row names, with its corner. Limits marked (project) are the project's own rows, judged in the same run.

| Figure | Limit | Typical (tt) | Worst | Unit |
|---|---|---|---|---|
| Output at 1 mA, trim code 0 | 1.782 to 1.818 (tt), 1.76 to 1.84 | 1.8020 | 1.7957 (ss) to 1.8045 (ff) | V |
| Output before trim, 2.1 V in, 1 mA, 40 mismatch draws | 1.76 to 1.84 | 1.7892 to 1.8023 | 1.7876 (ss) to 1.8034 (ff) | V |
| Output at 2.1 V in and 10 mA | at least 1.764 | 1.7878 to 1.7895 | 1.7847 (ss, low passives, 85 C) | V |
| Output at 2.1 V in and 10 mA, 40 mismatch draws at ss and ff, -40 C and 85 C | at least 1.764 (project) | | 1.7783 (ss, 85 C) | V |
| Phase margin, 10 uA to 10 mA, 10 mOhm to 0.3 Ohm | at least 50 | 80.1 | 79.0 (ff, -40 C, 10 mA) | deg |
| Undershoot, 0.1 to 10 mA in 1 us | at most 40 | 9.7 | 13.6 (ff, 2.1 V) | mV |
| Supply rejection at 10 kHz, 3.3 V, 10 mA | at least 40 | 48.6 | 47.7 (ff, high passives) | dB |
| Supply rejection at 100 kHz (stretch) | at least 30 | 42.1 | 40.8 (ff, high passives) | dB |
| Quiescent current, 3.3 V, no load, from an en edge with the soft start asleep | at most 80, and at most 33 (project) | 31.7 | | uA |
| Soft start's own current once asleep | at most 0.5 (project) | 0.00006 | 0.00008 (ff, high passives) | uA |
| Output at 10 mA once the soft start sleeps | 1.76 to 1.84 (project) | 1.7961 | 1.7885 (ss) to 1.7981 (ff) | V |
| Start-up to 2 % after enable, no load and 10 mA (stretch) | at most 100 | 70.5 to 71.2 | 96.2 (ff, high passives) | us |
| Bias start-up after enable | at most 20 | 0.88 | 1.58 (ss) | us |
| Systematic input offset at 1 mA, 2.1 V and 3.6 V in | -5 to 5 | -2.1 to 1.9 | 3.0 (ff, 3.6 V) | mV |
| Trim step, codes -8 to +7 | 0.3 to 0.7 | 0.46 to 0.53 | 0.46 to 0.53 | % |
| Output after trim, 2.1 V in, 1 mA, 40 mismatch draws | at most 6.3 (project) | 0.25 to 4.49 | 4.58 (ff) | mV |
| Input current above the load during start-up, no load and 10 mA | at most 40 (project) | 27.5 | 34.8 (ss, low passives) | mA |
| Input current above the load on a 100 us supply ramp with en tied to vin, no load and 10 mA | at most 40 (project) | 31.9 | 37.7 (ff) | mA |
| Input current above the load on a restart after en low for 100 us, 10 mA | at most 40 (project) | 30.9 | 38.2 (ff) | mA |
| Output fall after a 5 us low pulse on en, 10 mA, beyond its level when en returns | at most 35 at tt (project), and at most 60 (project) | 25.2 | 42.8 (ss) | mV |
| Supply current while disabled | at most 0.1 at tt (project), and at most 1 (project) | 0.0017 | 0.0075 (ff) | uA |
| Output with en and trim open, vin ramping in 100 us and 10 ms | at most 100 (project) | 0.015 | 0.073 (ff, 2.1 V) | mV |
| Current into en or a trim pin held at vin, 2.1 V and 3.6 V, -40 C and 85 C | at most 1 (project) | 0.10 to 0.69 | 0.79 (ff, 3.6 V, -40 C) | uA |
| Output outside the two codes' levels on a one-code trim step, pins up to 1 us apart | at most 2 (project) | 0.23 | 0.87 (ff, high passives) | mV |
| Current out of vin, vin falling from 3.3 V to 0 in 10 us, 1 mA | at most 1000 (project) | 6.5 | 7.1 (ss) | uA |
| Current out of vin, vout held at 1.8 V, vin at 0 and 1.0 V | at most 1000 (project) | 99.8 | 619 (ff) | nA |
| Model undershoot against the transistors' | at most 20 (tt) | 0.007 | 0.55 (ss) | % |
| Model's own undershoot, 0.1 to 10 mA in 1 us | at most 40 at tt (project) | 9.67 | 13.56 (ff, 2.1 V) | mV |
| Model against transistors at the 16 trim codes, 1 mA | at most 900 (project) | 3.2 | 91.2 (ff, 2.1 V) | uV |
| Soft-start time, enable until the ramp passes half of vref by 1 mV | | 69.7 | 51.3 (ss, low passives) to 93.6 (ff, high passives) | us |
| Line regulation, 2.1 V to 3.6 V at 1 mA | | 4.0 | 4.4 (ff) | mV/V |
| Load regulation, 0.1 to 10 mA | | 9.7 | 13.6 (ff, 2.1 V) | mV |
| Load regulation, no load to 10 mA | | 14.8 | 18.3 (ff, high passives) | mV |
| Current limit, output shorted | 32 to 80 (project) | 62.6 | 37.4 (ss) to 79.5 (ff) | mA |
| Drop of the drawn vin and vout paths at 10 mA, worst finger to the pin | at most 7 (project) | 2.97 | | mV |
| Electromigration use at 80 mA: met1 column, cut array, strap | at most 1 each (project) | 0.36, 0.23, 0.59 | | |

The current limit of 37.4 mA to 79.5 mA, and the short's dissipation of 0.29 W at fast and 3.6 V, hold at the five corners at their own input voltages. With slow transistors at 3.6 V and 85 C the current limit exceeds 80 mA, which fails the project's current_limit row, and the short dissipates more than 0.29 W.

The output after trim is the distance from 1.8 V of the code that `trim_search` picks from all 16 in one run of each draw, and every draw picked code 0 or +1. Its limit is half of the 0.7 % step that trim_step_max admits. The model rows come from the `model` bench. model_agreement and the model's own undershoot are judged at tt and printed at every corner (the worst column gives the worst of those prints), and the trim comparison is judged at every corner. The current out of vin with the output held is clipped at zero where current flows into vin, and its largest value is the pass device's leakage with 1.8 V across it. Load regulation from 0.1 mA equals the undershoot at every corner, so the undershoot figure is the static drop after the step and the output never dips below it. Load regulation from no load comes from the function bench of the same run, which reads 1.8109 V with no load, 1.8057 V at 0.1 mA and 1.7961 V at 10 mA at tt.

The quiescent current is the input less the output current, averaged 240 us to 290 us after en rises, when the soft start has gone to sleep. Before the soft start, the pin pull-downs, the Gray-coded trim tree, the switched pass well and the reverse block were added, the sign-off run of the circuit then gave 29.5 uA of quiescent current, 31.8 us of start-up at tt and 59.2 us at the slow corner, and an input current peak after enable of 126 mA at tt and 189 mA at ss, 3.6 V, -40 C. With those blocks and the soft start awake the quiescent current was 41.0 uA, read from an operating point with en high. `doc/design_review.rst` gives the cases that led to those blocks and to the soft start's sleep with the runs that show each fixed, and the sleep current block by block.

Each drawn block is also judged alone, by `signoff run` of its own configuration (DRC, LVS, extraction and one row on Magic's extraction at tt, slow and fast), and each ends in SIGNOFF PASS in the same CI run.

| Block | Configuration | Row | Window | tt | slow | fast |
|---|---|---|---|---|---|---|
| error_amp | `signoff/error_amp.toml` | Gain from fb to pg at 10 Hz, pass stage on pg, 1 mA | 33.0 to 35.8 dB | 34.45 | 33.43 | 34.43 |
| pass_stage | `signoff/pass_stage.toml` | MP's current over MD's, 47 uA into MD, vout 300 mV below vin | 200 to 224 | 212.5 | 207.9 | 215.6 |
| divider | `signoff/divider.toml` | Attenuation from vout to fb at 2 MHz, code 0, 0.3 pF on fb | 3.5 to 4.8 dB | 4.09 | 3.77 | 4.25 |

Seven planted faults are caught by the faults checks. The missing twin sink (MLD left out of the schematic and the layout) is caught by input_offset at -15.6 to -9.3 mV. The current cap cut tenfold in the schematic and the layout is caught by the model's own undershoot, 423 mV at tt, while model_agreement still passes because the model and the transistors fall together. The pull-down left out of the pin buffer, the one cell that the control block places for en and the four trim pins, is caught by floating_output, whose output reaches 1.792 V at fast_passives_high with en open. The amplifier's hold left to the soft start's copy, so that the loop opens once the copy sleeps, is caught by startup_output on the short `asleep` bench, whose output at 10 mA falls to 0.711 V at worst (ss, low passives) in the faults check, and to 0.980 V at tt in a `signoff sim` of a patched copy. The missing contact column of one pair finger's drain is caught by LVS in `signoff/error_amp.toml`, the n-tap strips left out between the pass device's rows by Magic's latch-up rule LU.3 in `signoff/pass_stage.toml`, and the feed-forward capacitor's via3 array left out by LVS in `signoff/divider.toml`.

`signoff/pending`, which CI prints, lists what is not built yet: the model's half of three review cases (a dynamic agreement figure, a path from vin, and unknown pins), the output's lag behind the soft start that PR1's run names, the wiring between blocks and the divider's Kelvin sense from the review of the plan for the whole macro, the amplifier's shifter sinks drawn side by side, the drawn bias and control blocks and the macro with its LEF, a model that follows vin and the new pin behaviour, and the capless variant. One row holds the current limit with slow transistors at 3.6 V and 85 C, which misses its row. Two rows say where the plan, which lies outside the project, still quotes figures that no longer hold.

## Layout

The error amplifier, the pass stage and the divider are drawn, each by its own klayout.db script, and signed off alone. The bias, the control block and the top cell that places the blocks are not drawn yet.

### Error amplifier

![Error amplifier layout](doc/error_amp_layout.png)

The amplifier is 134.8 um by 132.8 um (17,907 um2). MD, one finger of the pass device, sits in the pass stage, so that it shares MP's switched well. Each group of devices sits in a band with its own tap ring and its met1 tracks, and vertical met2 spines on the right join the bands, with RL's ten stripes beside them. The n-well with the PMOS mirror, the PMOS bias and the enable switch runs along the top. The cascodes, the native shifters with MCS, and the NMOS bias row lie under it, then the input pair on two rows and MLIM at the bottom.

| Group | As drawn |
|---|---|
| M1, M2 | Eight 10 um fingers each on two rows, ABBAABBA over BAABBAAB, each finger on its own diffusion with source left and drain right, a dummy at each row end |
| M3, M4 | Four 10 um fingers, M3 M4 M4 M3 with a shared source, dummies at both ends |
| MC1, MC2; MLT, MLS | Side by side in the same orientation |
| MB and its copies | One row of 1.5 um fingers on the ib line (MT, MNP, MLD, MB, MLN), dummies at both ends |
| MLIM | 24 fingers of 20 um |
| RL | Ten res_high_po stripes of 0.35 um by 50 um, joined at alternate ends |

### Pass stage

![Pass stage layout](doc/pass_stage_layout.png)

The pass stage is 51.3 um by 175.2 um (8,983 um2). MP and MD fill the lower part as 7 rows of 43 gates of 10/0.5, with MD as the middle gate of the middle row, sharing its vin column with an MP finger, and 16 shorted dummies, at the row ends and beside MD. N-tap strips on the well net vw lie between the rows. Every source and drain column carries a met1 strap with a mcon on each of its 27 contact rows and 8 vias into met2 bars, one vin bar and one vout bar a row, and the bars drop through via2 arrays into two met3 straps 19.78 um wide that leave at the bottom edge as vin and vout. The well selector, the reverse devices and MPU sit above the array in the same n-well, and MRE, MDIS, rsh (25 stripes of 40 um) and the discharge resistor in p-tap rings above them. pg, gnd, en_i and en_b leave at the top on met2 spines.

`layout/pass_paths.py` takes each path's resistance from the drawing and the technology LEF. From the worst finger to its pin vin has 151 mOhm and vout 145 mOhm, 2.97 mV together at 10 mA and 23.7 mV at 80 mA, and at 80 mA no column, cut array or strap exceeds 0.59 of its electromigration limit (`pass_paths` bench of the sign-off run). Magic extracts 381 fF of wiring on pg.

### Divider

![Divider layout](doc/divider_layout.png)

The divider is 171.5 um by 95.7 um (16,409 um2). Its 300 units of 1 um by 2.52 um and 150 dummy stripes form a common-centroid array whose lower half is the upper half turned by 180 degrees, with the tap string in the middle row and the Gray-ordered native tree beside it. The 1 pF MIM has its top plate on fb, under the tree's root. vout leaves on the left, toward the pass stage, fb inside on the right, toward the amplifier, and third, gnd and the trim lines at the bottom. Magic extracts 714 fF of wiring, 48 fF of it on fb, and `layout/edge_caps.py` adds 125 fF of stripe edge capacitance.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | supply | Input, 2.1 V to 3.6 V |
| gnd | ground | |
| vout | output | 1.8 V, 0 to 10 mA, 1 uF external capacitor |
| vref | input | 1.2 V reference, a gate input only |
| en | input | Enable, active high, VIH 1.2 V, VIL 0.4 V, tolerant to vin, pulled down inside, so an open pin reads low |
| trim3..trim0 | input | Output trim, about 0.5 % of vout a code from -3.84 % (code -8) to +3.62 % (code +7), Gray-coded (pins = Gray(code + 8) XOR 1100, table in `doc/datasheet.md`), same levels and pull-down as en, open pins select code 0 |

The top cell is `kontra_rail vin gnd vout vref en trim3 trim2 trim1 trim0` in `ip/kontra_rail.spice`.

## Use

Besides the SKY130 PDK at `$PDK_ROOT/sky130A`, you need the tools below. The versions are those that CI runs on its machine.

| Tool | Used for | Version |
|---|---|---|
| `signoff` | the sign-off command, which judges every bench against the specification's limits and runs Magic, netgen and ngspice for it | 1.6c |
| Magic | extraction of the drawn blocks and their DRC | 8.3.629 |
| netgen | LVS of the drawn blocks | 1.5.321 |
| ngspice | every bench | 45 |
| Python | the layout, extraction, path, model and datasheet scripts, 3.11 or later for tomllib | 3.11.7 |
| KLayout Python module (klayout) | drawing the blocks, the path and well scripts, in the interpreter that `$PYTHON_EXE` names (python3 by default) | 0.30.12 |
| matplotlib | the datasheet's curves, `make datasheet` only | not installed on the CI machine, `make datasheet` installs it with pip |
| Icarus Verilog | the model | 13.0 |
| Verilator | the model | 5.046 |
| GNU make | the targets below | 4.4.1 |

`signoff` is not built here. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failure is on the pending list.

Run the regulator at the typical corner and print its main figures:

    make

Run the project's own tests (the measurement scripts against signals with known answers, the edge capacitance, finger folding and well junction scripts against small netlists and wells, the path script against small drawn straps and arrays, the datasheet script's readers, and the model in Icarus and Verilator against typed parameters with known answers):

    make check

`make sim BENCH=loop CORNER=slow` runs one bench at one corner, and `make signoff` runs the whole sign-off on the four configurations, as CI does with `.ci/run`. `make model CORNER=tt` characterises the model at one corner and holds it to the transistors, and `make datasheet` runs the datasheet's benches (18 `signoff sim` runs, three at a time, about 7 minutes) and redraws `doc/curve_*.png` with `doc/datasheet_plots.py`, installing matplotlib with pip when it is missing.

`make layout` draws the error amplifier, the pass stage and the divider into `build/gds/` with KLayout's Python module and extracts them with `signoff extract`. It adds the res_high_po edge capacitance to the amplifier's and the divider's netlists (`layout/edge_caps.py`), and folds MP's fingers (`layout/fold_fingers.py`) and adds the n-well's junction (`layout/well_junction.py`) to the pass stage's, giving the three netlists in `build/pex/` that every bench simulates. `make`, `make sim` and `make signoff` run it first, and it redraws and re-extracts a block only when its script, a script after it or its configuration has changed since the last build. Before it draws, it stops with the missing path if `$PDK_ROOT/sky130A` does not exist (`PDK_ROOT` defaults to `/opt/pdk`, as in CI). `make layout-png` renders the three layouts into `doc/*_layout.png` with KLayout.

Each block's own configuration carries no `extracted` key and is judged on Magic's netlist, because `signoff extract` refuses to run while the file that key names is missing, and that file is made from the extraction.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, and the top cell. `ip/divider.spice` is written by `ip/divider.py` |
| benches/ | ngspice testbenches, one for each figure group |
| benches/measure/ | ngspice scripts that the testbenches call to turn waveforms into figures |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| layout/ | Layout scripts, the scripts that add to Magic's netlists (edge capacitance, folded fingers, the well's junction), and `layout/pass_paths.py`, which takes the pass stage's path resistance from the drawing |
| model/ | The real-number model and its testbench, the `model` bench (`model/characterise.py`), its block decks in `model/decks/` and its measurements |
| tests/ | Tests of the measurement and netlist scripts, with their cases and planted faults |
| doc/ | The datasheet, its curves and the script that draws them, the design review table, notes on design failures and the script that draws the layout picture |
