# kontra-rail datasheet

kontra-rail is a 1.8 V, 10 mA low-dropout regulator for a microcontroller core domain, built from the SKY130 5 V devices. It runs from 2.1 V to 3.6 V, keeps regulating with 300 mV of headroom and works from -40 C to 85 C. You supply the 1.2 V reference on a pin, and you drive enable and a 4-bit output trim from pins as well. The output needs an external 1 uF capacitor with 10 mOhm to 0.3 Ohm of ESR.

The error amplifier has two stages. An NMOS pair with cascodes drives a PMOS mirror, and the first-stage gain is set by a res_high_po resistor (RL) against a replica of the d2 level, so it follows a ratio of two resistors over corner and temperature. A native NMOS diode shifts d2 down into the common-source driver MCS, which works into MD, one finger of the pass device. The pass current is therefore 300 times the driver current. There is no Miller capacitor, because the output capacitor sets the dominant pole at every load.

## Features

- 1.8 V at 0 mA to 10 mA from a 2.1 V to 3.6 V input
- Regulation with 300 mV of headroom at 10 mA
- 29.5 uA quiescent current at 3.3 V in (tt)
- Stable with 1 uF and 10 mOhm to 0.3 Ohm of ESR, at least 80 deg of phase margin from 10 uA to 10 mA
- At least 47.8 dB of supply rejection at 10 kHz
- 4-bit trim of the output from -3.8 % to +3.6 % in steps of about 0.5 %
- Enable input that pulls the pass gate to vin and discharges the output while low
- Only 5 V devices, so no device sees more than its rating at 3.6 V
- A real-number SystemVerilog model, characterised from the transistors at each corner, for Icarus Verilog and Verilator

## Block diagram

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | supply | Input, 2.1 V to 3.6 V |
| gnd | ground | |
| vout | output | 1.8 V, 0 mA to 10 mA, with the 1 uF external capacitor |
| vref | input | 1.2 V reference, a gate input only |
| en | input | Enable, active high, VIH 1.2 V, VIL 0.4 V, tolerant to vin |
| trim3..trim0 | input | Output trim in two's complement, about 0.5 % of vout a step, code 0 nominal, same levels as en |

The top cell is `kontra_rail vin gnd vout vref en trim3 trim2 trim1 trim0` in `ip/kontra_rail.spice`.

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

Every bench feeds vref through 10 kOhm and the digital pins through 1 kOhm. Only a 1.2 V reference and exactly 1 uF of output capacitance were simulated.

## Electrical characteristics

Every figure in this section comes from `signoff run signoff/kontra_rail.toml`, extracted error amplifier. In that run the error amplifier is Magic's extraction of its drawn layout with RL's edge capacitance added, and the control, bias, pass stage and divider are schematics with estimated wire loads. Min and max are taken over the seven corners below and the conditions that each row names, and typical is the tt corner. A row's own input voltage or temperature replaces the corner's. The Bench column names the testbench in `benches/` that printed the figure. Mismatch was simulated only for the output before trim (40 draws with fixed seeds at tt, slow and fast), so every other figure is for matched devices.

| Corner | Process | Input | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| slow | ss | 2.1 V | -40 C | high |
| fast | ff | 3.6 V | 85 C | low |
| slow_high | ss | 3.6 V | -40 C | high |
| fast_low | ff | 2.1 V | 85 C | low |
| slow_passives_low | ss | 2.1 V | -40 C | low |
| fast_passives_high | ff | 3.6 V | 85 C | high |

