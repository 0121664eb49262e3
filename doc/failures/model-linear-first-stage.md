# Model first stage as a straight line

These runs used the `model` bench on the extracted amplifier, at tt and at the six crossing corners.

The first model wrote the plan's first stage literally, d2 = V_rep + A1 (vref - beta vout) clamped to the ends of its swing, with A1 the mean of the AC gains at 0.1 mA and 10 mA. It held the transistors within 0.7 % at the three corners with 3.3 V or 3.6 V in, but missed by 4.3 % (slow), 4.6 % (fast_low) and 7.9 % (slow_passives_low) at 2.1 V in, and its output at the 16 trim codes was up to 0.78 mV off.

At 2.1 V the d2 level for 10 mA comes within about 0.4 V of vin, where M4 leaves saturation. The AC run at slow_passives_low gave 34.7 dB at 0.1 mA and 31.6 dB at 10 mA, so no single gain fits both ends of the load step, and the mean reads the drop about 8 % large.

The model now takes the first stage from the DC sweep itself, as a table of d2 against vref less fb from -100 mV to +100 mV in 0.5 mV steps. Its value and slope at zero are V_rep and A1, and its ends are the swing. The same seven corners then agree within 0.6 %, and the trim codes within 50 uV.
