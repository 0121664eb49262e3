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
* pin levels for codes -8 to +7 in Gray code
compose trim3_table values 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
compose trim2_table values 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1
compose trim1_table values 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0
compose trim0_table values 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0

let code_index = 0
while code_index < 16

  * set the lines of code index - 8
  let level3 = trim3_table[code_index]*supply
  let level2 = trim2_table[code_index]*supply
  let level1 = trim1_table[code_index]*supply
  let level0 = trim0_table[code_index]*supply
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
