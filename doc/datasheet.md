# kontra-rail datasheet

kontra-rail is a 1.8 V, 10 mA low-dropout regulator for a microcontroller core domain, built from the SKY130 5 V devices. It runs from 2.1 V to 3.6 V, keeps regulating with 300 mV of headroom and works from -40 C to 85 C. You supply the 1.2 V reference on a pin, and you drive enable and a 4-bit output trim from pins as well. The output needs an external 1 uF capacitor with 10 mOhm to 0.3 Ohm of ESR.

The error amplifier has two stages. An NMOS pair with cascodes drives a PMOS mirror, and the first-stage gain is set by a res_high_po resistor (RL) against a replica of the d2 level, so it follows a ratio of two resistors over corner and temperature. A native NMOS diode shifts d2 down into the common-source driver MCS, which works into MD, one finger of the pass device. The pass current is therefore 300 times the driver current. There is no Miller capacitor, because the output capacitor sets the dominant pole at every load.

Around that loop, the bias block holds a soft start that charges the output in about 70 us from the level where it stands and then goes to sleep, the pass stage keeps its n-well at the higher of vin and vout and turns the pass device off when vin falls below vout, and every input pin has a pull-down that needs no bias, so open pins keep the part off at trim code 0.

## Features

- 1.8 V at 0 mA to 10 mA from a 2.1 V to 3.6 V input
- Regulation with 300 mV of headroom at 10 mA
- 31.7 uA quiescent current at 3.3 V in once the soft start sleeps, 1.7 nA while disabled (tt)
- Stable with 1 uF and 10 mOhm to 0.3 Ohm of ESR, at least 79.0 deg of phase margin from 10 uA to 10 mA
- At least 47.7 dB of supply rejection at 10 kHz at 3.3 V in and 10 mA
- Soft start: at most 34.8 mA above the load while the output charges after enable, with no spike at enable on a start-up from a discharged output, 37.7 mA on a 100 us supply ramp with en tied to vin and 38.2 mA on a restart after en has been low for 100 us (a shorter low pulse draws more, see Soft start). The soft start then sleeps and draws 0.14 uA
- 4-bit trim of the output from -3.8 % to +3.6 % in steps of about 0.5 %, Gray-coded so that a one-code write changes one pin
- Open en and trim pins held low by pull-downs that need no bias, so an unconnected part stays off at code 0
- Reverse blocking when vin falls below vout: at most 7.1 uA out of vin while vin collapses under a charged output
- Enable input that pulls the pass gate to its well and discharges the output while low
- Only 5 V devices, so no device sees more than its rating at 3.6 V
- Error amplifier, pass stage and divider drawn, with vin and vout paths rated for 80 mA
- A real-number SystemVerilog model, characterised from the transistors at each corner, for Icarus Verilog and Verilator

## Block diagram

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

While its ramp lies below half of vref, the soft start in the bias block injects current into fb and into third, a node of the divider a third of the way up from gnd.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | supply | Input, 2.1 V to 3.6 V |
| gnd | ground | |
| vout | output | 1.8 V, 0 mA to 10 mA, with the 1 uF external capacitor |
| vref | input | 1.2 V reference, a gate input only |
| en | input | Enable, active high, VIH 1.2 V, VIL 0.4 V, tolerant to vin. Pulled down inside, so an open pin reads low |
| trim3..trim0 | input | Output trim, about 0.5 % of vout a code, Gray-coded as in the table below, with the levels and pull-down of en. Open pins select code 0 |

The top cell is `kontra_rail vin gnd vout vref en trim3 trim2 trim1 trim0` in `ip/kontra_rail.spice`.

Each of en and trim3..trim0 has a stack of twelve 0.42 um by 20 um NMOS to gnd with their gates at vin, and a 0.3 pF MIM capacitor to gnd. The stack conducts whenever vin is up, enabled or not, and the capacitor holds an open pin down while vin is still below the stack's threshold. A pin held at vin draws 0.08 uA to 0.79 uA (pins bench, 2.1 V and 3.6 V in, -40 C and 85 C, every corner), 0.10 uA to 0.69 uA at tt. With en and every trim pin open (10 GOhm to gnd) and vin ramping from 0 in 100 us or in 10 ms, the open pins rise to at most 0.22 V and the output stays below 82 uV (floating bench, every corner).

| Code | trim3 trim2 trim1 trim0 | Code | trim3 trim2 trim1 trim0 |
|---|---|---|---|
| -8 | 1 1 0 0 | 0 | 0 0 0 0 |
| -7 | 1 1 0 1 | +1 | 0 0 0 1 |
| -6 | 1 1 1 1 | +2 | 0 0 1 1 |
| -5 | 1 1 1 0 | +3 | 0 0 1 0 |
| -4 | 1 0 1 0 | +4 | 0 1 1 0 |
| -3 | 1 0 1 1 | +5 | 0 1 1 1 |
| -2 | 1 0 0 1 | +6 | 0 1 0 1 |
| -1 | 1 0 0 0 | +7 | 0 1 0 0 |

The pins are Gray(code + 8) XOR 1100, with Gray(u) = u XOR (u >> 1). Each code differs from its neighbours in one pin, so a one-code step needs no timing between pins. The pins are read all the time, with no latch.

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input voltage (vin) | 2.1 | 3.3 | 3.6 | V |
| Load current | 0 | | 10 | mA |
| Ambient temperature | -40 | 27 | 85 | C |
| Reference (vref) | | 1.2 | | V |
| Output capacitor | | 1 | | uF |
| Output capacitor ESR | 0.01 | | 0.3 | Ohm |
| en and trim high level | 1.2 | | vin | V |
| en and trim low level | 0 | | 0.4 | V |

