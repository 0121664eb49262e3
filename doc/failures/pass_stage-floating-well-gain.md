# Pass stage well floating at 2.1 V lifts the amplifier gain

This run used `signoff run signoff/error_amp.toml` on the extracted amplifier, with MP and MD in a well held only by the cross-coupled selector MWI and MWO and the reverse block MRB.

At the slow corner (2.1 V, -40 C, 1 mA) the gain from fb to pg read 45.78 dB against the 33.0 to 35.8 dB window, with its first pole at 56 Hz. The tt and fast corners, at 3.3 V and 3.6 V, read 34.45 dB and 34.43 dB as before.

With 0.3 V of headroom neither selector device conducts, and at -40 C the junction leakage that would set the well's level is too small to matter at 10 Hz. The well is then a floating node tied by capacitance alone. In the gain bench the loop is open and vout swings through its 1 uF, which MP's drain junction couples into the well. MD's threshold follows the well, and that positive feedback raises the gain below about 60 Hz.

A weak replica of MP (MWT, 1 um by 4 um, gate on pg) now ties the well to vin whenever MP conducts. The gain reads 34.45 dB, 33.43 dB and 34.43 dB at tt, slow and fast, as before the well was switched, and the dropout bench puts the well within 0.3 mV of vin at the slow corner. MWT turns off with MP, so it carries no reverse current once pg is lifted.
