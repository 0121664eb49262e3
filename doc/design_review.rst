Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it by hand. Each fault found is kept below with the run that now covers it and what that run showed. A second reading of the plan against the specification added three more cases (SR1 to SR3). The results quoted in those two tables come from ``signoff run signoff/kontra_rail.toml`` or ``signoff sim`` on the same configuration, on the schematic with estimated wire loads, before the error amplifier was drawn, unless a row says otherwise.

The layout and model plan was reviewed the same way once every row held on the schematic (LR1 to LR5). Its results come from ``signoff run`` on ``signoff/kontra_rail.toml`` and ``signoff/error_amp.toml``, and from ``signoff sim`` on the first, with the error amplifier drawn, extracted and given RL's edge capacitance, and the other blocks as schematic.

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
     - ``startup`` prints inrush_ma, the peak current from vin after enable with no load, and ``load_step`` prints load_regulation_mv. Both are figures without rows, and the datasheet states both in its electrical characteristics and application notes.
     - The inrush is 126 mA at tt, 43 mA at the slow corner and 132 mA at the fast one, and 189 mA at ss with 3.6 V. On the schematic before the amplifier was drawn, the peak at tt was a spike that stayed above 60 mA for about 0.5 us, read at the bench's 0.05 us step. load_regulation_mv is 8.1 to 13.8 mV and equals undershoot_mv at every corner, so the undershoot row measures the static drop and no dip below it.
