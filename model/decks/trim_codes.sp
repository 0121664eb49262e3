kontra-rail model: transistors' output at the 16 trim codes
.include header.spice
.include cells.spice
.include top.spice

* supply, reference and enable
vin vin 0 {vdd}
vref ref_source 0 1.2
rref ref_source vref 10k
ven en_source 0 1.8
ren en_source en 1k

* trim pins, each high at 1.8 V or low through 1 kOhm
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* regulator, output capacitor and 1 mA load
xdut vin 0 vout vref en trim3 trim2 trim1 trim0 kontra_rail
cout vout esr_node 1u
resr esr_node 0 0.1
iload vout 0 1m

.control
* pin levels for codes -8 to +7 in Gray code
compose trim3_table values 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
compose trim2_table values 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1
compose trim1_table values 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0
compose trim0_table values 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0

let code_index = 0
while code_index < 16

  * set the pins of code index - 8
  let level3 = 1.8*trim3_table[code_index]
  let level2 = 1.8*trim2_table[code_index]
  let level1 = 1.8*trim1_table[code_index]
  let level0 = 1.8*trim0_table[code_index]
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op

  * print the offset from 1.8 V in uV, because echo gives six digits
  let offset = (v(vout) - 1.8)*1e6
  echo "output code index $&code_index offset_uv $&offset"
  let code_index = code_index + 1
end
.endc
.end
