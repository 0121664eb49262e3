* kontra-rail input buffers
.subckt control vin gnd en trim3 trim2 trim1 trim0 en_i en_b t3 t2 t1 t0 t3_b t2_b t1_b t0_b

* The first stage of each buffer is ratioed. A strong NMOS against a 40 um
* long PMOS pair puts the switching point near 0.6 V to 0.95 V for every
* corner and input rail, inside the 0.4 V and 1.2 V pin levels.

* en buffer
xspa_en sp_en en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, so the NMOS sets the threshold
xspb_en s_en en sp_en vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second half of the 40 um pull-up
xsn_en s_en en gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong against the pull-up, switches close to its threshold
xip2_en en_i s_en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, to limit the crowbar current while the first stage slews
xin2_en en_i s_en gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, to limit the crowbar current while the first stage slews
xip3_en en_b en_i vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement, same load
xin3_en en_b en_i gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement, same load

* trim3 buffer
xspa_t3 sp_t3 trim3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, so the NMOS sets the threshold
xspb_t3 s_t3 trim3 sp_t3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second half of the 40 um pull-up
xsn_t3 s_t3 trim3 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong against the pull-up, switches close to its threshold
xip2_t3 t3 s_t3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, to limit the crowbar current while the first stage slews
xin2_t3 t3 s_t3 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, to limit the crowbar current while the first stage slews
xip3_t3 t3_b t3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement, same load
xin3_t3 t3_b t3 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement, same load

* trim2 buffer
xspa_t2 sp_t2 trim2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, so the NMOS sets the threshold
xspb_t2 s_t2 trim2 sp_t2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second half of the 40 um pull-up
xsn_t2 s_t2 trim2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong against the pull-up, switches close to its threshold
xip2_t2 t2 s_t2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, to limit the crowbar current while the first stage slews
xin2_t2 t2 s_t2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, to limit the crowbar current while the first stage slews
xip3_t2 t2_b t2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement, same load
xin3_t2 t2_b t2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement, same load

* trim1 buffer
xspa_t1 sp_t1 trim1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, so the NMOS sets the threshold
xspb_t1 s_t1 trim1 sp_t1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second half of the 40 um pull-up
xsn_t1 s_t1 trim1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong against the pull-up, switches close to its threshold
xip2_t1 t1 s_t1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, to limit the crowbar current while the first stage slews
xin2_t1 t1 s_t1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, to limit the crowbar current while the first stage slews
xip3_t1 t1_b t1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement, same load
xin3_t1 t1_b t1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement, same load

* trim0 buffer
xspa_t0 sp_t0 trim0 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, so the NMOS sets the threshold
xspb_t0 s_t0 trim0 sp_t0 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second half of the 40 um pull-up
xsn_t0 s_t0 trim0 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong against the pull-up, switches close to its threshold
xip2_t0 t0 s_t0 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, to limit the crowbar current while the first stage slews
xin2_t0 t0 s_t0 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, to limit the crowbar current while the first stage slews
xip3_t0 t0_b t0 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement, same load
xin3_t0 t0_b t0 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement, same load

* An open pin is held low by a stack of twelve long NMOS with their gates at vin, which
* needs no bias, and by a MIM capacitor to gnd. While vin ramps, the capacitor outweighs the
* charge that the input PMOS gates and the stack's own channels couple onto the pin.

* en pull-down
xpd1_en en vin pd1_en gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width and longest length, so twelve in series sink under 1 uA at 3.6 V
xpd2_en pd1_en vin pd2_en gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd3_en pd2_en vin pd3_en gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd4_en pd3_en vin pd4_en gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd5_en pd4_en vin pd5_en gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd6_en pd5_en vin pd6_en gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd7_en pd6_en vin pd7_en gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd8_en pd7_en vin pd8_en gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd9_en pd8_en vin pd9_en gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd10_en pd9_en vin pd10_en gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd11_en pd10_en vin pd11_en gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd12_en pd11_en vin gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xcpd_en en gnd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, keeps an open pin under 0.25 V on a 100 us ramp