Every bench feeds vref through 10 kOhm and the digital pins through 1 kOhm, except the floating bench, which leaves en and trim open. Only a 1.2 V reference and exactly 1 uF of output capacitance were simulated.

## Electrical characteristics

Every figure in this section comes from one `signoff run signoff/kontra_rail.toml`, which ended in SIGNOFF PASS. In that run the error amplifier, the pass stage and the divider are Magic's extractions of their drawn layouts, with the res_high_po edge capacitance added to the amplifier and the divider and the n-well's junction to the pass stage, and the control and bias are schematics with estimated wire loads, as is the wiring between the blocks. Min and max are taken over the five corners below and the conditions that each row names, and typical is the tt corner. A row's own input voltage or temperature replaces the corner's, so the rows that name ff at 2.1 V or ss at 3.6 V reach the two supply crossings that the five corners leave out (`doc/design_review.rst`, section "Five corners", compares the five with all seven). The Bench column names the testbench in `benches/` that printed the figure. Mismatch was simulated only for the output before and after trim (40 draws with fixed seeds at tt, slow and fast) and for the output at 2.1 V and 10 mA (40 draws at slow and fast, -40 C and 85 C), so every other figure is for matched devices. Limits marked (project) are the project's own rows, which the same run judges beside the specification's.

| Corner | Process | Input | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| slow | ss | 2.1 V | -40 C | high |
| fast | ff | 3.6 V | 85 C | low |
| slow_passives_low | ss | 2.1 V | -40 C | low |
| fast_passives_high | ff | 3.6 V | 85 C | high |

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Bench |
|---|---|---|---|---|---|---|---|
| Output voltage | 1 mA, trim code 0 | 1.7957 | 1.8020 | 1.8045 | 1.782 to 1.818 at tt, 1.76 to 1.84 | V | function |
| Output before trim | 2.1 V in, 1 mA, 40 mismatch draws, tt, slow and fast only | 1.7876 | 1.7892 to 1.8023 | 1.8034 | 1.76 to 1.84 | V | accuracy |
| Output at the bottom of the input range | 2.1 V in, 10 mA, -40 C and 85 C | 1.7847 | 1.7878 to 1.7895 | 1.7905 | at least 1.764 | V | dropout |
| Output at the bottom of the input range over mismatch | 2.1 V in, 10 mA, 40 mismatch draws, slow and fast only, -40 C and 85 C | 1.7783 | | 1.7961 | at least 1.764 (project) | V | dropout |
| Line regulation | 2.1 V to 3.6 V in, 1 mA | 3.85 | 4.04 | 4.35 | | mV/V | function |
| Load regulation | 0.1 mA to 10 mA, and ff at 2.1 V in | 9.67 | 9.67 | 13.57 | | mV | load_step |
| Undershoot | 0.1 mA to 10 mA in 1 us, 0.3 Ohm ESR, and ff at 2.1 V in | 9.67 | 9.67 | 13.57 | at most 40 | mV | load_step |
| Phase margin | 10 uA to 10 mA, 10 mOhm and 0.3 Ohm ESR, -40 C and 85 C | 79.0 | 80.1 to 124.2 | 124.2 | at least 50 | deg | loop |
| Supply rejection at 10 kHz | 3.3 V in, 10 mA | 47.7 | 48.6 | 49.5 | at least 40 | dB | psrr |
| Supply rejection at 100 kHz | 3.3 V in, 10 mA | 40.8 | 42.1 | 43.5 | at least 30 (stretch) | dB | psrr |
| Quiescent current | 3.3 V in, no load, 240 us to 290 us after en rises, soft start asleep, tt only | | 31.7 | | at most 80, and at most 33 (project) | uA | iq |
| Quiescent current at the other corners | as above, at each corner's input, separate `signoff sim` runs | 21.8 | | 41.8 | | uA | iq |
| Soft start's own current once asleep | the copy of vref, 240 us to 290 us after en rises, no load and 10 mA | 0.00003 | 0.00006 | 0.00008 | at most 0.5 (project) | uA | startup |
| Soft start asleep after enable | en rising until the latch sets, no load and 10 mA | 98.4 | 155.3 | 200.3 | | us | startup |
| Output once the soft start sleeps | 10 mA, 240 us to 290 us after en rises | 1.7885 | 1.7961 | 1.7981 | 1.76 to 1.84 (project) | V | asleep |
| Supply current while disabled | en low, output discharged, no load | 0.0010 | 0.0017 | 0.0075 | at most 0.1, tt only (project), and at most 1 (project) | uA | disable |
| Start-up time | enable to within 2 % of the final output, no load and 10 mA | 57.4 | 70.5 to 71.2 | 96.2 | at most 100 (stretch) | us | startup |
| Soft-start time | enable until the ramp passes half of vref by 1 mV, no load and 10 mA | 51.3 | 69.7 | 93.6 | | us | startup |
| Input current during start-up | above the load, no load and 10 mA, the enable edge included | 20.0 | 27.5 | 34.8 | at most 40 (project) | mA | startup |
| Input current on a supply ramp | above the load, vin from 0 V in 100 us, en tied to vin, no load and 10 mA | 22.4 | 31.8 to 31.9 | 37.7 | at most 40 (project) | mA | power_up |
| Output within 2 % after the supply ramp starts | as above | 112.5 | 131.6 to 132.3 | 188.9 | | us | power_up |
| Output after the supply ramp | as above, 140 us to 150 us after the ramp ends | 1.7882 | 1.7961 to 1.8083 | 1.8120 | | V | power_up |
| Input current on a restart | above the load, en low for 100 us at 10 mA, then high | 20.1 | 30.9 | 38.2 | at most 40 (project) | mA | startup |
| Start-up overshoot | no load and 10 mA | 0 | 0 to 0.191 | 0.333 | | mV | startup |
| Bias start-up | enable to bias current within 10 % | 0.84 | 0.88 | 1.58 | at most 20 | us | startup |
| Further fall after a 5 us low pulse on en | 10 mA, below the output when en returns | 19.0 | 25.2 | 42.8 | at most 35 at tt (project), at most 60 (project) | mV | enable_pulse |
| Further fall after a dip of vin to 1.0 V | en tied to vin, 10 mA | 0 | 0 | 0 | at most 35 at tt (project), at most 60 (project) | mV | enable_pulse |
| Input current on the recovery from a dip of vin to 1.8 V | above the load, en high, soft start asleep, 10 mA, tt, slow and fast only, separate `signoff sim` runs | 26.6 | 30.8 | 33.3 | | mA | vin_dip |
| Pass gate off after en falls | pg within 10 mV of the pass well, no load | 0.41 | 0.41 | 0.75 | | us | disable |
| Output discharge | from en falling to the output at 0.1 V, no load | 13.1 | 15.0 | 17.5 | | ms | disable |
| Current limit | vout shorted to gnd, the five corners at their own input voltages | 37.4 | 62.6 | 79.5 | 32 to 80 (project) | mA | startup |
| Trim step | between adjacent codes from -8 to +7, 1 mA, and ss at 3.6 V and ff at 2.1 V in | 0.4633 | 0.4637 to 0.5333 | 0.5334 | 0.3 to 0.7 | % | trim |
| Output after trim | 2.1 V in, 1 mA, 40 mismatch draws, the code nearest 1.8 V, tt, slow and fast only | 0.004 | 0.25 to 4.49 | 4.58 | at most 6.3 (project) | mV | trim_search |
| Output change at trim code -8 | against code 0, 1 mA, and ss at 3.6 V and ff at 2.1 V in | -3.841 | -3.840 | -3.835 | | % | trim |
| Output change at trim code +7 | against code 0, 1 mA, and ss at 3.6 V and ff at 2.1 V in | 3.611 | 3.621 | 3.622 | | % | trim |
| Excursion on a one-code trim step | outside the two codes' levels, changing pins up to 1 us apart, 1 mA | 0.004 | 0.228 | 0.865 | at most 2 (project) | mV | trim_skew |
| Systematic input offset | fb less vref, 1 mA, 2.1 V and 3.6 V in | -2.88 | -2.13 to 1.91 | 2.97 | -5 to 5 | mV | balance |
| Output after a slow supply ramp | 10 ms ramp from 0 V, en tied to vin, no load | 1.8029 | 1.8108 | 1.8160 | 1.76 to 1.84 | V | ramp |
| Bias settling after the ramp | bias current within 10 % after the ramp ends | 0 | 0 | 0 | at most 20 | us | ramp |
| Output with en and trim open | 10 GOhm to gnd, vin ramping from 0 in 100 us and in 10 ms, and ff at 2.1 V in | 0.005 | 0.013 to 0.015 | 0.073 | at most 100 (project) | mV | floating |
| Pin current | en or one trim pin held at vin, 2.1 V and 3.6 V in, -40 C and 85 C | 0.081 | 0.096 to 0.688 | 0.794 | at most 1 (project) | uA | pins |
| Current out of vin during a supply collapse | vin from 3.3 V to 0 in 10 us through 0.1 Ohm, 1 mA, enabled | 6.12 | 6.47 | 7.07 | at most 1000 (project) | uA | reverse |
| Current out of vin with the output held | vout at 1.8 V, vin at 0 V and 1.0 V, enabled and disabled | 0 | 0 to 99.8 | 619 | at most 1000 (project) | nA | reverse |
| Pass well below vin | 2.1 V in, 10 mA, -40 C and 85 C | 0.04 | 0.04 to 0.07 | 0.07 | | mV | dropout |
| Buffered en and trim, true outputs, inputs at 1.2 V | 2.1 V and 3.6 V in, -40 C and 85 C, share of vin | 1.000 | 1.000 | 1.000 | at least 0.9 | | pins |
| Buffered en and trim, complements, inputs at 1.2 V | as above | 1.6e-9 | | 6.5e-9 | -0.05 to 0.1 | | pins |
| Buffered en and trim, true outputs, inputs at 0.4 V | as above | 5.2e-9 | | 2.0e-8 | -0.05 to 0.1 | | pins |
| Buffered en and trim, complements, inputs at 0.4 V | as above | 1.000 | 1.000 | 1.000 | at least 0.9 | | pins |

