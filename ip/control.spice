* kontra-rail input buffers

.subckt pin_buffer vin gnd pin out out_b
* The first stage is ratioed. A strong NMOS against a 40 um long PMOS pair puts
* the switching point near 0.6 V to 0.95 V for every corner and input rail, inside
* the 0.4 V and 1.2 V pin levels.

* An open pin is held low by a stack of twelve long NMOS with their gates at vin, which
* needs no bias, and by a MIM capacitor to gnd. While vin ramps, the capacitor outweighs the
* charge that the input PMOS gates and the stack's own channels couple onto the pin.

* ratioed first stage
xspa sp pin vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, so the NMOS sets the threshold
xspb s pin sp vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second half of the 40 um pull-up
xsn s pin gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong against the pull-up, switches close to its threshold

* output inverters, one size for all five pins. The enable net's load across every block was
* once given inverters of twice this width; at this size en_i falls to the pass gate's release
* in 0.32 us to 0.72 us, and a restart draws less from vin (37.0 mA against 39.1 mA at fast).
xip2 out s vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, to limit the crowbar current while the first stage slews
xin2 out s gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, to limit the crowbar current while the first stage slews
xip3 out_b out vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement, same load
xin3 out_b out gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement, same load

* pull-down
xpd1 pin vin pd1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width and longest length, so twelve in series sink under 1 uA at 3.6 V
xpd2 pd1 vin pd2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd3 pd2 vin pd3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd4 pd3 vin pd4 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd5 pd4 vin pd5 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd6 pd5 vin pd6 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd7 pd6 vin pd7 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd8 pd7 vin pd8 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd9 pd8 vin pd9 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd10 pd9 vin pd10 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd11 pd10 vin pd11 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd12 pd11 vin gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xcpd pin gnd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, keeps an open pin under 0.25 V on a 100 us ramp

* wire load estimates
cw_sp sp gnd 1f
cw_s s gnd 2f
.ends pin_buffer

.subckt control vin gnd en trim3 trim2 trim1 trim0 en_i en_b t3 t2 t1 t0 t3_b t2_b t1_b t0_b
xbuf_en vin gnd en en_i en_b pin_buffer
xbuf_t3 vin gnd trim3 t3 t3_b pin_buffer
xbuf_t2 vin gnd trim2 t2 t2_b pin_buffer
xbuf_t1 vin gnd trim1 t1 t1_b pin_buffer
xbuf_t0 vin gnd trim0 t0 t0_b pin_buffer

* wire load estimates
cw_en_i en_i gnd 20f
cw_en_b en_b gnd 20f
cw_t3 t3 gnd 10f
cw_t3_b t3_b gnd 10f
cw_t2 t2 gnd 10f
cw_t2_b t2_b gnd 10f
cw_t1 t1 gnd 10f
cw_t1_b t1_b gnd 10f
cw_t0 t0 gnd 10f
cw_t0_b t0_b gnd 10f
.ends control
