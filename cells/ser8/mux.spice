* Inverting select mux
.subckt ser8_mux a b s sb y vdd vss
xm1 y s na vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair, one gate of load
xm2 na a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair, one gate of load
xm3 y sb nb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair, one gate of load
xm4 nb b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair, one gate of load
xm5 pa s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, twice the nmos
xm6 pa a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, twice the nmos
xm7 y sb pa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, twice the nmos
xm8 y b pa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, twice the nmos
.ends ser8_mux