The output after trim is the distance from 1.8 V of the code that a search over all 16 codes picks for each draw. Every draw picked code 0 or +1. The worst is 4.49 mV at tt, 4.39 mV at slow and 4.58 mV at fast. Its limit is half of the largest step that trim_step_max admits (0.7 % of 1.8 V), because the nearest code always lies within half a step. The worst draw at 2.1 V and 10 mA is 1.7796 V at slow and -40 C, 1.7783 V at slow and 85 C, 1.7823 V at fast and -40 C and 1.7813 V at fast and 85 C. The drawn pass stage's vin and vout paths drop a further 2.97 mV at 10 mA (`pass_paths`), which the capacitance-only extraction does not simulate, so the worst draw stands at 1.7753 V with that drop taken off.

The quiescent current is the input less the output current, so the output capacitor's charge does not count. It was 29.5 uA at tt in the sign-off run before the soft start, the pin pull-downs, the Gray-coded trim tree, the switched pass well and the reverse block were added, and 41.0 uA with them before the soft start slept, both read from an operating point with en high. The iq bench now starts from an en edge, so the latch sets as in use. The quiescent current at the other corners has no row; the runs that printed it are `signoff sim signoff/kontra_rail.toml iq --corner CORNER`, on the same circuit as the sign-off run. The recovery from a vin dip comes from `signoff sim signoff/kontra_rail.toml vin_dip --corner CORNER` at tt, slow and fast, also separate from the sign-off run; the bench sets vin itself, 3.3 V at every corner.