| Parameter | Conditions | Min | Typ | Max | Specification limit | Unit | Bench |
|---|---|---|---|---|---|---|---|
| Output voltage | 1 mA, trim code 0 | 1.7957 | 1.8020 | 1.8045 | 1.782 to 1.818 at tt, 1.76 to 1.84 | V | function |
| Output before trim | 2.1 V in, 1 mA, 40 mismatch draws, tt, slow and fast only | 1.7885 | 1.7904 to 1.8018 | 1.8028 | 1.76 to 1.84 | V | accuracy |
| Output at the bottom of the input range | 2.1 V in, 10 mA, -40 C and 85 C | 1.7847 | 1.7878 to 1.7895 | 1.7905 | at least 1.764 | V | dropout |
| Line regulation | 2.1 V to 3.6 V in, 1 mA | 3.85 | 4.04 | 4.34 | | mV/V | function |
| Load regulation | 0.1 mA to 10 mA | 8.08 | 9.67 | 13.77 | | mV | load_step |
| Undershoot | 0.1 mA to 10 mA in 1 us, 0.3 Ohm ESR | 8.08 | 9.67 | 13.77 | at most 40 | mV | load_step |
| Phase margin | 10 uA to 10 mA, 10 mOhm and 0.3 Ohm ESR, -40 C and 85 C | 80.3 | 81.4 to 126.2 | 126.2 | at least 50 | deg | loop |
| Supply rejection at 10 kHz | 3.3 V in, 10 mA | 47.8 | 48.7 | 49.6 | at least 40 | dB | psrr |
| Supply rejection at 100 kHz | 3.3 V in, 10 mA | 43.7 | 44.9 | 46.2 | at least 30 (stretch) | dB | psrr |
| Quiescent current | 3.3 V in, no load, enabled, tt only | | 29.5 | | at most 80 | uA | iq |
| Start-up time | enable to within 2 % of the final output, no load and 1 mA | 25.0 | 31.7 to 31.8 | 59.2 | at most 100 (stretch) | us | startup |
| Start-up overshoot | no load and 1 mA | 0 | 0.001 to 0.121 | 0.174 | | mV | startup |
| Bias start-up | enable to bias current within 10 % | 0.66 | 0.78 | 1.52 | at most 20 | us | startup |
| Current limit | vout shorted to gnd | 37.4 | 62.6 | 79.5 | | mA | startup |
| Peak input current | after enable, no load | 43.2 | 126.4 | 189.1 | | mA | startup |
| Trim step | between adjacent codes from -8 to +7, 1 mA | 0.463 | 0.464 to 0.533 | 0.533 | 0.3 to 0.7 | % | trim |
| Output after trim | 2.1 V in, 1 mA, 40 mismatch draws, the code nearest 1.8 V, tt, slow and fast only | 0.04 | 0.04 to 4.53 | 4.53 | at most 6.3 (project) | mV | trim_search |
| Output change at trim code -8 | against code 0, 1 mA | -3.841 | -3.840 | -3.836 | | % | trim |
| Output change at trim code +7 | against code 0, 1 mA | 3.616 | 3.621 | 3.623 | | % | trim |
| Systematic input offset | fb less vref, 1 mA, 2.1 V and 3.6 V in | -2.88 | -2.13 to 1.91 | 2.97 | -5 to 5 | mV | balance |
| Output after a slow supply ramp | 10 ms ramp from 0 V, en tied to vin, no load | 1.8031 | 1.8108 | 1.8156 | 1.76 to 1.84 | V | ramp |
| Bias settling after the ramp | bias current within 10 % after the ramp ends | 0 | 0 | 0 | at most 20 | us | ramp |
| Buffered en and trim, true outputs, inputs at 1.2 V | 2.1 V and 3.6 V in, -40 C and 85 C, share of vin | 1.000 | 1.000 | 1.000 | at least 0.9 | | pins |
| Buffered en and trim, complements, inputs at 1.2 V | as above | 7.9e-10 | | 6.5e-9 | -0.05 to 0.1 | | pins |
| Buffered en and trim, true outputs, inputs at 0.4 V | as above | 2.5e-9 | | 2.0e-8 | -0.05 to 0.1 | | pins |
| Buffered en and trim, complements, inputs at 0.4 V | as above | 1.000 | 1.000 | 1.000 | at least 0.9 | | pins |

The output after trim is the distance from 1.8 V of the code that a search over all 16 codes picks for each draw. Every draw picked code 0 or +1. The worst is 4.46 mV at slow and 4.20 mV at fast. Its limit is half of the largest step that trim_step_max admits (0.7 % of 1.8 V), because the nearest code always lies within half a step.

A bias settling time of 0 us means that the bias current was already within its band when the 10 ms ramp ended. The line regulation, load regulation, trim range, overshoot, current limit and peak input current are printed by their benches beside the judged figures, and no limit applies to them.

## Typical curves

Each curve comes from the `signoff sim` run named in its caption, on the extracted error amplifier with the other blocks as schematic. `make datasheet` repeats the runs and redraws every curve with `doc/datasheet_plots.py`, which wrote the PNG files in this folder.

![Load step](curve_load_step.png)

