Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it by hand. Each fault found is kept below with the run that now covers it and what that run showed. A second reading of the plan against the specification added three more cases (SR1 to SR3). The results quoted in those two tables come from ``signoff run signoff/kontra_rail.toml`` or ``signoff sim`` on the same configuration, on the schematic with estimated wire loads, before the error amplifier was drawn, unless a row says otherwise.

The layout and model plan was reviewed the same way once every row held on the schematic (LR1 to LR5). Its results come from ``signoff run`` on ``signoff/kontra_rail.toml`` and ``signoff/error_amp.toml``, and from ``signoff sim`` on the first, with the error amplifier drawn, extracted and given RL's edge capacitance, and the other blocks as schematic.

The regulator was then reviewed as built (LF1 to LF6), and the plan for its behaviour at the pins and rails before that part was built (PR1 to PR4). Their results come from one ``signoff run signoff/kontra_rail.toml`` on the circuit with the soft start, the pull-downs, the Gray-coded trim tree and the switched pass well, with the error amplifier extracted and the other blocks as schematic. The review of the plan for the whole macro (MR1 to MR3) waits for the macro, and its three cases stand in ``signoff/pending``.

The plan for putting the soft start to sleep was reviewed last, before the latch was built (its SR1 to SR4, which are not the second reading's SR1 to SR3). Its results come from the sign-off run over five corners that gives the datasheet's electrical characteristics, on the circuit with the latch, with the error amplifier extracted and the other blocks as schematic. The tables above keep the figures of the runs they name, made before the latch and over seven corners.

Faults in the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 8 26 12 24 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - DR1
     - Miller pole at fb: a wide uncascoded M2 put about 7 pF on fb behind the divider, a pole near 200 kHz and about 20 deg of margin at 10 mA. A loop bench driving M2's gate from an ideal source would have hidden it.
     - Breaks phase_margin, hidden by the bench
     - Cascodes MC1 and MC2 on the pair. A feed-forward MIM from vout to fb after the trim tree (1 pF, larger than planned, see ``doc/failures/divider-feedforward.md``). The loop is opened between vout and the divider top, so the divider, tree, feed-forward capacitor and amplifier input are inside it.
     - ``loop`` bench at every corner, four loads, both ESR ends, both temperature ends: at least 83.2 deg. The same bench records v(fb)/v(divider top): it stays within 3 dB of its 2/3 ratio from 10 mHz to 100 MHz at every point, so no fb pole falls inside the sweep. With the cascodes shorted, the amplifier's block test loop showed fb's capacitance rise from 0.2 pF to about 1.5 pF and the margin at tt, -40 C, 10 mA fall from 82 to 65 deg.
   * - DR2
     - Supply ripple and line regulation limited to beta times A1, about 40 dB, with a static offset of 12 to 27 mV.
     - Breaks psrr_10k and most of the regulation margin
     - Cascoded pair, long M3 and M4, and A1 set by RL to a replica of the d2 level that carries no current near 1 mA.
     - ``psrr`` at every corner: 48.2 to 50.0 dB at 10 kHz, 43.7 to 46.4 dB at 100 kHz. ``function`` prints the line regulation: 3.6 to 4.0 mV/V between 2.1 V and 3.6 V. ``balance`` holds the systematic input offset within 5 mV at 2.1 V and 3.6 V (row input_offset): -3.8 to +2.0 mV. regulation_typical and regulation are met.
   * - DR3
     - Phase margin at -40 C and 0.3 Ohm: A1 from device output resistance rises 30 % when cold, and the d2 pole falls with the bias current, giving 25 to 42 deg.
     - Breaks phase_margin
     - A1 = g_m1 RL with a constant-g_m bias, so A1 follows a ratio of two res_high_po resistors. The d2 pole is 1/(2 pi RL C_d2).
     - ``loop`` records A1 and the d2 pole (table below). A1 stays within 34.9 to 36.4 dB at 1 mA over the three corners and both temperature ends. At 10 mA and ss, 2.1 V it falls to 32 to 33 dB because M4 is left 0.3 V. The d2 pole stays between 3.0 and 4.1 MHz.
   * - DR4
     - Start-up time and inrush at the corners: the current cap follows the bias current, so the slow corner took 95 to 115 us and the fast corner's current limit was understated.
     - Breaks the startup stretch row, misstates the limit
     - MLIM is 80 times MB (160 uA at tt, about 93 uA at ss, -40 C), and the bias starts within 2 us.
     - ``startup`` at every corner, unloaded and at 1 mA: 24.7 to 65.9 us to the 2 % band. Its shorted third regulator prints the current limit: 33 mA (slow) to 80 mA (fast), 59 mA at tt.
   * - DR5
     - Overshoot at the end of start-up at the fast corner, from the Miller load slowing d2.
     - Breaks the startup stretch row at the fast corner
     - The cascodes of DR1 remove the Miller path.
     - ``startup`` prints overshoot_mv beside settle_us: at most 0.17 mV at every corner, unloaded and at 1 mA.

Recorded A1 and d2 pole (DR3)
-----------------------------

From ``signoff sim signoff/kontra_rail.toml loop --corner CORNER``, 10 mOhm ESR. A1 is the low-frequency gain of v(d2)/v(fb) and the d2 pole its 3 dB point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - A1 at 1 mA (dB)
     - A1 at 10 mA (dB)
     - d2 pole at 10 mA (MHz)
     - Crossover at 10 mA (kHz)
   * - tt, 3.3 V
     - -40 C
     - 36.1
     - 36.0
     - 3.41
     - 471
   * - tt, 3.3 V
     - 85 C
     - 36.2
     - 36.1
     - 3.28
     - 349
   * - ss, 2.1 V
     - -40 C
     - 34.9
     - 33.2
     - 3.29
     - 244
   * - ss, 2.1 V
     - 85 C
     - 35.0
     - 32.3
     - 3.49
     - 166
   * - ff, 3.6 V
     - -40 C
     - 36.3
     - 36.3
     - 3.88
     - 508
   * - ff, 3.6 V
     - 85 C
     - 36.4
     - 36.4
     - 3.74
     - 375

The d2 pole stays at least 7.2 times above the crossover at every point.

The same table on the drawn amplifier, from ``signoff run signoff/kontra_rail.toml``, follows. The netlist is Magic's extraction with RL's edge capacitance added by ``layout/edge_caps.py``, and RL is 500 kOhm with a 14 uA tail (see ``doc/failures/error_amp-extracted-d2-pole-crossings.md``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - A1 at 1 mA (dB)
     - A1 at 10 mA (dB)
     - d2 pole at 10 mA (MHz)
     - Crossover at 10 mA (kHz)
   * - tt, 3.3 V
     - -40 C
     - 35.7
     - 35.6
     - 2.75
     - 450
   * - tt, 3.3 V
     - 85 C
     - 35.9
     - 35.9
     - 2.60
     - 338
   * - ss, 2.1 V
     - -40 C
     - 34.3
     - 32.8
     - 2.78
     - 243
   * - ss, 2.1 V
     - 85 C
     - 34.6
     - 31.7
     - 2.94
     - 157
   * - ff, 3.6 V
     - -40 C
     - 36.2
     - 36.1
     - 3.07
     - 494
   * - ff, 3.6 V
     - 85 C
     - 36.2
     - 36.3
     - 2.91
     - 368

The d2 pole stays at least 6.1 times above the crossover at the three locked corners. Over the four crossings the lowest ratio is 5.07, at ff with high passives and -40 C (2.40 MHz against 473 kHz), and 5.60 at ss with 3.6 V and -40 C.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 26 12 24 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - SR1
     - No bench started the bias on a slow supply ramp with enable tied high. A start-up branch that relied on the enable edge would pass every row and leave the regulator dead.
     - A common connection could be dead
     - The start-up branch senses the core current and needs no edge. It was not changed.
     - ``ramp`` ramps vin from 0 V over 10 ms with en tied to vin at every corner. Rows ramp_output (1.801 to 1.814 V) and ramp_bias are met. The measurement refuses to give a settling time when the bias or the output ends away from its expected value, so a dead start fails the row.
   * - SR2
     - No bench set a trim code, so a reversed or scrambled trim tree passed every row.
     - A required pin function unchecked
     - No circuit change was needed.
     - ``trim`` steps all 16 codes from -8 to +7 at every corner. Rows trim_step_min (at least 0.3 %, so the output must rise with every code) and trim_step_max (at most 0.7 %) are met: every step is 0.46 to 0.53 %, and the range runs from -3.8 % to +3.6 %. The ``model`` bench compares the model's output at the 16 codes with the transistors' at every corner: the two differ by 4.8 uV to 43.8 uV, against the project's 900 uV row model_trim.
   * - SR3
     - An equal-strength input inverter switches near 1.65 V at 3.6 V, ss, -40 C, so an en of 1.2 V would read low.
     - The part would not enable at VIH
     - A ratioed first stage with a weak 40 um long PMOS pull-up puts the switching point between 0.58 V and 0.95 V over supply, process and temperature, in DC sweeps of the control block alone.
     - ``pins`` drives en and every trim pin to 1.2 V and then 0.4 V, at 2.1 V and 3.6 V and at -40 C and 85 C, on every corner. The four input rows are met, with every output within 1e-8 of its rail.

Cases from the review of the layout and model plan
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 26 12 24 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - LR1
     - A circuit fault that patches only ``ip/error_amp.spice`` never reaches the extracted amplifier, because every bench simulates the extraction of the GDS.
     - Breaks the faults check
     - ``tests/faults/missing_twin_sink.patch`` leaves MLD out of the schematic and the layout script alike, and its entry runs ``make layout``, which draws the GDS again, extracts it and adds RL's edge capacitance.
     - The faults check of ``signoff/kontra_rail.toml`` catches it on the extracted amplifier: input_offset reads -15.6 to -9.3 mV, outside its 5 mV band at all 14 points. ``tests/faults/current_cap_cut.patch`` cuts MLIM tenfold in both files the same way and is caught by model_undershoot at 423 mV.
   * - LR2
     - The current-cap fault cannot fail model_agreement, since the model and the transistors fall together.
     - The specification's model fault is missing
     - A project row on the model's own undershoot, which the fault is aimed at, and undershoot_error_pct printed as an absolute value.
     - The ``model`` bench prints undershoot_error_pct as an absolute value, and model_undershoot holds the model's own undershoot to 40 mV at tt. In ``signoff sim`` of the bench at tt on a copy with MLIM cut tenfold, the model's cap fell to 5.5 mA at 1.8 V out, the model's undershoot read 423 mV against the transistors' 423 mV, and model_agreement still passed at 0.06 %, as the case predicted. The faults check of ``signoff run`` catches the fault on model_undershoot at 422.9 mV. The bench first voided itself under the fault, because it took the d2 pole at 10 mA, which the faulted loop cannot carry (``doc/failures/model-pole-at-full-load.md``).
   * - LR3
     - RL's edge capacitance is in neither netlist, and would lower the d2 pole unseen.
     - Breaks the internal-pole rule at -40 C
     - ``layout/edge_caps.py`` adds 55 aF per um of each stripe's two long edges, half at each end, to Magic's netlist, and ``signoff/kontra_rail.toml`` signs off on that netlist through its ``extracted`` key. ``make check`` tests the script on small netlists.
     - On the first drawn amplifier the edge capacitance took the d2 pole down by about 15 %, and it fell under five times the crossover at two crossing corners. RL was shortened to 500 kOhm with the tail raised to 14 uA, so A1 holds (``doc/failures/error_amp-extracted-d2-pole-crossings.md``). The table above was run again on that netlist.
   * - LR4
     - One missing contact in a drain stripe changes no net, so LVS cannot see it.
     - The specification's layout fault is missing
     - ``tests/faults/pair_drain_contacts.patch`` leaves out the whole contact column of the first M1 finger's drain in the upper pair row. Its entry in ``signoff/error_amp.toml`` runs ``make gds``, which only draws the GDS again, because ``signoff extract`` refuses a layout that does not match its schematic.
     - The faults check of ``signoff/error_amp.toml`` catches it in LVS: 15 thick-oxide NMOS in the layout against 14 in the schematic, with parallel fingers counted as one, and an open drain net.
   * - LR5
     - Inrush and static load regulation were not reported.
     - The datasheet would understate both
     - ``startup`` prints inrush_ma, the peak current from vin after enable with no load, and ``load_step`` prints load_regulation_mv. Both were figures without rows, and the datasheet states both in its electrical characteristics and application notes. With the soft start, the input current above the load is held by the project row startup_input_current (LF6).
     - Before the soft start (LF6 below), the inrush was 126 mA at tt, 43 mA at the slow corner and 132 mA at the fast one, and 189 mA at ss with 3.6 V. On the schematic before the amplifier was drawn, the peak at tt was a spike that stayed above 60 mA for about 0.5 us, read at the bench's 0.05 us step. load_regulation_mv is 8.1 to 13.8 mV (8.1 to 13.6 mV in the run of LF3 to LF6) and equals undershoot_mv at every corner, so the undershoot row measures the static drop and no dip below it.

Cases from the review of the signed-off regulator
-------------------------------------------------

Once every row held on the extracted amplifier, the regulator was reviewed as built, with short decks of its own at tt on the extracted amplifier. LF1 to LF6 are the serious findings. LF1, LF2 and the model's half of LF3 belong to the model and stand open in ``signoff/pending`` (rows review_LF1, review_LF2 and review_LF3_model). The results below come from one ``signoff run signoff/kontra_rail.toml`` over the seven corners, on the extracted error amplifier with the control, bias, pass stage and divider as schematics. A figure in the last column is printed by the bench it names. Where a row is named, it is judged by ``signoff``.

.. list-table::
   :header-rows: 1
   :widths: 8 26 12 24 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - LF3
     - With en and the trim pins open (10 GOhm to gnd) and vin rising in 100 us, the input PMOS gates coupled en up to 2.09 V at tt, and the regulator turned on and regulated at 1.80 V.
     - An open pin turns the part on
     - A stack of twelve 0.42 um by 20 um thick-oxide NMOS from each pin to gnd, gates at vin, so it needs no bias, and a 12 um by 12 um MIM capacitor on each pin, which holds it down while vin is still below the stack's threshold (``doc/failures/control-open-pin-coupling.md``).
     - ``floating`` at every corner, 100 us and 10 ms ramps: the output's highest level is 3.9 uV to 83 uV (row floating_output, at most 0.1 V), and the open pins peak at 0.06 V to 0.21 V. ``pins`` prints each pin's current with the pin at vin: 0.08 uA to 0.79 uA at 2.1 V and 3.6 V, -40 C and 85 C (row pin_current, at most 1 uA). The planted fault then left out en's stack and capacitor alone, and the faults check caught it on floating_output at 1.814 V (fast_low), 7 of 14 points outside. Since the five pins share one buffer cell, the fault (``tests/faults/pin_pull_down_missing.patch``) leaves the pull-down out of that cell; its catch over the five corners is in the README.
   * - LF4
     - vin falling from 3.3 V to 0 in 10 us at 1 mA, enabled: 325 mA flowed from vout back out of vin through MP and its forward-biased drain-to-well junction.
     - Reverse current and substrate injection at every power-down
     - MP, MD and MPU in an n-well held at the higher of vin and vout by the cross-coupled MWI and MWO, with MPU's source on the well, and MD moved from the amplifier into the pass stage. MRB (well to pg, gate on vin) and a detector that compares vin with vout through matched thresholds (MRD, 1 MOhm, MRS) turn MP off once vin falls below vout. MWT, a weak replica of MP, ties the well to vin while MP conducts, since neither selector device conducts near dropout (``doc/failures/pass_stage-reverse-block.md``, ``doc/failures/pass_stage-floating-well-gain.md``).
     - ``reverse`` at every corner: the collapse draws at most 5.1 uA to 6.2 uA out of vin (row reverse_peak, at most 1000 uA). With vout held at 1.8 V, the current out of vin is at most 619 nA (vin at 0, fast corner; 99.8 nA at tt), which is MP's channel leakage with 1.8 V across it and V_SG at zero (row reverse_held, at most 1000 nA). ``dropout`` puts the well 0.03 mV to 0.31 mV below vin at 2.1 V and 10 mA, with the output still at least 1.7847 V.
   * - LF5
     - Code 0 to -1 at tt, 1 mA, with trim2..0 arriving 200 ns before trim3: the binary tree passed through code +7 and the output rose 19.2 mV where it should fall 9 mV.
     - A one-code trim write can over-volt the core
     - The tree's leaves in Gray order, pins = Gray(code + 8) XOR 1100, so adjacent codes differ in one pin and open pins still select code 0. Written by ``ip/divider.py``, with every trim deck and the model's code map re-coded.
     - ``trim_skew`` at every corner, 1 mA, every one-code step in both directions with each changing pin up to 1 us after the first: the output leaves the two codes' levels by 0.003 mV to 0.364 mV (row trim_excursion, at most 2 mV). On a scratch copy with the binary tree, the same bench read 36.7 mV at tt.
   * - LF6
     - Enable with no load drew a spike of 126 mA at tt and 189 mA at ss, 3.6 V, -40 C, then the current limit (37 to 79 mA) for 25 to 60 us.
     - The input supply droops at every enable
     - A soft start in the bias block (PR1 and PR2 below): a ramp that injects current into fb and third while it lies below half of vref, and holds the amplifier's bias line until its own copy of vref is up, so the pass gate is released without a spike.
     - ``startup`` at every corner, unloaded and at 10 mA: the input current above the load peaks at 20.3 mA to 35.2 mA, 28.0 mA at tt (row startup_input_current, at most 40 mA). The output reaches its 2 % band 56.4 us to 94.6 us after enable (stretch row startup, at most 100 us), with at most 0.32 mV of overshoot. The current limit with the output shorted is unchanged, 37.4 mA to 79.5 mA.

The review's lesser findings include the falling edge of en and the current drawn while disabled, which no bench ran. ``disable`` now runs them, unloaded, at every corner. The pass gate reaches the well 0.31 us to 0.79 us after en falls. The output is discharged to 0.1 V in 13.1 ms to 17.5 ms. The supply current while disabled is 0.9 nA to 7.3 nA, 1.6 nA at tt (rows disabled_current_typical, at most 0.1 uA at tt, and disabled_current, at most 1 uA). At 2.1 V in the well floats once the gate has drawn charge from it, and pg reaches vin itself only 1.1 ms (fast_low) to 2.9 ms (slow) after en falls, when vout has fallen far enough for the selector to conduct. At 3.3 V and 3.6 V it takes 0.3 us to 0.5 us. The MP channel is off in both cases, since pg sits at the well. The README's trim range now gives the measured -3.84 % to +3.62 %.

Cases from the review of the plan for the pins and rails
--------------------------------------------------------

The plan's section on behaviour at the pins and rails was reviewed before any of it was built, by reading the plan and the built circuit and by short runs of the plan's sketches at tt, slow and fast with the extracted amplifier. Its results come from the same run as the table above.

.. list-table::
   :header-rows: 1
   :widths: 8 26 12 24 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - PR1
     - A soft start that ramps vref cuts off the NMOS pair until the ramp reaches 0.45 V to 0.75 V. The output then lags by up to 1.16 V, and when the pair wakes it drives MCS to its cap: 61 mA at tt, 76 mA at fast.
     - Breaks the 40 mA input current row
     - vref is never ramped. A degenerated PMOS pair compares the ramp with half of vref, and while the ramp lies below, the rectified difference is mirrored into fb (11 units) and third (33 units), so the amplifier holds fb at vref while vout climbs. Most of the current goes into third, which reaches the divider without a trim switch (``doc/failures/bias-softstart-trim-tree.md``). Once the ramp passes half of vref the pair's current leaves the injection, which is then off.
     - ``startup``, unloaded and at 10 mA at every corner: 20.3 mA to 35.2 mA above the load (row startup_input_current). The output's lag behind a ramp, which the plan named, is not printed, because no voltage ramp is held against the output here; it stands in ``signoff/pending`` (review_PR1_lag), and the input current row judges the lag's consequence. In DC runs with the ramp forced and the output at 0 V, fb reaches vref once the ramp is 20 mV to 46 mV up over the seven corners, so the amplifier sees no step at enable (``doc/failures/bias-softstart-pair-headroom.md``).
   * - PR2
     - A ramp timed by the bias current spreads 2.36 to 1 over the corners, so no nominal time meets both the 40 mA row and the 100 us start-up row.
     - No corner-proof nominal
     - An OTA copies vref onto a 600 kOhm res_high_po resistor, and a twentieth of that current (0.1 uA at tt) charges an 11 pF MIM capacitor, preset to third while disabled so that a restart begins at the output's present level. The OTA has a 0.5 pF Miller capacitor (``doc/failures/bias-softstart-copy-ringing.md``), and the amplifier is held until the copy is up (``doc/failures/bias-softstart-enable-order.md``).
     - ``startup`` prints softstart_us, from enable until the ramp passes half of vref: 49.9 us (slow_passives_low) to 91.7 us (fast_passives_high), 68.1 us at tt, a spread of 1.84 to 1. ``enable_pulse`` at tt, 10 mA: after a 5 us low pulse on en the output, at 1.745 V when en returns, falls 27.4 mV further to 1.717 V and is back in its 2 % band 3.5 us after the return; a dip of vin to 1.0 V with en tied to vin adds no further fall (row enable_pulse_fall, at most 35 mV).
   * - PR3
     - With MPU's source on pg, vout held at 1.8 V and vin at 0 V or 1.0 V, MPU leaked 11 to 15 uA out of vin and pg sagged toward turning MP on backwards.
     - Breaks the 1 uA held-output row
     - MPU's source on the well, so it pulls pg to the well while disabled and is off while enabled.
     - ``reverse`` at every corner, vout held at 1.8 V, vin at 0 and 1.0 V, enabled and disabled: disabled at 1.0 V the current out of vin is 0.11 nA at tt and 0.16 nA at slow, and at fast 0.4 nA flows the other way, into vin. The largest of the four cases is 619 nA, the vin at 0 case of LF4 above (row reverse_held).
   * - PR4
     - A trim latch, held while en is high, would read one code in every trim deck that changes the pins with alter and op, and an undefined state at an operating point.
     - Breaks trim_step_min, trimmed_error and model_trim
     - No latch. The Gray-ordered tree of LF5 makes every one-code write safe, and the datasheet states that a multi-pin write passes through the codes between.
     - The trim rows hold on the Gray tree at every corner: steps 0.464 % to 0.533 % (trim_step_min and trim_step_max), the trimmed output within 4.60 mV of 1.8 V over 40 mismatch draws at tt, slow and fast (trimmed_error, at most 6.3 mV), and the model within 4.1 uV to 77.1 uV of the transistors at the 16 codes (model_trim, at most 900 uV). ``trim_skew`` gives the excursion of LF5.

Cases from the review of the plan for the soft start asleep
-----------------------------------------------------------

The plan for putting the soft start to sleep once the output is up was reviewed before any of it was built, by reading the plan, the bias and control netlists and the start-up, enable pulse, ramp and iq benches, with hand estimates. Its four cases keep the numbers that review gave them, SR1 to SR4, and are not the second reading's SR1 to SR3 above. The results below come from one ``signoff run signoff/kontra_rail.toml`` over the five corners of the section that follows (the sign-off run that gives the datasheet's electrical characteristics), with the error amplifier extracted and the other blocks as schematics. A figure in the last column is printed by the bench it names, and where a row is named, ``signoff`` judges it.

.. list-table::
   :header-rows: 1
   :widths: 8 26 12 24 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - SR1
     - The latch's power-up state rested on nothing. With en tied to vin, en_b never rises during a supply ramp, so a clear that acts only while en is low never acts, and the latch comes up as its own asymmetry puts it. Set, it releases the amplifier at once and the output charges at the current limit. The circuit as built before the latch already drew 35.2 mA to 59.8 mA above the load on a 100 us supply ramp over seven corners (``doc/failures/bias-softstart-supply-ramp.md``).
     - Breaks the 40 mA input current row on a common connection
     - A 0.2 pF MIM capacitor (xcls) and a weak keeper hold sleep at ground while vin rises, whatever en does, and the detector that sets the latch needs no bias and trips only with the ramp at 1.0 V to 1.5 V. The ramp itself waits for a node, run, that rises only once the amplifier is biased and a native device gated at vin can pass fb, so the loop follows the ramp from its start (the fix in the same failure note).
     - ``power_up``: vin from 0 V in 100 us with en tied to vin through 1 kOhm, unloaded and at 10 mA, every corner: 22.4 mA (slow) to 37.7 mA (fast), 31.9 mA to 32.0 mA at tt, above the load (row power_up_input_current, at most 40 mA). Scratch copies of the deck run to 400 us at tt, slow and fast show sleep within 30 mV of ground for the first 150 us and the latch setting 216.5 us (tt), 259 us (slow) and 175 us (fast) after the ramp's start, unloaded and at 10 mA alike.
   * - SR2
     - The set condition held while the soft start woke. After en low for 100 us at 10 mA the output is near 0.77 V and the ramp is preset to a third of it. When en returns, half of vref is still near 0 V while the copy wakes, so the ramp reads above half, the latch would set at once and release the amplifier before the copy is up.
     - Breaks the 40 mA row on a restart
     - The set is armed by hold's release, which follows ready, so it cannot act before the copy of vref is up, and it needs the ramp past the detector's trip, above any preset level (a third of 1.8 V is 0.6 V). The clear is dominant: while en is low, xmlc pulls sleep to ground and hold is high, which turns off the set path's top device xmse1. The latch wakes on the next rising edge of en with the ramp preset to a third of vout by xmrp.
     - ``startup`` restart case: en low for 100 us at 10 mA, then high, every corner: 20.1 mA (slow) to 37.0 mA (fast), 31.1 mA at tt, above the load (row restart_input_current, at most 40 mA).
   * - SR3
     - The iq row had no room below the soft start's whole current. The copy's OTA tail, the copy resistor, the comparator tails, ready and the hold pull-up drew about 9 uA, and switching the copy off at ota_out alone would leave the OTA tail and the pull-up drawing.
     - Leaves the sleeping figure above its budget
     - Series switches open the OTA tail (xmvs), both comparator tails (xmps) and the run pair's tail and native bias (xmwg, xmwh), xmhs gates the hold pull-up, xmso and xmsd turn the copy, the ramp current and the mirror load off, xmsi holds the injection mirror off, and xmsh holds hold low once ready has fallen. The sleep current is budgeted block by block below.
     - ``iq``: 31.8 uA at tt (row quiescent_asleep, at most 33 uA, beside the specification's 80 uA). The bench also prints each block's share; at tt the soft start's share is 0.14 uA.
   * - SR4
     - The iq bench never exercised the latch. It tied en to vin and started from a DC operating point, where a level-set latch is already asleep and an edge-set one takes either state, so a latch that failed to set would read low.
     - A latch that never sets passes
     - ``iq`` holds en low until 10 us and averages the input less the output current over 250 us to 300 us of the run, 240 us to 290 us after en rises. ``startup`` prints the soft start's own current after start-up, the copy's current read as top's voltage over its nominal 600 kOhm, and the time of the set.
     - ``startup`` at every corner: 0.00003 uA to 0.00008 uA of the copy's current after start-up (row softstart_asleep, at most 0.5 uA). The latch sets 98.4 us (slow_passives_low) to 200.3 us (fast_passives_high), 155.3 us at tt, after en rises. startup also prints the output once the soft start sleeps, 1.8093 V unloaded and 1.7961 V at 10 mA at tt, but refuses it outside 1.7 V to 1.9 V. The short ``asleep`` bench runs one regulator at 10 mA from an en edge and gives the output 240 us to 290 us after it, refused only if the latch has not set: 1.7885 V (slow) to 1.7981 V (fast), 1.7961 V at tt (row startup_output, 1.76 V to 1.84 V). One planted fault leaves hold to the copy's amplifier, as before the latch (``tests/faults/hold_left_to_copy.patch``): once the copy sleeps, ready falls, the amplifier's bias line is grounded and the loop opens, and the asleep bench's output falls to 0.711 V to 1.259 V over the corners in the faults check of the sign-off run (0.980 V at tt in a ``signoff sim`` of the asleep bench on a patched copy), which row startup_output catches (``doc/failures/bench-fault-aim-guarded-output.md``).
   * - DS1
     - Short en-low restarts and deep vin dips draw above the current limit, which exceeds 80 mA at ss, 3.6 V, 85 C
     - Misleads supply, decoupling and heat sizing
     - Datasheet and README narrowed, no circuit change
     - Scratch decks, no row

The enable pulse now runs at every corner. After a 5 us low pulse on en at 10 mA, the output falls a further 18.9 mV (fast) to 42.5 mV (slow) after en returns (row enable_pulse_fall_corners, at most 60 mV), 25.1 mV at tt (row enable_pulse_fall, at most 35 mV at tt). A dip of vin with en high, which the review named as not run, is run by ``vin_dip`` at tt, slow and fast (``signoff sim signoff/kontra_rail.toml vin_dip --corner CORNER``, separate from the sign-off run): vin falls from 3.3 V to 1.8 V in 10 us, stays there 20 us and rises back in 10 us, at 10 mA. The latch stays set through the dip (sleep reads 3.3 V, at vin, when the dip starts), so the soft start does not run again and the loop alone brings the output back: the input current above the load peaks at 30.7 mA at tt, 26.5 mA at slow and 33.1 mA at fast, below the current limit of each corner, the output falls to 1.684 V at tt and fast and 1.676 V at slow and is back in its 2 % band 4.3 us at tt (4.2 us to 5.0 us) after vin starts to rise. The charge that the latch's switches inject into fb when they move was not measured on its own; the rows above whose benches run past the set (startup_output, softstart_asleep, quiescent_asleep) are its only check. Run at every corner, the iq bench gives the sleeping current as 21.8 uA at slow, 31.8 uA at tt, 41.8 uA at fast, 28.8 uA at slow_passives_low and 31.6 uA at fast_passives_high (``signoff sim signoff/kontra_rail.toml iq --corner CORNER``, separate runs on the same circuit), with no row beyond tt.

The sleep current, block by block
---------------------------------

From ``iq``, at tt in the sign-off run that gives the datasheet's electrical characteristics and at the other corners in ``signoff sim signoff/kontra_rail.toml iq --corner CORNER`` on the same circuit. The bench runs a second regulator whose blocks take vin through their own zero-volt sources, so each block's current is read where it enters. The soft start's share is the bias block's current less its core's, taken as 2.5 times the current on ib from the core's branch ratios rather than measured, the pass stage's is its vin current less the divider's and the output capacitor's, and the total is the input less the output current of the first regulator, which the blocks' sum matches to the digits shown at every corner. The bias core feeds the amplifier's bias line, so the amplifier's figure is its own supply.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Block, uA
     - tt
     - slow
     - fast
     - slow_passives_low
     - fast_passives_high
   * - Error amplifier, its own supply
     - 19.46
     - 12.87
     - 26.47
     - 17.08
     - 19.98
   * - Bias core, with the 2 uA it sends the amplifier on ib
     - 4.99
     - 3.39
     - 6.73
     - 4.52
     - 5.04
   * - Soft start, asleep
     - 0.14
     - 0.08
     - 0.18
     - 0.09
     - 0.18
   * - Divider
     - 5.03
     - 4.56
     - 5.67
     - 6.03
     - 4.29
   * - Pass stage, less the divider and the output capacitor
     - 2.16
     - 0.87
     - 2.80
     - 1.11
     - 2.14
   * - Control
     - 0.0001
     - 0.0000
     - 0.0012
     - 0.0000
     - 0.0012
   * - Total, the input less the output current
     - 31.78
     - 21.77
     - 41.85
     - 28.84
     - 31.64

The 2 uA of the pass stage at tt were not broken down by a run. By hand, the reverse detector's 1 MOhm branch draws about 2 uA at 3.3 V while enabled.

Five corners
------------

The configuration held seven corners: the three locked ones, each process corner at the other supply and temperature end (slow_high: ss, 3.6 V, -40 C, high passives; fast_low: ff, 2.1 V, 85 C, low passives), and each process corner with the opposite resistor and capacitor corner (slow_passives_low and fast_passives_high). The project keeps five. In one run of the specification rows over all seven corners, on the circuit before the latch (commit c7e54f5), fast_passives_high held the worst value of six rows, slow_passives_low and fast_low of three each and slow_high of one. Those counts were taken from that run's report, which was not kept. The two corners with the opposite passives were kept, because a row's `at` can change its supply and temperature but not its resistors and capacitors. The supply crossings' own worst values are reached by four rows that name the other supply end with `at`: undershoot_low_supply, floating_output_low_supply and model_trim_low_supply at ff with 2.1 V, and trim_step_max_high_supply at ss with 3.6 V.

The table below comes from one ``signoff run signoff/kontra_rail.toml --only spec`` of the present circuit, with the latch, in a scratch copy of the configuration with slow_high and fast_low added back (all 42 rows met, 683 s on 8 cores against 528 s for the five corners' rows in CI). For each row it gives the worst value at the five kept corners and the worst at all seven, with its corner and the conditions it names; "the same" means that no crossing left out was worse. Each worst was read from the run's own bench logs by a scratch script, not kept in the project, that applies each row's corners, conditions and limits. Applied to the five-corner CI run, the same script gave signoff's own worst value for every row.

In this run five rows have their worst at seven on a crossing left out: undershoot, trim_step_min, model_trim and floating_output at fast_low, and trim_step_max at slow_high. The rows that name the other supply end reach four of them at the same value: undershoot_low_supply (13.612 mV), model_trim_low_supply (81.585 uV), floating_output_low_supply (83.3 uV) and trim_step_max_high_supply (0.5334 %). The fifth, trim_step_min at fast_low, read 0.46315 % against 0.46361 % at the five corners, and no row reached it. Row trim_step_min_low_supply (ff at 2.1 V, at least 0.3 %) was added after the run; it read 0.46315 % in ``signoff sim signoff/kontra_rail.toml trim --corner fast --at vdd=2.1`` and reads 0.46326 % in the sign-off run of the datasheet. It is not in the table, which holds the run's rows.

The seven-corner run was made before the five pins shared one buffer cell, whose output inverters are the trim pins' size, half the width that the enable buffer had. That change moved mostly the figures that follow an en edge. At the five corners restart_input_current went from 39.13 mA to 37.00 mA at fast, enable_pulse_fall_corners from 42.96 mV to 42.53 mV at slow, bias_startup from 1.614 us to 1.638 us at slow, trim_step_min_low_supply as above, and the pass gate's release after en falls from 0.35 us to 0.79 us to 0.32 us to 0.72 us. Elsewhere floating_output_low_supply went from 83.3 uV to 81.6 uV, reverse_peak from 6.718 uA to 6.712 uA, the disabled current at fast from 7.87 nA to 7.84 nA, and the buffered outputs' residues stayed below 2e-8 of vin. The table keeps that run's figures.

.. list-table::
   :header-rows: 1
   :widths: 28 18 24 18 24 8

   * - Row
     - Worst at five
     - Where
     - Worst at seven
     - Where
     - Unit
   * - output_error
     - 1.7874
     - slow vdd=2.1
     - 1.7874
     - the same
     - V
   * - dropout
     - 1.7847
     - slow_passives_low temp=85 vdd=2.1
     - 1.7847
     - the same
     - V
   * - phase_margin
     - 79.942
     - fast esr=0.01 iload=0.01 temp=-40
     - 79.942
     - the same
     - deg
   * - undershoot
     - 11.002
     - fast_passives_high
     - 13.612
     - fast_low
     - mV
   * - psrr_10k
     - 47.747
     - fast_passives_high vdd=3.3
     - 47.747
     - the same
     - dB
   * - quiescent
     - 31.784
     - tt
     - 31.784
     - the same
     - uA
   * - psrr_100k
     - 41.129
     - fast_passives_high vdd=3.3
     - 41.129
     - the same
     - dB
   * - startup
     - 96.198
     - fast_passives_high
     - 96.198
     - the same
     - us
   * - regulation_typical
     - 1.802
     - tt
     - 1.802
     - the same
     - V
   * - regulation
     - 1.8045
     - fast
     - 1.8045
     - the same
     - V
   * - bias_startup
     - 1.6142
     - slow
     - 1.6142
     - the same
     - us
   * - model_agreement
     - 0.0074218
     - tt
     - 0.0074218
     - the same
     - %
   * - dropout_mismatch
     - 1.7785
     - slow temp=85 vdd=2.1
     - 1.7785
     - the same
     - V
   * - ramp_output
     - 1.816
     - fast_passives_high
     - 1.816
     - the same
     - V
   * - ramp_bias
     - 0
     - slow
     - 0
     - the same
     - us
   * - trim_step_min
     - 0.46361
     - slow
     - 0.46315
     - fast_low
     - %
   * - trim_step_max
     - 0.53319
     - tt
     - 0.5334
     - slow_high
     - %
   * - input_high_true
     - 1
     - slow temp=85 vdd=2.1
     - 1
     - the same
     - 
   * - input_high_complement
     - 7.88e-10
     - fast_passives_high temp=-40 vdd=3.6
     - 7.88e-10
     - the same
     - 
   * - input_low_true
     - 2.53e-09
     - fast_passives_high temp=-40 vdd=3.6
     - 2.53e-09
     - the same
     - 
   * - input_low_complement
     - 1
     - slow temp=85 vdd=2.1
     - 1
     - the same
     - 
   * - input_offset
     - 2.9678
     - fast vdd=3.6
     - 2.9678
     - the same
     - mV
   * - undershoot_low_supply
     - 13.612
     - fast vdd=2.1
     - 13.612
     - the same
     - mV
   * - floating_output_low_supply
     - 8.33e-05
     - fast vdd=2.1
     - 8.33e-05
     - the same
     - V
   * - trim_step_max_high_supply
     - 0.5334
     - slow vdd=3.6
     - 0.5334
     - the same
     - %
   * - model_undershoot
     - 9.6749
     - tt
     - 9.6749
     - the same
     - mV
   * - model_trim
     - 44.245
     - slow_passives_low
     - 81.585
     - fast_low
     - uV
   * - model_trim_low_supply
     - 81.585
     - fast vdd=2.1
     - 81.585
     - the same
     - uV
   * - trimmed_error
     - 4.5641
     - tt vdd=2.1
     - 4.5641
     - the same
     - mV
   * - disabled_current_typical
     - 0.001636
     - tt
     - 0.001636
     - the same
     - uA
   * - disabled_current
     - 0.0078663
     - fast
     - 0.0078663
     - the same
     - uA
   * - reverse_peak
     - 6.7178
     - slow
     - 6.7178
     - the same
     - uA
   * - reverse_held
     - 619
     - fast
     - 619
     - the same
     - nA
   * - floating_output
     - 6.05e-05
     - fast
     - 8.33e-05
     - fast_low
     - V
   * - pin_current
     - 0.79428
     - fast_passives_high temp=-40 vdd=3.6
     - 0.79428
     - the same
     - uA
   * - trim_excursion
     - 0.361
     - fast_passives_high
     - 0.361
     - the same
     - mV
   * - startup_input_current
     - 34.785
     - slow_passives_low
     - 34.785
     - the same
     - mA
   * - power_up_input_current
     - 37.694
     - fast
     - 37.694
     - the same
     - mA
   * - restart_input_current
     - 39.131
     - fast
     - 39.131
     - the same
     - mA
   * - enable_pulse_fall
     - 25.247
     - tt
     - 25.247
     - the same
     - mV
   * - enable_pulse_fall_corners
     - 42.964
     - slow
     - 42.964
     - the same
     - mV
   * - softstart_asleep
     - 7.84e-05
     - fast_passives_high
     - 7.84e-05
     - the same
     - uA
   * - startup_output
     - 1.7885
     - slow
     - 1.7885
     - the same
     - V
   * - quiescent_asleep
     - 31.784
     - tt
     - 31.784
     - the same
     - uA

Dropout over mismatch
---------------------

Row dropout_mismatch holds the output at 2.1 V in and 10 mA to at least 1.764 V over 40 mismatch draws with fixed seeds, at slow and fast, each at -40 C and 85 C (``dropout``). In the sign-off run that gives the datasheet's electrical characteristics the worst draw reads 1.7785 V at slow and 85 C, 1.7797 V at slow and -40 C, 1.7813 V at fast and 85 C and 1.7823 V at fast and -40 C, each above 1.764 V. The plan quoted a loss of about 6 mV in the worst draw at slow and 85 C with the pins and rails work. Comparing the same draws before and after that work showed that it came from a new order of the draws, not from the circuit: with each device's draw held, the two circuits agree within 17 uV (``doc/failures/bench-dropout-mismatch-draw-order.md``). The latch's devices, added to bias ahead of the amplifier, moved the draws once more, so this run's worst draws are not the note's; the note's last paragraph gives them.

Cases from the review of the plan for the whole macro
-----------------------------------------------------

The plan for drawing the whole macro was reviewed before any of it was drawn, by reading the plan, the built circuit, the drawn amplifier's script, the configurations, the kit's technology LEF, Magic's tech file and netgen's setup, with hand calculations and one AC run of the divider alone. MR2 and MR3 below are built with the pass stage and the divider. MR1, the wiring between blocks, needs the top cell and stands open in ``signoff/pending`` (row review_MR1), as does the Kelvin sense of MR2 (row review_MR2). The results come from one ``signoff run signoff/kontra_rail.toml`` over the five corners on a clean clone of the commit that drew both blocks, with the error amplifier, the pass stage and the divider as extracted and the bias and control as schematics, and from ``signoff run`` of each block's own configuration in the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 8 26 12 24 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - MR2
     - No resistance is extracted, so the pass device's straps, columns and vias go unchecked. Drawn with the amplifier's island routine, each source and drain column of MP would be a 0.17 um li1 strap with one mcon, about 23 mV a side at 10 mA and 0.53 mA a mcon at the 80 mA limit, against a slow-corner dropout margin near 20 mV. LVS merges a misplaced divider sense into vout, so that slip passes every check too.
     - Silently eats the dropout margin and overloads the cuts in a short
     - ``layout/pass_stage.py`` draws MP as 7 rows of 43 gates with n-tap strips between the rows, a met1 strap 0.29 um wide with 27 mcons on every column, 8 vias a column into met2 bars, and vin and vout on met3 straps 19.78 um wide at the bottom edge. MD is the middle gate of the middle row and shares its vin column with an MP finger. ``layout/pass_paths.py`` solves each path's drawn metal, tile by tile, with the technology LEF's sheet and cut resistances, from every finger to the label, and gives each strap, column and cut array its own current.
     - ``pass_paths``: 151 mOhm on vin and 145 mOhm on vout from the worst finger, 2.97 mV together at 10 mA (row pass_path_drop, at most 7 mV) and 23.7 mV at 80 mA. At 80 mA the worst met1 column runs at 0.36 of its limit, the worst cut array at 0.23 (a via array of 8) and the met3 straps at 0.59 (rows pass_column_em, pass_cut_em, pass_strap_em, at most 1). The single worst via2 reaches 0.55 of its limit. ``dropout`` on the drawn pass stage, every corner: 1.7847 V at worst (slow_passives_low, 85 C), 1.7817 V less the paths' 2.97 mV, and 1.7783 V over 40 draws (row dropout_mismatch), 1.7753 V less the drop, both above 1.764 V. ``startup``: the current limit with vout shorted is 37.4 mA (slow) to 79.5 mA (fast), 62.6 mA at tt (row current_limit, 32 mA to 80 mA). The pass stage's own row holds MP over MD at 207.9 (slow) to 215.6 (fast) with 47 uA into MD and vout 300 mV below vin (``signoff/pass_stage.toml``, row pass_ratio, 200 to 224).
   * - MR3
     - The pass well's junction to the substrate sat in the pass stage's schematic as a diode. Magic extracts no device for an n-well over the substrate and LVS refuses an element the layout lacks, so the drawn pass stage could not pass LVS with it, and without it no bench would see the junction.
     - Blocks LVS, or loses the junction from every bench
     - The junction left the schematic. ``layout/well_junction.py`` measures the drawn well of net vw (one merged shape, 4,774 um2 and 305.7 um) and adds it to the extraction as a 606 fF capacitor from the kit's ps2nw area and sidewall figures at zero bias and tt. It is a capacitor because the extraction's match refused a diode (``model__parasitic__diode_ps2dn: 1 in the layout, 0 in the schematic``). At 3.3 V of reverse bias the junction has about half that capacitance, and its leakage is no longer simulated.
     - ``signoff run signoff/pass_stage.toml``: LVS matches. ``reverse`` on the extraction, every corner: at most 7.07 uA out of vin as vin falls (slow, row reverse_peak, was 6.71 uA on the schematic) and at most 619 nA with vout held and vin at 0 V or 1.0 V (row reverse_held).

The planted layout fault ``tests/faults/pass_tap_strips_missing.patch`` leaves the n-tap strips between MP's rows out, and Magic's LU.3 check catches it with 75 errors in the faults check of ``signoff run signoff/pass_stage.toml``. The divider's fault ``tests/faults/divider_cap_contacts.patch`` leaves the feed-forward capacitor's via3 array out, which LVS catches in ``signoff run signoff/divider.toml``.

Drawn pass stage and divider
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Pass stage
     - Divider
   * - Size
     - 51.3 um by 175.2 um (8,983 um2)
     - 171.5 um by 95.7 um (16,409 um2)
   * - Devices drawn
     - 301 pass fingers and 16 shorted dummies in MP's array, the selector and reverse PMOS in the same n-well, rsh as 25 stripes of 40 um
     - 300 units and 150 dummy stripes tied to gnd, 30 native switches, the 22 um MIM
   * - Wiring capacitance (Magic)
     - 1,730 fF, of which 381 fF on pg (145 fF to vin, 140 fF to vout)
     - 714 fF, and 125 fF of edge capacitance added by ``layout/edge_caps.py``; fb carries 48 fF, 42 fF of it to vout
   * - Own row
     - pass_ratio 207.9 (slow) to 215.6 (fast)
     - divider_2meg 3.77 dB (slow) to 4.25 dB (fast), 3.52 dB at DC
   * - In the regulator's benches
     - Magic's extraction with MP's 300 fingers folded into one line with m and mult (``layout/fold_fingers.py``) and the well's junction added
     - Magic's extraction with the edge capacitance added

The divider's units are in common-centroid order: the bottom half of the array is the top half turned by 180 degrees, so the upper string's centroid lies at the array's centre, and the lower string's, with its odd count of 193, lies 0.039 of a stripe pitch off it. The tap string is in the middle row with the native tree beside it, and the MIM's top plate is on fb under the tree's root.

Folding sets ``mult`` beside ``m``, because the kit divides each device's mismatch by the square root of ``mult``. The folded MP then draws the mismatch of the average of 300 fingers, as the drawn array does, where the schematic's ``m=300`` alone gives every finger the same draw of one finger's spread. On dropout at slow, 85 C, over 40 draws, the folded extraction gives a worst draw of 1.78031 V and the unfolded one 1.78029 V, and pg's spread over the draws is about a tenth of the schematic's. Folding takes the reverse bench at tt from 66 s to 30 s.

Between the last sign-off run on schematics and this one, the rows moved as follows. Every other row moved by less than its last printed digit or within the mismatch draws' noise.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 38

   * - Row
     - Schematic pass stage and divider
     - Drawn
     - Why
   * - phase_margin
     - 79.9 deg (fast, -40 C, 10 mA)
     - 79.0 deg (same)
     - The drawn string loads its nodes with about 250 fF to ground, mostly the poly of the 2.4 um contact heads, against 0.3 fF a node estimated, which lags fb near the 0.45 MHz crossover (``doc/failures/divider-layout-string-load.md``)
   * - psrr_100k
     - 41.1 dB
     - 40.8 dB (fast_passives_high)
     - The divider: with it as schematic and the pass stage drawn the bench reads 41.14 dB, with the pass stage as schematic and the divider drawn 40.80 dB (single ``signoff sim`` runs of ``psrr`` at fast_passives_high)
   * - restart_input_current
     - 37.0 mA (fast)
     - 38.2 mA (fast)
     - The pass stage: with the divider as schematic the bench reads 38.24 mA, with the pass stage as schematic 37.24 mA. Taking pg's coupling capacitors out of the extraction gives 37.95 mA, and taking the well's junction out 38.21 mA, so the rest comes from the drawn devices' junctions on pg, among them the shorted dummies' (single ``signoff sim`` runs of ``startup`` at fast on edited copies of the extraction)
   * - trim_excursion
     - 0.36 mV
     - 0.87 mV (fast_passives_high)
     - The divider: with it as schematic the bench reads 0.34 mV, with only the divider drawn 0.90 mV (single ``signoff sim`` runs of ``trim_skew`` at fast_passives_high). The drawn taps carry 54 fF to ground and the tree's nets more than the schematic's estimates of 2 fF a tap and 3 fF a tree node, and the step moves that charge
   * - reverse_peak
     - 6.71 uA (slow)
     - 7.07 uA (slow)
     - The well's junction is now a linear 606 fF capacitor, where the stand-in diode gave 730 fF at zero bias that fell with bias

The drawn divider doubles the time of most transient benches: the reverse bench at tt takes 64 s with it and 34 s with the divider as schematic (single ``signoff sim`` runs). Its 1,899 coupling capacitors between nets other than gnd account for about 21 s of that, and the 150 dummy stripes for none. The sign-off run took 1,157 s and 129 CPU minutes on 8 cores, against 704 s and 72 CPU minutes on schematics, and a second CI run, on the commit that gives these figures in the documents, took 1,084 s and 119 CPU minutes with every row's figure the same. A 2-core machine would need about an hour. The coupling capacitors were kept, because removing or grounding them changes what the rows measure.
