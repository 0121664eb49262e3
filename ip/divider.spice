* kontra-rail feedback divider, written by ip/divider.py
.subckt divider vout gnd fb third t3 t2 t1 t0 t3_b t2_b t1_b t0_b

* upper string
xr1 vout s1 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr2 s1 s2 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr3 s2 s3 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr4 s3 s4 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr5 s4 s5 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr6 s5 s6 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr7 s6 s7 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr8 s7 s8 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr9 s8 s9 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr10 s9 s10 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr11 s10 s11 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr12 s11 s12 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr13 s12 s13 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr14 s13 s14 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr15 s14 s15 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr16 s15 s16 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr17 s16 s17 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr18 s17 s18 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr19 s18 s19 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr20 s19 s20 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr21 s20 s21 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr22 s21 s22 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr23 s22 s23 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr24 s23 s24 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr25 s24 s25 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr26 s25 s26 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr27 s26 s27 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr28 s27 s28 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr29 s28 s29 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr30 s29 s30 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr31 s30 s31 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr32 s31 s32 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr33 s32 s33 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr34 s33 s34 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr35 s34 s35 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr36 s35 s36 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr37 s36 s37 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr38 s37 s38 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr39 s38 s39 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr40 s39 s40 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr41 s40 s41 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr42 s41 s42 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr43 s42 s43 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr44 s43 s44 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr45 s44 s45 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr46 s45 s46 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr47 s46 s47 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr48 s47 s48 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr49 s48 s49 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr50 s49 s50 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr51 s50 s51 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr52 s51 s52 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr53 s52 s53 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr54 s53 s54 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr55 s54 s55 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr56 s55 s56 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr57 s56 s57 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr58 s57 s58 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr59 s58 s59 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr60 s59 s60 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr61 s60 s61 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr62 s61 s62 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr63 s62 s63 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr64 s63 s64 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr65 s64 s65 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr66 s65 s66 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr67 s66 s67 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr68 s67 s68 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr69 s68 s69 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr70 s69 s70 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr71 s70 s71 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr72 s71 s72 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr73 s72 s73 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr74 s73 s74 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr75 s74 s75 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr76 s75 s76 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr77 s76 s77 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr78 s77 s78 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr79 s78 s79 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr80 s79 s80 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr81 s80 s81 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr82 s81 s82 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr83 s82 s83 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr84 s83 s84 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr85 s84 s85 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr86 s85 s86 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr87 s86 s87 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr88 s87 s88 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr89 s88 s89 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr90 s89 s90 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr91 s90 s91 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr92 s91 tap0 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step

* tap string
* tapN is selected by code N - 8, so tap0 (nearest vout) gives the lowest output.
xr93 tap0 tap1 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr94 tap1 tap2 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr95 tap2 tap3 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr96 tap3 tap4 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr97 tap4 tap5 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr98 tap5 tap6 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr99 tap6 tap7 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr100 tap7 tap8 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr101 tap8 tap9 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr102 tap9 tap10 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr103 tap10 tap11 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr104 tap11 tap12 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr105 tap12 tap13 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr106 tap13 tap14 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr107 tap14 tap15 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step

