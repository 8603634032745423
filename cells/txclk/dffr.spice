* Static flip-flop with reset
.subckt txclk_dffr d clk clkb rst rstb q qb vdd vss

* master, open while clk is low
xm1 d clkb a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; small pass gate, drives one gate
xm2 d clk a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; matches the nmos pass device
xm3 b a vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ; nand pull-up
xm4 b rstb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ; reset forces b high
xm5 b a mid_b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; two in series, twice the width
xm6 mid_b rstb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; two in series, twice the width
xm7 af b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak keeper
xm8 af b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; weak keeper
xm9 af clk a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; keeper gate, minimum
xm10 af clkb a vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; keeper gate, minimum

* slave, open while clk is high
xm11 b clk c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; small pass gate, drives one gate
xm12 b clkb c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; matches the nmos pass device
xm13 q c mid_q vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ; two in series, twice the width
xm14 mid_q rst vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ; two in series, twice the width
xm15 q c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; nor pull-down
xm16 q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; reset forces q low
xm17 cf q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak keeper
xm18 cf q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; weak keeper
xm19 cf clkb c vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; keeper gate, minimum
xm20 cf clk c vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; keeper gate, minimum

* complement output
xm21 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; drives the next-state gates only
xm22 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the nmos for equal edges
.ends txclk_dffr
