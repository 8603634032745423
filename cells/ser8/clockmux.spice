* Clocked 2:1 output mux
.subckt ser8_clockmux high low ck ckb y vdd vss

* half driven while ck is high
xm1 ph high vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=4 ; matched to the other half, sets DCD under mismatch
xm2 y ckb ph vdd sg13_lv_pmos w=3.2u l=0.13u ng=4 ; matched to the other half, sets DCD under mismatch
xm3 y ck nh vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ; matched to the other half, sets DCD under mismatch
xm4 nh high vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ; matched to the other half, sets DCD under mismatch

* half driven while ck is low
xm5 pl low vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=4 ; matched to the other half, sets DCD under mismatch
xm6 y ck pl vdd sg13_lv_pmos w=3.2u l=0.13u ng=4 ; matched to the other half, sets DCD under mismatch
xm7 y ckb nl vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ; matched to the other half, sets DCD under mismatch
xm8 nl low vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ; matched to the other half, sets DCD under mismatch
.ends ser8_clockmux