The supply rejection rows hold at 3.3 V in and 10 mA. The rejection falls toward 2.1 V in, where the pass device leaves saturation.

A bias settling time of 0 us means that the bias current was already within its band when the 10 ms ramp ended. The line regulation, load regulation, trim range, soft-start time, the time until the soft start sleeps, overshoot, gate and discharge times, well level and the output after the 100 us supply ramp are printed by their benches beside the judged figures, and no limit applies to them. The current out of vin with the output held is clipped at zero where current flows into vin instead. Its largest value, 619 nA with vin at 0 V at the fast corners, is the pass device's channel leakage with 1.8 V across it and its gate at its source.

## Typical curves

Each curve comes from the `signoff sim` run named in its caption, on the extracted error amplifier, pass stage and divider with the bias and control as schematic. `make datasheet` repeats the runs and redraws every curve with `doc/datasheet_plots.py`, which wrote the PNG files in this folder.

![Load step](curve_load_step.png)

*Load step. `signoff sim signoff/kontra_rail.toml load_step --corner tt`, extracted error amplifier, pass stage and divider with the bias and control as schematic, 0.3 Ohm ESR. The load current is the bench's own PWL stimulus. The output falls 9.7 mV and settles at that level, so the undershoot is the static load regulation.*

![Start-up after enable](curve_startup.png)

*Start-up after enable with no load. `signoff sim signoff/kontra_rail.toml startup --corner tt`, and the same with `--corner slow` and `--corner fast`, extracted error amplifier, pass stage and divider with the bias and control as schematic. The input current is the current into the bench's unloaded regulator, and time zero is the enable edge. The legend's peak (inrush_ma) and soft-start time (softstart_us, until the ramp passes half of vref by 1 mV) are the bench's own figures for that regulator.*

![Recovery from a dip of vin](curve_vin_dip.png)

*Recovery from a dip of vin with en high at 10 mA, the soft start asleep. `signoff sim signoff/kontra_rail.toml vin_dip --corner tt`, and the same with `--corner slow` and `--corner fast`, extracted error amplifier, pass stage and divider with the bias and control as schematic. vin is the bench's own PWL source, the same at every corner. The input current above the load is the current into the regulator less vout over the bench's 180 Ohm load. The legend's lowest output and peak are the bench's vout_lowest_v and input_current_ma.*

![Loop gain and phase](curve_loop.png)

*Loop gain and phase. `signoff sim signoff/kontra_rail.toml loop --corner tt --at iload=1e-5 --at esr=0.1 --at temp=27`, and the same with `--at iload=1e-2`, extracted error amplifier, pass stage and divider with the bias and control as schematic. The loop is opened between vout and the divider top, so the divider, trim tree and amplifier input stay inside it. The margins and crossovers in the legend are the bench's own pm_deg and ugf_hz.*

![Supply rejection](curve_psrr.png)

*Supply rejection at 10 mA and 0.1 Ohm ESR. `signoff sim signoff/kontra_rail.toml psrr --corner tt --at vdd=3.3`, and the same with `--corner slow` and `--corner fast`, extracted error amplifier, pass stage and divider with the bias and control as schematic. The figures at 10 kHz in the legend are the bench's psrr_10k_db.*

![Output against input](curve_input_sweep.png)

*Output against input at 10 mA. `signoff sim signoff/kontra_rail.toml input_sweep --corner tt`, and the same with `--corner slow` and `--corner fast`, extracted error amplifier, pass stage and divider with the bias and control as schematic. The bench is a DC sweep of vin from 3.6 V down to 1.8 V in 20 mV steps at the corner's temperature. The output falls to 1.764 V at 1.928 V (tt), 1.937 V (slow) and 1.928 V (fast) of input (vin_at_1v764_v), so the dropout at 10 mA is 164 mV to 173 mV at these corners. The dotted line marks 2.1 V. The sweep stops at 1.8 V because the bench's load is an ideal 10 mA sink.*

![Output against trim code](curve_trim.png)

*Output against trim code at 1 mA. `signoff sim signoff/kontra_rail.toml trim --corner tt`, extracted error amplifier, pass stage and divider with the bias and control as schematic. The bench steps the code up from -8 every 40 us and averages the output from 30 us to 40 us after each change. The steps are 0.46 % to 0.53 %, and the range is -3.84 % to +3.62 % of the code 0 output.*

![Output noise](curve_noise.png)

*Output noise density at 10 mA, 0.1 Ohm ESR and trim code 0. `signoff sim signoff/kontra_rail.toml noise --corner tt`, extracted error amplifier, pass stage and divider with the bias and control as schematic. This is an ngspice .noise run with the SPARSE solver (KLU breaks .noise, and the script refuses a run that used it). The curve is ngspice's total output noise. It contains the noise of every transistor and resistor of the regulator, the res_high_po resistors included, and 53.4 uV rms from 10 Hz to 10 MHz. It does not contain the reference's noise, because the bench's 1.2 V source is ideal and its 10 kOhm feed is noiseless, so you must add your reference's own noise, which reaches the output about 1.5 times larger at low frequency.*

