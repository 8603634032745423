* Receive demultiplexer
.include demux/flop.spice

.subckt demux qe qo clke clko rst d0 d1 d2 d3 d4 d5 d6 d7 rck250 vdd vss

* Buffer the even clock
xm1 ce1 clke vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives 13 flop clocks and xm3 in about 30 ps
xm2 ce1 clke vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; 1.5x the NMOS
xm3 ce2 ce1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same load as ce1
xm4 ce2 ce1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; 1.5x the NMOS
cw_ce1 ce1 vss 4f ; 25 um spine across the flops
cw_ce2 ce2 vss 4f ; 25 um spine across the flops

* Buffer the odd clock
* Size the first stage as the even one so that both deskew chains see the same load.
xm5 co1 clko vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matches xm1
xm6 co1 clko vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; matches xm2
xm7 co2 co1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; one flop clock only
xm8 co2 co1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ; 1.5x the NMOS
cw_co1 co1 vss 1f ; local net
cw_co2 co2 vss 1f ; local net

* Sample both slicers half a cycle after they fired
xsample_even qe ce1 ce2 se vdd vss demux_flop
xsample_odd qo co1 co2 so vdd vss demux_flop

* Retime onto the falling edge of clke
* Delay the even bit one cycle more so that each even bit pairs with the odd bit after it.
xretime_even se ce1 ce2 e0 vdd vss demux_flop
xretime_odd so ce1 ce2 o0 vdd vss demux_flop

* Shift each stream by four
xshift_e1 e0 ce1 ce2 e1 vdd vss demux_flop
xshift_e2 e1 ce1 ce2 e2 vdd vss demux_flop
xshift_e3 e2 ce1 ce2 e3 vdd vss demux_flop
xshift_o1 o0 ce1 ce2 o1 vdd vss demux_flop
xshift_o2 o1 ce1 ce2 o2 vdd vss demux_flop
xshift_o3 o2 ce1 ce2 o3 vdd vss demux_flop

* Synchronise the reset release to the rising edge of clke
xsync1 vdd ce2 ce1 rst sync1 vdd vss demux_flop_reset
xsync2 sync1 ce2 ce1 rst sync2 vdd vss demux_flop_reset
xm9 rdiv sync2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; reset of two flops only
xm10 rdiv sync2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ; 1.5x the NMOS

* Divide clke by four
* Clock the Johnson counter on the falling edge, as the shift register.
* The word load then comes 300 to 620 ps after that edge, clear of the shift, because rck250 and the word clock lag the counter.
xdiv1 div2b ce1 ce2 rdiv div1 vdd vss demux_flop_reset
xdiv2 div1 ce1 ce2 rdiv div2 vdd vss demux_flop_reset
xm11 div2b div2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; one flop input and xm13
xm12 div2b div2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ; 1.5x the NMOS

* Drive rck250
xm13 rckb div2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; taper of 4 into the output stage
xm14 rckb div2b vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; 1.5x the NMOS
xm15 rck250 rckb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; 40 fF of clock tree input and wire in about 50 ps
xm16 rck250 rckb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 1.5x under the PMOS
cw_rckb rckb vss 1f ; local net

* Clock the output word
* Take the word clock after the output stage so that d never moves before the pin falls.
xm17 r1 rck250 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; eight flop clocks and xm19
xm18 r1 rck250 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; 1.5x the NMOS
xm19 r2 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same load as r1
xm20 r2 r1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; 1.5x the NMOS
cw_r1 r1 vss 3f ; 20 um across the output flops
cw_r2 r2 vss 3f ; 20 um across the output flops

* Load the word on the falling edge of rck250
xword0 e3 r1 r2 d0 vdd vss demux_flop_out
xword1 o3 r1 r2 d1 vdd vss demux_flop_out
xword2 e2 r1 r2 d2 vdd vss demux_flop_out
xword3 o2 r1 r2 d3 vdd vss demux_flop_out
xword4 e1 r1 r2 d4 vdd vss demux_flop_out
xword5 o1 r1 r2 d5 vdd vss demux_flop_out
xword6 e0 r1 r2 d6 vdd vss demux_flop_out
xword7 o0 r1 r2 d7 vdd vss demux_flop_out
.ends demux
