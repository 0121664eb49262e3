# Path script counting idle cuts and reading the LEF's other blocks

The first run of `layout/pass_paths.py` refused the kit's technology LEF. The reader took every line that began with LAYER for a layer of its own, but LAYER also appears inside PROPERTYDEFINITIONS and inside every VIA block, so it found an END that did not close the layer it had opened. The reader now steps over the blocks that are not layers (UNITS, PROPERTYDEFINITIONS, SITE, VIA, VIARULE and the like) and refuses a LEF that ends inside any block.

The first run on the drawn pass stage counted 4353 mcons on vin against 4158 licons that carry the fingers' current, and gave 0.33 um as the narrowest met3 of vout. The extra mcons belonged to the selector devices on the vin track and to the outer columns beyond the dummy gates, and the 0.33 um met3 was the discharge resistor's link to vout. All of them are on the net but carry no finger current. At 1 A the mcons of the columns carried about 1e-4 A each and the idle ones less than 1e-7 A, which is what the loops between parallel cuts leave. The script now counts a cut, and takes a piece's width, only where it carries at least 1 % of one licon's current, so the counts and widths are those of the path itself.
