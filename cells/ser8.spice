* TX serialiser 8:1
.include ser8/tspc.spice
.include ser8/mux.spice
.include ser8/clockmux.spice

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck500b ck250 ck250b outp outn vdd vss

* input register on ck250, outputs inverted
xf0 d0 ck250 f0 vdd vss ser8_tspc wn=0.3u wp=0.45u ; 250 MHz, near minimum size
xf1 d1 ck250 f1 vdd vss ser8_tspc wn=0.3u wp=0.45u ; 250 MHz, near minimum size
xf2 d2 ck250 f2 vdd vss ser8_tspc wn=0.3u wp=0.45u ; 250 MHz, near minimum size
xf3 d3 ck250 f3 vdd vss ser8_tspc wn=0.3u wp=0.45u ; 250 MHz, near minimum size
xf4 d4 ck250 f4 vdd vss ser8_tspc wn=0.3u wp=0.45u ; 250 MHz, near minimum size
xf5 d5 ck250 f5 vdd vss ser8_tspc wn=0.3u wp=0.45u ; 250 MHz, near minimum size
xf6 d6 ck250 f6 vdd vss ser8_tspc wn=0.3u wp=0.45u ; 250 MHz, near minimum size
xf7 d7 ck250 f7 vdd vss ser8_tspc wn=0.3u wp=0.45u ; 250 MHz, near minimum size

* 8:4 on ck250
xoa f0 f4 ck250 ck250b oa vdd vss ser8_mux
xob f2 f6 ck250 ck250b ob vdd vss ser8_mux
xea f1 f5 ck250 ck250b ea vdd vss ser8_mux
xeb f3 f7 ck250 ck250b eb vdd vss ser8_mux

* 4:2 on ck500, outputs inverted
xopre oa ob ck500 ck500b opre vdd vss ser8_mux
xepre ea eb ck500 ck500b epre vdd vss ser8_mux

* Retime both streams on the rising edge of ck1g, a whole ck500 half period after the
* mux tree switched. The same edge starts the divider, so its delay only moves the data
* inside a 1 ns window.
xo opre ck1g o vdd vss ser8_tspc wn=0.4u wp=0.6u ; 1 GHz, one size up from the input register
xe epre ck1g e vdd vss ser8_tspc wn=0.4u wp=0.6u ; 1 GHz, one size up from the input register

* delay the second bit by half a ck1g period, inverted
xel e ck1gb el vdd vss ser8_tspc wn=0.4u wp=0.6u ; 1 GHz, one size up from the input register

* Drive every output mux input from a static inverter. The TSPC outputs float while ck1g
* selects them, and the mux gates would couple clock edges onto them.
xm1 ep el vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; drives one mux half
xm2 ep el vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; twice the nmos
xm3 en ep vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; drives one mux half
xm4 en ep vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; twice the nmos
xm5 on o vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; drives one mux half
xm6 on o vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; twice the nmos
xm7 op on vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; drives one mux half
xm8 op on vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; twice the nmos

* Hold the retiming outputs
* Each TSPC output floats while its clock is low, and at power-up both clocks may be low.
* Weak keepers hold o, e and el so that no node is left to leakage. They are long enough that
* the flop overrides them within a few ps, and the pad edges come from the output mux clocks.
xm15 o on vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; keeper, about a tenth of the flop pull-down
xm16 o on vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; keeper, weaker still than the nmos
xm17 el ep vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; keeper, as for o
xm18 el ep vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; keeper, as for o
xm19 e_inverted e vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum inverter, e has no static inverter of its own
xm20 e_inverted e vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; twice the nmos
xm21 e e_inverted vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; keeper, as for o
xm22 e e_inverted vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; keeper, as for o

* 2:1 on both phases of ck1g
xmp ep op ck1g ck1gb mp vdd vss ser8_clockmux
xmn en on ck1g ck1gb mn vdd vss ser8_clockmux

* output drivers
xm9 outp mp vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 ; area for DCD under mismatch, drives 30 fF in 20 ps
xm10 outp mp vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 ; twice the nmos
xm11 outn mn vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 ; area for DCD under mismatch, drives 30 fF in 20 ps
xm12 outn mn vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 ; twice the nmos

* Load ck1gb with the gates of the one retiming flop that ck1g has more, so both clock
* phases see the same edge rate at the output mux.
xm13 vdd ck1gb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; two flop pmos clock gates
xm14 vss ck1gb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; two flop nmos clock gates

* wire load
cw_outp outp vss 5f ; 30 um to txdrv
cw_outn outn vss 5f ; 30 um to txdrv
.ends ser8