* lower string
xr108 tap15 s108 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr109 s108 s109 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr110 s109 s110 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr111 s110 s111 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr112 s111 s112 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr113 s112 s113 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr114 s113 s114 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr115 s114 s115 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr116 s115 s116 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr117 s116 s117 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr118 s117 s118 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr119 s118 s119 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr120 s119 s120 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr121 s120 s121 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr122 s121 s122 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr123 s122 s123 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr124 s123 s124 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr125 s124 s125 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr126 s125 s126 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr127 s126 s127 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr128 s127 s128 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr129 s128 s129 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr130 s129 s130 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr131 s130 s131 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr132 s131 s132 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr133 s132 s133 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr134 s133 s134 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr135 s134 s135 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr136 s135 s136 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr137 s136 s137 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr138 s137 s138 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr139 s138 s139 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr140 s139 s140 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr141 s140 s141 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr142 s141 s142 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr143 s142 s143 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr144 s143 s144 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr145 s144 s145 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr146 s145 s146 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr147 s146 s147 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr148 s147 s148 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr149 s148 s149 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr150 s149 s150 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr151 s150 s151 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr152 s151 s152 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr153 s152 s153 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr154 s153 s154 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr155 s154 s155 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr156 s155 s156 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr157 s156 s157 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr158 s157 s158 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr159 s158 s159 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr160 s159 s160 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr161 s160 s161 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr162 s161 s162 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr163 s162 s163 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr164 s163 s164 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr165 s164 s165 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr166 s165 s166 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr167 s166 s167 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr168 s167 s168 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr169 s168 s169 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr170 s169 s170 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr171 s170 s171 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr172 s171 s172 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr173 s172 s173 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr174 s173 s174 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr175 s174 s175 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr176 s175 s176 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr177 s176 s177 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr178 s177 s178 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr179 s178 s179 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr180 s179 s180 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr181 s180 s181 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr182 s181 s182 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr183 s182 s183 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr184 s183 s184 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr185 s184 s185 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr186 s185 s186 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr187 s186 s187 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr188 s187 s188 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr189 s188 s189 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr190 s189 s190 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr191 s190 s191 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr192 s191 s192 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr193 s192 s193 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr194 s193 s194 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr195 s194 s195 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr196 s195 s196 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr197 s196 s197 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr198 s197 s198 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr199 s198 s199 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr200 s199 third gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr201 third s201 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr202 s201 s202 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr203 s202 s203 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr204 s203 s204 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr205 s204 s205 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr206 s205 s206 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr207 s206 s207 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr208 s207 s208 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr209 s208 s209 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr210 s209 s210 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr211 s210 s211 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr212 s211 s212 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr213 s212 s213 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr214 s213 s214 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr215 s214 s215 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr216 s215 s216 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr217 s216 s217 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr218 s217 s218 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr219 s218 s219 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr220 s219 s220 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr221 s220 s221 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr222 s221 s222 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr223 s222 s223 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr224 s223 s224 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr225 s224 s225 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr226 s225 s226 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr227 s226 s227 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr228 s227 s228 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr229 s228 s229 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr230 s229 s230 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr231 s230 s231 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr232 s231 s232 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr233 s232 s233 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr234 s233 s234 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr235 s234 s235 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr236 s235 s236 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr237 s236 s237 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr238 s237 s238 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr239 s238 s239 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr240 s239 s240 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr241 s240 s241 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr242 s241 s242 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr243 s242 s243 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr244 s243 s244 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr245 s244 s245 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr246 s245 s246 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr247 s246 s247 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr248 s247 s248 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr249 s248 s249 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr250 s249 s250 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr251 s250 s251 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr252 s251 s252 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr253 s252 s253 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr254 s253 s254 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr255 s254 s255 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr256 s255 s256 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr257 s256 s257 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr258 s257 s258 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr259 s258 s259 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr260 s259 s260 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr261 s260 s261 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr262 s261 s262 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr263 s262 s263 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr264 s263 s264 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr265 s264 s265 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr266 s265 s266 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr267 s266 s267 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr268 s267 s268 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr269 s268 s269 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr270 s269 s270 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr271 s270 s271 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr272 s271 s272 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr273 s272 s273 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr274 s273 s274 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr275 s274 s275 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr276 s275 s276 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr277 s276 s277 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr278 s277 s278 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr279 s278 s279 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr280 s279 s280 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr281 s280 s281 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr282 s281 s282 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr283 s282 s283 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr284 s283 s284 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr285 s284 s285 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr286 s285 s286 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr287 s286 s287 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr288 s287 s288 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr289 s288 s289 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr290 s289 s290 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr291 s290 s291 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr292 s291 s292 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr293 s292 s293 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr294 s293 s294 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr295 s294 s295 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr296 s295 s296 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr297 s296 s297 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr298 s297 s298 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr299 s298 s299 gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step
xr300 s299 gnd gnd sky130_fd_pr__res_high_po w=1 l=2.52 $ common unit, 0.5 % step

* select by trim0
xms1 pair0 t0_b tap8 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms2 pair0 t0 tap9 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms3 pair1 t0_b tap11 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms4 pair1 t0 tap10 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms5 pair2 t0_b tap15 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms6 pair2 t0 tap14 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms7 pair3 t0_b tap12 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms8 pair3 t0 tap13 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms9 pair4 t0_b tap7 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms10 pair4 t0 tap6 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms11 pair5 t0_b tap4 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms12 pair5 t0 tap5 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms13 pair6 t0_b tap0 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms14 pair6 t0 tap1 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms15 pair7 t0_b tap3 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms16 pair7 t0 tap2 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C

* select by trim1
xms17 quad0 t1_b pair0 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms18 quad0 t1 pair1 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms19 quad1 t1_b pair2 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms20 quad1 t1 pair3 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms21 quad2 t1_b pair4 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms22 quad2 t1 pair5 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms23 quad3 t1_b pair6 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms24 quad3 t1 pair7 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C

* select by trim2
xms25 half0 t2_b quad0 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms26 half0 t2 quad1 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms27 half1 t2_b quad2 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms28 half1 t2 quad3 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C

* select by trim3
xms29 fb t3_b half0 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C
xms30 fb t3 half1 gnd sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest L, four in series stay near 20 kOhm at ss -40 C

* feed-forward capacitor
* Size it for about 2 x (0.3 pF input + tree + half the string's own capacitance), since the string's
* capacitance to substrate acts on the tap about half as strongly as a capacitor at fb.
xcff fb vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, flattest fb ratio up to 10 MHz
.ends
