kontra-rail one-code trim steps with skewed pins at 1 mA
.include ../ip/kontra_rail.spice

* supply, reference and enable
vin vin 0 {vdd}
vref ref_source 0 1.2
rref ref_source vref 10k
ven en_source 0 pwl(0 0 10u 0 10.01u 1.8)
ren en_source en 1k

* trim pins, given their waveforms below
vtrim3 trim3_source 0 pwl(0 0 1 0)
vtrim2 trim2_source 0 pwl(0 0 1 0)
vtrim1 trim1_source 0 pwl(0 0 1 0)
vtrim0 trim0_source 0 pwl(0 0 1 0)
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* regulator, output capacitor and 1 mA load
xdut vin 0 vout vref en trim3 trim2 trim1 trim0 kontra_rail
cout vout esr_node 1u
resr esr_node 0 0.1
rload vout 0 1.8k

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/measure )

* pin levels for codes -8 to +7 in Gray code
compose sk_trim3 values 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
compose sk_trim2 values 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1
compose sk_trim1 values 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0
compose sk_trim0 values 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0
let sk_table = vector(64)
let sk_code = 0
while sk_code < 16
  let sk_table[4*sk_code + 3] = sk_trim3[sk_code]
  let sk_table[4*sk_code + 2] = sk_trim2[sk_code]
  let sk_table[4*sk_code + 1] = sk_trim1[sk_code]
  let sk_table[4*sk_code] = sk_trim0[sk_code]
  let sk_code = sk_code + 1
end

* codes -8 up to +7 and back down, one step every 60 us from 200 us
* Code -8 is set before enable, because only the load can pull the output down to it.
let sk_period = 60u
let sk_codes = vector(31)
let sk_steps = vector(30)
let sk_index = 0
while sk_index < 31
  let sk_codes[sk_index] = sk_index
  if sk_index > 15
    let sk_codes[sk_index] = 30 - sk_index
  end
  if sk_index > 0
    let sk_steps[sk_index - 1] = 200u + (sk_index - 1)*sk_period
  end
  let sk_index = sk_index + 1
end
let sk_end = 200u + 30*sk_period

* pin waveforms, 122 entries a pin
* The pins that change in a step arrive one after another, spread over 1 us, trim3 first on
* the way up and trim0 first on the way down. The Gray code changes one pin a step, but a
* code map that changes several shows its excursion here.
let sk_waves = vector(4*122)
let sk_pin = 0
while sk_pin < 4
  let sk_base = 122*sk_pin
  let sk_waves[sk_base] = 0
  let sk_waves[sk_base + 1] = 1.8*sk_table[4*sk_codes[0] + sk_pin]
  let sk_fill = 2
  let sk_step = 1
  while sk_step < 31
    let sk_old = sk_table[4*sk_codes[sk_step - 1] + sk_pin]
    let sk_new = sk_table[4*sk_codes[sk_step] + sk_pin]

    * count the changing pins and this pin's place among them
    let sk_changing = 0
    let sk_place = 0
    let sk_other = 0
    while sk_other < 4
      let sk_moves = abs(sk_table[4*sk_codes[sk_step] + sk_other] - sk_table[4*sk_codes[sk_step - 1] + sk_other])
      let sk_changing = sk_changing + sk_moves
      if sk_step < 16 & sk_other > sk_pin
        let sk_place = sk_place + sk_moves
      end
      if sk_step > 15 & sk_other < sk_pin
        let sk_place = sk_place + sk_moves
      end
      let sk_other = sk_other + 1
    end

    * add the edge
    if sk_new <> sk_old
      let sk_delay = 0
      if sk_changing > 1
        let sk_delay = 1u*sk_place/(sk_changing - 1)
      end
      let sk_at = sk_steps[sk_step - 1] + sk_delay
      let sk_waves[sk_base + sk_fill] = sk_at
      let sk_waves[sk_base + sk_fill + 1] = 1.8*sk_old
      let sk_waves[sk_base + sk_fill + 2] = sk_at + 10n
      let sk_waves[sk_base + sk_fill + 3] = 1.8*sk_new
      let sk_fill = sk_fill + 4
    end
    let sk_step = sk_step + 1
  end

  * hold the last level past the end of the run
  let sk_last = sk_waves[sk_base + sk_fill - 1]
  while sk_fill < 122
    let sk_waves[sk_base + sk_fill] = sk_end + sk_fill*1u
    let sk_waves[sk_base + sk_fill + 1] = sk_last
    let sk_fill = sk_fill + 2
  end
  let sk_pin = sk_pin + 1
end
alter @vtrim0[pwl] = sk_waves[0,121]
alter @vtrim1[pwl] = sk_waves[122,243]
alter @vtrim2[pwl] = sk_waves[244,365]
alter @vtrim3[pwl] = sk_waves[366,487]

save v(vout) v(trim3) v(trim2) v(trim1) v(trim0)
tran 0.1u $&sk_end

* largest excursion outside the two codes' levels, in mV
measure_excursion v(vout) sk_steps $&sk_period 5u 1e3 trim_excursion_mv 1.7 1.9
.endc
.end
