* TX clock divider
.include txclk/dffr.spice

.subckt txclk ck1g ck1gb por ck500 ck500b ck250 ck250b ck125 vdd vss

* reset buffer
xm1 rstb por vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; three flops of load, not timing critical
xm2 rstb por vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the nmos
xm3 rst rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; three flops of load, not timing critical
xm4 rst rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the nmos

* synchronous counter on the rising edge of ck1g
xq0 q0b ck1g ck1gb rst rstb q0 q0b vdd vss txclk_dffr
xq1 d1 ck1g ck1gb rst rstb q1 q1b vdd vss txclk_dffr
xq2 d2 ck1g ck1gb rst rstb q2 q2b vdd vss txclk_dffr

* next state of q1, exclusive or of q1 and q0
xm5 d1 q1 n1a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair, one gate of load
xm6 n1a q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair, one gate of load
xm7 d1 q1b n1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair, one gate of load
xm8 n1b q0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair, one gate of load
xm9 p1 q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, twice the nmos
xm10 p1 q0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, twice the nmos
xm11 d1 q1b p1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, twice the nmos
xm12 d1 q0b p1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, twice the nmos

* carry into q2
xm13 carryb q1 n2a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum load on the counter
xm14 n2a q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum load on the counter
xm15 carryb q1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; parallel pull-up
xm16 carryb q0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; parallel pull-up
xm17 carry carryb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; one gate of load
xm18 carry carryb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the nmos

* next state of q2, exclusive or of q2 and carry
xm19 d2 q2 n3a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair, one gate of load
xm20 n3a carry vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair, one gate of load
xm21 d2 q2b n3b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair, one gate of load
xm22 n3b carryb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair, one gate of load
xm23 p3 q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, twice the nmos
xm24 p3 carry vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, twice the nmos
xm25 d2 q2b p3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, twice the nmos
xm26 d2 carryb p3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, twice the nmos

* Drive each true clock through three inverters from q and each complement through the
* flop's own inverter and one more, so the pair leaves with about one gate delay of skew.

* ck500 from q0
xm27 a500 q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; fanout 3 taper
xm28 a500 q0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the nmos
xm29 b500 a500 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; fanout 3 taper
xm30 b500 a500 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; twice the nmos
xm31 ck500 b500 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ; four mux selects and 50 um of wire
xm32 ck500 b500 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; twice the nmos

* ck500b from q0b
xm33 ck500b q0b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ; four mux selects and 50 um of wire
xm34 ck500b q0b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; twice the nmos

* ck250 from q1
xm35 a250 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; fanout 3 taper
xm36 a250 q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the nmos
xm37 b250 a250 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; fanout 3 taper
xm38 b250 a250 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; twice the nmos
xm39 ck250 b250 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; eight flops, four mux selects and 50 um of wire
xm40 ck250 b250 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; twice the nmos

* ck250b from q1b
xm41 ck250b q1b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ; four mux selects and 50 um of wire
xm42 ck250b q1b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; twice the nmos

* ck125 from q2
xm43 a125 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; fanout 3 taper
xm44 a125 q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the nmos
xm45 b125 a125 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; fanout 3 taper
xm46 b125 a125 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; twice the nmos
xm47 ck125 b125 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; root of the logic clock tree, 55 fF
xm48 ck125 b125 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; twice the nmos

* wire load
cw_ck500 ck500 vss 8f ; 50 um to ser8
cw_ck500b ck500b vss 8f ; 50 um to ser8
cw_ck250 ck250 vss 8f ; 50 um to ser8
cw_ck250b ck250b vss 8f ; 50 um to ser8
.ends txclk