*The curve also reads low. The kit's models give the channel thermal noise of a fully-on switch a negative sign, and in this run that holds for 19 switches: the bias enable switch xmen, the sleep latch's inverter pull-down xmln and hold switch xmsh, the enable buffer's complement pull-down xin3 in xbuf_en and the 15 conducting native switches of the trim tree. ngspice reports their parts as nan and still subtracts them from the total. The total lies 0.38 % below the root sum of squares of the remaining parts at 10 kHz and at most 1.18 % below it near 500 kHz. If the switches' real noise has the size of the negative term, the true density lies about twice that far above the curve, about 2.4 % at most. The integrated 53.4 uV reads low by no more than those shares.*

## Application notes

Each figure in these notes comes from the `signoff run signoff/kontra_rail.toml` of the electrical characteristics, on the extracted error amplifier, pass stage and divider with the bias and control as schematic, and names the bench that printed it.

### Output capacitor

Place 1 uF from vout to gnd, close to the pin, with 10 mOhm to 0.3 Ohm of ESR. The capacitor sets the loop's dominant pole at every load, so it is part of the compensation. The loop bench gave at least 79.0 deg of phase margin from 10 uA to 10 mA at both ESR ends, both temperature ends and every corner. A higher ESR within the range raises the margin at 10 mA (125.6 deg at 0.3 Ohm, tt, -40 C), because the ESR zero moves down to about 530 kHz. Only 1 uF was simulated, so allow for your capacitor's tolerance and its loss of capacitance with DC bias. The loop bench was run down to 10 uA of load. With no load the regulator was run only in the quiescent-current, start-up, disable and floating-pin transients, where it settles into its 2 % band and stays there.

### Load regulation

The output drops by the static load regulation when the load rises and stays there, 9.7 mV at tt and 9.7 mV to 13.6 mV over the corners and ff at 2.1 V for a step from 0.1 mA to 10 mA (load_step). The load step's undershoot equals that drop at every corner, so the output never dips below its new static level. The drop is set by the first stage's gain of about 36 dB.

From no load the drop is larger. The function bench of the sign-off run reads 1.8109 V with no load, 1.8057 V at 0.1 mA and 1.7961 V at 10 mA at tt, so the output falls 14.8 mV from no load to 10 mA, and 14.5 mV (slow_passives_low) to 18.2 mV (fast_passives_high) over the corners. About a third of that lies between no load and 0.1 mA, where the pass device carries only the divider's 5 uA.

### Current limit and short circuit

MLIM caps the driver current, which limits the pass current to 300 times the cap while the pass device stays saturated. With vout shorted to gnd the current is 62.6 mA at tt and 37.4 mA (slow) to 79.5 mA (fast) at the five corners, each at its own input voltage (startup). The cap follows the bias current, and the limit also rises with the input voltage. The five corners run slow transistors only at 2.1 V. With slow transistors at 3.6 V and 85 C the current limit exceeds 80 mA, which fails the project's current_limit row (32 mA to 80 mA) and lies above the 80 mA that the pass stage's vin and vout paths are rated for. In a short the whole input voltage falls across the pass device, so it dissipates vin times the limit, 0.21 W at tt and 0.29 W at fast and 3.6 V, and more than 0.29 W with slow transistors at 3.6 V and 85 C. kontra-rail has no thermal shutdown and no foldback, so you must limit the duration of a short in your system.

### Soft start

When en rises, the bias current is within 10 % of its final value after 0.83 us to 1.64 us. The soft start then copies vref onto a 600 kOhm res_high_po resistor and charges an 11 pF MIM capacitor, the ramp, from a twentieth of that current (0.1 uA at tt), so its time follows a resistor and a capacitor, not the bias current. While the ramp lies below half of vref, a comparator pair injects current into fb and third that falls as the ramp rises, and the loop, holding fb at vref, keeps vout below its final level by the injected share. vref itself is never ramped, so the amplifier's input pair works at its normal common mode. The amplifier is held off until the soft start's copy of vref is up, so on a start-up from a discharged output the pass gate is released without a spike, and the ramp starts only once the amplifier is biased and the trim tree's switches can pass fb. Once the ramp passes half of vref the injection is zero. The noise run at tt (`signoff sim signoff/kontra_rail.toml noise --corner tt`, an AC run about the operating point, repeated on the circuit with the latch) gives 53.4 uV rms from 10 Hz to 10 MHz, as it did before the soft start was added.

The input current above the load stays below 34.8 mA (slow_passives_low), 27.5 mA at tt, with no load and at 10 mA, the enable edge included, and the output is within 2 % of its final value 57.4 us to 96.2 us after en rises (startup). Size the input supply, or the decoupling at vin, for about 40 mA above your load during start-up, on a supply ramp and on a restart after en has been low for 100 us (below). After a shorter en-low pulse, of a few microseconds to tens of microseconds, the input current above the load on the restart exceeds 40 mA at tt and fast for a short time, and can exceed the current limit, so the decoupling at vin must supply it. The current limit does not set the start-up time. Only a 1 uF output was simulated. The ramp sets the output's rate of rise, so a larger capacitor would draw more current in proportion; no bench runs one.

