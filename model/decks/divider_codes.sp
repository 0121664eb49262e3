kontra-rail model: divider ratio at the 16 trim codes
.include header.spice
.include cells.spice

* divider from a held output, trim lines driven at the rails
vout vout 0 1.8
xdivider vout 0 fb third t3 t2 t1 t0 t3_b t2_b t1_b t0_b divider
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vt3_b t3_b 0 {vdd}
vt2_b t2_b 0 {vdd}
vt1_b t1_b 0 {vdd}
vt0_b t0_b 0 {vdd}
.csparam supply={vdd}

.control
let code_index = 0
while code_index < 16

  * set the pins of code index - 8, whose bits are the index with its top bit flipped
  let bits = code_index + 8 - 16*floor((code_index + 8)/16)
  let bit3 = floor(bits/8)
  let bit2 = floor(bits/4) - 2*floor(bits/8)
  let bit1 = floor(bits/2) - 2*floor(bits/4)
  let bit0 = bits - 2*floor(bits/2)
  let level3 = bit3*supply
  let level2 = bit2*supply
  let level1 = bit1*supply
  let level0 = bit0*supply
  let level3_b = supply - level3
  let level2_b = supply - level2
  let level1_b = supply - level1
  let level0_b = supply - level0
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  alter vt3_b dc = $&level3_b
  alter vt2_b dc = $&level2_b
  alter vt1_b dc = $&level1_b
  alter vt0_b dc = $&level0_b
  op

  * print the ratio's offset from 2/3 in ppm, because echo gives six digits
  let ratio = (v(fb)/1.8 - 2/3)*1e6
  let resistance = -1.8/i(vout)
  echo "divider code index $&code_index ratio_ppm $&ratio"
  echo "divider code index $&code_index resistance $&resistance"
  let code_index = code_index + 1
end
.endc
.end