* trim3 pull-down
xpd1_t3 trim3 vin pd1_t3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width and longest length, so twelve in series sink under 1 uA at 3.6 V
xpd2_t3 pd1_t3 vin pd2_t3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd3_t3 pd2_t3 vin pd3_t3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd4_t3 pd3_t3 vin pd4_t3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd5_t3 pd4_t3 vin pd5_t3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd6_t3 pd5_t3 vin pd6_t3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd7_t3 pd6_t3 vin pd7_t3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd8_t3 pd7_t3 vin pd8_t3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd9_t3 pd8_t3 vin pd9_t3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd10_t3 pd9_t3 vin pd10_t3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd11_t3 pd10_t3 vin pd11_t3 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd12_t3 pd11_t3 vin gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xcpd_t3 trim3 gnd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, keeps an open pin under 0.25 V on a 100 us ramp

* trim2 pull-down
xpd1_t2 trim2 vin pd1_t2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width and longest length, so twelve in series sink under 1 uA at 3.6 V
xpd2_t2 pd1_t2 vin pd2_t2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd3_t2 pd2_t2 vin pd3_t2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd4_t2 pd3_t2 vin pd4_t2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd5_t2 pd4_t2 vin pd5_t2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd6_t2 pd5_t2 vin pd6_t2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd7_t2 pd6_t2 vin pd7_t2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd8_t2 pd7_t2 vin pd8_t2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd9_t2 pd8_t2 vin pd9_t2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd10_t2 pd9_t2 vin pd10_t2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd11_t2 pd10_t2 vin pd11_t2 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd12_t2 pd11_t2 vin gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xcpd_t2 trim2 gnd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, keeps an open pin under 0.25 V on a 100 us ramp

* trim1 pull-down
xpd1_t1 trim1 vin pd1_t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width and longest length, so twelve in series sink under 1 uA at 3.6 V
xpd2_t1 pd1_t1 vin pd2_t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd3_t1 pd2_t1 vin pd3_t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd4_t1 pd3_t1 vin pd4_t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd5_t1 pd4_t1 vin pd5_t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd6_t1 pd5_t1 vin pd6_t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd7_t1 pd6_t1 vin pd7_t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd8_t1 pd7_t1 vin pd8_t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd9_t1 pd8_t1 vin pd9_t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd10_t1 pd9_t1 vin pd10_t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd11_t1 pd10_t1 vin pd11_t1 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd12_t1 pd11_t1 vin gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xcpd_t1 trim1 gnd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, keeps an open pin under 0.25 V on a 100 us ramp

* trim0 pull-down
xpd1_t0 trim0 vin pd1_t0 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width and longest length, so twelve in series sink under 1 uA at 3.6 V
xpd2_t0 pd1_t0 vin pd2_t0 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd3_t0 pd2_t0 vin pd3_t0 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd4_t0 pd3_t0 vin pd4_t0 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd5_t0 pd4_t0 vin pd5_t0 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd6_t0 pd5_t0 vin pd6_t0 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd7_t0 pd6_t0 vin pd7_t0 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd8_t0 pd7_t0 vin pd8_t0 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd9_t0 pd8_t0 vin pd9_t0 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd10_t0 pd9_t0 vin pd10_t0 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd11_t0 pd10_t0 vin pd11_t0 gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xpd12_t0 pd11_t0 vin gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of the twelve in series
xcpd_t0 trim0 gnd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, keeps an open pin under 0.25 V on a 100 us ramp
* wire load estimates
cw1 sp_en gnd 1f
cw2 s_en gnd 2f
cw3 en_i gnd 20f
cw4 en_b gnd 20f
cw5 sp_t3 gnd 1f
cw6 s_t3 gnd 2f
cw7 t3 gnd 10f
cw8 t3_b gnd 10f
cw9 sp_t2 gnd 1f
cw10 s_t2 gnd 2f
cw11 t2 gnd 10f
cw12 t2_b gnd 10f
cw13 sp_t1 gnd 1f
cw14 s_t1 gnd 2f
cw15 t1 gnd 10f
cw16 t1_b gnd 10f
cw17 sp_t0 gnd 1f
cw18 s_t0 gnd 2f
cw19 t0 gnd 10f
cw20 t0_b gnd 10f
.ends