Once the ramp has risen well past half of vref, to a detector's trip between 1.0 V and 1.5 V, a latch puts the soft start to sleep: 98.4 us (slow_passives_low) to 200.3 us (fast_passives_high) after en rises, 155.3 us at tt (startup). Series switches then turn off the copy of vref, the ramp current, the comparator's tails and the injection mirror, and the amplifier stays released without them. The copy then draws 0.00003 uA to 0.00008 uA (startup), the soft start as a whole 0.14 uA at tt (iq), and the quiescent current is 31.7 uA at tt. The latch needs no en edge to come up cleared: a capacitor and a weak keeper hold it cleared while vin rises, so en may be tied to vin. With en tied to vin and vin rising from 0 V in 100 us, the input current above the load stays below 37.7 mA (fast), 31.9 mA at tt, unloaded and at 10 mA, and the output is within 2 % of its final value 112.5 us to 188.9 us after vin starts to rise (power_up).

While en is low the latch is cleared and the ramp is preset to third, a third of the output, so the next rising edge of en restarts the soft start from the output's present level. After en is low for 100 us at 10 mA, where the output has fallen to about 0.8 V, the input current above the load on the restart stays below 38.2 mA (fast), 30.9 mA at tt (startup). After a 5 us low pulse on en at 10 mA, the output stands at 1.745 V when en returns at tt, falls a further 25.2 mV while the bias and the soft start wake (about 3 us), and is back within its 2 % band 3.2 us after en returns. The further fall is 19.0 mV to 42.8 mV over the corners, the largest at slow, where the bias current is lowest. A pulse this short leaves the output only a few percent down, so the ramp's preset, a third of vout, lies close to half of vref and the injection is small. The amplifier wakes with fb below vref and drives the pass gate hard, and neither the soft start nor MLIM bounds that recharge. That gives the larger restart current named above, while the output returns without overshoot. At slow the current stays below 40 mA. This current comes from scratch decks, one with the enable_pulse bench's conditions and en low for 5 us, and one with a 180 Ohm load, en driven from vin and en low for 2 us to 40 us, and no bench of the sign-off run measures it. With en tied to vin, a dip of vin to 1.0 V for 5 us with 3 us edges adds no further fall (enable_pulse). The pulse itself discharges the output at the load's rate and through the discharge resistor.

A dip of vin to 1.8 V with en high does not wake the soft start: the latch stays set, and the loop alone brings the output back. With vin falling from 3.3 V to 1.8 V in 10 us, staying there for 20 us and rising back in 10 us, at 10 mA, the output falls to 1.684 V at tt (1.676 V at slow) while vin is low, and is back within its 2 % band 4.3 us after vin starts to rise (4.2 us to 5.0 us). The input current above the load peaks at 30.8 mA at tt, 26.6 mA at slow and 33.3 mA at fast, below the current limit at each corner (`signoff sim signoff/kontra_rail.toml vin_dip --corner CORNER` at tt, slow and fast, the runs of `make datasheet`, separate from the sign-off run; the bench sets vin itself). The pass device's headroom returns only as fast as vin rises, which would explain why the peak stays below the limit, but no run separated it, and no faster return from 1.8 V was run. After a dip like this one, with the soft start asleep, nothing but the current limit bounds the recharge, so decouple vin for it if your input can dip and return within microseconds.

A dip that takes vin below what the bias needs draws more than the current limit when vin returns fast, for the same reason as a restart after a short en-low pulse. Scratch decks at 10 mA, with en high or tied to vin, gave that current for vin at 1.0 V for 5 us and at 0.5 V for 20 us, back within 1 us, at tt, at ss with high passives and at ff with low passives, both at 3.3 V and -40 C. The decoupling at vin must supply that current if your input can fall this far. The enable_pulse bench's dip to 1.0 V returns in 3 us, and its input current is not measured.

### Disable

When en falls, MPU pulls the pass gate to the pass well within 0.41 us to 0.75 us, and MDIS discharges the output beside the divider through a res_high_po resistor drawn for about 4.7 kOhm. With MDIS's on resistance and the rest of the disabled pass stage, that path loads a 1.8 V output with 5.28 kOhm at tt, the model's R_dis. With no load the output reaches 0.1 V 13.1 ms to 17.5 ms after en falls, 15.0 ms at tt. With the output discharged, the part draws 0.9 nA to 7.8 nA from vin, 1.6 nA at tt (disable). At 3.3 V and 3.6 V in the gate also reaches vin within 0.5 us. At 2.1 V in, with the output still near 1.8 V, neither well selector device conducts, the well drops below vin when MPU moves the gate's charge onto it, and the gate reaches vin only 2.3 ms (slow_passives_low) to 2.9 ms (slow) after en falls, once the output has fallen far enough. The pass device is off in both cases, since its gate sits at its well.

### Trim writes

The trim pins are read all the time, with no latch, so you can change the code while the regulator is enabled. Change one code at a time: neighbouring codes differ in one pin, and on every one-code step in both directions the output leaves the two codes' levels by at most 0.865 mV (trim_skew, 1 mA, every corner). A write that changes several pins passes through the codes that the pins spell while they arrive. If one of those lies above both end codes, the output rises toward it and comes back down only at the load's rate, because the pass device can only source current. At 1 mA the output falls about 1 mV/us, and with no load only the divider's current of about 5 uA discharges it. A higher code is reached through the loop, and the trim bench reads each new code 30 us to 40 us after it changes at 1 mA.

### Open pins

You may leave en and any trim pin open. The pull-downs hold them low with vin up, whether the part is enabled or not, and hold them below 0.22 V while vin ramps from 0, so an open en keeps the regulator off (floating, every corner, 100 us and 10 ms ramps) and open trim pins select code 0. Each pin held high draws at most 0.79 uA.

### Input below output

