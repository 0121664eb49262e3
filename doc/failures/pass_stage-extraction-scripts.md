# Pass stage extraction refused by the scripts and by the match

The first `make layout` with `layout/fold_fingers.py` in the chain stopped on the pass stage's extraction with "cannot read ps of transistor line". Magic writes large junction figures with a SPICE suffix (ps=3.34552k on the vin dummies), and the script read plain numbers only. It now reads the suffixes, and a test case holds a suffixed value.

The n-well's junction to the substrate was first added to the extraction as the ps2dn diode that the schematic had used. signoff's match refused the netlist ("model__parasitic__diode_ps2dn: 1 in the layout, 0 in the schematic"), so every bench would have failed. `layout/well_junction.py` adds it as a capacitor instead, the kit's ps2nw capacitance at zero bias and tt for the drawn well's area and perimeter. The junction's leakage and the fall of its capacitance with reverse bias are lost, which the design review records with the reverse bench's move.