*Load step. `signoff sim signoff/kontra_rail.toml load_step --corner tt`, extracted error amplifier with the other blocks as schematic, 0.3 Ohm ESR. The load current is the bench's own PWL stimulus. The output falls 9.7 mV and settles at that level, so the undershoot is the static load regulation.*

![Start-up after enable](curve_startup.png)

*Start-up after enable with no load. `signoff sim signoff/kontra_rail.toml startup --corner tt`, and the same with `--corner slow` and `--corner fast`, extracted error amplifier with the other blocks as schematic. The input current is the current into the bench's unloaded regulator, and time zero is the enable edge. The legend's peak (inrush_ma) and limit (current_limit_ma, from the bench's shorted regulator) are the bench's own figures.*

![Loop gain and phase](curve_loop.png)

*Loop gain and phase. `signoff sim signoff/kontra_rail.toml loop --corner tt --at iload=1e-5 --at esr=0.1 --at temp=27`, and the same with `--at iload=1e-2`, extracted error amplifier with the other blocks as schematic. The loop is opened between vout and the divider top, so the divider, trim tree and amplifier input stay inside it. The margins and crossovers in the legend are the bench's own pm_deg and ugf_hz.*

![Supply rejection](curve_psrr.png)

*Supply rejection at 10 mA and 0.1 Ohm ESR. `signoff sim signoff/kontra_rail.toml psrr --corner tt --at vdd=3.3`, and the same with `--corner slow` and `--corner fast`, extracted error amplifier with the other blocks as schematic. The figures at 10 kHz in the legend are the bench's psrr_10k_db.*

![Output against input](curve_input_sweep.png)

*Output against input at 10 mA. `signoff sim signoff/kontra_rail.toml input_sweep --corner tt`, and the same with `--corner slow` and `--corner fast`, extracted error amplifier with the other blocks as schematic. The bench is a DC sweep of vin from 3.6 V down to 1.8 V in 20 mV steps at the corner's temperature. The output falls to 1.764 V at 1.927 V (tt), 1.937 V (slow) and 1.926 V (fast) of input (vin_at_1v764_v), so the dropout at 10 mA is 162 mV to 173 mV at these corners. The dotted line marks 2.1 V. The sweep stops at 1.8 V because the bench's load is an ideal 10 mA sink.*

![Output against trim code](curve_trim.png)

*Output against trim code at 1 mA. `signoff sim signoff/kontra_rail.toml trim --corner tt`, extracted error amplifier with the other blocks as schematic. The bench steps the code up from -8 every 40 us and averages the output from 30 us to 40 us after each change. The steps are 0.46 % to 0.53 %, and the range is -3.84 % to +3.62 % of the code 0 output.*

![Output noise](curve_noise.png)

*Output noise density at 10 mA, 0.1 Ohm ESR and trim code 0. `signoff sim signoff/kontra_rail.toml noise --corner tt`, extracted error amplifier with the other blocks as schematic. This is an ngspice .noise run with the SPARSE solver (KLU breaks .noise, and the script refuses a run that used it). The curve is ngspice's total output noise. It contains the noise of every transistor and resistor of the regulator, the res_high_po resistors included, and 53.4 uV rms from 10 Hz to 10 MHz. It does not contain the reference's noise, because the bench's 1.2 V source is ideal and its 10 kOhm feed is noiseless, so you must add your reference's own noise, which reaches the output about 1.5 times larger at low frequency.*

*The curve also reads low. The kit's models give the channel thermal noise of a fully-on switch a negative sign, and in this run that holds for 17 switches: the bias enable switch xmen, the enable buffer's complement pull-down xin3_en and the 15 conducting native switches of the trim tree. ngspice reports their parts as nan and still subtracts them from the total. The total lies 0.38 % below the root sum of squares of the remaining parts at 10 kHz and at most 1.18 % below it near 500 kHz. If the switches' real noise has the size of the negative term, the true density lies about twice that far above the curve, about 2.4 % at most. The integrated 53.4 uV reads low by no more than those shares.*

## Application notes

### Output capacitor

Place 1 uF from vout to gnd, close to the pin, with 10 mOhm to 0.3 Ohm of ESR. The capacitor sets the loop's dominant pole at every load, so it is part of the compensation. The loop bench gave at least 80.3 deg of phase margin from 10 uA to 10 mA at both ESR ends, both temperature ends and every corner. A higher ESR within the range raises the margin at 10 mA (126.2 deg at 0.3 Ohm, tt, -40 C), because the ESR zero moves down to about 530 kHz. Only 1 uF was simulated, so allow for your capacitor's tolerance and its loss of capacitance with DC bias. The loop bench was run down to 10 uA of load. With no load the regulator was run only in the quiescent-current and start-up transients, where it settles into its 2 % band and stays there.

### Load regulation

The output drops by the static load regulation when the load rises and stays there, 9.7 mV at tt and 8.1 mV to 13.8 mV over the corners for a step from 0.1 mA to 10 mA. The load step's undershoot equals that drop at every corner, so the output never dips below its new static level. The drop is set by the first stage's gain of about 36 dB (a1_db is 35.8 dB in both loop runs above).

### Current limit and short circuit

MLIM caps the driver current, which limits the pass current to 300 times the cap while the pass device stays saturated. With vout shorted to gnd the current is 62.6 mA at tt and 37.4 mA (slow) to 79.5 mA (fast) over the corners. The cap follows the bias current, which explains the two-to-one spread. In a short the whole input voltage falls across the pass device, so it dissipates vin times the limit, 0.21 W at tt and at most 0.29 W (fast, 3.6 V). kontra-rail has no thermal shutdown and no foldback, so you must limit the duration of a short in your system.

### Start-up inrush

At enable the input current rises to a short peak and then stays near the current limit until the output capacitor is charged. The peak is 126.4 mA at tt and ranges from 43.2 mA (slow) to 189.1 mA (slow_high, ss, 3.6 V, -40 C), which is up to 3.5 times the current limit at the same corner. In the start-up curve the peak lasts well under 1 us. Size the input supply, or the decoupling at vin, for the peak and not for the current limit, otherwise vin will droop at every enable. There is no soft start. Because the capacitor charges at about the current limit, start-up is slowest where the limit is lowest, 59.2 us at the slow corner.

### Enable and trim timing

When you assert en, the bias current is within 10 % of its final value after 0.66 us to 1.52 us, and the output is within 2 % of its final value after 25.0 us to 59.2 us, with no load or 1 mA. With en tied to vin, the regulator also starts on a slow supply ramp (10 ms from 0 V) and ends at 1.8031 V to 1.8156 V. While en is low, MPU holds the pass gate at vin and MDIS discharges vout through about 4.7 kOhm. No bench runs the falling edge of en, so the discharge time was not simulated.

The trim pins are static. Set the code before you assert en. A higher code is reached through the loop, and the trim bench reads each new code 30 us to 40 us after it changes at 1 mA. A lower code is reached only as the load discharges the output capacitor, because the pass device can only source current. At 1 mA the output falls about 1 mV/us, and with no load only the divider's current of about 5 uA discharges it.

## Drawn error amplifier

![Error amplifier layout](error_amp_layout.png)

The error amplifier is drawn by `layout/error_amp.py` (`make layout`) and measures 134.8 um by 133.5 um (18,000 um2). Each device group sits in a band with its own tap ring and met1 tracks, and vertical met2 spines on the right join the bands, with RL's ten res_high_po stripes beside them. The input pair is common-centroid on two rows. In `signoff run signoff/error_amp.toml` the layout has no DRC violation (density and antenna rules not run), LVS matches 34 devices and 8 ports, Magic extracts 560.7 fF of wiring capacitance, and the gain from fb to pg at 10 Hz is 33.43 dB (slow) to 34.45 dB (tt) against a window of 33.0 dB to 35.8 dB. The regulator's benches simulate that extraction with 55 fF of RL edge capacitance added by `layout/edge_caps.py`.

## Real-number model

`model/kontra_rail.sv` is a real-number SystemVerilog model of the top cell for your system simulation. It has the top cell's pins, with vin, vref and vout as `real`, en and trim[3:0] as `logic`, and the load current as a `real` input (iload). It compiles in Icarus Verilog (`iverilog -g2012`) and in Verilator (`--binary --timing`). It integrates the output node in fixed steps of 5 ns (parameter STEP_NS), and both of its files set `timescale 1ns / 1ps`. C_OUT (1 uF) and ESR (0.3 Ohm) are parameters of the module.

    i_c  = (i_pass - i_load - v_c / R_div) / (1 + ESR / R_div)
    C_out dv_c/dt = i_c,    v_out = v_c + ESR i_c
    tau_d2 dv_d2/dt = G(v_ref - beta_code v_out) - v_d2
    i_pass = min(F(v_d2, v_in - v_out), I_lim(v_in - v_out))

G is the first stage's DC transfer, whose value and slope at balance are the replica level V_rep and the gain A1, and which saturates at the ends of the d2 swing. F is the driver and pass device's transfer from the d2 level and the headroom to the pass current, and I_lim is the current cap at full drive. beta_code and R_div are the divider's ratio and resistance at each of the 16 codes. While en is low, the pass current is zero and the output discharges through the discharge path R_dis in parallel with the divider. The model starts from its DC operating point at its first step, as SPICE does. When en rises, d2 starts from the bottom of its swing, so the output charges from the current cap. The bias's wake-up of about 1 us, the pass gate's own pole, supply rejection, noise and the inrush spike are not modelled.

The parameters are read from the file that `+parameters=FILE` names, one `name value` a line, which the `model` bench writes at each corner from block runs of the transistors. `make model CORNER=tt` runs it and leaves `model_parameters.txt` in `build/signoff/kontra_rail.sim.model/spec/model/tt/`.

| Parameters | Block run (model/decks) |
|---|---|
| G (stage_*) | amp_dc: amplifier and pass stage with vout held at 1.8 V, fb swept from 1.1 V to 1.3 V in 0.5 mV steps |
| tau_d2 | first_stage_ac: AC run of d2 against fb in the loop opened at the divider top, 1 mA |
| F, I_lim (drive_*, current_cap) | drive_dc: d2 forced in 50 mV steps over its swing, vout from 0 V to vin in 100 mV steps |
| beta, r_div | divider_codes: the divider alone at the 16 codes |
| r_dis | discharge: the pass stage disabled, vout held at 1.8 V |

F and I_lim are taken at the corner's input voltage, and the model reads them by headroom, so at another input the driver's small dependence on vin is not followed.

The same bench runs the transistors' load step (0.1 mA to 10 mA with a 1 us edge, 0.3 Ohm ESR) and the 16 trim codes at 1 mA, and the model's in Icarus. The table gives what `signoff sim signoff/kontra_rail.toml model` printed at each of the seven corners (extracted error amplifier, the other blocks as schematic). The figures that `signoff run` judges were the same in its own run. model_agreement (at most 20 %) and model_undershoot (at most 40 mV) are judged at tt, and model_trim (at most 900 uV, a tenth of one 0.5 % step) at every corner.

| Corner | Model undershoot (mV) | Transistors' undershoot (mV) | Difference (%) | Largest difference at the 16 codes (uV) | Model's I_lim at 1.8 V out (mA) |
|---|---|---|---|---|---|
| tt | 9.675 | 9.674 | 0.008 | 8.8 | 50.9 |
| slow | 10.684 | 10.625 | 0.55 | 29.1 | 22.4 |
| fast | 10.739 | 10.727 | 0.12 | 10.0 | 65.8 |
| slow_high | 8.084 | 8.080 | 0.04 | 4.8 | 44.1 |
| fast_low | 13.791 | 13.769 | 0.16 | 24.6 | 25.4 |
| slow_passives_low | 10.537 | 10.522 | 0.15 | 43.8 | 23.8 |
| fast_passives_high | 11.008 | 11.001 | 0.06 | 10.4 | 50.3 |

With the tt parameters of that run, the testbench's start-up scenario (`model/kontra_rail_tb.sv`, enable at 10 us, no load) reaches its 2 % band 30.9 us after enable, against 31.8 us for the transistors' startup bench, and its disable scenario discharges the output with a time constant of 5.2 ms (R_dis 5.28 kOhm with the divider, 1 uF).

![Model against transistors](curve_model.png)

*Model against transistors on the load step. `signoff sim signoff/kontra_rail.toml model --corner tt`, the model in Icarus against the extracted error amplifier with the other blocks as schematic. The lower panel is the model's output less the transistors'. The model has no pass-gate pole, and during the 1 us edge it runs up to about 0.25 mV above the transistors.*

### Logic

kontra-rail holds no clocked or synthesised logic. en and trim are static pins that the control block buffers with transistors, and those buffers are simulated in every bench. No logic bench, OpenROAD flow or logic fault applies.