When vin falls below vout, as when the input supply collapses under a charged output or another supply drives vout, the pass device stays off and its drain junction stays reverse biased. MP, MD and MPU sit in an n-well that MWI and MWO hold at the higher of vin and vout. A detector, MRD with 1 MOhm of res_high_po, sets the gate of MRS one V_SG below vin, so MRS pulls the pass gate to vout as soon as vin falls below it, whatever the corner's threshold, and MRB holds the gate at the well once vin is near 0. Near dropout neither selector device conducts, and MWT, a weak replica of MP, ties the well to vin while MP conducts; at 2.1 V and 10 mA the well sits at most 0.07 mV below vin (dropout). The detector draws about 1 uA at 2.1 V while enabled and nothing while disabled.

With vin falling from 3.3 V to 0 in 10 us through 0.1 Ohm, at 1 mA and enabled, at most 7.07 uA flows out of vin. With vout held at 1.8 V and vin at 0 V or 1.0 V, enabled or disabled, at most 619 nA flows out of vin, the pass device's leakage at the fast corners (reverse, every corner). In simulation the well's junction to the substrate is a 606 fF capacitor, the kit's ps2nw area and sidewall capacitance at zero bias for the drawn well of 4,774 um2 and 305.7 um, which `layout/well_junction.py` adds to the pass stage's extraction. It holds no junction leakage and no fall of the capacitance with reverse bias (about half at 3.3 V).

## Drawn blocks

The error amplifier, the pass stage and the divider are drawn by klayout.db scripts in `layout/` (`make layout`), each judged alone by `signoff run` of its own configuration, which ended in SIGNOFF PASS for each in the same CI run as the electrical characteristics. Every bench of the regulator simulates their extractions. The bias, the control block and the top cell are not drawn yet, so the wiring between the blocks is still an estimate.

### Error amplifier

![Error amplifier layout](error_amp_layout.png)

The error amplifier is drawn by `layout/error_amp.py` (`make layout`) and measures 134.8 um by 132.8 um (17,907 um2). MD is not in it: it sits in the pass stage, in MP's switched well. Each device group sits in a band with its own tap ring and met1 tracks, and vertical met2 spines on the right join the bands, with RL's ten res_high_po stripes beside them. The input pair is common-centroid on two rows. In `signoff run signoff/error_amp.toml` the layout has no DRC violation (density and antenna rules not run), LVS matches 33 devices and 8 ports, Magic extracts 541 fF of wiring capacitance, and the gain from fb to pg at 10 Hz is 33.43 dB (slow) to 34.45 dB (tt) against a window of 33.0 dB to 35.8 dB. The regulator's benches simulate that extraction with 55 fF of RL edge capacitance added by `layout/edge_caps.py`.

### Pass stage

![Pass stage layout](pass_stage_layout.png)

The pass stage measures 51.3 um by 175.2 um (8,983 um2). MP and MD are 7 rows of 43 gates of 10/0.5 with n-tap strips between the rows, and MD is the middle gate of the middle row, sharing its vin column with an MP finger, so the 1:300 ratio and the current limit hold. Every source and drain column has a met1 strap with 27 mcons, and vin and vout leave on two met3 straps 19.78 um wide at the bottom edge. In `signoff run signoff/pass_stage.toml` DRC and LVS pass, Magic extracts 1,730 fF of wiring (381 fF on pg), and MP's current over MD's with 47 uA into MD and vout 300 mV below vin is 212.5 at tt, 207.9 at slow and 215.6 at fast, against a window of 200 to 224. It is below 300 because MD's drain sits at V_SG from vin and MP's at 0.3 V. The regulator's benches simulate that extraction with MP's 300 fingers folded into one line (`layout/fold_fingers.py`) and the well's junction added as a capacitor (`layout/well_junction.py`).

The extraction holds no resistance, so `layout/pass_paths.py` takes it from the drawing and the technology LEF (`pass_paths` bench of the sign-off run):

| Path | Resistance, worst finger to the pin | Drop at 10 mA | Drop at 80 mA | Narrowest met1, met2, met3 |
|---|---|---|---|---|
| vin | 151 mOhm | 1.51 mV | 12.1 mV | 0.29, 4.55, 19.78 um |
| vout | 145 mOhm | 1.45 mV | 11.6 mV | 0.29, 4.55, 19.78 um |

At 80 mA the worst met1 column carries 0.36 of its electromigration limit, the worst cut array 0.23 and the met3 straps 0.59. The output figures at 2.1 V in the electrical characteristics do not include the 2.97 mV that the two paths drop at 10 mA.

### Divider

![Divider layout](divider_layout.png)

The divider measures 171.5 um by 95.7 um (16,409 um2). Its 300 units and 150 dummy stripes form a common-centroid array, with the tap string in the middle row, the native tree beside it in Gray order and the 1 pF MIM's top plate on fb. In `signoff run signoff/divider.toml` DRC and LVS pass, Magic extracts 714 fF of wiring (48 fF on fb), and the attenuation from vout to fb at 2 MHz with 0.3 pF on fb is 4.09 dB at tt, 3.77 dB at slow and 4.25 dB at fast, against a window of 3.5 dB to 4.8 dB and 3.52 dB at DC. The regulator's benches simulate that extraction with 125 fF of stripe edge capacitance added by `layout/edge_caps.py`.

## Real-number model

