# Soft start running ahead of the output on a supply ramp and a restart

These runs used the power_up bench (vin from 0 V to its corner value in 100 us, en tied to vin through 1 kOhm, unloaded and at 10 mA) and the start-up bench with its restart case (en low for 100 us at 10 mA, then high), at the seven corners with the extracted amplifier and the other blocks as schematics. Scratch copies of both decks probed fb, third, inject, hold, ready, ramp, half, top, ota_out, pg and vin.

## Supply ramp

On the built circuit the input current above the load peaked at 59.8 mA at fast, 48.8 mA at tt, 45.7 mA at fast_low and 40.0 mA at fast_passives_high. The hold released when the copy of vref was up, at vin = 1.28 V (fast_low) to 1.64 V (slow_high), and the ramp started with it. Below about 1.9 V the trim tree's native switches, gated at vin, cannot pass fb near vref, so the injection lifted an isolated fb to 1.5 V to 1.7 V while the pass device could not yet conduct. The ramp ran 10 us to 21 us before the loop took hold, and at tt it had reached 0.11 V, a fifth of its travel. fb then fell to between 0.97 V and 1.06 V, the amplifier drove pg toward ground, and the output caught up with the ramp at 46 mA to 60 mA.

The end of the supply ramp added a second peak of 10 mA to 15 mA for about 0.3 us (37.8 mA at tt with the soft start still running). The Miller capacitor of the copy's OTA, from ota_out to top, made top sit about 3 mV high while vin rose, and the step back when vin stopped moved half, the injection and the output's target.

## Restart

After en was low for 100 us at 10 mA the output had fallen to 0.77 V and the ramp was preset to a third of it. The ramp started with the release of the hold, but the amplifier needs about 1 us more to bias and drive the pass gate. Meanwhile the ramp rose and the output kept falling, so fb sat 10 mV to 60 mV below vref when the amplifier woke, and it slewed pg from vin to conduction at full drive. The peak was 59.4 mA at tt, 62.1 mA at fast and 63.4 mA at slow_high, for about 0.3 us.

## Fix

The ramp switch xmrw now takes its gate from a node run instead of hold. run is pulled up weakly and pulled down by a differential pair whose tail is a copy of the amplifier's bias line, so the ramp cannot start before the amplifier is biased. The pair compares fb with the source of a native device whose gate and drain are at vin, biased like the tree's switches, so the ramp also waits until such a device can pass the present fb. That source reaches the pair through an RC of about 4 us, which holds the start about 0.1 V of vin later on a 100 us supply ramp and changes nothing at a constant supply. The copy's compensation capacitor xcvc now goes from ota_out to vin, so ota_out follows a supply ramp and top stays at vref.

| Bench and figure | Corners | Built | Fixed |
|---|---|---|---|
| power_up input_current_ma | seven | 35.2 to 59.8 mA | 23.4 to 38.1 mA (fast) |
| startup restart_current_ma | seven | 20.5 to 63.4 mA | 20.2 to 34.0 mA (fast) |
| startup input_current_ma | seven | 20.3 to 35.2 mA | 20.2 to 35.1 mA |
| startup settle_us | seven | 57.2 to 94.7 us | 58.2 to 96.3 us (fast_passives_high) |
| startup softstart_us | seven | 49.9 to 91.8 us | 51.2 to 93.4 us |
| startup bias_settle_us | seven | 0.75 to 1.65 us | 0.75 to 1.65 us |
| enable_pulse further_fall_mv | tt | 27.4 mV | 25.1 mV |
| enable_pulse further_fall_mv | slow, fast | 46.7 mV, 20.2 mV | 43.0 mV, 18.6 mV |
| ramp vout_v and bias_settle_us | tt, slow, fast | 1.8108 V, 1.8034 V, 1.8153 V, 0 us | 1.8108 V, 1.8032 V, 1.8153 V, 0 us |
| floating vout_peak_v | tt | 9.58 uV | 9.58 uV |

At fast the supply-ramp figure stays within 2 mA of the row. The loop takes hold near vin = 2.1 V, and the current then falls from 38 mA to 34 mA as vin rises to 3.6 V with the ramp's rate unchanged. The tree's higher resistance at low vin, which raises the output's gain per volt of ramp, would explain this, but no run separated it.

The copy is less damped with its capacitor on vin. top rings by up to 70 mV for about 1.5 us as the OTA wakes with its boosted tail at fast, while the ramp is still held and fb stays above vref, so no figure above moves. A 50 mV step of vref 150 us into a scratch copy of the start-up deck (10 mA) overshoots top by 35.9 mV at tt, 36.4 mV at fast and 38.5 mV at slow, against 4.5 mV at tt with the Miller capacitor. With 2 pF on vin the overshoot falls to 18.8 mV at tt and 17.6 mV at fast and the supply ramp still reads 38.2 mA at fast, but enable_pulse reads 31.4 mV at tt, so 0.5 pF was kept. Keeping the Miller capacitor, alone or with a twin from ota_diode to gnd, left 44.1 mA and 42.8 mA at fast on the supply ramp.

floating_output at fast reads 60.5 uV after the change (not run before it). The new devices draw about 0.9 uA at tt while enabled (the pair's tail 0.5 uA, the native's bias 0.25 uA and the pull-up 0.13 uA) and nothing while disabled.