`model/kontra_rail.sv` is a real-number SystemVerilog model of the top cell for your system simulation. It has the top cell's pins, with vin, vref and vout as `real`, en and trim[3:0] as `logic`, and the load current as a `real` input (iload). It compiles in Icarus Verilog (`iverilog -g2012`) and in Verilator (`--binary --timing`). It integrates the output node in fixed steps of 5 ns (parameter STEP_NS), and both of its files set `timescale 1ns / 1ps`. C_OUT (1 uF) and ESR (0.3 Ohm) are parameters of the module.

    i_c  = (i_pass - i_load - v_c / R_div) / (1 + ESR / R_div)
    C_out dv_c/dt = i_c,    v_out = v_c + ESR i_c
    tau_d2 dv_d2/dt = G(v_ref - beta_code v_out) - v_d2
    i_pass = min(F(v_d2, v_in - v_out), I_lim(v_in - v_out))

G is the first stage's DC transfer, whose value and slope at balance are the replica level V_rep and the gain A1, and which saturates at the ends of the d2 swing. F is the driver and pass device's transfer from the d2 level and the headroom to the pass current, and I_lim is the current cap at full drive. beta_code and R_div are the divider's ratio and resistance at each of the 16 codes. While en is low, the pass current is zero and the output discharges through the discharge path R_dis in parallel with the divider. The model starts from its DC operating point at its first step, as SPICE does. When en rises, d2 starts from the bottom of its swing, so the output charges from the current cap. beta_code follows the regulator's Gray code: the model reads the pins as the transistors do. The soft start, the bias's wake-up of about 1 us, the pass gate's own pole, the pass well and the reverse block, the pin pull-downs, supply rejection and noise are not modelled, so the model charges the output about twice as fast as the regulator and draws the current limit while it does, and a pin left unknown (x or z) makes vout NaN for the rest of the run. Drive every pin of the model.

The parameters are read from the file that `+parameters=FILE` names, one `name value` a line, which the `model` bench writes at each corner from block runs of the transistors. `make model CORNER=tt` runs it and leaves `model_parameters.txt` in `build/signoff/kontra_rail.sim.model/spec/model/tt/`.

| Parameters | Block run (model/decks) |
|---|---|
| G (stage_*) | amp_dc: amplifier and pass stage with vout held at 1.8 V, fb swept from 1.1 V to 1.3 V in 0.5 mV steps |
| tau_d2 | first_stage_ac: AC run of d2 against fb in the loop opened at the divider top, 1 mA |
| F, I_lim (drive_*, current_cap) | drive_dc: d2 forced in 50 mV steps over its swing, vout from 0 V to vin in 100 mV steps |
| beta, r_div | divider_codes: the divider alone at the 16 codes |
| r_dis | discharge: the pass stage disabled, vout held at 1.8 V |

F and I_lim are taken at the corner's input voltage, and the model reads them by headroom, so at another input the driver's small dependence on vin is not followed.

The same bench runs the transistors' load step (0.1 mA to 10 mA with a 1 us edge, 0.3 Ohm ESR) and the 16 trim codes at 1 mA, and the model's in Icarus. The table gives what the model bench printed at each of the five corners, and at ff with 2.1 V in for row model_trim_low_supply, in the `signoff run signoff/kontra_rail.toml` of the electrical characteristics (extracted error amplifier, pass stage and divider, the bias and control as schematic). model_agreement (at most 20 %) and model_undershoot (at most 40 mV) are judged at tt, and model_trim (at most 900 uV, a tenth of one 0.5 % step) at every corner. Note that the agreement of 0.007 % at tt holds for the undershoot alone, which is the static drop after the step, so it does not test the model's dynamics: a d2 time constant ten times too long still passes. The model also sweeps the first stage only at the corner's input voltage and has no path from vin, so it reads the line step and the output at 2.1 V about four times too small.

| Corner | Model undershoot (mV) | Transistors' undershoot (mV) | Difference (%) | Largest difference at the 16 codes (uV) | Model's I_lim at 1.8 V out (mA) |
|---|---|---|---|---|---|
| tt | 9.675 | 9.674 | 0.007 | 3.2 | 50.9 |
| slow | 10.683 | 10.624 | 0.55 | 24.9 | 22.4 |
| fast | 10.739 | 10.727 | 0.12 | 0.9 | 65.8 |
| slow_passives_low | 10.536 | 10.520 | 0.15 | 45.7 | 23.8 |
| fast_passives_high | 11.008 | 11.001 | 0.07 | 1.6 | 50.3 |
| fast at 2.1 V in | 13.560 | 13.572 | 0.09 | 91.2 | 25.4 |

With the tt parameters of that run, run in Icarus with `vvp` on the model bench's compiled testbench, the start-up scenario (`model/kontra_rail_tb.sv`, enable at 10 us, no load) reaches its 2 % band 30.9 us after enable, against 71.2 us for the unloaded transistors with their soft start, and the disable scenario discharges the output with a time constant of 5.2 ms (R_dis 5.28 kOhm, the drawn 4.7 kOhm resistor with MDIS as the discharge deck measures them at 1.8 V, in parallel with the divider, and 1 uF). The transistors' disable bench takes 15.0 ms from en falling to 0.1 V, which is 2.9 time constants of 5.2 ms.

![Model against transistors](curve_model.png)

*Model against transistors on the load step. `signoff sim signoff/kontra_rail.toml model --corner tt`, the model in Icarus against the extracted error amplifier, pass stage and divider with the bias and control as schematic. The lower panel is the model's output less the transistors'. The model has no pass-gate pole, and during the 1 us edge it runs up to about 0.25 mV above the transistors.*

### Logic

kontra-rail holds no clocked or synthesised logic. en and trim are static pins that the control block buffers with transistors, and those buffers are simulated in every bench. No logic bench, OpenROAD flow or logic fault applies.
